"""lojit pincap: written input pin capacitance against a separate ngspice run of each edge."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from importlib import resources
from pathlib import Path

from ..engine.ngspice import is_error_line
from . import corners, driver, kitlib, liberty
from .characterize import IDLE_LOAD, load_cells, net_of
from .netlists import PROJECT_ROOT

BOUND = 0.005             # of the simulated value, for each edge
MAX_STEP = 0.25e-12
STEPS_PER_EDGE = 120      # per 20-80% time
TAIL_STEPS = 10           # simulated past the window end
RUN_TIMEOUT = 1800        # seconds for one ngspice run
CSV_DIGITS = 9            # significant digits of the capacitance in the conditions file
EDGES = ("rise", "fall")

COLUMNS = ("pin", "arc", "state", "vdd", "temp", "index_slew_ns", "load_pf", "edge_2080_ns", "edge_ns",
           "window_start_ns", "window_end_ns", "cap_rise_pf", "cap_fall_pf")
NUMBER_COLUMNS = COLUMNS[3:]

_ARC = re.compile(r"^\s*([A-Za-z_]\w*)->([A-Za-z_]\w*)\b")
_LEVEL = re.compile(r"^([A-Za-z_]\w*)=([01])$")
_ATTRIBUTE = re.compile(r'^\s*([A-Za-z_]\w*)\s*:\s*"?([^";\n]*?)"?\s*;', re.M)
_CHARGE_LINE = re.compile(r"^\s*charge\s*=")
_CHARGE = re.compile(r"^\s*charge\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$")


class PincapError(ValueError):
    pass


# COMPARISON

def compare(written, simulated, bound=BOUND):
    """Both edges of one point, each as {"rise": pF, "fall": pF}; the verdict is pass, miss or refused."""
    for name, values in (("written", written), ("simulated", simulated)):
        for edge in EDGES:
            value = values.get(edge)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise PincapError(f"{name} {edge} capacitance {value!r} is not a finite number")
        if name == "written" and min(values[edge] for edge in EDGES) <= 0:
            raise PincapError(f"written capacitance {values} must be greater than zero")

    result = {"reasons": []}
    for edge in EDGES:
        reference = simulated[edge]
        error = (written[edge] - reference) / reference if reference > 0 else math.inf
        passed = abs(error) <= bound
        result[edge] = {"written": written[edge], "simulated": reference, "error": error, "passed": passed}
        if not passed:
            result["reasons"].append(f"written {edge} {written[edge]:.6g} pF is {error * 100:+.3f}% off the "
                                     f"simulated {reference:.6g} pF, more than {bound * 100:g}%")

    # A swap of rise and fall would hide inside the bound when the two are this close.
    spread = abs(written["rise"] - written["fall"]) / min(written["rise"], written["fall"])
    result["spread"] = spread
    if spread < 4 * bound:
        result["verdict"] = "refused"
        result["reasons"].insert(0, f"written rise and fall differ by {spread * 100:.3f}%, less than "
                                    f"{4 * bound * 100:g}%, so a swap of the two could not be told apart "
                                    "and the point is refused")
    elif all(result[edge]["passed"] for edge in EDGES):
        result["verdict"] = "pass"
    else:
        result["verdict"] = "miss"
    return result


# CONDITIONS FILE

def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PincapError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise PincapError(f"{what} is {text!r}, not a finite number")
    return value


def half_unit(text):
    """Half a unit in the last digit of a printed decimal number."""
    mantissa, _, exponent = text.strip().lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return 0.5 * 10.0 ** (int(exponent or 0) - decimals)


def parse_state(text, others, where):
    text = text.strip()
    state = {}
    if text != "-":
        for item in text.split():
            found = _LEVEL.match(item)
            if found is None or found.group(1) in state:
                raise PincapError(f"{where}: state {text!r} does not read as PIN=0 or PIN=1 items")
            state[found.group(1)] = found.group(2) == "1"
    if set(state) != set(others):
        raise PincapError(f"{where}: state {text!r} does not hold exactly the side inputs "
                          f"{' '.join(others) or '-'}")
    return state


def read_conditions(path, pin, vdd, temperature, info):
    """The conditions row of one pin at one supply, with its numbers read and checked."""
    path = Path(path)
    if not path.is_file():
        raise PincapError(f"conditions file {path} is missing; run lojit scale first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise PincapError(f"{path}: columns {', '.join(missing)} are missing")
        texts = list(reader)

    matches = []
    for line, text in enumerate(texts, start=2):
        if text["pin"] == pin and abs(_number(text["vdd"], f"{path} line {line} vdd") - vdd) < 1e-9:
            matches.append((line, text))
    if not matches:
        raise PincapError(f"{path}: no row for pin {pin} at {vdd:g} V")
    if len(matches) > 1:
        raise PincapError(f"{path}: pin {pin} at {vdd:g} V has {len(matches)} rows")
    line, text = matches[0]
    where = f"{path} line {line}"

    row = {"pin": pin, "arc": text["arc"], "text": text, "where": where}
    for column in NUMBER_COLUMNS:
        row[column] = _number(text[column], f"{where} {column}")
    if abs(row["temp"] - temperature) > 1e-9:
        raise PincapError(f"{where}: temperature {row['temp']:g} C, not {temperature:g} C")
    for column in ("index_slew_ns", "load_pf", "edge_2080_ns", "edge_ns", "window_start_ns", "cap_rise_pf",
                   "cap_fall_pf"):
        if row[column] <= 0:
            raise PincapError(f"{where}: {column} is {text[column]}, must be greater than zero")

    # 0.1% leaves room for the digits printed
    span = row["window_end_ns"] - row["window_start_ns"]
    if not math.isclose(span, row["edge_ns"], rel_tol=1e-3):
        raise PincapError(f"{where}: window {text['window_start_ns']} to {text['window_end_ns']} ns is not "
                          f"the {text['edge_ns']} ns input edge")

    found = _ARC.match(row["arc"])
    if found is None or found.group(1) != pin or found.group(2) not in info["outputs"]:
        raise PincapError(f"{where}: arc {row['arc']!r} does not run from {pin} to an output of the cell")
    row["output"] = found.group(2)
    row["state"] = parse_state(text["state"], [name for name in info["inputs"] if name != pin], where)
    return row


# LIBERTY

def pin_attributes(text, cell, pin, where):
    """Simple attributes of one pin as printed, without those of its inner groups."""
    opening = re.search(rf'^[ \t]*cell[ \t]*\([ \t]*"?{re.escape(cell)}"?[ \t]*\)[ \t]*\{{', text, re.M)
    if opening is None:
        raise PincapError(f"{where}: no cell {cell}")
    text = text[opening.start():kitlib.group_end(text, opening.end() - 1)]
    opening = re.search(rf'^[ \t]*pin[ \t]*\([ \t]*"?{re.escape(pin)}"?[ \t]*\)[ \t]*\{{', text, re.M)
    if opening is None:
        raise PincapError(f"{where}: cell {cell} has no pin {pin}")
    body = text[opening.end():kitlib.group_end(text, opening.end() - 1) - 1]

    # inner groups cut out
    flat = []
    position = 0
    for token in kitlib.TOKEN.finditer(body):
        if token.start() < position or token.group() != "{":
            continue
        flat.append(body[position:token.start()])
        position = kitlib.group_end(body, token.start())
    flat.append(body[position:])
    return dict(_ATTRIBUTE.findall("\n".join(flat)))


def written_capacitance(path, cell, pin, vdd, row):
    """Rise and fall capacitance of our Liberty, held against the conditions row."""
    path = str(path)
    if not os.path.isfile(path):
        raise PincapError(f"Liberty {path} is missing; run lojit scale first")
    library = liberty.read_library(path)
    voltage = library["header"].get("nom_voltage")
    if not isinstance(voltage, (int, float)) or abs(voltage - vdd) > 1e-6:
        raise PincapError(f"{path}: nom_voltage is {voltage!r}, not {vdd:g} V")
    entry = library["cells"].get(cell, {}).get("pins", {}).get(pin)
    if entry is None:
        raise PincapError(f"{path}: cell {cell} has no pin {pin}")
    with open(path, errors="replace") as handle:
        printed = pin_attributes(handle.read(), cell, pin, path)
    written = {}
    for edge in EDGES:
        key = f"{edge}_capacitance"
        value, text = entry.get(key), printed.get(key)
        if not isinstance(value, (int, float)) or text is None:
            raise PincapError(f"{path}: pin {pin} has no numeric {key}")
        listed, number = row["text"][f"cap_{edge}_pf"], row[f"cap_{edge}_pf"]
        # %g drops trailing zeros, so a short number in the conditions file still holds nine digits
        listed_half = min(half_unit(listed), 0.5 * 10.0 ** (math.floor(math.log10(number)) - CSV_DIGITS + 1))
        if abs(value - number) > (half_unit(text) + listed_half) * (1 + 1e-9):
            raise PincapError(f"{path}: {key} {text} does not agree with {listed} in {row['where']}")
        written[edge] = float(value)
    return written


def kit_capacitance(path, cell, pin):
    """The kit's own pin capacitance by edge, for comparison only."""
    printed = pin_attributes(kitlib.raw_text(path), cell, pin, path)
    found = {}
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if key in printed:
            found[key] = _number(printed[key], f"{path} {cell} pin {pin} {key}")
    if not found:
        raise PincapError(f"{path}: pin {pin} of {cell} has no capacitance")
    plain = found.get("capacitance")
    return {edge: found.get(f"{edge}_capacitance", plain) for edge in EDGES}


