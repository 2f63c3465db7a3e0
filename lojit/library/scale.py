"""lojit scale: one target per kit, cell and temperature, each in its own process."""

import json
import os
import re
import sys
import time as clock
from pathlib import Path

from ..args import ArgumentParser, job_count, parse_or_status
from ..engine import jobserver, pool
from . import characterize, corners, driver, interpolation, netlists

CELLS_FILE = "build/cells.json"
AMPLITUDES = "0.02:0.1:0.02"
TEMPERATURES = "25"


class SelectionError(ValueError):
    pass


# ARGUMENTS

def add_selection(parser, corners_too=True):
    """Kits, cells and supplies, the same for lojit scale, refine and libs."""
    parser.add_argument("--lib", default="hd,hdll", help="comma list of kit keys (default hd,hdll)")
    parser.add_argument("--cell", action="append", default=[],
                        help="base name such as clkbuf_8, repeatable (default every cell of the kit in --cells)")
    parser.add_argument("--cells", default=CELLS_FILE, help=f"written by lojit cells (default {CELLS_FILE})")
    parser.add_argument("--vdd-noise", default=AMPLITUDES,
                        help=f"amplitudes START:STOP:STEP or one value in V (default {AMPLITUDES})")
    if corners_too:
        parser.add_argument("--supplies", help="comma list of supplies in V, in place of all of --vdd-noise")
        parser.add_argument("--temp", default=TEMPERATURES, help="comma list of temperatures in C (default 25)")


def parse(argv):
    parser = ArgumentParser(prog="lojit scale",
                            description="Characterise each cell at every supply and write one Liberty file "
                                        "per cell and corner.")
    add_selection(parser)
    parser.add_argument("--grids", default="grids",
                        help="folder of refined grids KIT.json, or none for the kit's own index (default grids)")
    parser.add_argument("--flavour", default="extracted", choices=["extracted", "plain"],
                        help="netlist flavour from --cells (default extracted)")
    parser.add_argument("--out", default="build", help="output folder (default build)")
    parser.add_argument("--jobs", type=jobs_or_make, default=pool.default_jobs(),
                        help="worker processes (default: one per core), or make: one on the slot that make "
                             "gave this run and one more for each token that make's jobserver lends")
    parser.add_argument("--at", help="comma list of supplies in V: write and merge libraries there by linear "
                                     "interpolation in supply between the two neighbouring characterised "
                                     "libraries, with no ngspice run")
    return parse_or_status(parser, argv)


def jobs_or_make(text):
    return text if text == "make" else job_count(text)


# CELLS FILE

def load_cells(path):
    if not os.path.isfile(path):
        raise SelectionError(f"{path} is missing; run lojit cells (make cells) first")
    try:
        data = characterize.load_cells(path)
    except json.JSONDecodeError as error:
        raise SelectionError(f"{path} cannot be read as JSON ({error}); run lojit cells (make cells) again") \
            from None
    for kit, kit_info in data["kits"].items():
        if not isinstance(kit_info, dict) or "vdd" not in kit_info or not isinstance(kit_info.get("cells"), dict):
            raise SelectionError(f"{path}: kit {kit} has no vdd or no cells; run lojit cells (make cells) again")
        for cell, info in kit_info["cells"].items():
            if not isinstance(info, dict) or "base" not in info:
                raise SelectionError(f"{path}: {cell} has no base name; run lojit cells (make cells) again")
    return data


