"""Index refinement: midpoints that bilinear interpolation misses become grid points."""

import json
import os
import sys
from pathlib import Path

from ..args import ArgumentParser, job_count, parse_or_status
from ..engine import pool
from . import characterize, corners, driver, scale
from .interpolation import bilinear

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
REL_LIMIT = 0.025      # half of the 5% between-point bound
ABS_LIMIT_NS = 0.001   # half of 2 ps
MAX_POINTS = 10
MAX_ROUNDS = 2
TEMPERATURE = 25.0     # the grids are refined at the nominal corner


def misses(simulated, interpolated):
    """True where interpolation is further than 2.5% or 1 ps from the simulation."""
    return abs(interpolated - simulated) > max(REL_LIMIT * abs(simulated), ABS_LIMIT_NS)


def largest_errors(wanted):
    """Each midpoint (value, error) once, with the largest of its errors."""
    kept = {}
    for value, error in wanted:
        key = round(value, 10)
        kept[key] = max(error, kept.get(key, error))
    return kept


def choose_points(axis, wanted, limit=MAX_POINTS):
    """Add the wanted midpoints (value, error) to an axis, largest error first, up to the limit."""
    room = max(limit - len(axis), 0)
    kept = largest_errors(wanted)
    chosen = sorted(kept, key=lambda value: -kept[value])[:room]
    return sorted(set(axis) | set(chosen))


def limits(index_1, index_2, add_1, add_2, rounds_left):
    """Why the midpoints still wanted on each axis were not added."""
    reasons = []
    for name, axis, wanted in (("index_1", index_1, add_1), ("index_2", index_2, add_2)):
        count = len(largest_errors(wanted))
        if not count:
            continue
        if len(axis) >= MAX_POINTS:
            reasons.append(f"{name} reached the {MAX_POINTS}-point limit with {count} midpoints left out")
        elif not rounds_left:
            reasons.append(f"{name} ran out of the {MAX_ROUNDS} rounds at {len(axis)} points with {count} "
                           "midpoints left out")
    return reasons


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
        rounds_left = MAX_ROUNDS - round_number
        if not rounds_left or not (add_1 or add_2):
            break
        new_1 = choose_points(index_1, add_1)
        new_2 = choose_points(index_2, add_2)
        log(f"round {round_number + 1}: {len(add_1)} midpoint figures miss; axes {len(index_1)}x{len(index_2)} "
            f"-> {len(new_1)}x{len(new_2)}")
        if new_1 == index_1 and new_2 == index_2:
            break
        index_1, index_2 = new_1, new_2
    summary = (f"worst midpoint error past 1 ps {100 * first:.2f}% on the kit's grid, {100 * worst:.2f}% on "
               f"{len(index_1)}x{len(index_2)}; {len(add_1)} midpoint figures still past 2.5% or 1 ps")
    reasons = limits(index_1, index_2, add_1, add_2, rounds_left)
    log(summary + (f"; {', '.join(reasons)}" if reasons else ""))
    return index_1, index_2, first, worst


def _target(data, kit, cell, supplies, out, shape):
    from ..engine.cache import VectorCache
    from . import kitlib

    kit_info = data["kits"][kit]
    cell_info = kit_info["cells"][cell]
    header = kitlib.read_header(os.path.expandvars(kit_info["liberty"]))
    deck = characterize.CellDeck(cell, cell_info, scale.netlist_path(cell_info, "extracted"), data["models"]["lib"],
                                 data["models"]["section"], header, TEMPERATURE, VectorCache(os.path.join(out, "cache")),
                                 kit_info["vdd"], shape)
    grids = {}
    for arc in cell_info["arcs"]:
        key = characterize.arc_key(arc)
        function = cell_info["outputs"][arc["pin"]]
        states = characterize.side_states(function, cell_info["inputs"], arc["related_pin"], arc.get("when"),
                                          arc["timing_sense"])

        def log(line):
            pool.log(f"{kit} {cell} {key}: {line}")

        index_1, index_2, first, worst = refine_group(deck, arc, function, states, supplies, arc["index_1"],
                                                      arc["index_2"], log)
        grids[key] = {"index_1": index_1, "index_2": index_2,
                      "kit_points": [len(arc["index_1"]), len(arc["index_2"])],
                      "kit_grid_midpoint_error_pct": round(100 * first, 2),
                      "midpoint_error_pct": round(100 * worst, 2)}
    return {"grids": grids, "runs": deck.runs, "hits": deck.cache.hits}


