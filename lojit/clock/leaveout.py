"""lojit leave-out: a cell whose chain misses a gate at a temperature leaves its corners there."""

import json
import math
import os
import re
import sys
from pathlib import Path

from .. import pending
from ..args import ArgumentParser, parse_or_status
from ..engine import pool
from ..library import corners
from . import jitter, pathcheck, sta

RECORD = "leave_out.json"
MARK = "left out by lojit leave-out"
SETS = ("ci", "release")


class ReportError(ValueError):
    """A gate report or the record is missing or cannot be read (exit status 2)."""


# NUMBERS

def number(row, key, where):
    value = row.get(key) if isinstance(row, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{where}: {key} is {value!r}, not a finite number")
    return float(value)


def verdict(row, where):
    if not isinstance(row.get("passed"), bool):
        raise ReportError(f"{where}: passed is {row.get('passed')!r}, not true or false")
    return row["passed"]


def edge_of(row, where):
    if row.get("edge") not in ("rise", "fall"):
        raise ReportError(f"{where}: edge is {row.get('edge')!r}, not rise or fall")
    return row["edge"]


def read_json(path, command):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing; run {command}")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise ReportError(f"{path} cannot be read as JSON ({error}); run {command} again") from None


# GATES
# A row misses when its report says so or when its figures lie outside the gate's own bound, so that
# no report is taken as a pass on its word alone.

def path_miss(row, where):
    sta_ns, spice_ns = number(row, "sta_ns", where), number(row, "spice_ns", where)
    supply, edge = number(row, "supply", where), edge_of(row, where)
    if not spice_ns > 0:
        raise ReportError(f"{where}: the transient path delay {spice_ns} ns is not positive")
    if verdict(row, where) and pathcheck.path_passes(sta_ns, spice_ns):
        return None
    error = 100 * pathcheck.path_error(sta_ns, spice_ns)
    bound = 100 * pathcheck.PATH_BOUND
    return {"gate": "timed path", "edge": edge, "supply": supply, "error": error, "unit": "%", "bound": bound,
            "share": abs(error) / bound,
            "text": f"timed path, {edge} input at {supply:.2f} V: OpenSTA {sta_ns * 1e3:.2f} against ngspice "
                    f"{spice_ns * 1e3:.2f} ps, {error:+.2f}% (bound {bound:g}%)"}


def dc_jitter_miss(row, where):
    sta_ps, spice_ps = number(row, "sta_ps", where), number(row, "spice_ps", where)
    amplitude, edge = number(row, "amplitude", where), edge_of(row, where)
    if verdict(row, where) and pathcheck.jitter_passes(sta_ps, spice_ps):
        return None
    error, bound = sta_ps - spice_ps, pathcheck.jitter_limit_ps(spice_ps)
    return {"gate": "DC jitter", "edge": edge, "amplitude": amplitude, "error": error, "unit": "ps", "bound": bound,
            "share": abs(error) / bound,
            "text": f"DC jitter, {edge} input at {amplitude:g} V: OpenSTA {sta_ps:.2f} against ngspice {spice_ps:.2f} ps, "
                    f"{error:+.2f} ps (bound {bound:.2f} ps)"}


def tie_miss(row, amplitude, where):
    tie, predicted = number(row, "tie_pp_ps", where), number(row, "predicted_ps", where)
    edge = edge_of(row, where)
    if verdict(row, where) and jitter.tie_passes(tie, predicted):
        return None
    error, bound = tie - predicted, jitter.tie_limit_ps(predicted)
    return {"gate": "transient", "edge": edge, "amplitude": amplitude, "error": error, "unit": "ps", "bound": bound,
            "share": abs(error) / bound,
            "text": f"transient TIE, {edge} input at {amplitude:g} V: TIE p-p {tie:.2f} against {predicted:.2f} ps "
                    f"predicted, {error:+.2f} ps (bound {bound:.2f} ps)"}


def latency_miss(row, amplitude, where):
    mean, delay = number(row, "latency_mean_ns", where), number(row, "sta_delay_ns", where)
    edge = edge_of(row, where)
    if not delay > 0:
        raise ReportError(f"{where}: the STA delay {delay} ns is not positive")
    if verdict(row, where) and jitter.latency_passes(mean, delay):
        return None
    error, bound = 100 * jitter.latency_error(mean, delay), 100 * jitter.LATENCY_BOUND
    return {"gate": "mean latency", "edge": edge, "amplitude": amplitude, "error": error, "unit": "%",
            "bound": bound, "share": abs(error) / bound,
            "text": f"mean latency, {edge} input at {amplitude:g} V: {mean:.4f} against {delay:.4f} ns from STA, "
                    f"{error:+.2f}% (bound {bound:g}%)"}


def worst(misses):
    """The miss of largest share of its bound; the first of equal ones."""
    return max(misses, key=lambda miss: miss["share"]) if misses else None


# REPORTS

def pathcheck_name(chain, temperature):
    if math.isclose(temperature, float(chain["temperature"])):
        return "pathcheck.json"
    return f"pathcheck_{corners.temperature_tag(temperature)}.json"


def spice_name(chain, amplitude, temperature):
    if math.isclose(temperature, float(chain["temperature"])):
        return f"jitter_{amplitude:g}.json"
    return f"jitter_{amplitude:g}_{temperature:g}C.json"


def timed_points(timing, temperature):
    """(amplitude, edge) of every sta.json row at the temperature."""
    return {(round(float(row["amplitude"]), 6), row["edge"]) for row in timing["rows"]
            if math.isclose(float(row["temp"]), temperature)}


def pathcheck_misses(folder, chain, temperature, timing=None):
    name = pathcheck_name(chain, temperature)
    command = f"lojit pathcheck {folder}" + ("" if name == "pathcheck.json" else f" --temp={temperature:g}")
    rows = read_json(Path(folder) / name, command)
    where = f"{Path(folder) / name}"
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise ReportError(f"{where} holds no list of gate rows; run {command} again")
    misses, counted, checked = [], {"timed path": 0, "DC jitter": 0}, set()
    for index, row in enumerate(rows, 1):
        at = f"{where} row {index}"
        if not math.isclose(number(row, "temp", at), temperature):
            raise ReportError(f"{at} is at {row['temp']:g} C, not {temperature:g} C; run {command} again")
        check = row.get("check")
        if check == "clean source" and row.get("informational") is True:
            continue
        if check not in counted:
            raise ReportError(f"{at}: check {check!r} is not one that lojit pathcheck writes")
        counted[check] += 1
        if check == "DC jitter":
            checked.add((round(number(row, "amplitude", at), 6), edge_of(row, at)))
        found = path_miss(row, at) if check == "timed path" else dc_jitter_miss(row, at)
        if found:
            misses.append(dict(found, report=name))
    empty = [check for check, count in counted.items() if not count]
    if empty:
        raise ReportError(f"{where} holds no {empty[0]} row; run {command} again")
    # a report of fewer amplitudes than sta.json times would leave the SDC's own amplitude unjudged
    unjudged = sorted(timed_points(timing, temperature) - checked) if timing is not None else []
    if unjudged:
        amplitude, edge = unjudged[0]
        raise ReportError(f"{where} holds no DC jitter row for the {edge} input at {amplitude:g} V, which sta.json "
                          f"times; run {command} again")
    return misses


def spice_misses(folder, chain, amplitude, temperature):
    name = spice_name(chain, amplitude, temperature)
    command = (f"lojit spice {Path(folder) / 'chain.v'} --noise sine:100MHz:{amplitude:g} --temp={temperature:g} "
               f"--report {name}")
    report = read_json(Path(folder) / name, command)
    where = f"{Path(folder) / name}"
    if not isinstance(report, dict) or report.get("generator") != "lojit spice":
        raise ReportError(f"{where} is not a report of lojit spice; run {command} again")
    if not math.isclose(number(report, "temperature", where), temperature):
        raise ReportError(f"{where} is at {report['temperature']:g} C, not {temperature:g} C; run {command} again")
    if not math.isclose(number(report.get("noise"), "amplitude_v", f"{where} noise"), amplitude):
        raise ReportError(f"{where} is at {report['noise']['amplitude_v']:g} V, not {amplitude:g} V; "
                          f"run {command} again")
    rows = report.get("gates")
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise ReportError(f"{where} holds no list of gates; run {command} again")
    misses, seen = [], set()
    for index, row in enumerate(rows, 1):
        at = f"{where} gate {index}"
        check = row.get("check")
        if check == "transient against DC":
            found = tie_miss(row, amplitude, at)
        elif check == "mean latency":
            found = latency_miss(row, amplitude, at)
        else:
            raise ReportError(f"{at}: check {check!r} is not one that lojit spice writes")
        seen.add((check, row["edge"]))
        if found:
            misses.append(dict(found, report=name))
    wanted = {(check, edge) for check in ("transient against DC", "mean latency") for edge in ("rise", "fall")}
    if seen != wanted:
        check, edge = sorted(wanted - seen)[0]
        raise ReportError(f"{where} holds no {check} gate on the {edge} input; run {command} again")
    return misses


def read_chain(folder):
    path = Path(folder) / "chain.json"
    chain = read_json(path, f"lojit chain ... --out {folder} (make chains)")
    if not isinstance(chain, dict):
        raise ReportError(f"{path} holds no chain record; run lojit chain again")
    for key in ("kit", "cell", "base", "temperature"):
        if key not in chain:
            raise ReportError(f"{path} has no {key}; run lojit chain again")
    number(chain, "temperature", str(path))
    timing = read_json(Path(folder) / "sta.json", f"lojit sta {Path(folder) / 'chain.v'}")
    temperatures = timing.get("temperatures") if isinstance(timing, dict) else None
    if not isinstance(temperatures, list) or not temperatures or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) for value in temperatures):
        raise ReportError(f"{Path(folder) / 'sta.json'} names no temperatures; run lojit sta again")
    return chain, timing