def select_cells(data, args):
    """(kit, cell) pairs in the order of the cells file."""
    kits = list(dict.fromkeys(key.strip() for key in args.lib.split(",") if key.strip()))
    if not kits:
        raise SelectionError("--lib names no kit")
    chosen, unknown = [], []
    for kit in kits:
        if kit not in data["kits"]:
            raise SelectionError(f"kit {kit!r} is not in {args.cells}; run lojit cells --lib {kit} first")
        cells = data["kits"][kit]["cells"]
        chosen += [(kit, cell) for cell, info in cells.items() if not args.cell or info["base"] in args.cell]
        bases = {info["base"] for info in cells.values()}
        unknown += [f"{kit} {base}" for base in dict.fromkeys(args.cell) if base not in bases]
    if unknown:
        raise SelectionError(f"no such cell in {args.cells}: {', '.join(unknown)}")
    if not chosen:
        raise SelectionError(f"{args.cells} holds no cell of {', '.join(kits)}, so there is no target; "
                             "run lojit cells (make cells) with the cells to characterise")
    return chosen


def netlist_path(cell_info, flavour):
    """lojit cells writes netlist paths relative to the project root, so they do not depend on the current folder."""
    return os.path.join(netlists.PROJECT_ROOT, os.path.expandvars(cell_info["netlists"][flavour]))


def check_netlist(cells_path, cell, cell_info, flavour):
    if flavour not in cell_info.get("netlists", {}):
        raise SelectionError(f"{cells_path} holds no {flavour} netlist for {cell}; run lojit cells "
                             f"--flavour {flavour} or --flavour both first")
    path = netlist_path(cell_info, flavour)
    if not os.path.isfile(path):
        raise SelectionError(f"netlist {path} of {cell} is missing; run lojit cells (make cells) again")


# CORNERS AND GRIDS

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
    return sorted(set(chosen))


def load_grids(folder, kit):
    """The refined grids of a kit; --grids none keeps the kit's own index."""
    if folder == "none":
        return None
    path = Path(folder) / f"{kit}.json"
    if not path.is_file():
        raise SelectionError(f"{path} is missing; run make refine to build it, or pass --grids none to use "
                             "the kit's own index")
    try:
        grids = json.loads(path.read_text())
    except ValueError as error:
        raise SelectionError(f"{path} cannot be read as JSON ({error}); run make refine again") from None
    if not isinstance(grids, dict) or not isinstance(grids.get("cells"), dict):
        raise SelectionError(f"{path} holds no cells table; run make refine again")
    return grids


def targets(args, data):
    temperatures = corners.parse_temperatures(args.temp)
    per_kit = {}
    chosen = []
    for kit, cell in select_cells(data, args):
        kit_info = data["kits"][kit]
        check_netlist(args.cells, cell, kit_info["cells"][cell], args.flavour)
        if kit not in per_kit:
            per_kit[kit] = (supplies_for(args, kit_info["vdd"]), load_grids(args.grids, kit),
                            {temperature: driver.load_kit(shape_folder(args), kit, temperature)
                             for temperature in temperatures})
        supplies, grids, shapes = per_kit[kit]
        for temperature in temperatures:
            chosen.append((kit, cell, temperature, supplies, grids, shapes[temperature]))
    return chosen


# RUN

def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  " + "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]


