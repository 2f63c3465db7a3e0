"""The lojit command."""

import signal
import sys
import threading


# COMMANDS

def cells(argv):
    """confirm twin cells in each kit and extract their netlists"""
    from .library import cells as cells_module
    return cells_module.main(argv)


def scale(argv):
    """characterise cells at DC supply offsets and write Liberty"""
    from .library import scale as scale_module
    return scale_module.main(argv)


def refine(argv):
    """add index points where bilinear interpolation misses, into grids/KIT.json"""
    from .library import refine as refine_module
    return refine_module.main(argv)


def driver(argv):
    """measure each kit's driver shape into grids/KIT_driver.json"""
    from .library import driver as driver_module
    return driver_module.main(argv)


def libs(argv):
    """merge each corner's single-cell libraries into one library"""
    from .library import scale as scale_module
    return scale_module.merge_main(argv)


def pincap(argv):
    """check the written input pin capacitance against an own .meas deck"""
    from .library import pincap as pincap_module
    return pincap_module.main(argv)


def unseen(argv):
    """hold the lojit scale --at libraries to ngspice at points that no table saw"""
    from .library import unseen as unseen_module
    return unseen_module.main(argv)


def formats(argv):
    """map a small design onto each merged library in Yosys and read both in OpenSTA"""
    from .clock import formats as formats_module
    return formats_module.main(argv)


def chain(argv):
    """write a chain of one cell (Verilog, SDC, SPEF, SPICE) and check its pulses"""
    from .clock import chain as chain_module
    return chain_module.main(argv)


def sta(argv):
    """time a chain in OpenSTA at Vmin, VDD and Vmax and write its DC jitter"""
    from .clock import sta as sta_module
    return sta_module.main(argv)


def pathcheck(argv):
    """hold a timed chain's path delay and DC jitter to DC transients of its deck"""
    from .clock import pathcheck as pathcheck_module
    return pathcheck_module.main(argv)


def branch(argv):
    """time a clock-tree branch with many inputs on every net and hold it to DC transients"""
    from .clock import branch as branch_module
    return branch_module.main(argv)


def spice(argv):
    """run a timed chain in ngspice under sine supply noise and hold it to its DC figure"""
    from .clock import spice as spice_module
    return spice_module.main(argv)


def leave_out(argv):
    """leave a cell's corners out where its chain misses a gate, and list them as pending"""
    from .clock import leaveout as leaveout_module
    return leaveout_module.main(argv)


def relations(argv):
    """measure the frequency, amplitude and stage-count relations of stage and chain jitter"""
    from .model import relations as relations_module
    return relations_module.main(argv)


def model(argv):
    """fit the stage jitter tables, print a chain's model figures, or hold the model to transients"""
    from .model import model as model_module
    return model_module.main(argv)


COMMANDS = {"cells": cells, "scale": scale, "driver": driver, "refine": refine, "libs": libs, "chain": chain, "sta": sta,
            "pathcheck": pathcheck, "branch": branch, "spice": spice, "leave-out": leave_out, "relations": relations, "model": model, "pincap": pincap, "unseen": unseen, "formats": formats}


def usage():
    lines = ["usage: lojit {cells,scale,driver,refine,libs,chain,sta,pathcheck,branch,spice,leave-out,relations,model,pincap,unseen,formats} ...", ""]
    lines += [f"  {name:9s} {function.__doc__}" for name, function in COMMANDS.items()]
    lines += ["", "lojit COMMAND --help describes the options of a command."]
    return "\n".join(lines)


def _terminated(number, frame):
    raise KeyboardInterrupt


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] in ("-h", "--help"):
        print(usage())
        return 0 if argv else 2
    name = argv[0]
    if name not in COMMANDS:
        print(f"lojit: unknown command {name!r}", file=sys.stderr)
        print(usage(), file=sys.stderr)
        return 2

    # SIGTERM is handled as Ctrl-C
    in_main_thread = threading.current_thread() is threading.main_thread()
    previous = signal.signal(signal.SIGTERM, _terminated) if in_main_thread else None
    try:
        return COMMANDS[name](argv[1:])
    except KeyboardInterrupt:
        print(f"lojit {name}: interrupted", file=sys.stderr)
        return 130
    finally:
        if in_main_thread:
            signal.signal(signal.SIGTERM, previous)


if __name__ == "__main__":
    sys.exit(main())
