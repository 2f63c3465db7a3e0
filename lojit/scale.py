"""lojit scale: one target per kit, cell and temperature, each in its own process."""

import argparse
import json
import os
import sys
import time as clock
from pathlib import Path

from . import characterize, corners, pool


def parse(argv):
    parser = argparse.ArgumentParser(prog="lojit scale")
    parser.add_argument("--vdd-noise", default="0.02:0.1:0.02", help="amplitudes START:STOP:STEP in V")
    parser.add_argument("--supplies", help="comma list of supplies in V, in place of all of --vdd-noise")
    parser.add_argument("--temp", default="25", help="comma list of temperatures in C")
    parser.add_argument("--lib", default="hd,hdll", help="comma list of kit keys")
    parser.add_argument("--cell", action="append", default=[], help="base name, e.g. clkbuf_8 (repeatable)")
    parser.add_argument("--cells", default="build/cells.json", help="written by lojit cells")
    parser.add_argument("--grids", default="grids", help="folder of committed refined grids")
    parser.add_argument("--flavour", default="extracted", choices=["extracted", "plain"])
    parser.add_argument("--out", default="build")
    parser.add_argument("--jobs", type=int, default=pool.default_jobs())
    return parser.parse_args(argv)


def supplies_for(args, vdd):
    amplitudes = corners.parse_amplitudes(args.vdd_noise, vdd)
    every = corners.supplies(vdd, amplitudes)
    if not args.supplies:
        return every
    chosen = []
    for text in args.supplies.split(","):
        try:
            value = round(float(text), 6)
        except ValueError:
            raise corners.CornerError(f"supply {text!r} is not a number") from None
        if not any(abs(value - supply) < 1e-9 for supply in every):
            raise corners.CornerError(f"supply {value} V is not one of the characterised supplies {every}")
        chosen.append(value)
    return sorted(chosen)


def load_grids(folder, kit):
    path = Path(folder) / f"{kit}.json"
    if not path.is_file():
        return None
    with open(path) as handle:
        return json.load(handle)


def targets(args, data):
    kits = [key.strip() for key in args.lib.split(",") if key.strip()]
    temperatures = corners.parse_temperatures(args.temp)
    chosen = []
    for kit in kits:
        if kit not in data["kits"]:
            raise corners.CornerError(f"kit {kit!r} is not in {args.cells}; run lojit cells --lib {kit} first")
        kit_info = data["kits"][kit]
        supplies = supplies_for(args, kit_info["vdd"])
        grids = load_grids(args.grids, kit)
        for cell, info in kit_info["cells"].items():
            if args.cell and info["base"] not in args.cell:
                continue
            for temperature in temperatures:
                chosen.append((kit, cell, temperature, supplies, grids))
    missing = set(args.cell) - {data["kits"][kit]["cells"][cell]["base"] for kit, cell, *_ in chosen}
    if missing:
        raise corners.CornerError(f"no such cell in {args.cells}: {', '.join(sorted(missing))}")
    return chosen


def main(argv):
    try:
        args = parse(argv)
        data = characterize.load_cells(args.cells)
        work = targets(args, data)
    except (ValueError, OSError) as error:
        print(f"lojit scale: {error}", file=sys.stderr)
        return 2
    started = clock.time()
    for temperature in sorted({entry[2] for entry in work}):
        note = corners.extrapolation_note(temperature)
        if note:
            print(f"lojit scale: {note}")
    tasks = []
    for kit, cell, temperature, supplies, grids in work:
        name = f"{kit}__{cell}__{corners.corner_name('tt', temperature, supplies[0]).split('_')[1]}"
        tasks.append((name, (data, kit, cell, temperature, supplies, grids, os.path.abspath(args.out),
                             args.flavour, os.getcwd())))
    print(f"lojit scale: {len(tasks)} targets on {args.jobs} workers")
    results = pool.run_all(_target, tasks, args.jobs, os.path.join(args.out, "run"))

    misses = []
    total_runs = 0
    for name, result in results:
        if result["ok"]:
            value = result["value"]
            total_runs += value["runs"]
            for line in value["log"]:
                print(line)
        else:
            misses.append(f"{name.replace('__', ' ')} {result['error']}")
            print(f"lojit scale: {name} failed: {result['error']}", file=sys.stderr)
    miss_path = Path(args.out) / "scale_misses.txt"
    miss_path.parent.mkdir(parents=True, exist_ok=True)
    miss_path.write_text("".join(line + "\n" for line in misses))
    print(f"lojit scale: {len(results) - len(misses)} of {len(results)} targets written, {total_runs} transients, "
          f"{clock.time() - started:.0f} s wall")
    return 1 if misses else 0


def _target(data, kit, cell, temperature, supplies, grids, out, flavour, root):
    lines = []
    result = characterize.run_target(data, kit, cell, temperature, supplies, grids=grids, out=out,
                                     flavour=flavour, log=lines.append, root=root)
    result["log"] = lines
    return result


# MERGE

def merge_main(argv):
    from . import liberty

    parser = argparse.ArgumentParser(prog="lojit libs")
    parser.add_argument("--out", default="build")
    parser.add_argument("--lib", default="hd,hdll")
    args = parser.parse_args(argv)
    written = 0
    for kit in [key.strip() for key in args.lib.split(",") if key.strip()]:
        root = Path(args.out) / "lib" / kit
        if not root.is_dir():
            print(f"lojit libs: {root} is missing; run lojit scale first", file=sys.stderr)
            return 2
        for corner_dir in sorted(path for path in root.iterdir() if path.is_dir()):
            parts = sorted(corner_dir.glob("*.lib"))
            if not parts:
                continue
            target = root / f"lojit_{kit}__{corner_dir.name}.lib"
            liberty.merge_libraries([str(path) for path in parts], str(target))
            print(f"lojit libs: {target} ({len(parts)} cells)")
            written += 1
    if not written:
        print("lojit libs: no corner library to merge", file=sys.stderr)
        return 2
    return 0