def main(argv):
    args, status = parse(argv)
    if args is None:
        return status
    if args.at is not None:
        if args.flavour != "extracted":
            print("lojit scale: --at interpolates the extracted libraries only", file=sys.stderr)
            return 2
        return at_main(args)
    try:
        data = load_cells(args.cells)
        work = targets(args, data)
    except (ValueError, OSError) as error:
        print(f"lojit scale: {error}", file=sys.stderr)
        return 2

    started = clock.time()
    for temperature in sorted({entry[2] for entry in work}):
        note = corners.extrapolation_note(temperature)
        if note:
            pool.log(f"lojit scale: {note}")
    try:
        server, reason = jobserver.JobServer.from_environment() if args.jobs == "make" else (None, None)
    except jobserver.JobServerError as error:
        print(f"lojit scale: {error}", file=sys.stderr)
        return 2

    tasks, plans = [], {}
    for kit, cell, temperature, supplies, grids, shape in work:
        name = f"{kit}__{cell}__{corners.temperature_tag(temperature)}"
        plan = plans[name] = {"label": f"{kit} {cell} {temperature:g} C",
                              "target": (kit, cell, temperature, supplies, shape),
                              "counts": dict.fromkeys(characterize.COUNTS, 0), "result": None, "seconds": None}
        try:
            plan["groups"] = characterize.target_groups(data["kits"][kit]["cells"][cell], grids, kit, cell)
        except ValueError as error:
            plan["result"] = {"ok": False, "error": f"{type(error).__name__}: {error}"}
            print(f"lojit scale: {plan['label']} failed: {plan['result']['error']}", file=sys.stderr, flush=True)
            continue
        for group in plan["groups"]:
            if group["kit_index"]:
                pool.log(f"{kit} {cell} {characterize.arc_key(group['arc'])}: no grids given, the kit's index is used")
        tasks.append((name, (data, kit, cell, temperature, os.path.abspath(args.out), args.flavour, shape,
                             plan["groups"]), characterize.target_parts(plan["groups"], supplies,
                                                                       data["kits"][kit]["vdd"])))

    def part_done(name, part, value, left):
        plan = plans[name]
        for key, count in value["counts"].items():
            plan["counts"][key] += count
        pool.log(f"{plan['label']}: {characterize.part_label(plan['groups'], part)} in {value['state']} done, "
                 f"{left} parts left")

    def finished(name, result, times):
        plan = plans[name]
        kit, cell, temperature, supplies, shape = plan["target"]
        if result["ok"]:
            measured = {part: value["figures"] for part, value in result["value"].items()}
            try:
                plan["written"] = characterize.write_target(
                    data, kit, cell, temperature, supplies, plan["groups"], measured, out=args.out,
                    flavour=args.flavour, shape=shape, root=str(netlists.PROJECT_ROOT), log=pool.log)
            except (ValueError, OSError, characterize.PointError) as error:
                result = {"ok": False, "error": f"{type(error).__name__}: {error}"}
        plan["result"] = result
        plan["seconds"] = times["ended"] - times["started"] if times["started"] else 0.0
        counts = plan["counts"]
        if not result["ok"]:
            print(f"lojit scale: {plan['label']} failed: {result['error']}", file=sys.stderr, flush=True)
            return
        pool.log(f"{kit} {cell} {temperature:g} C: {len(supplies)} supplies, {counts['points']} points, "
                 f"{counts['runs']} transients simulated and {counts['hits']} from the cache ({counts['reruns']} "
                 f"reruns: {counts['doublings']} window doublings, {counts['step_retries']} after 'timestep too "
                 f"small', the rest for convergence), {times['sessions']} sessions, {times['seconds']:.1f} s of "
                 f"workers")
        pool.log(f"lojit scale: {plan['label']} done, {len(plan['written']['libraries'])} libraries, "
                 f"{counts['runs']} transients simulated, {counts['hits']} cache hits, {plan['seconds']:.0f} s")

    jobs = pool.default_jobs() if args.jobs == "make" else args.jobs
    if server is not None:
        pool.log(f"lojit scale: {len(tasks)} targets on one worker and one more for each token that make's "
                 f"jobserver lends, at most {jobs}")
    else:
        if reason:
            jobs = 1
            pool.log(f"lojit scale: {reason}, so one worker")
        pool.log(f"lojit scale: {len(tasks)} targets on {min(jobs, sum(len(parts) for *_, parts in tasks))} workers")
    try:
        pool.run_shared(_open_target, _measure_part, tasks, jobs, os.path.join(args.out, "run"), jobserver=server,
                        done=finished, part_done=part_done)
    finally:
        if server is not None:
            server.close()

    # SUMMARY
    rows = [("target", "result", "transients", "cache hits", "seconds")]
    runs = hits = failed = 0
    for name, plan in plans.items():
        counts = plan["counts"]
        path = misses_path(args.out, name, args.flavour)
        if plan["result"]["ok"]:
            runs += counts["runs"]
            hits += counts["hits"]
            rows.append((plan["label"], "written", str(counts["runs"]), str(counts["hits"]), f"{plan['seconds']:.0f}"))
            path.unlink(missing_ok=True)
        else:
            failed += 1
            rows.append((plan["label"], "failed", "-", "-", "-"))
            pool.write_text(path, f"{plan['label']} {plan['result']['error']}\n")
    pool.log("lojit scale: summary")
    for line in table(rows):
        pool.log(line)
    pool.log(f"lojit scale: {len(plans) - failed} of {len(plans)} targets written, {runs} transients "
             f"simulated, {hits} cache hits, {clock.time() - started:.0f} s wall")
    return 1 if failed else 0