# DECK

def deck_template():
    return resources.files("lojit").joinpath("decks/pincap.sp").read_text()


def _spice(value):
    return f"{value:.12g}"


def time_step(row):
    return min(row["edge_2080_ns"] * 1e-9 / STEPS_PER_EDGE, MAX_STEP)


def check_shape(row, shape):
    """The conditions row must describe an edge of this shape."""
    if not math.isclose(row["edge_ns"], shape["span"] * row["edge_2080_ns"], rel_tol=1e-3):
        raise PincapError(f"{row['where']}: an edge of {row['edge_2080_ns']} ns from 20 to 80% spans "
                          f"{shape['span'] * row['edge_2080_ns']:.6g} ns with the driver shape, not {row['edge_ns']} ns")


def deck_text(cell, info, netlist, models, section, row, rising, temperature, shape):
    """The pin's edge is a plain PWL through the shape's points at absolute times, so this deck shares
    no stretch code with the characterisation's B-source."""
    vdd = row["vdd"]
    start, end = row["window_start_ns"] * 1e-9, row["window_end_ns"] * 1e-9
    step = time_step(row)
    # ngspice 45 can stop with "timestep too small" when the stop time falls a rounding
    # error from a time point, so the stop sits half a step past a whole multiple.
    stop = (math.ceil(end / step) + TAIL_STEPS + 0.5) * step
    before, after = (0.0, vdd) if rising else (vdd, 0.0)

    sources = []
    for name in info["inputs"]:
        if name == row["pin"]:
            points = [0.0, before]
            for time, share in driver.stretched(shape, row["edge_2080_ns"] * 1e-9, start):
                points += [time, before + (after - before) * share]
            points += [stop, after]
            pairs = [f"{_spice(points[k])} {_spice(points[k + 1])}" for k in range(0, len(points), 2)]
            sources.append(f"VIN_{name} {net_of(name)} vgnd pwl(\n+ " + "\n+ ".join(pairs) + ")")
        else:
            sources.append(f"VIN_{name} {net_of(name)} vgnd dc {_spice(vdd if row['state'][name] else 0.0)}")
    loads = []
    for name in info["outputs"]:
        load = row["load_pf"] * 1e-12 if name == row["output"] else IDLE_LOAD
        loads.append(f"CL_{name} {net_of(name)} vgnd {_spice(load)}")

    return deck_template().format(
        cell=cell, pin=row["pin"], edge="rising" if rising else "falling", models=models, section=section,
        netlist=netlist, vdd=_spice(vdd), sources="\n".join(sources),
        port_nets=" ".join(net_of(port) for port in info["ports"]), loads="\n".join(loads),
        temp=_spice(temperature), step=_spice(step), stop=_spice(stop), start=_spice(start), end=_spice(end))