def chain_misses(folder, amplitudes, temperatures, previous=()):
    """{temperature: misses} over every gate report of one chain; each report must be there. A temperature
    that sta.json no longer times, because an earlier run left it out, cannot be judged again, so its
    entry of that run is carried over; any other temperature missing from sta.json is refused."""
    chain, timing = read_chain(folder)
    timed = [float(value) for value in timing["temperatures"]]
    found, carried = {}, []
    for temperature in timed:
        found.setdefault(temperature, []).extend(pathcheck_misses(folder, chain, temperature, timing))
    for temperature in temperatures:
        if not any(math.isclose(temperature, value) for value in timed):
            entry = find(list(previous), chain["kit"], chain["cell"], temperature)
            if entry is None:
                raise ReportError(f"{Path(folder) / 'sta.json'} does not time {temperature:g} C, so its noise "
                                  f"transients cannot be judged; run lojit sta {Path(folder) / 'chain.v'} again")
            carried.append(entry)
            continue
        for amplitude in amplitudes:
            found.setdefault(temperature, []).extend(spice_misses(folder, chain, amplitude, temperature))
    return chain, timing, found, carried


# LIBRARIES

def configuration(kit, temperature):
    """The sign-off configuration of a kit and temperature (sky130hdll_n40C)."""
    tag = corners.temperature_tag(temperature)
    return f"sky130{kit}" + ("" if tag == "025C" else f"_{tag}")