def misses_path(out, name, flavour="extracted"):
    """One file per failed target, so that targets run side by side never write over each other's."""
    root = Path(out) / "misses"
    return (root if flavour == "extracted" else root / flavour) / f"{name}.txt"


def _open_target(data, kit, cell, temperature, out, flavour, shape, groups):
    deck = characterize.open_deck(data, kit, cell, temperature, flavour=flavour, out=out,
                                  root=str(netlists.PROJECT_ROOT), shape=shape)
    deck.progress = lambda count: pool.log(f"{kit} {cell} {temperature:g} C: {count} points done in this worker")
    return deck, groups


def _measure_part(session, part):
    deck, groups = session
    before = deck.counts()
    figures = characterize.measure_part(deck, groups, part)
    return {"figures": figures, "state": figures["state"],
            "counts": {name: count - before[name] for name, count in deck.counts().items()}}


def shape_folder(args):
    """The driver shapes lie beside the refined grids; with --grids none, in the project's grids folder."""
    return Path(netlists.PROJECT_ROOT) / "grids" if args.grids == "none" else Path(args.grids)


# MERGE

def scale_command(args, kit, base, temperature, supplies):
    """The lojit scale run that writes the given single-cell libraries."""
    words = ["lojit scale", f"--lib {kit}", f"--cell {base}"]
    if temperature != float(TEMPERATURES):
        words.append(f"--temp={temperature:g}")
    if args.vdd_noise != AMPLITUDES:
        words.append(f"--vdd-noise {args.vdd_noise}")
    words.append("--supplies " + ",".join(f"{vdd:.2f}" for vdd in supplies))
    if getattr(args, "flavour", "extracted") != "extracted":
        words.append(f"--flavour {args.flavour}")
    if args.cells != CELLS_FILE:
        words.append(f"--cells {args.cells}")
    if args.out != "build":
        words.append(f"--out {args.out}")
    return " ".join(words)


