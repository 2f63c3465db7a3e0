"""lojit model: a per-cell jitter table fitted on the stage deck, stages added along a path, and the gate
that holds the model to direct chain transients."""

import sys

from ..args import ArgumentParser, job_count, parse_or_status
from ..clock import chain
from . import fit, gate, verdicts
from .fit import SETS


# ARGUMENTS

def parse(argv):
    parser = ArgumentParser(prog="lojit model",
                            description="Fit the stage jitter tables, print a chain's model figures, or hold the "
                                        "model to direct chain transients.")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--fit", action="store_true", help="fit the tables of the set's cells into "
                                                           "build/model/SET/KIT.json")
    action.add_argument("--gate", action="store_true", help="hold each fitted cell to direct chain transients")
    action.add_argument("--path", metavar="CHAIN", help="print the model's figures of a chain folder beside its STA "
                                                        "budget")
    parser.add_argument("--set", choices=sorted(SETS), default="release", help="release or ci (default release)")
    parser.add_argument("--lib", help="kits, comma list (default the set's)")
    parser.add_argument("--cell", action="append", help="base names (default the set's), may be repeated")
    parser.add_argument("--chain", help="with --gate: a timed chain folder held to its lojit spice report")
    parser.add_argument("--report", default="jitter_0.04.json", help="with --gate --chain: the lojit spice report "
                                                                     "(default jitter_0.04.json)")
    parser.add_argument("--amplitude", type=float, default=gate.GATE_AMPLITUDE,
                        help="with --path: noise amplitude in V (default 0.04)")
    parser.add_argument("--build", default="build", help="folder that holds lib/ and results/ (default build)")
    parser.add_argument("--cells", default=chain.CELLS_FILE, help=f"written by lojit cells (default {chain.CELLS_FILE})")
    parser.add_argument("--out", default="build", help="folder that takes model/, run/ and cache/ (default build)")
    parser.add_argument("--relations", default=str(verdicts.VERDICT_FILE), help="the relation verdicts (default "
                                                                                "grids/relations.json)")
    parser.add_argument("--jobs", type=job_count, help="transients at a time (default one per core)")
    return parse_or_status(parser, argv)


def main(argv):
    args, status = parse(argv)
    if args is None:
        return status
    if args.fit:
        return fit.fit_main(args)
    if args.gate:
        return gate.gate_main(args)
    return gate.path_main(args)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