# NGSPICE

def run_ngspice(folder, name, text):
    """One batch run in its own folder; returns the log text."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise PincapError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    # a log left by an earlier run must never be read as this one's
    log.unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([binary, "-b", deck.name, "-o", log.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise PincapError(f"ngspice ran past {RUN_TIMEOUT} s on {deck}") from None
    logged = log.read_text(errors="replace") if log.is_file() else ""
    lines = (logged + "\n" + done.stdout + "\n" + done.stderr).splitlines()
    bad = [line.strip() for line in lines if is_error_line(line)]
    if done.returncode != 0:
        detail = bad[:3] or [line.strip() for line in lines if line.strip()][-3:]
        raise PincapError(f"ngspice exited with status {done.returncode} on {deck}: " + " | ".join(detail))
    if not log.is_file():
        raise PincapError(f"ngspice wrote no log {log}")
    if bad:
        raise PincapError(f"{log}: " + " | ".join(bad[:3]))
    return logged


def measured_charge(log_text, start, end):
    """Charge in C from the .meas line, which must span exactly the window asked for."""
    lines = [line for line in log_text.splitlines() if _CHARGE_LINE.match(line)]
    if len(lines) != 1:
        raise PincapError(f"the log holds {len(lines)} charge measurements, expected one")
    found = _CHARGE.match(lines[0])
    if found is None:
        raise PincapError(f"cannot read the measurement {lines[0].strip()!r}")
    charge, first, last = (_number(value, f"measurement {lines[0].strip()!r}") for value in found.groups())
    # ngspice clips a window that runs past the stop time and says so only in the from and to fields
    if not (math.isclose(first, start, rel_tol=1e-5) and math.isclose(last, end, rel_tol=1e-5)):
        raise PincapError(f"the charge was measured from {first:.6g} to {last:.6g} s, not over the window "
                          f"{start:.6g} to {end:.6g} s")
    return charge


def simulate(cell, info, netlist, models, section, row, temperature, folder, shape):
    """Capacitance of each input edge in pF, positive when the source charges the pin."""
    simulated = {}
    for edge in EDGES:
        rising = edge == "rise"
        text = deck_text(cell, info, netlist, models, section, row, rising, temperature, shape)
        log = run_ngspice(folder, edge, text)
        charge = measured_charge(log, row["window_start_ns"] * 1e-9, row["window_end_ns"] * 1e-9)
        # the source current is negative while it charges the pin
        simulated[edge] = (-charge if rising else charge) / row["vdd"] * 1e12
    return simulated


# COMMAND

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="lojit pincap",
        description="Check the written rise and fall capacitance of one input pin against its own ngspice run.")
    parser.add_argument("--lib", required=True, help="kit key, hd or hdll")
    parser.add_argument("--cell", required=True, help="base name (buf_4) or full cell name")
    parser.add_argument("--pin", required=True, help="input pin, e.g. A")
    parser.add_argument("--supplies", required=True, help="comma list of supplies in V, e.g. 1.76,1.84")
    parser.add_argument("--temp", default="25", help="temperature in C (default 25)")
    parser.add_argument("--cells", default="build/cells.json", help="written by lojit cells")
    parser.add_argument("--flavour", default="extracted", choices=["extracted", "plain"])
    parser.add_argument("--out", default="build", help="folder that lojit scale wrote (default build)")
    parser.add_argument("--shapes", default=os.path.join(PROJECT_ROOT, "grids"),
                        help="folder of the driver shapes KIT_driver.json (default the project's grids)")
    return parser.parse_args(argv)


def parse_supplies(text):
    supplies = []
    for item in text.split(","):
        value = round(_number(item.strip(), "supply"), 6)
        if value <= 0:
            raise PincapError(f"supply {item.strip()} V must be greater than zero")
        if value not in supplies:
            supplies.append(value)
    return supplies


def find_cell(data, kit, name, cells_path):
    if kit not in data["kits"]:
        raise PincapError(f"kit {kit!r} is not in {cells_path}")
    for full, info in data["kits"][kit]["cells"].items():
        if name in (full, info.get("base")):
            return full, info
    raise PincapError(f"{kit} has no cell {name!r} in {cells_path}")


def project_path(path):
    return os.path.normpath(os.path.join(PROJECT_ROOT, os.path.expandvars(path)))


def prepare(args):
    """Every input of every supply, read and checked before the first simulation."""
    temperature = _number(args.temp, "temperature")
    supplies = parse_supplies(args.supplies)
    if not os.path.isfile(args.cells):
        raise PincapError(f"{args.cells} is missing; run lojit cells first")
    data = load_cells(args.cells)
    cell, info = find_cell(data, args.lib, args.cell, args.cells)
    if args.pin not in info["inputs"]:
        raise PincapError(f"{args.pin} is not an input of {cell} (inputs {', '.join(info['inputs'])})")
    if args.flavour not in info["netlists"]:
        raise PincapError(f"{cell} has no {args.flavour} netlist in {args.cells}")
    netlist = project_path(info["netlists"][args.flavour])
    models = project_path(data["models"]["lib"])
    for path, what in ((netlist, "netlist"), (models, "device models")):
        if not os.path.isfile(path):
            raise PincapError(f"{what} {path} is missing")
    kit_liberty = os.path.expandvars(data["kits"][args.lib]["liberty"])
    if not os.path.isfile(kit_liberty):
        raise PincapError(f"kit Liberty {kit_liberty} is missing")
    kit_caps = kit_capacitance(kit_liberty, cell, args.pin)
    try:
        shape = driver.load_kit(args.shapes, args.lib, temperature)
    except driver.ShapeError as error:
        raise PincapError(str(error)) from None

    points = []
    for vdd in supplies:
        corner = corners.corner_name("tt", temperature, vdd)
        tag = corner.split("_")[1]
        conditions = Path(args.out) / "results" / args.lib / f"{cell}__{tag}_pins.csv"
        row = read_conditions(conditions, args.pin, vdd, temperature, info)
        check_shape(row, shape)
        library = Path(args.out) / "lib" / args.lib / corner / f"{cell}.lib"
        written = written_capacitance(library, cell, args.pin, vdd, row)
        folder = Path(args.out) / "run" / "pincap" / f"{args.lib}__{cell}__{args.pin}__{corner}"
        points.append({"kit": args.lib, "cell": cell, "info": info, "row": row, "written": written,
                       "kit_caps": kit_caps, "folder": folder, "netlist": netlist, "models": models,
                       "section": data["models"]["section"], "temperature": temperature, "shape": shape})
    return points


def table_lines(points):
    header = ("kit", "cell", "pin", "vdd_V", "slew_ns", "load_pF", "rise_pF", "sim_rise_pF", "rise_err_%",
              "fall_pF", "sim_fall_pF", "fall_err_%", "rise/kit", "fall/kit", "verdict")
    rows = []
    for point in points:
        row, result = point["row"], point["result"]
        ratios = [f"{result[edge]['written'] / point['kit_caps'][edge]:.3f}" if point["kit_caps"][edge] else "-"
                  for edge in EDGES]
        cells = [point["kit"], point["cell"], row["pin"], f"{row['vdd']:.2f}", f"{row['index_slew_ns']:.4f}",
                 f"{row['load_pf']:.4f}"]
        for edge in EDGES:
            cells += [f"{result[edge]['written']:.6g}", f"{result[edge]['simulated']:.6g}",
                      f"{result[edge]['error'] * 100:+.3f}"]
        rows.append(tuple(cells + ratios + [result["verdict"]]))
    widths = [max(len(line[column]) for line in [header] + rows) for column in range(len(header))]
    return ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
            for line in [header] + rows]


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        args = parse_arguments(argv)
    except SystemExit as stop:
        return int(stop.code or 0)

    try:
        points = prepare(args)
        for point in points:
            simulated = simulate(point["cell"], point["info"], point["netlist"], point["models"], point["section"],
                                 point["row"], point["temperature"], point["folder"], point["shape"])
            point["result"] = compare(point["written"], simulated)
    except (PincapError, ValueError, OSError) as error:
        print(f"lojit pincap: {error}", file=sys.stderr)
        return 2
    except (KeyError, TypeError) as error:
        print(f"lojit pincap: {args.cells} or a file beside it is not laid out as expected: "
              f"{type(error).__name__} {error}", file=sys.stderr)
        return 2

    for line in table_lines(points):
        print(line)
    for point in points:
        for reason in point["result"]["reasons"]:
            print(f"lojit pincap: {point['kit']} {point['cell']} {point['row']['pin']} at "
                  f"{point['row']['vdd']:g} V: {reason}", file=sys.stderr)
    return 0 if all(point["result"]["verdict"] == "pass" for point in points) else 1


if __name__ == "__main__":
    sys.exit(main())