def merge_main(argv):
    from . import liberty

    parser = ArgumentParser(prog="lojit libs",
                            description="Merge the single-cell libraries of the chosen cells into one library "
                                        "per kit and corner.")
    add_selection(parser)
    parser.add_argument("--out", default="build", help="folder that lojit scale wrote (default build)")
    parser.add_argument("--flavour", default="extracted", choices=["extracted", "plain"],
                        help="netlist flavour of the libraries (default extracted)")
    args, status = parse_or_status(parser, argv)
    if args is None:
        return status

    # every part present before anything is written
    plan, missing, skipped = [], {}, []
    try:
        data = load_cells(args.cells)
        chosen = select_cells(data, args)
        temperatures = corners.parse_temperatures(args.temp)
        left = left_out(args)
        for kit in dict.fromkeys(kit for kit, _ in chosen):
            root = characterize.lib_root(args.out, kit, args.flavour)
            for temperature in temperatures:
                cells, gone = kept_cells(left, chosen, kit, temperature)
                skipped += gone
                if not cells:
                    continue
                for vdd in supplies_for(args, data["kits"][kit]["vdd"]):
                    corner = corners.corner_name("tt", temperature, vdd)
                    parts = [root / corner / f"{cell}.lib" for cell in cells]
                    for cell, part in zip(cells, parts):
                        if not part.is_file():
                            base = data["kits"][kit]["cells"][cell]["base"]
                            missing.setdefault((kit, base, temperature), []).append(vdd)
                    plan.append((root / f"lojit_{kit}__{corner}.lib", parts))
    except ValueError as error:
        print(f"lojit libs: {error}", file=sys.stderr)
        return 2
    for entry in skipped:
        if plan:
            print(f"lojit libs: {leave_out_line(entry)}, so the libraries at {entry['temperature']:g} C are "
                  "merged without it")
        else:
            print(f"lojit libs: {leave_out_line(entry)}, and nothing else was asked for", file=sys.stderr)
    if not plan:
        return 2
    if missing:
        for (kit, base, temperature), supplies in missing.items():
            print(f"lojit libs: {kit} {base} has no single-cell library at {temperature:g} C and "
                  f"{', '.join(f'{vdd:.2f}' for vdd in supplies)} V; run "
                  f"{scale_command(args, kit, base, temperature, supplies)}", file=sys.stderr)
        return 2

    # Each corner is merged into NAME.tmp and renamed only when every corner has merged, so a
    # garbled part leaves the merged libraries of the last good run as they were.
    staged = []
    try:
        for target, parts in plan:
            temporary = target.with_name(target.name + ".tmp")
            staged.append((temporary, target, len(parts)))
            liberty.merge_libraries([str(part) for part in parts], str(temporary))
        for temporary, target, count in staged:
            os.replace(temporary, target)
            pool.log(f"lojit libs: {target} ({count} cells)")
    except liberty.LibertyError as error:
        print(f"lojit libs: {error}", file=sys.stderr)
        return 1
    finally:
        for temporary, _, _ in staged:
            temporary.unlink(missing_ok=True)
    return 0


# CORNERS LEFT OUT

def left_out(args):
    """The record of lojit leave-out beside the libraries; it concerns the extracted netlists alone."""
    from ..clock import leaveout
    if getattr(args, "flavour", "extracted") != "extracted":
        return []
    try:
        return leaveout.read_record(args.out)
    except leaveout.ReportError as error:
        raise SelectionError(str(error)) from None


def kept_cells(entries, chosen, kit, temperature):
    """The kit's chosen cells that are not left out at the temperature, and the entries of those that are."""
    from ..clock import leaveout
    cells, gone = [], []
    for key, cell in chosen:
        if key != kit:
            continue
        entry = leaveout.find(entries, kit, cell, temperature)
        if entry is None:
            cells.append(cell)
        else:
            gone.append(entry)
    return cells, gone


def leave_out_line(entry):
    from ..clock import leaveout
    return leaveout.line(entry)


# LIBRARIES BETWEEN CHARACTERISED SUPPLIES

INTERPOLATED = "Interpolated in supply by lojit scale --at between {low} and {high}"
_INTERPOLATED = re.compile(r"Interpolated in supply by lojit scale --at between (\w+) and (\w+)")
_NEIGHBOUR = re.compile(r"Neighbour (\w+)/(\S+\.lib) sha256 ([0-9a-f]{64})")
AT_FOLDER = "at"   # under build/lib/KIT, apart from the characterised libraries


def at_root(out, kit):
    return Path(out) / "lib" / kit / AT_FOLDER


def file_sha256(path):
    import hashlib
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def at_supplies(text):
    values = []
    for item in text.split(","):
        try:
            value = round(float(item), 6)
        except ValueError:
            raise SelectionError(f"--at {text!r}: {item!r} is not a supply in volts") from None
        corners.corner_name("tt", 25, value)
        if value not in values:
            values.append(value)
    return values


def interpolated_from(path):
    """The two corners a library written by lojit scale --at lies between, or None for a characterised one."""
    with open(path) as handle:
        head = handle.read(4096)
    found = _INTERPOLATED.search(head)
    return found.groups() if found else None


