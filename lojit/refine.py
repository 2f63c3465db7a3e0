"""Index refinement: midpoints that bilinear interpolation misses become grid points."""

import argparse
import json
import os
import sys
from pathlib import Path

from . import characterize, corners, pool

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
REL_LIMIT = 0.025      # half of the 5% between-point bound
ABS_LIMIT_NS = 0.001   # half of 2 ps
MAX_POINTS = 10
MAX_ROUNDS = 2


def bilinear(index_1, index_2, table, x, y):
    """Bilinear interpolation inside the grid; a point outside it is refused."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise ValueError("a table needs at least two points on each axis")
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise ValueError(f"point ({x}, {y}) lies outside the table")
    i = min(max(_interval(index_1, x), 0), len(index_1) - 2)
    j = min(max(_interval(index_2, y), 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def _interval(axis, value):
    for k in range(len(axis) - 1):
        if axis[k] <= value <= axis[k + 1]:
            return k
    return len(axis) - 2


def misses(simulated, interpolated):
    """True where interpolation is further than 2.5% or 1 ps from the simulation."""
    return abs(interpolated - simulated) > max(REL_LIMIT * abs(simulated), ABS_LIMIT_NS)


def choose_points(axis, wanted, limit=MAX_POINTS):
    """Add the wanted midpoints (value, error) to an axis, largest error first, up to the limit."""
    room = limit - len(axis)
    chosen = [value for value, _ in sorted(wanted, key=lambda item: -item[1])][:max(room, 0)]
    return sorted(set(axis) | {round(value, 10) for value in chosen})


def refine_group(deck, arc, function, states, supplies, index_1, index_2, log):
    """Refine one timing group at the given supplies.

    Returns the new axes, the worst midpoint error on the kit's grid and the worst on the
    refined grid, both as fractions of the figure and counting only errors past 1 ps."""
    index_1, index_2 = list(index_1), list(index_2)
    figures = {}
    first = None
    for round_number in range(MAX_ROUNDS + 1):
        add_1, add_2 = [], []
        errors = []
        for vdd in supplies:
            tables, _, factors = characterize.characterize_group(deck, arc, function, states, vdd, index_1,
                                                                 index_2, [])
            for i in range(len(index_1) - 1):
                for j in range(len(index_2) - 1):
                    x = 0.5 * (index_1[i] + index_1[i + 1])
                    y = 0.5 * (index_2[j] + index_2[j + 1])
                    if (vdd, x, y) not in figures:
                        figures[(vdd, x, y)] = characterize.slowest_point(deck, arc, function, states, factors,
                                                                          vdd, x, y)
                    for name in TABLES:
                        simulated = figures[(vdd, x, y)][name]
                        guess = bilinear(index_1, index_2, tables[name], x, y)
                        error = abs(guess - simulated) / max(abs(simulated), 1e-12)
                        # below 1 ps the absolute limit rules, so such a point sets no percentage
                        if abs(guess - simulated) > ABS_LIMIT_NS:
                            errors.append(error)
                        if misses(simulated, guess):
                            add_1.append((x, error))
                            add_2.append((y, error))
        worst = max(errors, default=0.0)
        if first is None:
            first = worst
        if round_number == MAX_ROUNDS or not (add_1 or add_2):
            break
        new_1 = choose_points(index_1, add_1)
        new_2 = choose_points(index_2, add_2)
        log(f"  round {round_number + 1}: {len(add_1)} midpoint figures miss; axes {len(index_1)}x{len(index_2)} "
            f"-> {len(new_1)}x{len(new_2)}")
        if new_1 == index_1 and new_2 == index_2:
            break
        index_1, index_2 = new_1, new_2
    log(f"  worst midpoint error past 1 ps {100 * first:.2f}% on the kit's grid, {100 * worst:.2f}% on "
        f"{len(index_1)}x{len(index_2)}; {len(add_1)} midpoint figures still past 2.5% or 1 ps")
    return index_1, index_2, first, worst


def _target(data, kit, cell, supplies, out, root):
    from .cache import VectorCache
    from . import kitlib

    lines = []
    kit_info = data["kits"][kit]
    cell_info = kit_info["cells"][cell]
    header = kitlib.read_header(os.path.expandvars(kit_info["liberty"]))
    netlist = os.path.join(root, cell_info["netlists"]["extracted"])
    deck = characterize.CellDeck(cell, cell_info, netlist, data["models"]["lib"],
                                 data["models"]["section"], header, 25.0, VectorCache(os.path.join(out, "cache")),
                                 kit_info["vdd"])
    grids = {}
    for arc in cell_info["arcs"]:
        function = cell_info["outputs"][arc["pin"]]
        states = characterize.side_states(function, cell_info["inputs"], arc["related_pin"], arc.get("when"),
                                          arc["timing_sense"])
        lines.append(f"{kit} {cell} {characterize.arc_key(arc)}")
        index_1, index_2, first, worst = refine_group(deck, arc, function, states, supplies, arc["index_1"],
                                                      arc["index_2"], lines.append)
        grids[characterize.arc_key(arc)] = {"index_1": index_1, "index_2": index_2,
                                             "kit_points": [len(arc["index_1"]), len(arc["index_2"])],
                                             "kit_grid_midpoint_error_pct": round(100 * first, 2),
                                             "midpoint_error_pct": round(100 * worst, 2)}
    lines.append(f"{kit} {cell}: {deck.runs} transients")
    return {"grids": grids, "log": lines, "runs": deck.runs}


def main(argv):
    parser = argparse.ArgumentParser(prog="lojit refine")
    parser.add_argument("--lib", default="hd,hdll")
    parser.add_argument("--cell", action="append", default=[])
    parser.add_argument("--cells", default="build/cells.json")
    parser.add_argument("--vdd-noise", default="0.02:0.1:0.02")
    parser.add_argument("--grids", default="grids")
    parser.add_argument("--out", default="build")
    parser.add_argument("--jobs", type=int, default=pool.default_jobs())
    args = parser.parse_args(argv)
    try:
        data = characterize.load_cells(args.cells)
    except (ValueError, OSError) as error:
        print(f"lojit refine: {error}", file=sys.stderr)
        return 2
    kits = [key.strip() for key in args.lib.split(",") if key.strip()]
    tasks, supplies_of = [], {}
    for kit in kits:
        kit_info = data["kits"][kit]
        amplitudes = corners.parse_amplitudes(args.vdd_noise, kit_info["vdd"])
        supplies_of[kit] = [kit_info["vdd"], corners.supplies(kit_info["vdd"], amplitudes)[0]]
        tasks += [(f"refine__{kit}__{cell}", (data, kit, cell, supplies_of[kit], os.path.abspath(args.out),
                                              os.getcwd()))
                  for cell, info in kit_info["cells"].items() if not args.cell or info["base"] in args.cell]
    results = pool.run_all(_target, tasks, args.jobs, os.path.join(args.out, "run"))

    failed = 0
    for kit in kits:
        path = Path(args.grids) / f"{kit}.json"
        grids = json.loads(path.read_text()) if path.is_file() else {}
        grids["generated"] = ("Generated by lojit refine (make refine) from our own ngspice runs at 25 C, "
                              f"{', '.join(f'{vdd:.2f}' for vdd in supplies_of[kit])} V; do not edit.")
        grids.setdefault("cells", {})
        for name, result in results:
            if name.split("__")[1] != kit:
                continue
            if not result["ok"]:
                print(f"lojit refine: {name} failed: {result['error']}", file=sys.stderr)
                failed += 1
                continue
            for line in result["value"]["log"]:
                print(line)
            grids["cells"][name.split("__", 2)[2]] = result["value"]["grids"]
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(grids, indent=1, sort_keys=True) + "\n")
        print(f"lojit refine: wrote {path}")
    return 1 if failed else 0
