"""Input pin capacitance over the whole input edge and over the whole run, at every index slew.

Run from the project root after lojit cells:  .venv/bin/python tools/pincap_window.py --vdd 1.80
"""

import argparse
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lojit.engine import pool  # noqa: E402
from lojit.library import characterize, driver, kitlib


def kit_capacitance(liberty_path, cell, pin):
    text = kitlib.cell_text(liberty_path, cell)
    block = re.search(rf'pin\s*\(\s*"?{pin}"?\s*\)\s*{{(.*?)\n\s*}}', text, re.S).group(1)
    found = {}
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        value = re.search(rf"^\s*{key}\s*:\s*([0-9.eE+-]+)\s*;", block, re.M)
        found[key] = float(value.group(1)) if value else None
    for key in ("rise_capacitance", "fall_capacitance"):
        if found[key] is None:
            found[key] = found["capacitance"]
    return found


def survey(data, kit, cell, vdd, grids):
    kit_info = data["kits"][kit]
    info = kit_info["cells"][cell]
    header = kitlib.read_header(os.path.expandvars(kit_info["liberty"]))
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    deck = characterize.CellDeck(cell, info, os.path.join(root, info["netlists"]["extracted"]),
                                 data["models"]["lib"], data["models"]["section"], header, 25.0, None,
                                 kit_info["vdd"], driver.load_kit(os.path.join(root, "grids"), kit, 25.0))
    lines = []
    done = set()
    for arc in info["arcs"]:
        pin = arc["related_pin"]
        if pin in done:
            continue
        done.add(pin)
        function = info["outputs"][arc["pin"]]
        state = characterize.side_states(function, info["inputs"], pin, arc.get("when"), arc["timing_sense"])[0]
        index_1, index_2 = characterize.arc_grid(arc, grids, kit, cell)
        kit_caps = kit_capacitance(os.path.expandvars(kit_info["liberty"]), cell, pin)
        for slew in index_1:
            point = {}
            for rising in (True, False):
                figures = characterize.measure_edge(deck, pin, vdd, slew, index_2[0], arc["pin"], function, state,
                                                    1.0, rising, whole_run=True)
                point["rise" if rising else "fall"] = figures
            lines.append(f"{kit:4s} {cell.split('__')[1]:9s} {pin:3s} {slew:7.4f} "
                         f"{point['rise']['cap'] * 1e15:7.3f} {point['fall']['cap'] * 1e15:7.3f} "
                         f"{point['rise']['cap_run'] * 1e15:7.3f} {point['fall']['cap_run'] * 1e15:7.3f} "
                         f"{kit_caps['rise_capacitance'] * 1e3:7.3f} {kit_caps['fall_capacitance'] * 1e3:7.3f}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vdd", type=float, default=1.80)
    parser.add_argument("--lib", default="hd,hdll")
    parser.add_argument("--cell", action="append", default=[])
    parser.add_argument("--jobs", type=int, default=pool.default_jobs())
    args = parser.parse_args()
    data = characterize.load_cells("build/cells.json")
    tasks = []
    for kit in args.lib.split(","):
        grids = json.load(open(f"grids/{kit}.json"))
        for cell, info in data["kits"][kit]["cells"].items():
            if not args.cell or info["base"] in args.cell:
                tasks.append((f"pincap__{kit}__{info['base']}", (data, kit, cell, args.vdd, grids)))
    print(f"kit  cell      pin slew_ns edge_rise_fF edge_fall_fF run_rise_fF run_fall_fF kit_rise_fF kit_fall_fF "
          f"at {args.vdd} V, smallest load")
    for name, result in pool.run_all(survey, tasks, args.jobs, "build/run"):
        if not result["ok"]:
            print(f"{name}: {result['error']}")
            continue
        print("\n".join(result["value"]))


if __name__ == "__main__":
    main()