def stale_neighbours(path):
    """Neighbour libraries that changed or went missing since lojit scale --at wrote the library at path;
    each cell of it names its two neighbours with their SHA-256."""
    text = Path(path).read_text()
    named = _NEIGHBOUR.findall(text)
    if not named:
        return [f"{path} names no neighbour libraries"]
    root = Path(path).parent
    while root.name != AT_FOLDER and root != root.parent:
        root = root.parent
    changed = []
    for corner, name, digest in named:
        neighbour = root.parent / corner / name
        if not neighbour.is_file():
            changed.append(f"{neighbour} is missing")
        elif file_sha256(neighbour) != digest:
            changed.append(f"{neighbour} changed")
    return changed


def at_plan(args, data):
    """Every library to write, as (kit, temperature, vdd, low, high, cells); checked whole before any is written."""
    wanted = at_supplies(args.at)
    chosen = select_cells(data, args)
    temperatures = corners.parse_temperatures(args.temp)
    left = left_out(args)
    plan, returned, skipped = [], [], []
    for kit in dict.fromkeys(kit for kit, _ in chosen):
        characterised = supplies_for(args, data["kits"][kit]["vdd"])
        for temperature in temperatures:
            skipped += kept_cells(left, chosen, kit, temperature)[1]
        for vdd in wanted:
            try:
                low, high = interpolation.neighbours(characterised, vdd)
            except ValueError as error:
                raise SelectionError(f"{kit}: {error}, so lojit scale --at cannot write it") from None
            for temperature in temperatures:
                cells = kept_cells(left, chosen, kit, temperature)[0]
                if low == high:
                    returned.append((kit, temperature, vdd))
                    continue
                if not cells:
                    continue
                missing = []
                for supply in (low, high):
                    corner = corners.corner_name("tt", temperature, supply)
                    for cell in cells:
                        path = Path(args.out) / "lib" / kit / corner / f"{cell}.lib"
                        if not path.is_file():
                            missing.append((cell, supply, path))
                        elif interpolated_from(path) is not None:
                            raise SelectionError(f"{path}, a neighbour of {vdd:.2f} V, is itself interpolated; "
                                                 "characterise that supply first")
                if missing:
                    cell, supply, path = missing[0]
                    base = data["kits"][kit]["cells"][cell]["base"]
                    raise SelectionError(f"{kit} {base} has no library at {supply:.2f} V and {temperature:g} C "
                                         f"({path}), a neighbour of {vdd:.2f} V; run "
                                         f"{scale_command(args, kit, base, temperature, [supply])}")
                plan.append((kit, temperature, vdd, low, high, cells))
    return plan, returned, skipped


def interpolated_library(args, data, kit, temperature, vdd, low, high, cell):
    """One cell's library at vdd from its libraries at low and high."""
    from . import kitlib, liberty

    corner_low, corner, corner_high = (corners.corner_name("tt", temperature, supply) for supply in (low, vdd, high))
    root = Path(args.out) / "lib" / kit
    paths = [root / corner_low / f"{cell}.lib", root / corner_high / f"{cell}.lib"]
    below, above = (liberty.read_library(str(path)) for path in paths)
    where = f"{kit} {cell} at {vdd:.2f} V"
    if below["header"].get("driver_waveform") != above["header"].get("driver_waveform"):
        raise SelectionError(f"{where}: the libraries at {low:.2f} and {high:.2f} V hold other driver waveforms; "
                             "characterise both again")
    for name, library in ((corner_low, below), (corner_high, above)):
        if cell not in library["cells"] or len(library["cells"]) != 1:
            raise SelectionError(f"{where}: {root / name / (cell + '.lib')} does not hold {cell} alone")
    header = kitlib.read_header(os.path.expandvars(data["kits"][kit]["liberty"]))
    header["driver_waveform"] = below["header"]["driver_waveform"]
    share = (vdd - low) / (high - low)
    try:
        entry = interpolation.interpolate_cell(
            below["cells"][cell], above["cells"][cell], share,
            lambda timings: characterize.max_capacitance(timings, header["default_max_transition"]), where)
    except (ValueError, characterize.PointError) as error:
        raise SelectionError(str(error)) from None
    comments = [INTERPOLATED.format(low=corner_low, high=corner_high) + "; do not edit.",
                f"Every table value and pin capacitance lies {share:.6g} of the way from the {low:.2f} V "
                f"library to the {high:.2f} V one, and no ngspice run was made at {vdd:.2f} V. "
                "max_capacitance is derived again from the interpolated tables."]
    # the neighbours' own record of flavour, models and driver shape
    comments += [line for line in below["comments"] if not line.startswith("Generated by")]
    corner_entry = {"name": corner, "process": "tt", "voltage": vdd, "temperature": float(temperature),
                    "kit_prefix": cell[: cell.index("__") + 2], "comments": comments}
    entry["comments"] = entry["comments"] + [f"Neighbour {path.parent.name}/{path.name} sha256 {file_sha256(path)}"
                                             for path in paths]
    return header, corner_entry, entry