def merged_libraries(build, kit, temperature):
    """Every merged library of the kit at the temperature, characterised and lojit scale --at's."""
    tag = corners.temperature_tag(temperature)
    found = []
    for root in (Path(build) / "lib" / kit, Path(build) / "lib" / kit / "at"):
        for path in sorted(root.glob(f"lojit_{kit}__tt_{tag}_*.lib")):
            corners.parse_corner_name(path.stem.split("__", 1)[1])
            found.append(path)
    return found


def cells_of(path):
    return re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', Path(path).read_text(), re.M)


def without(path, cells):
    """The parts that merge the library at path again without the cells; None when it holds none of them."""
    names = cells_of(path)
    dropped = [name for name in names if name in cells]
    if not dropped:
        return None
    corner = Path(path).stem.split("__", 1)[1]
    parts = [Path(path).parent / corner / f"{name}.lib" for name in names if name not in cells]
    if not parts:
        raise ReportError(f"{path} holds {' and '.join(dropped)} alone; a corner with no cell left must leave the "
                          "sign-off configuration instead")
    missing = [part for part in parts if not part.is_file()]
    if missing:
        raise ReportError(f"{missing[0]} is missing, so {path} cannot be merged again without "
                          f"{' and '.join(dropped)}; run make libs")
    return parts


# RECORD

def record_path(build):
    return Path(build) / RECORD


def read_record(build):
    """The left-out entries of the last lojit leave-out run, or none before it has run."""
    path = record_path(build)
    if not path.is_file():
        return []
    command = "lojit leave-out (make leave-out)"
    record = read_json(path, command)
    if not isinstance(record, dict) or record.get("generator") != "lojit leave-out" \
            or not isinstance(record.get("left_out"), list):
        raise ReportError(f"{path} is not a record of lojit leave-out; run {command} again")
    entries = record["left_out"]
    for entry in entries:
        if not isinstance(entry, dict) or not all(isinstance(entry.get(key), str) for key in ("kit", "cell", "reason")):
            raise ReportError(f"{path} holds an entry without kit, cell and reason; run {command} again")
        number(entry, "temperature", str(path))
    return entries


def find(entries, kit, cell, temperature):
    return next((entry for entry in entries if entry["kit"] == kit and entry["cell"] == cell
                 and math.isclose(entry["temperature"], temperature)), None)


