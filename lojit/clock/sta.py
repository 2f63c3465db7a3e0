"""lojit sta: DC supply jitter of a chain from OpenSTA at Vmin, VDD and Vmax."""

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from ..args import ArgumentParser, parse_or_status
from ..library import corners, netlists, scale
from ..library.characterize import evaluate

TCL = netlists.PROJECT_ROOT / "tcl" / "chain_sta.tcl"
AMPLITUDES = "0.02:0.1:0.02"
TEMPERATURES = "25"
SDF_TEMPERATURE = 25.0
STA_TIMEOUT = 300           # seconds for one OpenSTA run
SDF_TOLERANCE_NS = 1e-4     # SDF path delay against Liberty and SPEF
EDGES = ("rise", "fall")
OUTPUTS = ("sta.json", "chain_jitter.sdc", "chain_vmin.sdf", "chain_vmax.sdf")

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_PATH = re.compile(rf"^LOJIT path (rise|fall) ({_NUMBER}) ({_NUMBER}) ([\^v]) (\S+)$")
_STAGE = re.compile(rf"^LOJIT stage (\d+) (\S+)((?: {_NUMBER}){{9}})$")
_ARC = re.compile(r"^LOJIT arc (\d+) ([01]) (positive_unate|negative_unate|non_unate|unknown) (\S+)$")
_NOPATH = re.compile(r"^LOJIT nopath (rise|fall) (\S+)$")
_NOARRIVAL = re.compile(r"^LOJIT noarrival (\d+)$")
_PARASITICS = re.compile(r"^LOJIT parasitics (.*)$")
_FOUND = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
_SDF_ANNOTATION = re.compile(r"^LOJIT sdf_annotation (.*)$")
_SDF_ROW = re.compile(r"^(cell arcs|internal net arcs|net arcs from primary inputs|net arcs to primary outputs|)"
                      r"\s*(\d+)\s+(\d+)\s+(\d+)$")
_SDF_HEADER = re.compile(r"^(Not|Delay type\s+Total\s+Annotated\s+Annotated|-+)$")


class StaError(RuntimeError):
    """OpenSTA could not time the chain, or said something we do not read (exit status 1)."""


class InputError(ValueError):
    """Bad arguments or a missing input (exit status 2)."""


# LIBRARIES

def find_library(build, kit, cell, temperature, vdd):
    """The merged library of the corner when it holds the cell, else the cell's own library; a characterised
    library before one that lojit scale --at wrote; else None."""
    corner = corners.corner_name("tt", temperature, vdd)
    for root in (Path(build) / "lib" / kit, scale.at_root(build, kit)):
        merged = root / f"lojit_{kit}__{corner}.lib"
        if merged.is_file() and re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', merged.read_text(),
                                          re.M):
            return merged
        single = root / corner / f"{cell}.lib"
        if single.is_file():
            return single
    return None


def characterised_temperatures(build, kit, cell, vdd):
    """Temperatures at which the cell has characterised libraries of its own at vdd and on both sides of it;
    a kit anchor such as tt_100C_1v80 alone gives no jitter."""
    supplies = {}
    for folder in (Path(build) / "lib" / kit).glob("tt_*"):
        try:
            _, temperature, corner_vdd = corners.parse_corner_name(folder.name)
        except corners.CornerError:
            continue
        if (folder / f"{cell}.lib").is_file():
            supplies.setdefault(temperature, []).append(corner_vdd)
    return sorted(temperature for temperature, found in supplies.items()
                  if any(abs(value - vdd) < 1e-9 for value in found) and min(found) < vdd < max(found))


def characterised_supplies(build, kit, cell, temperature):
    """Supplies at which the cell has a characterised library of its own at that temperature."""
    found = []
    for folder in (Path(build) / "lib" / kit).glob("tt_*"):
        try:
            _, corner_temperature, vdd = corners.parse_corner_name(folder.name)
        except corners.CornerError:
            continue
        if corner_temperature == temperature and (folder / f"{cell}.lib").is_file():
            found.append(vdd)
    return sorted(found)


def scale_command(kit, base, temperature, supplies, at=False, characterised=()):
    words = ["lojit scale"] + ([f"--at {','.join(f'{vdd:.2f}' for vdd in sorted(supplies))}"] if at else [])
    words += [f"--lib {kit}", f"--cell {base}"]
    if temperature != float(TEMPERATURES):
        words.append(f"--temp={temperature:g}")
    listed = characterised if at else supplies
    if listed:
        words.append("--supplies " + ",".join(f"{vdd:.2f}" for vdd in sorted(listed)))
    return " ".join(words)