def at_main(args):
    from . import liberty

    try:
        data = load_cells(args.cells)
        plan, returned, skipped = at_plan(args, data)
        written = []
        for kit, temperature, vdd, low, high, cells in plan:
            parts = [interpolated_library(args, data, kit, temperature, vdd, low, high, cell) for cell in cells]
            written.append((kit, temperature, vdd, low, high, cells, parts))
    except (ValueError, OSError, liberty.LibertyError) as error:
        print(f"lojit scale: {error}", file=sys.stderr)
        return 2
    for entry in skipped:
        if plan or returned:
            print(f"lojit scale: {leave_out_line(entry)}, so the --at libraries at {entry['temperature']:g} C are "
                  "written without it")
        else:
            print(f"lojit scale: {leave_out_line(entry)}, and nothing else was asked for", file=sys.stderr)
    if skipped and not plan and not returned:
        return 2

    for kit, temperature, vdd in returned:
        corner = corners.corner_name("tt", temperature, vdd)
        pool.log(f"lojit scale: {vdd:.2f} V is characterised, so {kit} keeps its own library "
                 f"{Path(args.out) / 'lib' / kit / f'lojit_{kit}__{corner}.lib'}")
    # an --at library is never written over a characterised one
    for kit, temperature, vdd, low, high, cells, parts in written:
        corner = corners.corner_name("tt", temperature, vdd)
        for cell in cells:
            path = Path(args.out) / "lib" / kit / corner / f"{cell}.lib"
            if path.is_file() and interpolated_from(path) is None:
                pool.log(f"lojit scale: {path} is characterised; the interpolated one goes to "
                         f"{at_root(args.out, kit) / corner} beside it and lojit sta keeps the characterised one")
    if not written:
        return 0

    # single-cell libraries first, then each corner merged into NAME.tmp and renamed
    staged = []
    try:
        for kit, temperature, vdd, low, high, cells, parts in written:
            corner = corners.corner_name("tt", temperature, vdd)
            folder = at_root(args.out, kit) / corner
            folder.mkdir(parents=True, exist_ok=True)
            paths = []
            for cell, (header, corner_entry, entry) in zip(cells, parts):
                path = folder / f"{cell}.lib"
                liberty.write_library(str(path), header, corner_entry, [entry])
                paths.append(str(path))
            target = at_root(args.out, kit) / f"lojit_{kit}__{corner}.lib"
            temporary = target.with_name(target.name + ".tmp")
            staged.append((temporary, target, len(paths), low, high))
            liberty.merge_libraries(paths, str(temporary))
        for temporary, target, count, low, high in staged:
            os.replace(temporary, target)
            pool.log(f"lojit scale: {target} ({count} cells), interpolated between {low:.2f} and {high:.2f} V")
    except liberty.LibertyError as error:
        print(f"lojit scale: {error}", file=sys.stderr)
        return 1
    finally:
        for temporary, *_ in staged:
            temporary.unlink(missing_ok=True)
    return 0
