"""Liberty writer, merger and reader for our own characterised tables."""

import argparse
import math
import numbers
import os
import re
import sys
import tempfile
import textwrap

from .corners import CornerError, parse_corner_name

INDENT = "    "

TABLE_NAMES = ("cell_fall", "cell_rise", "fall_transition", "rise_transition")
DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")
TABLE_PAIRS = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))

THRESHOLD_KEYS = (
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
)
UNIT_KEYS = (
    "time_unit",
    "voltage_unit",
    "leakage_power_unit",
    "current_unit",
    "pulling_resistance_unit",
)
HEADER_KEYS = UNIT_KEYS + THRESHOLD_KEYS + (
    "capacitive_load_unit",
    "default_max_transition",
    "slew_derate_from_library",
    "delay_model",
    "driver_waveform",
    "define_lines",
)

PG_TYPES = ("primary_power", "primary_ground", "nwell", "pwell")
POWER_NETS = ("VPWR", "VPB")
GROUND_NETS = ("VGND", "VNB")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = ("combinational", "combinational_rise", "combinational_fall",
                "rising_edge", "falling_edge", "preset", "clear")

CELL_KEYS = {"name", "area", "pg_pins", "pins", "comments", "driver_waveform_rise", "driver_waveform_fall"}
INPUT_KEYS = {"direction", "rise_capacitance", "fall_capacitance", "capacitance"}
OUTPUT_KEYS = {"direction", "function", "max_capacitance", "max_transition", "timing"}
TIMING_KEYS = {"related_pin", "timing_sense", "timing_type", "when", "sdf_cond", "index_1", "index_2"} | set(TABLE_NAMES)
DRIVER_KEYS = {"name", "index_1", "index_2", "values"}
DRIVER_TEMPLATE = "driver_waveform_template"
CORNER_KEYS = {"name", "process", "voltage", "temperature", "kit_prefix", "comments"}

_NAME_PATTERN = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_EXPRESSION_PATTERN = re.compile(r"^[A-Za-z0-9_&|!^()+*' ]+$")
_PREFIX_PATTERN = re.compile(r"^[a-z0-9_]*[a-z0-9]__$")
_CELL_LINE = re.compile(r'^    cell \("([^"]+)"\) \{$')
_TEMPLATE_LINE = re.compile(r'^    lu_table_template \("del_1_\d+_\d+"\) \{$')
_COMMENT_BLOCK = re.compile(r"/\*(.*?)\*/", re.S)
_CELL_START = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', re.M)


class LibertyError(ValueError):
    pass


# VALUE CHECKS

