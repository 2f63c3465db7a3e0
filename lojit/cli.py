"""The lojit command."""

import sys


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    commands = {"cells": cells, "scale": scale, "refine": refine, "libs": libs}
    if not argv or argv[0] in ("-h", "--help") or argv[0] not in commands:
        print("usage: lojit {cells,scale,refine,libs} ...", file=sys.stderr)
        for name, function in commands.items():
            print(f"  {name:7s} {function.__doc__}", file=sys.stderr)
        return 0 if argv and argv[0] in ("-h", "--help") else 2
    return commands[argv[0]](argv[1:])


def cells(argv):
    """confirm twin cells in each kit and extract their netlists"""
    from . import cells as cells_module
    return cells_module.main(argv)


def scale(argv):
    """characterise cells at DC supply offsets and write Liberty"""
    from . import scale as scale_module
    return scale_module.main(argv)


def refine(argv):
    """add index points where bilinear interpolation misses, into grids/KIT.json"""
    from . import refine as refine_module
    return refine_module.main(argv)


def libs(argv):
    """merge each corner's single-cell libraries into one library"""
    from . import scale as scale_module
    return scale_module.merge_main(argv)


if __name__ == "__main__":
    sys.exit(main())