def line(entry):
    return f"{entry['kit']} {entry['cell']} at {entry['temperature']:g} C is {MARK} ({entry['reason']})"


# SDC

def library_corner(path):
    name = Path(path).name
    return Path(path).stem.split("__", 1)[1] if name.startswith("lojit_") else Path(path).parent.name


def sdc_without(timing, gone, notes):
    """chain_jitter.sdc from sta.json over the temperatures kept, as lojit sta writes it; None when none is kept."""
    kept = [float(value) for value in timing["temperatures"] if not any(math.isclose(value, item) for item in gone)]
    rows = [row for row in timing["rows"] if any(math.isclose(row["temp"], value) for value in kept)]
    if not rows:
        return None
    chosen = max(row["amplitude"] for row in rows)
    row = sta.worst(rows, chosen)
    vmin, vmax, vdd = row["vmin"], row["vmax"], row["vdd"]
    libraries = []
    for supply in (vmin, vmax):
        corner = corners.corner_name("tt", row["temp"], supply)
        found = [path for path in timing["libraries"] if library_corner(path) == corner]
        if not found:
            raise ReportError(f"sta.json names no library at {corner}; run lojit sta again")
        libraries.append(found[0])
    note = f"Amplitude {chosen:g} V is the largest timed; supplies {vmin:.2f} and {vmax:.2f} V around {vdd:.2f} V."
    text = sta.jitter_sdc(row, libraries, kept, note)
    head, last = text.rstrip("\n").rsplit("\n", 1)
    return "\n".join([head] + [f"# {item}" for item in notes] + [last]) + "\n"


# PENDING LIST

def pending_key(kit, cell, temperature, chosen_set):
    tag = corners.temperature_tag(temperature)
    return f"{configuration(kit, temperature)}-{chosen_set}:liberty:{cell}/tt_{tag}_*/present"


def pending_text(text, rows, chosen_set):
    """The list with the rows of earlier runs of ours in this set replaced by these; every other line as it
    was, the rows of the other set among them."""
    kept = []
    for item in text.splitlines():
        found = None if item.lstrip().startswith("#") else pending.ROW.match(item)
        ours = found is not None and found.group(2).startswith(MARK) \
            and found.group(1).split(":", 1)[0].endswith(f"-{chosen_set}")
        if not ours:
            kept.append(item)
    while kept and not kept[-1].strip():
        kept.pop()
    return "\n".join(kept + [f"{key}  {MARK}: {reason}" for key, reason in rows]) + "\n"


# RUN

def parse(argv):
    parser = ArgumentParser(prog="lojit leave-out",
                            description="Leave a cell's corners at a temperature where its chain misses a gate "
                                        "out of the merged libraries and the chain's SDC, and list them.")
    parser.add_argument("chains", nargs="+", help="chain folders checked by lojit pathcheck and lojit spice")
    parser.add_argument("--noise", required=True, help="comma list of the noise amplitudes in V that lojit spice ran")
    parser.add_argument("--noise-temp", required=True, help="comma list of the temperatures in C that lojit spice ran")
    parser.add_argument("--set", required=True, choices=SETS, help="the sign-off set of the run")
    parser.add_argument("--build", default="build", help="folder that holds lib/ and the record (default build)")
    parser.add_argument("--pending", default="signoff/pending", help="the list of open items (default signoff/pending)")
    parser.add_argument("--signoff", default="signoff", help="folder of the sign-off configurations (default signoff)")
    return parse_or_status(parser, argv)


def plan(args):
    amplitudes = []
    for item in args.noise.split(","):
        try:
            value = round(float(item), 6)
        except ValueError:
            raise ReportError(f"--noise {args.noise!r}: {item!r} is not an amplitude in volts") from None
        if not 0 < value < 1:
            raise ReportError(f"--noise {args.noise!r}: {item!r} is not an amplitude in volts")
        if value not in amplitudes:
            amplitudes.append(value)
    temperatures = corners.parse_temperatures(args.noise_temp)
    previous = read_record(args.build)
    entries, chains = {}, []
    for folder in args.chains:
        chain, timing, found, carried = chain_misses(folder, amplitudes, temperatures, previous)
        chains.append((Path(folder), chain, timing))
        for entry in carried:
            key = (entry["kit"], entry["cell"], float(entry["temperature"]))
            entries[key] = dict(entry, carried=True, libraries=[], corners=[])
        for temperature, misses in found.items():
            if not misses:
                continue
            key = (chain["kit"], chain["cell"], temperature)
            entry = entries.setdefault(key, {"kit": chain["kit"], "cell": chain["cell"], "base": chain["base"],
                                             "temperature": temperature, "chains": [], "misses": []})
            entry["chains"].append(Path(folder).name)
            entry["misses"] += [dict(miss, chain=Path(folder).name) for miss in misses]
    for entry in entries.values():
        if entry.get("carried"):
            continue
        name = configuration(entry["kit"], entry["temperature"])
        if not (Path(args.signoff) / f"{name}.toml").is_file():
            raise ReportError(f"{Path(args.signoff) / name}.toml is missing, so {entry['kit']} at "
                              f"{entry['temperature']:g} C has no sign-off configuration to list the cell under")
        chosen = worst(entry["misses"])
        gates = sorted({miss["gate"] for miss in entry["misses"]})
        entry["worst"] = chosen
        entry["reason"] = (f"{' and '.join(gates)} {'gates miss' if len(gates) > 1 else 'gate misses'} on "
                           f"{chosen['chain']} at {entry['temperature']:g} C, worst {chosen['text']}, "
                           f"{len(entry['misses'])} {'misses' if len(entry['misses']) > 1 else 'miss'} in all")
        entry["pending"] = pending_key(entry["kit"], entry["cell"], entry["temperature"], args.set)
        entry["libraries"], entry["corners"] = [], []
    return list(entries.values()), chains