def interpolated(path):
    """True for a library that lojit scale --at wrote between two characterised ones."""
    return scale.interpolated_from(path) is not None


# OPENSTA

def run_opensta(settings, folder, timeout=STA_TIMEOUT, script=TCL):
    """One OpenSTA run of a script of ours, chain_sta.tcl unless another is given, with each setting in
    LOJIT_NAME; returns every line it printed, stdout first."""
    binary = shutil.which("sta")
    if binary is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    if not Path(script).is_file():
        raise StaError(f"{script} is missing")
    environment = dict(os.environ)
    for name, value in settings.items():
        environment[f"LOJIT_{name.upper()}"] = str(value or "")
    try:
        done = subprocess.run([binary, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                              env=environment, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise StaError(f"OpenSTA ran past {timeout} s on {settings['liberty']}") from None
    lines = done.stdout.splitlines() + done.stderr.splitlines()
    if done.returncode != 0:
        detail = [line.strip() for line in lines if line.strip()][-3:]
        raise StaError(f"OpenSTA exited with status {done.returncode} on {settings['liberty']}: "
                       + (" | ".join(detail) or "no output"))
    return lines


def read_output(lines, stages, where):
    """The tagged lines of one run. Any other line, a warning among them, fails the run."""
    result = {"paths": {}, "stages": {}, "arcs": {}, "parasitics": [], "sdf_annotation": [],
              "sdf_written": False, "done": False}
    for line in lines:
        text = line.rstrip()
        if not text.strip():
            continue
        if result["done"]:
            raise StaError(f"{where}: OpenSTA printed {text!r} after its last result")
        if text == "LOJIT done":
            result["done"] = True
        elif text == "LOJIT sdf_written":
            result["sdf_written"] = True
        elif found := _PATH.match(text):
            edge, arrival, start, end_edge, endpoint = found.groups()
            if edge in result["paths"]:
                raise StaError(f"{where}: two paths for the {edge} input edge")
            result["paths"][edge] = {"delay_ns": (float(arrival) - float(start)) * 1e9,
                                     "launch_ns": float(start) * 1e9,
                                     "output_edge": "rise" if end_edge == "^" else "fall", "endpoint": endpoint}
        elif found := _STAGE.match(text):
            index = int(found.group(1))
            values = [float(value) for value in found.group(3).split()]
            stage = {"net": found.group(2)}
            for offset, edge in ((0, "rise"), (3, "fall")):
                arrival, launch, slew = values[offset:offset + 3]
                stage[edge] = {"arrival_ns": arrival * 1e9, "launch_ns": launch * 1e9, "slew_ns": slew * 1e9}
            stage["load_pf"], stage["pin_pf"], stage["wire_pf"] = (value * 1e12 for value in values[6:9])
            result["stages"][index] = stage
        elif found := _ARC.match(text):
            index, disabled, sense, condition = found.groups()
            result["arcs"].setdefault(int(index), []).append(
                {"enabled": disabled == "0", "sense": sense, "when": None if condition == "-" else condition})
        elif found := _NOPATH.match(text):
            raise StaError(f"{where}: OpenSTA finds no path from clk_in to clk_out for the {found.group(1)} "
                           "input edge")
        elif found := _NOARRIVAL.match(text):
            raise StaError(f"{where}: OpenSTA has no arrival at the output of stage_{found.group(1)}")
        elif found := _PARASITICS.match(text):
            result["parasitics"].append(found.group(1).strip())
        elif found := _SDF_ANNOTATION.match(text):
            result["sdf_annotation"].append(found.group(1).strip())
        else:
            raise StaError(f"{where}: OpenSTA printed a line lojit does not read: {text.strip()!r}")
    if not result["done"]:
        raise StaError(f"{where}: OpenSTA stopped before its last result")
    for edge in EDGES:
        if edge not in result["paths"]:
            raise StaError(f"{where}: no path from clk_in to clk_out for the {edge} input edge")
    missing = [index for index in range(1, stages + 1) if index not in result["stages"]]
    if missing:
        raise StaError(f"{where}: no arrival at the output of stage_{missing[0]}")
    return result


def check_parasitics(lines, where):
    """report_parasitic_annotation must find every driver annotated, and say exactly that."""
    counts = {}
    for line in lines:
        found = _FOUND.match(line)
        if found is None:
            if counts and any(counts.values()):
                continue  # the names of the drivers counted above
            raise StaError(f"{where}: report_parasitic_annotation printed a line lojit does not read: {line!r}")
        counts[found.group(2)] = int(found.group(1))
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise StaError(f"{where}: report_parasitic_annotation gave no complete report")
    if any(counts.values()):
        names = [line for line in lines if not _FOUND.match(line)]
        raise StaError(f"{where}: {counts['unannotated']} unannotated and {counts['partially unannotated']} "
                       f"partially unannotated drivers in the SPEF: {' '.join(names)}")


def check_sdf_annotation(lines, where):
    """Every delay of the netlist must come from the SDF."""
    total = None
    for line in lines:
        if _SDF_HEADER.match(line):
            continue
        found = _SDF_ROW.match(line)
        if found is None:
            raise StaError(f"{where}: report_annotated_delay printed a line lojit does not read: {line!r}")
        name, count, annotated, missing = found.groups()
        if int(missing):
            raise StaError(f"{where}: {missing} of {count} {name or 'delays'} are not annotated from the SDF")
        if not name:
            total = int(count)
    if not total:
        raise StaError(f"{where}: report_annotated_delay gave no total")


def time_chain(folder, info, library, spef=True, sdf_in=None, sdf_out=None, run_folder=None):
    """Path delays, stage figures and the stage arcs of the chain in one library."""
    folder = Path(folder)
    files = info["files"]
    settings = {"liberty": Path(library).resolve(), "verilog": (folder / files["verilog"]).resolve(),
                "sdc": (folder / files["sdc"]).resolve(),
                "spef": (folder / files["spef"]).resolve() if spef else "",
                "sdf_in": Path(sdf_in).resolve() if sdf_in else "",
                "sdf_out": Path(sdf_out).resolve() if sdf_out else "",
                "stages": info["stages"], "pin": info["pin"], "output": info["output"]}
    for key in ("liberty", "verilog", "sdc", "spef", "sdf_in"):
        if settings[key] and not Path(settings[key]).is_file():
            raise InputError(f"{settings[key]} is missing")
    where = f"OpenSTA on {Path(library).name}" + (" with SDF" if sdf_in else "")
    with tempfile.TemporaryDirectory(prefix="sta_", dir=run_folder) as scratch:
        lines = run_opensta(settings, scratch)
    result = read_output(lines, info["stages"], where)
    if spef:
        check_parasitics(result["parasitics"], where)
    elif result["parasitics"]:
        raise StaError(f"{where}: a parasitics report without SPEF")
    if sdf_in:
        check_sdf_annotation(result["sdf_annotation"], where)
    elif result["sdf_annotation"]:
        raise StaError(f"{where}: an SDF report without SDF")
    if sdf_out and not (result["sdf_written"] and Path(sdf_out).is_file()):
        raise StaError(f"{where}: no SDF written")
    check_edges(result, info, where)
    return result


# CHECKS OF ONE RUN

def output_edge(input_edge, inversions):
    if inversions % 2 == 0:
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def check_edges(result, info, where):
    """Edges followed through every stage: each stage output edge launched by the clock edge its parity gives."""
    half = info["period_ns"] / 2
    inversions = 0
    for index in range(1, info["stages"] + 1):
        if info["inverting"]:
            inversions += 1
        stage = result["stages"][index]
        for edge in EDGES:
            launch = 0.0 if output_edge("rise", inversions) == edge else half
            if abs(stage[edge]["launch_ns"] - launch) > 1e-6:
                raise StaError(f"{where}: the {edge} edge at the output of stage_{index} is launched at "
                               f"{stage[edge]['launch_ns']:.6g} ns, expected {launch:g} ns")
    for edge in EDGES:
        path = result["paths"][edge]
        if path["output_edge"] != output_edge(edge, inversions):
            raise StaError(f"{where}: a {edge} edge on clk_in gives a {path['output_edge']} edge on clk_out "
                           f"through {info['stages']} stages")
        if path["endpoint"] != "clk_out":
            raise StaError(f"{where}: the {edge} path ends at {path['endpoint']}, not clk_out")
        if not path["delay_ns"] > 0:
            raise StaError(f"{where}: the {edge} path delay is {path['delay_ns']} ns")
    check_arcs(result, info, where)


def state_of(text):
    return {} if text == "-" else {pin: value == "1" for pin, value in
                                   (item.split("=") for item in text.split())}


def check_arcs(result, info, where):
    """The tied state must select exactly the arc that chain.json names."""
    state = state_of(info["arc"]["state"])
    for index in range(1, info["stages"] + 1):
        arcs = result["arcs"].get(index, [])
        enabled = [arc for arc in arcs if arc["enabled"]]
        if not enabled:
            raise StaError(f"{where}: OpenSTA has no enabled arc {info['pin']} to {info['output']} in stage_{index}")
        for arc in enabled:
            if arc["when"] is not None and not evaluate(arc["when"], state | {info["pin"]: True}):
                raise StaError(f"{where}: stage_{index} times the arc when {arc['when']}, but its side inputs "
                               f"are tied to {info['arc']['state']}")
        if info["arc"]["when"] and not any(arc["when"] for arc in enabled):
            raise StaError(f"{where}: stage_{index} times no arc with a when, chain.json names "
                           f"when {info['arc']['when']}")
        senses = {arc["sense"] for arc in enabled}
        if senses != {info["arc"]["timing_sense"]}:
            raise StaError(f"{where}: stage_{index} times arcs of sense {', '.join(sorted(senses))}, chain.json "
                           f"names {info['arc']['timing_sense']}")


# PULSE RULE

def phases(result, info):
    """High and low phase at every stage output, each against pulse_transitions of the slower output
    transition there (chain.json takes the count from the driver shape).

    The transition is the library's own, as OpenSTA reports it. In hdll that is the 20-80% time
    divided by the 0.75 slew derate, the stricter of the two readings."""
    count = info.get("pulse_transitions")
    if isinstance(count, bool) or not isinstance(count, (int, float)) or not count >= 2:
        raise InputError(f"chain.json gives no pulse_transitions of 2 or more ({count!r}); run lojit chain again")
    half = info["period_ns"] / 2
    rows = []
    for index in range(1, info["stages"] + 1):
        stage = result["stages"][index]
        rise = stage["rise"]["arrival_ns"] - stage["rise"]["launch_ns"]
        fall = stage["fall"]["arrival_ns"] - stage["fall"]["launch_ns"]
        transition = max(stage["rise"]["slew_ns"], stage["fall"]["slew_ns"])
        rows.append({"stage": index, "net": stage["net"], "high_ns": half + fall - rise, "low_ns": half + rise - fall,
                     "rise_delay_ns": rise, "fall_delay_ns": fall, "slew_rise_ns": stage["rise"]["slew_ns"],
                     "slew_fall_ns": stage["fall"]["slew_ns"], "transition_ns": transition,
                     "limit_ns": count * transition})
    return rows


def too_short(rows):
    return [row for row in rows if min(row["high_ns"], row["low_ns"]) < row["limit_ns"]]


def short_phase(row, count):
    """The words for a phase that the pulse rule refuses."""
    return (f"the {'high' if row['high_ns'] < row['low_ns'] else 'low'} phase at stage_{row['stage']} "
            f"({row['net']}) is {min(row['high_ns'], row['low_ns']):.4f} ns, below {count:g} output "
            f"transitions ({row['limit_ns']:.4f} ns)")


def pulse_rule(results, info, temperatures, vdd):
    """The phases at VDD at every timed temperature, held to the pulse rule that lojit chain applies at
    the chain's own temperature: transitions grow with heat, so a chain that passes there may not pass
    here. Raises StaError at the first temperature, in the order given, where a phase is too short."""
    found = {}
    for temperature in temperatures:
        rows = phases(results[(temperature, vdd)], info)
        short = too_short(rows)
        if short:
            row = min(short, key=lambda item: min(item["high_ns"], item["low_ns"]) - item["limit_ns"])
            raise StaError(f"at {temperature:g} C and {vdd:.2f} V {short_phase(row, info['pulse_transitions'])}; "
                           "run lojit chain with a longer --clk")
        found[f"{temperature:g}"] = rows
    return found


# ARGUMENTS

def parse(argv):
    parser = ArgumentParser(prog="lojit sta",
                            description="Time a chain written by lojit chain at Vmin, VDD and Vmax in OpenSTA "
                                        "and write its DC supply jitter.")
    parser.add_argument("verilog", help="chain.v written by lojit chain (chain.json is read beside it)")
    parser.add_argument("--vdd-noise", default=AMPLITUDES,
                        help=f"amplitudes START:STOP:STEP or one value in V (default {AMPLITUDES})")
    parser.add_argument("--amplitude", help="time these amplitudes only (V, one or a comma list); their "
                                            "libraries, characterised or written by lojit scale --at, must exist")
    parser.add_argument("--vmin", help="lowest supply in V, with --vmax, in place of an amplitude")
    parser.add_argument("--vmax", help="highest supply in V, with --vmin")
    parser.add_argument("--temp", help="comma list of temperatures in C (default every temperature at which the "
                                       "cell has characterised libraries at VDD and on both sides of it)")
    parser.add_argument("--build", default="build", help="folder that holds lib/ (default build)")
    return parse_or_status(parser, argv)


def volts(text, what):
    try:
        value = round(float(text), 6)
    except ValueError:
        raise InputError(f"{what} {text!r} is not a number of volts") from None
    if not 0 < value < 10:
        raise InputError(f"{what} {text!r} is not a supply in volts")
    return value


def read_chain(verilog):
    verilog = Path(verilog)
    if not verilog.is_file():
        raise InputError(f"{verilog} is missing; run lojit chain first")
    path = verilog.with_name("chain.json")
    if not path.is_file():
        raise InputError(f"{path} is missing beside {verilog.name}; run lojit chain again")
    try:
        info = json.loads(path.read_text())
    except ValueError as error:
        raise InputError(f"{path} cannot be read as JSON ({error}); run lojit chain again") from None
    needed = ("kit", "cell", "base", "pin", "output", "stages", "vdd", "period_ns", "inverting", "arc", "files")
    missing = [key for key in needed if key not in info]
    if missing:
        raise InputError(f"{path} has no {', '.join(missing)}; run lojit chain again")
    if info["files"].get("verilog") != verilog.name:
        raise InputError(f"{path} describes {info['files'].get('verilog')}, not {verilog.name}")
    return info


def supply_sets(args, vdd):
    """(amplitude, vmin, vmax) triples and whether each must exist."""
    chosen = [args.amplitude is not None, args.vmin is not None or args.vmax is not None]
    if all(chosen):
        raise InputError("--amplitude and --vmin/--vmax exclude each other")
    if chosen[1]:
        if args.vmin is None or args.vmax is None:
            raise InputError("--vmin and --vmax go together")
        vmin, vmax = volts(args.vmin, "--vmin"), volts(args.vmax, "--vmax")
        if not vmin < vdd < vmax:
            raise InputError(f"--vmin {vmin:g} V and --vmax {vmax:g} V must lie either side of VDD ({vdd:g} V)")
        for value in (vmin, vmax):
            corners.corner_name("tt", 25, value)
        return [(round((vmax - vmin) / 2, 6), vmin, vmax)], True
    if chosen[0]:
        amplitudes = []
        for item in args.amplitude.split(","):
            values = corners.parse_amplitudes(item, vdd)
            if len(values) != 1:
                raise InputError(f"--amplitude {args.amplitude!r} must be one value or a comma list of values")
            amplitudes += [value for value in values if value not in amplitudes]
        required = True
    else:
        amplitudes = corners.parse_amplitudes(args.vdd_noise, vdd)
        required = False
    sets = []
    for amplitude in amplitudes:
        vmin, vmax = round(vdd - amplitude, 6), round(vdd + amplitude, 6)
        for value in (vmin, vmax):
            corners.corner_name("tt", 25, value)
        sets.append((amplitude, vmin, vmax))
    return sets, required


# JITTER

def worst(rows, amplitude):
    """The row of largest jitter at one amplitude over both edges and every temperature."""
    chosen = [row for row in rows if abs(row["amplitude"] - amplitude) < 1e-9]
    if not chosen:
        raise StaError(f"no timed row at amplitude {amplitude:g} V")
    return max(chosen, key=lambda row: row["jitter_ps"])


def jitter_sdc(row, libraries, temperatures, amplitude_note):
    only_25 = temperatures == [25.0]
    lines = ["# Generated by lojit sta; do not edit.",
             f"# DC supply jitter at amplitude {row['amplitude']:g} V: delay at {row['vmin']:.2f} V minus delay at "
             f"{row['vmax']:.2f} V, largest at {row['temp']:g} C on the {row['edge']} input edge.",
             f"# {amplitude_note}",
             "# Libraries: " + ", ".join(libraries),
             f"# Temperatures timed: {', '.join(f'{value:g} C' for value in temperatures)}."]
    for temperature in temperatures:
        note = corners.extrapolation_note(temperature)
        if note:
            lines.append(f"# {note}" + (" The figure below is from that temperature." if temperature == row["temp"]
                                         else ""))
    if row["interpolated"]:
        lines.append(f"# The libraries at {', '.join(f'{value:.2f}' for value in row['interpolated'])} V are "
                     "interpolated in supply by lojit scale --at between characterised neighbours; no ngspice run "
                     "was made at those supplies.")
    if only_25:
        lines.append("# Only 25 C is timed, so this figure holds at 25 C only.")
    lines.append(f"set_clock_uncertainty -setup {row['jitter_ps'] / 1000:.6f} [get_clocks clk]")
    return "\n".join(lines) + "\n"


def table(rows):
    header = ("temp", "amplitude", "edge", "vmin", "vdd", "vmax", "delay_vmin_ns", "delay_vdd_ns", "delay_vmax_ns",
              "jitter_ps", "libraries", "models")
    body = [(f"{row['temp']:g}", f"{row['amplitude']:g}", row["edge"], f"{row['vmin']:.2f}", f"{row['vdd']:.2f}",
             f"{row['vmax']:.2f}", f"{row['delay_vmin_ns']:.6f}", f"{row['delay_vdd_ns']:.6f}",
             f"{row['delay_vmax_ns']:.6f}", f"{row['jitter_ps']:.3f}",
             "--at " + ",".join(f"{value:.2f}" for value in row["interpolated"]) if row["interpolated"]
             else "characterised",
             "extrapolated" if corners.is_extrapolated(row["temp"]) else "in range") for row in rows]
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    return ["  " + "  ".join(text.rjust(width) for text, width in zip(line, widths)) for line in [header] + body]


def check_sdf_delay(name, edge, reference, read_back):
    if abs(read_back - reference) > SDF_TOLERANCE_NS:
        raise StaError(f"{name}: the {edge} path reads {read_back:.6f} ns from the SDF against {reference:.6f} ns "
                       "from Liberty and SPEF (OpenSTA tells the timing groups of one pin pair apart in SDF only "
                       "by their sdf_cond)")


def arrival_rows(result):
    """Arrival, launch and slew of both edges at every stage output, as sta.json holds them."""
    return [{"stage": index, "net": stage["net"],
             **{f"{edge}_{key}": stage[edge][key] for edge in EDGES for key in ("arrival_ns", "launch_ns", "slew_ns")},
             "load_pf": stage["load_pf"]}
            for index, stage in sorted(result["stages"].items())]


def remove_outputs(folder):
    for name in OUTPUTS:
        (Path(folder) / name).unlink(missing_ok=True)


# RUN

def kept_temperatures(build, info, temperatures, notes):
    """The temperatures at which lojit leave-out has not left the chain's cell out; refused when none is left."""
    from . import leaveout
    try:
        entries = leaveout.read_record(build)
    except leaveout.ReportError as error:
        raise InputError(str(error)) from None
    kept, gone = [], []
    for temperature in temperatures:
        entry = leaveout.find(entries, info["kit"], info["cell"], temperature)
        if entry is None:
            kept.append(temperature)
        else:
            gone.append(entry)
    if not kept:
        more = f" (and {len(gone) - 1} more temperatures)" if len(gone) > 1 else ""
        raise InputError(f"{leaveout.line(gone[0])}{more}, and nothing else was asked for")
    notes += [f"{leaveout.line(entry)}, so {entry['temperature']:g} C is not timed" for entry in gone]
    return kept


def plan(args, info):
    """Libraries per temperature and supply, and the amplitudes that can be timed at every temperature."""
    vdd = round(float(info["vdd"]), 6)
    if args.temp is None:
        temperatures = characterised_temperatures(args.build, info["kit"], info["cell"], vdd)
        if not temperatures:
            raise InputError(f"{info['kit']} {info['base']} has no characterised library at {vdd:.2f} V in "
                             f"{Path(args.build) / 'lib'}; run {scale_command(info['kit'], info['base'], 25.0, [vdd])}")
    else:
        temperatures = corners.parse_temperatures(args.temp)
    notes = []
    temperatures = kept_temperatures(args.build, info, temperatures, notes)
    sets, required = supply_sets(args, vdd)
    grid = corners.supplies(vdd, corners.parse_amplitudes(scale.AMPLITUDES, vdd))
    libraries, timed = {}, []
    for amplitude, vmin, vmax in sets:
        missing = {}
        for temperature in temperatures:
            for supply in (vmin, vdd, vmax):
                path = find_library(args.build, info["kit"], info["cell"], temperature, supply)
                if path is None:
                    missing.setdefault(temperature, []).append(supply)
                else:
                    libraries[(temperature, supply)] = path
        if not missing:
            timed.append((amplitude, vmin, vmax))
            continue
        commands, outside = [], []
        for temperature, supplies in missing.items():
            on_grid = [supply for supply in supplies if any(abs(supply - value) < 1e-9 for value in grid)]
            between = [supply for supply in supplies if supply not in on_grid]
            if on_grid:
                commands.append(scale_command(info["kit"], info["base"], temperature, on_grid))
            known = characterised_supplies(args.build, info["kit"], info["cell"], temperature)
            outside += [(supply, temperature, known) for supply in between
                        if len(known) < 2 or not known[0] < supply < known[-1]]
            if between and not outside:
                commands.append(scale_command(info["kit"], info["base"], temperature, between, at=True,
                                              characterised=known))
        if outside:
            supply, temperature, known = outside[0]
            span = f"{known[0]:.2f} to {known[-1]:.2f} V" if len(known) >= 2 else "none"
            text = (f"{supply:.2f} V lies outside the characterised supplies of {info['kit']} {info['base']} at "
                    f"{temperature:g} C in {Path(args.build) / 'lib'} ({span}), so amplitude {amplitude:g} V has "
                    "no library there")
            if required:
                raise InputError(text)
            notes.append(f"amplitude {amplitude:g} V skipped: {text}")
            continue
        commands = "; ".join(commands)
        text = (f"{info['kit']} {info['base']} has no library at "
                + ", ".join(f"{supply:.2f} V {temperature:g} C" for temperature, supplies in missing.items()
                            for supply in supplies)
                + f" in {Path(args.build) / 'lib'}; run {commands}")
        if required:
            raise InputError(text)
        notes.append(f"amplitude {amplitude:g} V skipped: {text}")
    if not timed:
        raise InputError("no amplitude can be timed: " + " | ".join(notes))
    for path in sorted({str(path) for path in libraries.values()}):
        if interpolated(path):
            changed = scale.stale_neighbours(path)
            if changed:
                raise InputError(f"{path} is older than its neighbours ({changed[0]}); run make libs or lojit "
                                 "scale --at again")
    return temperatures, vdd, timed, libraries, notes


def main(argv):
    args, status = parse(argv)
    if args is None:
        return status
    try:
        info = read_chain(args.verilog)
        temperatures, vdd, timed, libraries, notes = plan(args, info)
    except (InputError, ValueError, OSError) as error:
        print(f"lojit sta: {error}", file=sys.stderr)
        return 2
    folder = Path(args.verilog).parent
    for note in notes:
        print(f"lojit sta: {note}")
    remove_outputs(folder)

    try:
        return run(args, info, folder, temperatures, vdd, timed, libraries)
    except InputError as error:
        print(f"lojit sta: {error}", file=sys.stderr)
        return 2
    except StaError as error:
        remove_outputs(folder)
        print(f"lojit sta: {error}", file=sys.stderr)
        return 1


def run(args, info, folder, temperatures, vdd, timed, libraries):
    # one OpenSTA run per library
    needed = sorted({(temperature, supply) for temperature in temperatures for _, vmin, vmax in timed
                     for supply in (vmin, vdd, vmax)})
    results = {key: time_chain(folder, info, libraries[key]) for key in needed}
    phases_by_temperature = pulse_rule(results, info, temperatures, vdd)

    rows = []
    for temperature in temperatures:
        for amplitude, vmin, vmax in timed:
            for edge in EDGES:
                delays = [results[(temperature, supply)]["paths"][edge]["delay_ns"] for supply in (vmin, vdd, vmax)]
                between = [supply for supply in (vmin, vdd, vmax) if interpolated(libraries[(temperature, supply)])]
                rows.append({"temp": temperature, "amplitude": amplitude, "edge": edge, "vmin": vmin, "vdd": vdd,
                             "vmax": vmax, "delay_vmin_ns": delays[0], "delay_vdd_ns": delays[1],
                             "delay_vmax_ns": delays[2], "jitter_ps": (delays[0] - delays[2]) * 1000,
                             "interpolated": between, "extrapolated": corners.is_extrapolated(temperature)})
    for row in rows:
        if not row["jitter_ps"] > 0:
            raise StaError(f"the {row['edge']} path at {row['temp']:g} C is no slower at {row['vmin']:.2f} V "
                           f"({row['delay_vmin_ns']:.6f} ns) than at {row['vmax']:.2f} V "
                           f"({row['delay_vmax_ns']:.6f} ns); the libraries cannot be right")
    chosen = max(amplitude for amplitude, _, _ in timed)
    worst_row = worst(rows, chosen)
    _, vmin, vmax = next(item for item in timed if item[0] == chosen)

    # SDF round trip at 25 C, or the first temperature when 25 C is not timed
    sdf_temperature = SDF_TEMPERATURE if SDF_TEMPERATURE in temperatures else temperatures[0]
    sdf_rows = []
    with tempfile.TemporaryDirectory(prefix="sdf_", dir=folder) as scratch:
        for name, supply in (("chain_vmin.sdf", vmin), ("chain_vmax.sdf", vmax)):
            library = libraries[(sdf_temperature, supply)]
            sdf = Path(scratch) / name
            written = time_chain(folder, info, library, sdf_out=sdf, run_folder=scratch)
            annotated = time_chain(folder, info, library, spef=False, sdf_in=sdf, run_folder=scratch)
            for edge in EDGES:
                direct = results[(sdf_temperature, supply)]["paths"][edge]["delay_ns"]
                reference = written["paths"][edge]["delay_ns"]
                read_back = annotated["paths"][edge]["delay_ns"]
                sdf_rows.append({"file": name, "vdd": supply, "edge": edge, "liberty_spef_ns": reference,
                                 "sdf_ns": read_back})
                if reference != direct:
                    raise StaError(f"{name}: the run that wrote the SDF times the {edge} path at {reference:.6f} ns, "
                                   f"the first run at {direct:.6f} ns")
                check_sdf_delay(name, edge, reference, read_back)
        for name in ("chain_vmin.sdf", "chain_vmax.sdf"):
            os.replace(Path(scratch) / name, folder / name)

    # REPORT
    nominal = results[(sdf_temperature, vdd)]
    used = sorted({str(libraries[key]) for key in results})
    chosen_libraries = [str(libraries[(worst_row["temp"], supply)]) for supply in (vmin, vmax)]
    amplitude_note = (f"Amplitude {chosen:g} V is the largest timed; supplies {vmin:.2f} and {vmax:.2f} V "
                      f"around {vdd:.2f} V.")
    report = {
        "generator": "lojit sta",
        "chain": info.get("name"), "kit": info["kit"], "cell": info["cell"], "stages": info["stages"],
        "temperatures": temperatures,
        "rows": rows,
        "arrivals_vdd": arrival_rows(nominal),
        "arrivals": {f"{supply:.2f}": arrival_rows(result)
                     for (temperature, supply), result in sorted(results.items()) if temperature == sdf_temperature},
        "arrivals_temperature": sdf_temperature,
        "arrivals_by_temperature": {f"{temperature:g}": {f"{supply:.2f}": arrival_rows(result)
                                                         for (other, supply), result in sorted(results.items())
                                                         if other == temperature}
                                    for temperature in temperatures},
        "phases_by_temperature": phases_by_temperature,
        "libraries": used,
        "uncertainty": {"amplitude": chosen, "vmin": vmin, "vmax": vmax, "temp": worst_row["temp"],
                        "extrapolated": worst_row["extrapolated"],
                        "edge": worst_row["edge"], "jitter_ps": worst_row["jitter_ps"],
                        "interpolated": worst_row["interpolated"],
                        "libraries": chosen_libraries, "sdc": "chain_jitter.sdc"},
        "sdf": {"temperature": sdf_temperature, "tolerance_ns": SDF_TOLERANCE_NS, "rows": sdf_rows},
    }
    (folder / "sta.json").write_text(json.dumps(report, indent=2) + "\n")
    (folder / "chain_jitter.sdc").write_text(jitter_sdc(worst_row, chosen_libraries, temperatures, amplitude_note))

    for line in table(rows):
        print(line)
    flag = ", models extrapolated" if worst_row["extrapolated"] else ""
    print(f"lojit sta: set_clock_uncertainty -setup {worst_row['jitter_ps']:.3f} ps (amplitude {chosen:g} V, "
          f"{worst_row['temp']:g} C{flag}, {worst_row['edge']} input edge) in {folder / 'chain_jitter.sdc'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