def _real(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LibertyError(f"{what} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"{what} is {value!r}, not a finite number")
    return value


def _positive(value, what):
    value = _real(value, what)
    if value <= 0:
        raise LibertyError(f"{what} is {value!r}, must be greater than zero")
    return value


def _number(value):
    text = f"{value:#.10g}"
    if float(text) == 0:
        return "0.000000000"
    return text


def _name(value, what):
    if not isinstance(value, str) or not _NAME_PATTERN.match(value):
        raise LibertyError(f"{what} {value!r} is not a plain Liberty name")
    return value


def _expression(value, what):
    if not isinstance(value, str) or not _EXPRESSION_PATTERN.match(value):
        raise LibertyError(f"{what} {value!r} is not a Boolean expression over pin names")
    depth = 0
    for character in value:
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth < 0:
            break
    if depth != 0:
        raise LibertyError(f"{what} {value!r} has unbalanced parentheses")
    return value


def _comment_lines(comments, what):
    if comments is None:
        return []
    if isinstance(comments, str) or not isinstance(comments, (list, tuple)):
        raise LibertyError(f"{what} comments must be a list of lines")
    for line in comments:
        if not isinstance(line, str) or "\n" in line or "*/" in line or "/*" in line:
            raise LibertyError(f"{what} comment {line!r} must be one line without comment markers")
    return list(comments)


def _axis(values, what, allow_zero):
    try:
        points = [_real(value, f"{what} point") for value in values]
    except TypeError:
        raise LibertyError(f"{what} is {values!r}, not a list of numbers") from None
    if not points:
        raise LibertyError(f"{what} is empty")
    for point in points:
        if point < 0 or (point == 0 and not allow_zero):
            raise LibertyError(f"{what} point {point!r} is out of range")
    # Checked on the written digits, because two points can round to one.
    for lower, upper in zip(points, points[1:]):
        if float(_number(upper)) <= float(_number(lower)):
            raise LibertyError(f"{what} is not strictly increasing at {lower!r}, {upper!r}")
    return points


def _table(values, rows, columns, what):
    try:
        table = [list(row) for row in values]
    except TypeError:
        raise LibertyError(f"{what} is not a 2-D table") from None
    if len(table) != rows or any(len(row) != columns for row in table):
        shape = [len(row) for row in table]
        raise LibertyError(f"{what} has row lengths {shape}, expected {rows} rows of {columns}")
    return [[_real(value, f"{what}[{i}][{j}]") for j, value in enumerate(row)]
            for i, row in enumerate(table)]


# HEADER

def _check_header(header):
    if not isinstance(header, dict):
        raise LibertyError("header must be a dict from the kit header reader")
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise LibertyError(f"header lacks {', '.join(missing)}")
    for key in UNIT_KEYS + ("delay_model",):
        if not isinstance(header[key], str) or not re.match(r"^[A-Za-z0-9_.]+$", header[key]):
            raise LibertyError(f"header {key} {header[key]!r} is not a plain string")
    unit = header["capacitive_load_unit"]
    if (not isinstance(unit, (list, tuple)) or len(unit) != 2 or not isinstance(unit[1], str)
            or not re.match(r"^[a-z]+$", unit[1])):
        raise LibertyError(f"header capacitive_load_unit {unit!r} must be [scale, unit], e.g. [1.0, 'pf']")
    _positive(unit[0], "capacitive_load_unit scale")
    for key in THRESHOLD_KEYS:
        value = _real(header[key], key)
        if not 0 < value < 100:
            raise LibertyError(f"header {key} is {value!r}, must lie between 0 and 100")
    for edge in ("rise", "fall"):
        lower = header[f"slew_lower_threshold_pct_{edge}"]
        upper = header[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise LibertyError(f"slew thresholds for {edge} are {lower!r} and {upper!r}, "
                               "lower must be below upper")
    derate = _real(header["slew_derate_from_library"], "slew_derate_from_library")
    if not 0 < derate <= 1:
        raise LibertyError(f"slew_derate_from_library is {derate!r}, must lie in (0, 1]")
    _positive(header["default_max_transition"], "default_max_transition")
    return {"driver": _check_driver(header["driver_waveform"]),
            "define_lines": _raw_lines(header["define_lines"], "define_lines")}


def _check_driver(driver):
    """Our driver shape as normalized_driver_waveform: at each index slew, the time of each level."""
    if not isinstance(driver, dict) or set(driver) != DRIVER_KEYS:
        raise LibertyError(f"driver_waveform must be a dict with the keys {sorted(DRIVER_KEYS)}")
    name = _name(driver["name"], "driver waveform name")
    slews = _axis(driver["index_1"], "driver waveform index_1", allow_zero=False)
    levels = _axis(driver["index_2"], "driver waveform index_2", allow_zero=True)
    if levels[0] != 0.0 or levels[-1] != 1.0:
        raise LibertyError(f"driver waveform levels run {levels[0]!r} to {levels[-1]!r}, not 0 to 1")
    values = _table(driver["values"], len(slews), len(levels), "driver waveform values")
    for slew, row in zip(slews, values):
        if row[0] != 0.0 or any(later <= earlier for earlier, later in zip(row, row[1:])):
            raise LibertyError(f"driver waveform at slew {slew!r} must start at time 0 and rise with each level")
    return {"name": name, "index_1": slews, "index_2": levels, "values": values}


def _driver_lines(driver):
    inner = INDENT * 2
    lines = [f'{INDENT}lu_table_template ("{DRIVER_TEMPLATE}") {{',
             f'{inner}variable_1 : "input_net_transition";',
             f'{inner}variable_2 : "normalized_voltage";',
             f'{inner}index_1("1, 2");',
             f'{inner}index_2("1, 2");',
             f"{INDENT}}}",
             f'{INDENT}normalized_driver_waveform ("{DRIVER_TEMPLATE}") {{',
             f'{inner}driver_waveform_name : "{driver["name"]}";']
    lines += _values_lines(driver["index_1"], driver["index_2"], driver["values"], inner)
    lines.append(f"{INDENT}}}")
    return lines


def _raw_lines(value, what):
    if isinstance(value, str):
        value = value.splitlines()
    if not isinstance(value, (list, tuple)) or not all(isinstance(line, str) for line in value):
        raise LibertyError(f"header {what} must be Liberty text lines")
    # Kit text may arrive dedented or at its original depth, so it is re-indented as a block.
    block = textwrap.dedent("\n".join(line.rstrip() for line in value if line.strip()))
    lines = [INDENT + line for line in block.splitlines()]
    text = "\n".join(lines)
    if text.count("{") != text.count("}"):
        raise LibertyError(f"header {what} has unbalanced braces")
    if _CELL_START.search(text):
        raise LibertyError(f"header {what} contains a cell group")
    return lines


def _check_corner(corner):
    if not isinstance(corner, dict):
        raise LibertyError("corner must be a dict")
    unknown = set(corner) - CORNER_KEYS
    missing = CORNER_KEYS - {"comments"} - set(corner)
    if unknown or missing:
        raise LibertyError(f"corner keys wrong: unknown {sorted(unknown)}, missing {sorted(missing)}")
    try:
        process, temperature, voltage = parse_corner_name(corner["name"])
    except CornerError as error:
        raise LibertyError(str(error)) from None
    given_voltage = _positive(corner["voltage"], "corner voltage")
    given_temperature = _real(corner["temperature"], "corner temperature")
    if (process != corner["process"] or abs(temperature - given_temperature) > 1e-9
            or abs(voltage - given_voltage) > 1e-9):
        raise LibertyError(f"corner {corner['name']!r} does not match process {corner['process']!r}, "
                           f"{given_temperature!r} C, {given_voltage!r} V")
    prefix = corner["kit_prefix"]
    if not isinstance(prefix, str) or not _PREFIX_PATTERN.match(prefix):
        raise LibertyError(f"kit prefix {prefix!r} must look like 'sky130_fd_sc_hd__'")
    _comment_lines(corner.get("comments"), "corner")
    return given_voltage, given_temperature


def _comment_block(lines, indent):
    if not lines:
        return []
    return [f"{indent}/*"] + [f"{indent} * {line}".rstrip() for line in lines] + [f"{indent} */"]


def _template_lines(rows, columns):
    return [
        f'{INDENT}lu_table_template ("del_1_{rows}_{columns}") {{',
        f'{INDENT * 2}variable_1 : "input_net_transition";',
        f'{INDENT * 2}variable_2 : "total_output_net_capacitance";',
        f'{INDENT * 2}index_1("{", ".join(str(i + 1) for i in range(rows))}");',
        f'{INDENT * 2}index_2("{", ".join(str(i + 1) for i in range(columns))}");',
        f"{INDENT}}}",
    ]


def _header_lines(header, raw, corner, voltage, temperature, sizes):
    name = corner["name"]
    lines = [f'library ("lojit_{corner["kit_prefix"]}{name}") {{']
    lines += _comment_block(corner.get("comments") or [], INDENT)
    lines += raw["define_lines"]
    lines += [
        f'{INDENT}technology("cmos");',
        f'{INDENT}delay_model : "{header["delay_model"]}";',
    ]
    lines += [f'{INDENT}{key} : "{header[key]}";' for key in UNIT_KEYS]
    scale, unit = header["capacitive_load_unit"]
    lines += [
        f'{INDENT}capacitive_load_unit({_number(float(scale))}, "{unit}");',
        f'{INDENT}default_max_transition : {_number(float(header["default_max_transition"]))};',
        f'{INDENT}default_operating_conditions : "{name}";',
        f'{INDENT}operating_conditions ("{name}") {{',
        f"{INDENT * 2}voltage : {_number(voltage)};",
        f"{INDENT * 2}process : {_number(1.0)};",
        f"{INDENT * 2}temperature : {_number(temperature)};",
        f'{INDENT * 2}tree_type : "balanced_tree";',
        f"{INDENT}}}",
    ]
    for rows, columns in sizes:
        lines += _template_lines(rows, columns)
    lines += _driver_lines(raw["driver"])
    for net in ("VPWR", "VGND", "VNB", "VPB"):
        level = voltage if net in POWER_NETS else 0.0
        lines.append(f'{INDENT}voltage_map("{net}", {_number(level)});')
    values = dict((key, header[key]) for key in THRESHOLD_KEYS)
    values.update(nom_process=1.0, nom_temperature=temperature, nom_voltage=voltage,
                  slew_derate_from_library=header["slew_derate_from_library"])
    for key in sorted(values):
        lines.append(f"{INDENT}{key} : {_number(float(values[key]))};")
    return lines


# CELLS

def _check_pg_pins(cell_name, pg_pins):
    if not isinstance(pg_pins, (list, tuple)) or not pg_pins:
        raise LibertyError(f"cell {cell_name}: pg_pins must be a list of (name, pg_type)")
    checked = []
    for entry in pg_pins:
        if not isinstance(entry, (list, tuple)) or len(entry) != 2:
            raise LibertyError(f"cell {cell_name}: pg pin {entry!r} must be (name, pg_type)")
        name, pg_type = entry
        if name not in POWER_NETS + GROUND_NETS:
            raise LibertyError(f"cell {cell_name}: pg pin {name!r} has no voltage_map entry")
        if pg_type not in PG_TYPES:
            raise LibertyError(f"cell {cell_name}: pg pin {name} has pg_type {pg_type!r}")
        checked.append((name, pg_type))
    names = [name for name, _ in checked]
    if len(set(names)) != len(names):
        raise LibertyError(f"cell {cell_name}: pg pins repeat a name in {names}")
    for needed in ("VPWR", "VGND"):
        if needed not in names:
            raise LibertyError(f"cell {cell_name}: pg pin {needed} is missing")
    return checked


def _pg_pin_lines(pg_pins):
    bias = {"primary_power": "nwell", "primary_ground": "pwell"}
    by_type = {pg_type: name for name, pg_type in pg_pins}
    lines = []
    for name, pg_type in sorted(pg_pins):
        lines.append(f'{INDENT * 2}pg_pin ("{name}") {{')
        lines.append(f'{INDENT * 3}pg_type : "{pg_type}";')
        if pg_type in ("nwell", "pwell"):
            lines.append(f'{INDENT * 3}physical_connection : "device_layer";')
        if pg_type in bias and bias[pg_type] in by_type:
            lines.append(f'{INDENT * 3}related_bias_pin : "{by_type[bias[pg_type]]}";')
        lines.append(f'{INDENT * 3}voltage_name : "{name}";')
        lines.append(f"{INDENT * 2}}}")
    return lines


def _check_timing(cell_name, pin_name, arc, inputs):
    where = f"cell {cell_name} pin {pin_name}"
    if not isinstance(arc, dict):
        raise LibertyError(f"{where}: timing arc must be a dict")
    unknown = set(arc) - TIMING_KEYS
    if unknown:
        raise LibertyError(f"{where}: unknown timing keys {sorted(unknown)}")
    related = arc.get("related_pin")
    if related not in inputs:
        raise LibertyError(f"{where}: related_pin {related!r} is not an input pin of the cell")
    where = f"{where} arc from {related}"
    if arc.get("timing_sense") not in TIMING_SENSES:
        raise LibertyError(f"{where}: timing_sense {arc.get('timing_sense')!r} is not one of {TIMING_SENSES}")
    if arc.get("timing_type") not in TIMING_TYPES:
        raise LibertyError(f"{where}: timing_type {arc.get('timing_type')!r} is not one of {TIMING_TYPES}")
    when = arc.get("when")
    if when is not None:
        _expression(when, f"{where}: when")
        where = f"{where} when {when}"
    sdf_cond = arc.get("sdf_cond")
    if sdf_cond is not None:
        _expression(sdf_cond, f"{where}: sdf_cond")
    index_1 = _axis(arc.get("index_1", []), f"{where}: index_1", allow_zero=False)
    index_2 = _axis(arc.get("index_2", []), f"{where}: index_2", allow_zero=True)

    tables = {}
    for delay, slew in TABLE_PAIRS:
        if (arc.get(delay) is None) != (arc.get(slew) is None):
            raise LibertyError(f"{where}: {delay} and {slew} must be given together")
    for name in TABLE_NAMES:
        if arc.get(name) is None:
            continue
        table = _table(arc[name], len(index_1), len(index_2), f"{where}: {name}")
        for row_slew, row in zip(index_1, table):
            for value in row:
                # A slow input edge lets the output cross 50% first, so a small negative delay
                # is real; one past the input slew itself means a wrong edge was paired.
                if name in DELAY_TABLES and value < -row_slew:
                    raise LibertyError(f"{where}: {name} holds a delay of {value!r}, earlier than the "
                                       f"input slew {row_slew!r} allows")
                if name in SLEW_TABLES and value <= 0:
                    raise LibertyError(f"{where}: {name} holds a slew of {value!r}")
        tables[name] = table
    if not tables:
        raise LibertyError(f"{where}: no tables")
    return {"related_pin": related, "timing_sense": arc["timing_sense"], "timing_type": arc["timing_type"],
            "when": when, "sdf_cond": sdf_cond, "index_1": index_1, "index_2": index_2, "tables": tables}


def _check_cell(cell):
    if not isinstance(cell, dict):
        raise LibertyError("cell must be a dict")
    name = _name(cell.get("name"), "cell name")
    unknown = set(cell) - CELL_KEYS
    if unknown:
        raise LibertyError(f"cell {name}: unknown keys {sorted(unknown)}")
    checked = {"name": name, "area": _positive(cell.get("area"), f"cell {name} area"),
               "pg_pins": _check_pg_pins(name, cell.get("pg_pins")),
               "comments": _comment_lines(cell.get("comments"), f"cell {name}"), "pins": {}}

    pins = cell.get("pins")
    if not isinstance(pins, dict) or not pins:
        raise LibertyError(f"cell {name}: pins must be a non-empty dict")
    inputs = [pin for pin, data in pins.items() if isinstance(data, dict) and data.get("direction") == "input"]
    for pin_name, pin in pins.items():
        _name(pin_name, f"cell {name} pin")
        where = f"cell {name} pin {pin_name}"
        if not isinstance(pin, dict) or pin.get("direction") not in ("input", "output"):
            raise LibertyError(f"{where}: direction must be 'input' or 'output'")
        if pin_name in dict(checked["pg_pins"]):
            raise LibertyError(f"{where}: name is also a pg pin")
        if pin["direction"] == "input":
            unknown = set(pin) - INPUT_KEYS
            if unknown:
                raise LibertyError(f"{where}: unknown keys {sorted(unknown)}")
            rise = _positive(pin.get("rise_capacitance"), f"{where} rise_capacitance")
            fall = _positive(pin.get("fall_capacitance"), f"{where} fall_capacitance")
            larger = max(rise, fall)
            if "capacitance" in pin:
                given = _positive(pin["capacitance"], f"{where} capacitance")
                if abs(given - larger) > 1e-9 * larger:
                    raise LibertyError(f"{where}: capacitance {given!r} is not the larger of rise and fall")
            checked["pins"][pin_name] = {"direction": "input", "rise_capacitance": rise,
                                         "fall_capacitance": fall, "capacitance": larger}
            continue

        unknown = set(pin) - OUTPUT_KEYS
        if unknown:
            raise LibertyError(f"{where}: unknown keys {sorted(unknown)}")
        output = {"direction": "output",
                  "max_capacitance": _positive(pin.get("max_capacitance"), f"{where} max_capacitance")}
        if pin.get("function") is not None:
            output["function"] = _expression(pin["function"], f"{where} function")
        if pin.get("max_transition") is not None:
            output["max_transition"] = _positive(pin["max_transition"], f"{where} max_transition")
        arcs = pin.get("timing") or []
        if not isinstance(arcs, (list, tuple)):
            raise LibertyError(f"{where}: timing must be a list of arcs")
        output["timing"] = [_check_timing(name, pin_name, arc, inputs) for arc in arcs]
        # hd mux2_1 has S to X twice without a when, once per timing_sense
        keys = [(arc["related_pin"], arc["timing_type"], arc["when"], arc["timing_sense"])
                for arc in output["timing"]]
        for key in keys:
            if keys.count(key) > 1:
                raise LibertyError(f"{where}: two arcs from {key[0]} with timing_type {key[1]}, "
                                   f"when {key[2]!r} and timing_sense {key[3]}")
        checked["pins"][pin_name] = output
    return checked


def _table_lines(name, arc, indent):
    rows, columns = len(arc["index_1"]), len(arc["index_2"])
    return ([f'{indent}{name} ("del_1_{rows}_{columns}") {{']
            + _values_lines(arc["index_1"], arc["index_2"], arc["tables"][name], indent + INDENT)
            + [f"{indent}}}"])


def _values_lines(index_1, index_2, table, inner):
    lines = [f'{inner}index_1("{", ".join(_number(v) for v in index_1)}");',
             f'{inner}index_2("{", ".join(_number(v) for v in index_2)}");']
    rows_text = ['"' + ", ".join(_number(v) for v in row) + '"' for row in table]
    if len(rows_text) == 1:
        lines.append(f"{inner}values({rows_text[0]});")
    else:
        lines.append(f"{inner}values({rows_text[0]}, \\")
        for row in rows_text[1:-1]:
            lines.append(f"{inner}{INDENT}{row}, \\")
        lines.append(f"{inner}{INDENT}{rows_text[-1]});")
    return lines


def _cell_lines(cell, driver_name):
    pad2, pad3, pad4 = INDENT * 2, INDENT * 3, INDENT * 4
    lines = [f'{INDENT}cell ("{cell["name"]}") {{']
    lines += _comment_block(cell["comments"], pad2)
    lines.append(f"{pad2}area : {_number(cell['area'])};")
    lines += [f'{pad2}driver_waveform_fall : "{driver_name}";', f'{pad2}driver_waveform_rise : "{driver_name}";']
    lines += _pg_pin_lines(cell["pg_pins"])
    for pin_name, pin in cell["pins"].items():
        lines.append(f'{pad2}pin ("{pin_name}") {{')
        if pin["direction"] == "input":
            lines += [
                f"{pad3}capacitance : {_number(pin['capacitance'])};",
                f'{pad3}direction : "input";',
                f"{pad3}fall_capacitance : {_number(pin['fall_capacitance'])};",
                f'{pad3}related_ground_pin : "VGND";',
                f'{pad3}related_power_pin : "VPWR";',
                f"{pad3}rise_capacitance : {_number(pin['rise_capacitance'])};",
            ]
        else:
            lines.append(f'{pad3}direction : "output";')
            if "function" in pin:
                lines.append(f'{pad3}function : "{pin["function"]}";')
            lines.append(f"{pad3}max_capacitance : {_number(pin['max_capacitance'])};")
            if "max_transition" in pin:
                lines.append(f"{pad3}max_transition : {_number(pin['max_transition'])};")
            lines += [f'{pad3}related_ground_pin : "VGND";', f'{pad3}related_power_pin : "VPWR";']
            for arc in pin["timing"]:
                lines.append(f"{pad3}timing () {{")
                lines.append(f'{pad4}related_pin : "{arc["related_pin"]}";')
                lines.append(f'{pad4}timing_sense : "{arc["timing_sense"]}";')
                lines.append(f'{pad4}timing_type : "{arc["timing_type"]}";')
                if arc["sdf_cond"] is not None:
                    lines.append(f'{pad4}sdf_cond : "{arc["sdf_cond"]}";')
                if arc["when"] is not None:
                    lines.append(f'{pad4}when : "{arc["when"]}";')
                for name in TABLE_NAMES:
                    if name in arc["tables"]:
                        lines += _table_lines(name, arc, pad4)
                lines.append(f"{pad3}}}")
        lines.append(f"{pad2}}}")
    lines.append(f"{INDENT}}}")
    return lines


# WRITING

def _write_text(path, text):
    directory = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(dir=directory, prefix=".lojit-", suffix=".lib")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        # mkstemp opens with mode 0600
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


def write_library(path, header, corner, cells):
    raw = _check_header(header)
    voltage, temperature = _check_corner(corner)
    if not isinstance(cells, (list, tuple)) or not cells:
        raise LibertyError("no cells to write")
    checked = [_check_cell(cell) for cell in cells]
    for cell in cells:
        for key in ("driver_waveform_rise", "driver_waveform_fall"):
            if cell.get(key) not in (None, raw["driver"]["name"]):
                raise LibertyError(f"cell {cell['name']}: {key} {cell[key]!r} is not the library's driver waveform "
                                   f"{raw['driver']['name']!r}")
    names = [cell["name"] for cell in checked]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise LibertyError(f"cells appear twice: {', '.join(duplicates)}")

    sizes = sorted({(len(arc["index_1"]), len(arc["index_2"]))
                    for cell in checked for pin in cell["pins"].values() for arc in pin.get("timing", [])})
    lines = _header_lines(header, raw, corner, voltage, temperature, sizes)
    for cell in checked:
        lines.append("")
        lines += _cell_lines(cell, raw["driver"]["name"])
    lines.append("}")
    _write_text(path, "\n".join(lines) + "\n")


# MERGING

# Header lines without our del_ templates, the templates, and the cell blocks in order
def _split_library(path):
    path = str(path)
    if not os.path.isfile(path):
        raise LibertyError(f"{path}: no such Liberty file")
    with open(path) as stream:
        text = stream.read()
    _parse(text, path)

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or not lines[0].startswith("library (") or lines[-1] != "}":
        raise LibertyError(f"{path}: not a library written by lojit")
    body = lines[1:-1]
    starts = [index for index, line in enumerate(body) if _CELL_LINE.match(line)]
    if not starts:
        raise LibertyError(f"{path}: holds no cell")

    if not any(line.startswith(f"{INDENT}operating_conditions (") for line in body[:starts[0]]):
        raise LibertyError(f"{path}: header has no operating_conditions group")
    header, templates, index = [lines[0]], {}, 0
    while index < starts[0]:
        line = body[index]
        if _TEMPLATE_LINE.match(line):
            try:
                end = body.index(f"{INDENT}}}", index, starts[0])
            except ValueError:
                raise LibertyError(f"{path}: template {line.strip()} is not closed") from None
            templates[line] = body[index:end + 1]
            index = end + 1
            continue
        header.append(line)
        index += 1
    while header and not header[-1].strip():
        header.pop()

    cells = []
    index = starts[0]
    while index < len(body):
        line = body[index]
        if not line.strip():
            index += 1
            continue
        match = _CELL_LINE.match(line)
        if match is None:
            raise LibertyError(f"{path}: unexpected text between cells: {line.strip()!r}")
        try:
            end = body.index(f"{INDENT}}}", index)
        except ValueError:
            raise LibertyError(f"{path}: cell {match.group(1)} is not closed") from None
        cells.append((match.group(1), body[index:end + 1]))
        index = end + 1
    return header, templates, cells


def _squash(lines):
    return re.sub(r"\s+", "", "\n".join(lines))


def merge_libraries(paths, out_path):
    if not paths:
        raise LibertyError("no Liberty files to merge")
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise LibertyError(f"missing Liberty files: {', '.join(str(path) for path in missing)}")

    first_header, templates, cells, owner = None, {}, [], {}
    for path in paths:
        header, file_templates, file_cells = _split_library(path)
        if first_header is None:
            first_header = header
        elif _squash(header) != _squash(first_header):
            raise LibertyError(f"{path}: header differs from {paths[0]}")
        for line, block in file_templates.items():
            if line in templates and _squash(templates[line]) != _squash(block):
                raise LibertyError(f"{path}: template {line.strip()} differs from an earlier file")
            templates[line] = block
        for name, block in file_cells:
            if name in owner:
                raise LibertyError(f"cell {name} appears in both {owner[name]} and {path}")
            owner[name] = path
            cells.append(block)

    # templates go back right after operating_conditions
    opening = next(index for index, line in enumerate(first_header)
                   if line.startswith(f"{INDENT}operating_conditions ("))
    close = first_header.index(f"{INDENT}}}", opening) + 1
    template_lines = [line for key in sorted(templates, key=_template_size) for line in templates[key]]
    lines = first_header[:close] + template_lines + first_header[close:]
    for block in cells:
        lines.append("")
        lines += block
    lines.append("}")
    text = "\n".join(lines) + "\n"
    _parse(text, out_path)
    _write_text(out_path, text)


def _template_size(line):
    rows, columns = re.search(r"del_1_(\d+)_(\d+)", line).groups()
    return int(rows), int(columns)


def merge_main(argv):
    parser = argparse.ArgumentParser(prog="python -m lojit.library.liberty merge",
                                     description="Merge single-cell Liberty files of one corner.")
    parser.add_argument("out", help="merged Liberty file to write")
    parser.add_argument("inputs", nargs="+", help="single-cell Liberty files, in cell order")
    options = parser.parse_args(argv)
    try:
        merge_libraries(options.inputs, options.out)
    except LibertyError as error:
        print(f"lojit.library.liberty merge: error: {error}", file=sys.stderr)
        return 1
    return 0


# READING

def _parse(text, path):
    from liberty.parser import parse_liberty

    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: Liberty parser failed: {error}") from None


def _plain(value):
    if isinstance(value, list):
        return [_plain(item) for item in value]
    if hasattr(value, "value") and not isinstance(value, (int, float)):
        return value.value
    return value


def _comments_in(text):
    lines = []
    for block in _COMMENT_BLOCK.findall(text):
        for line in block.splitlines():
            line = line.strip()
            if line.startswith("*"):
                line = line[1:].strip()
            if line:
                lines.append(line)
    return lines


def _read_axis(table, key, templates, where):
    if key in table:
        array = table.get_array(key)
    else:
        template = templates.get(_plain(table.args[0]) if table.args else None)
        if template is None or key not in template:
            raise LibertyError(f"{where}: {key} is neither in the table nor in its template")
        array = template.get_array(key)
    return [float(value) for value in array.flatten()]


def _read_timing(group, templates, where):
    arc = {"related_pin": _plain(group.get("related_pin")),
           "timing_sense": _plain(group.get("timing_sense")),
           "timing_type": _plain(group.get("timing_type")),
           "when": _plain(group.get("when")), "sdf_cond": _plain(group.get("sdf_cond"))}
    where = f"{where} arc from {arc['related_pin']}"
    for name in TABLE_NAMES:
        tables = group.get_groups(name)
        if not tables:
            continue
        if len(tables) > 1:
            raise LibertyError(f"{where}: {name} appears {len(tables)} times")
        table = tables[0]
        index_1 = _read_axis(table, "index_1", templates, f"{where} {name}")
        index_2 = _read_axis(table, "index_2", templates, f"{where} {name}")
        if "index_1" in arc and (arc["index_1"] != index_1 or arc["index_2"] != index_2):
            raise LibertyError(f"{where}: {name} uses other indices than the arc's first table")
        arc["index_1"], arc["index_2"] = index_1, index_2
        values = table.get_array("values")
        if values.shape != (len(index_1), len(index_2)):
            raise LibertyError(f"{where}: {name} is {values.shape}, indices give "
                               f"{(len(index_1), len(index_2))}")
        arc[name] = values.tolist()
    return arc


def _read_pin(group, templates, where):
    pin = {"direction": _plain(group.get("direction"))}
    for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "max_transition",
                "function"):
        if key in group:
            pin[key] = _plain(group.get(key))
    if pin["direction"] == "output" or group.get_groups("timing"):
        pin["timing"] = [_read_timing(timing, templates, f"{where} pin {group.args[0]}")
                         for timing in group.get_groups("timing")]
    return pin


def read_library(path):
    if not os.path.isfile(path):
        raise LibertyError(f"{path}: no such Liberty file")
    with open(path) as stream:
        text = stream.read()
    library = _parse(text, path)

    cell_starts = [(match.start(), match.group(1)) for match in _CELL_START.finditer(text)]
    header_end = cell_starts[0][0] if cell_starts else len(text)
    cell_comments = {}
    for (start, name), (end, _) in zip(cell_starts, cell_starts[1:] + [(len(text), None)]):
        cell_comments[name] = _comments_in(text[start:end])

    header = {}
    for attribute in library.attributes:
        if attribute.name == "voltage_map":
            net, level = _plain(attribute.value)
            header.setdefault("voltage_map", {})[net] = level
        else:
            header[attribute.name] = _plain(attribute.value)
    header["operating_conditions"] = {
        _plain(group.args[0]): {attribute.name: _plain(attribute.value) for attribute in group.attributes}
        for group in library.get_groups("operating_conditions")}
    templates = {_plain(group.args[0]): group for group in library.get_groups("lu_table_template")}
    waveforms = library.get_groups("normalized_driver_waveform")
    if len(waveforms) > 1:
        raise LibertyError(f"{path}: {len(waveforms)} normalized_driver_waveform groups, lojit writes one")
    if waveforms:
        waveform = waveforms[0]
        values = waveform.get_array("values")
        header["driver_waveform"] = {
            "name": _plain(waveform.get("driver_waveform_name")),
            "index_1": [float(value) for value in waveform.get_array("index_1").flatten()],
            "index_2": [float(value) for value in waveform.get_array("index_2").flatten()],
            "values": values.tolist()}

    cells = {}
    for group in library.get_groups("cell"):
        name = _plain(group.args[0])
        pg_pins = [(_plain(pg.args[0]), _plain(pg.get("pg_type"))) for pg in group.get_groups("pg_pin")]
        pins = {_plain(pin.args[0]): _read_pin(pin, templates, f"cell {name}") for pin in group.get_groups("pin")}
        cells[name] = {"name": name, "area": _plain(group.get("area")), "pg_pins": pg_pins, "pins": pins,
                       "comments": cell_comments.get(name, []),
                       "driver_waveform_rise": _plain(group.get("driver_waveform_rise")),
                       "driver_waveform_fall": _plain(group.get("driver_waveform_fall"))}

    return {"name": _plain(library.args[0]), "header": header, "comments": _comments_in(text[:header_end]),
            "cells": cells}


def main(argv):
    if not argv or argv[0] != "merge":
        print("usage: python -m lojit.library.liberty merge OUT IN...", file=sys.stderr)
        return 2
    return merge_main(argv[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