def main(argv):
    args, status = parse(argv)
    if args is None:
        return status
    try:
        entries, chains = plan(args)
        listed = Path(args.pending)
        if not listed.is_file():
            raise ReportError(f"{listed} is missing")

        # every library, SDC and row worked out before any file is written
        # one merge a library, without every cell left out at its temperature
        merges = {}
        for entry in entries:
            for path in merged_libraries(args.build, entry["kit"], entry["temperature"]):
                if entry["cell"] in cells_of(path):
                    merges.setdefault(path, []).append(entry["cell"])
                    entry["libraries"].append(str(path))
                    entry["corners"].append(path.stem.split("__", 1)[1])
        merges = [(path, without(path, cells)) for path, cells in merges.items()]

        # every chain's SDC that a left-out temperature touches, and every one that an earlier run wrote
        # without a temperature, which is written again from sta.json
        sdcs = []
        for folder, chain, timing in chains:
            gone = [entry for entry in entries if (entry["kit"], entry["cell"]) == (chain["kit"], chain["cell"])]
            written = folder / "chain_jitter.sdc"
            earlier = written.is_file() and MARK in written.read_text()
            if gone or earlier:
                notes = [f"{entry['temperature']:g} C is {MARK}: {entry['reason']}." for entry in gone]
                sdcs.append((folder, sdc_without(timing, [entry["temperature"] for entry in gone], notes)))
        text = pending_text(listed.read_text(), [(entry["pending"], entry["reason"]) for entry in entries], args.set)
    except (ReportError, corners.CornerError, sta.StaError, OSError, KeyError, TypeError) as error:
        print(f"lojit leave-out: {error}", file=sys.stderr)
        return 2

    from ..library import liberty
    staged = []
    try:
        for path, parts in merges:
            temporary = path.with_name(path.name + ".tmp")
            staged.append((temporary, path))
            liberty.merge_libraries([str(part) for part in parts], str(temporary))
        record = {"generator": "lojit leave-out", "set": args.set,
                  "chains": [str(folder) for folder, _, _ in chains], "left_out": entries}
        pool.write_text(record_path(args.build), json.dumps(record, indent=1) + "\n")
        pool.write_text(listed, text)
        for temporary, path in staged:
            os.replace(temporary, path)
        for folder, sdc in sdcs:
            if sdc is None:
                (folder / "chain_jitter.sdc").unlink(missing_ok=True)
            else:
                pool.write_text(folder / "chain_jitter.sdc", sdc)
    except (liberty.LibertyError, OSError) as error:
        print(f"lojit leave-out: {error}", file=sys.stderr)
        return 1
    finally:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)

    for entry in entries:
        print(f"lojit leave-out: {line(entry)}")
        if entry.get("carried"):
            print(f"lojit leave-out: {entry['cell']} at {entry['temperature']:g} C is kept from the last record, "
                  "since sta.json no longer times that temperature")
        where = ", ".join(Path(path).name for path in entry["libraries"]) or "no merged library"
        print(f"lojit leave-out: {entry['cell']} leaves {where}; {entry['pending']} stands on {listed}")
    for folder, sdc in sdcs:
        print(f"lojit leave-out: {folder / 'chain_jitter.sdc'} "
              + ("removed, since every temperature is left out" if sdc is None else "written without the temperatures left out"))
    print(f"lojit leave-out: {len(chains)} chains read, {len(entries)} cell temperatures left out; "
          f"wrote {record_path(args.build)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
