"""Output settling time of every cell against the first settle window of lojit scale.

Run from the project root after lojit cells:  .venv/bin/python tools/settle_window.py 1.70
Each group is sampled at its first, middle and last index slew and load, in every side state.
"""

import json
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lojit.engine import pool  # noqa: E402
from lojit.library import characterize, driver, kitlib

LONG = 2e-9              # added to the longest window we would need
LONG_PER_PF = 200e-9


def needed_window(deck, arc, function, state, vdd, slew, load, rising):
    """Time from the last point of the input edge until the output stays within 1% of its rail."""
    t2080 = driver.edge_2080(slew * 1e-9, deck.header)
    window = t2080 + LONG + LONG_PER_PF * load
    vectors, _ = deck.simulate(arc["related_pin"], vdd, t2080, window, load, arc["pin"], state,
                               characterize.base_step(t2080, window), rising)
    output_rising = characterize.output_rises_with_input(function, arc["related_pin"], state) == rising
    final = vdd if output_rising else 0.0
    time, output = vectors["time"], vectors["output"]
    away = np.where(abs(output - final) > characterize.SETTLE_TOLERANCE * vdd)[0]
    if len(away) == 0 or away[-1] + 1 >= len(time):
        raise RuntimeError(f"{deck.cell} {arc['related_pin']} at slew {slew}, load {load}: output never settles")
    edge_end = characterize.START + deck.shape["span"] * t2080
    return time[away[-1] + 1] - edge_end, characterize.first_window(t2080, load)


def survey(data, kit, cell, vdd, grids):
    kit_info = data["kits"][kit]
    info = kit_info["cells"][cell]
    header = kitlib.read_header(os.path.expandvars(kit_info["liberty"]))
    deck = characterize.CellDeck(cell, info, os.path.join(ROOT, info["netlists"]["extracted"]),
                                 data["models"]["lib"], data["models"]["section"], header, 25.0, None,
                                 kit_info["vdd"], driver.load_kit(os.path.join(ROOT, "grids"), kit, 25.0))
    lines = []
    for arc in info["arcs"]:
        function = info["outputs"][arc["pin"]]
        states = characterize.side_states(function, info["inputs"], arc["related_pin"], arc.get("when"),
                                          arc["timing_sense"])
        index_1, index_2 = characterize.arc_grid(arc, grids, kit, cell)
        for state in states:
            for slew in (index_1[0], index_1[len(index_1) // 2], index_1[-1]):
                for load in (index_2[0], index_2[len(index_2) // 2], index_2[-1]):
                    for rising in (True, False):
                        need, have = needed_window(deck, arc, function, state, vdd, slew, load, rising)
                        lines.append(f"{kit:4s} {cell.split('__')[1]:9s} {characterize.arc_key(arc):40s} "
                                     f"{characterize.state_text(state):10s} {slew:7.4f} {load:8.5f} "
                                     f"{'rise' if rising else 'fall'} {need * 1e9:7.3f} {have * 1e9:7.3f} "
                                     f"{need / have:5.2f}")
    return lines


def main():
    vdd = float(sys.argv[1]) if len(sys.argv) > 1 else 1.70
    data = characterize.load_cells(os.path.join(ROOT, "build", "cells.json"))
    tasks = []
    for kit in ("hd", "hdll"):
        with open(os.path.join(ROOT, "grids", f"{kit}.json")) as handle:
            grids = json.load(handle)
        for cell, info in data["kits"][kit]["cells"].items():
            tasks.append((f"settle__{kit}__{info['base']}", (data, kit, cell, vdd, grids)))
    print(f"kit  cell      group state slew_ns load_pf input needed_ns window_ns ratio  at {vdd} V")
    failed = 0
    for name, result in pool.run_all(survey, tasks, pool.default_jobs(), os.path.join(ROOT, "build", "run")):
        if not result["ok"]:
            print(f"{name}: {result['error']}", file=sys.stderr)
            failed += 1
            continue
        print("\n".join(result["value"]))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