def read_grids(path):
    """The grids file to update; a garbled one stops the run before any simulation."""
    if not path.is_file():
        return {}
    try:
        grids = json.loads(path.read_text())
    except ValueError as error:
        raise scale.SelectionError(f"{path} cannot be read as JSON ({error}); restore it from git") from None
    if not isinstance(grids, dict) or not isinstance(grids.get("cells", {}), dict):
        raise scale.SelectionError(f"{path} holds no cells table; restore it from git")
    return grids


def main(argv):
    parser = ArgumentParser(prog="lojit refine",
                            description="Add index points where bilinear interpolation misses the simulated "
                                        "midpoints, and write them to GRIDS/KIT.json.")
    scale.add_selection(parser, corners_too=False)
    parser.add_argument("--grids", default="grids", help="folder of the grids KIT.json to update (default grids)")
    parser.add_argument("--out", default="build", help="output folder for the cache and run folders (default build)")
    parser.add_argument("--jobs", type=job_count, default=pool.default_jobs(),
                        help="worker processes, one cell each (default: one per core)")
    args, status = parse_or_status(parser, argv)
    if args is None:
        return status

    try:
        if args.grids == "none":
            raise scale.SelectionError("--grids names the folder that lojit refine writes; none is for lojit scale")
        data = scale.load_cells(args.cells)
        chosen = scale.select_cells(data, args)
        supplies_of, grids_of, shapes = {}, {}, {}
        for kit, cell in chosen:
            kit_info = data["kits"][kit]
            scale.check_netlist(args.cells, cell, kit_info["cells"][cell], "extracted")
            if kit not in supplies_of:
                amplitudes = corners.parse_amplitudes(args.vdd_noise, kit_info["vdd"])
                supplies_of[kit] = [kit_info["vdd"], corners.supplies(kit_info["vdd"], amplitudes)[0]]
                grids_of[kit] = read_grids(Path(args.grids) / f"{kit}.json")
                shapes[kit] = driver.load_kit(args.grids, kit, TEMPERATURE)
    except (ValueError, OSError) as error:
        print(f"lojit refine: {error}", file=sys.stderr)
        return 2

    tasks = [(f"refine__{kit}__{cell}", (data, kit, cell, supplies_of[kit], os.path.abspath(args.out), shapes[kit]))
             for kit, cell in chosen]

    def finished(name, result):
        _, kit, cell = name.split("__", 2)
        if result["ok"]:
            value = result["value"]
            pool.log(f"lojit refine: {kit} {cell} done, {value['runs']} transients simulated, "
                     f"{value['hits']} cache hits")
        else:
            print(f"lojit refine: {kit} {cell} failed: {result['error']}", file=sys.stderr, flush=True)

    pool.log(f"lojit refine: {len(tasks)} targets on {min(args.jobs, len(tasks))} workers")
    results = pool.run_all(_target, tasks, args.jobs, os.path.join(args.out, "run"), done=finished)

    # GRIDS AND SUMMARY
    rows = [("target", "result", "transients", "cache hits")]
    failed = runs = hits = 0
    for name, result in results:
        _, kit, cell = name.split("__", 2)
        if result["ok"]:
            value = result["value"]
            grids_of[kit].setdefault("cells", {})[cell] = value["grids"]
            runs += value["runs"]
            hits += value["hits"]
            rows.append((f"{kit} {cell}", "refined", str(value["runs"]), str(value["hits"])))
        else:
            failed += 1
            rows.append((f"{kit} {cell}", "failed", "-", "-"))
    for kit, grids in grids_of.items():
        grids["generated"] = ("Generated by lojit refine (make refine) from our own ngspice runs at 25 C, "
                              f"{', '.join(f'{vdd:.2f}' for vdd in supplies_of[kit])} V, with the driver shape "
                              f"of {kit}_driver.json; do not edit.")
        grids.setdefault("cells", {})
        path = Path(args.grids) / f"{kit}.json"
        pool.write_text(path, json.dumps(grids, indent=1, sort_keys=True) + "\n")
        pool.log(f"lojit refine: wrote {path}")
    pool.log("lojit refine: summary")
    for line in scale.table(rows):
        pool.log(line)
    pool.log(f"lojit refine: {len(results) - failed} of {len(results)} cells refined, {runs} transients simulated, "
             f"{hits} cache hits")
    return 1 if failed else 0
