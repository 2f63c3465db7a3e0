"""Header and per-cell reader for a kit Liberty, parsing only the pieces asked for."""

import gzip
import re

from liberty.parser import parse_liberty
from liberty.types import EscapedString


class KitLibError(ValueError):
    pass


UNIT_ATTRIBUTES = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)
NUMBER_ATTRIBUTES = (
    "nom_voltage",
    "nom_temperature",
    "nom_process",
    "default_max_transition",
    "slew_derate_from_library",
)
THRESHOLD_ATTRIBUTES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

CELL_START = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^"\s)]+)"?[ \t]*\)[ \t]*\{', re.M)
DEFINE_LINE = re.compile(r"^[ \t]*define[ \t]*\([^)\n]*\)[ \t]*;", re.M)
TOKEN = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]', re.S)

# Every table's values(...) is cut from a cell before it is parsed. Kit numbers
# must never reach our Liberty, and the parse runs about twice as fast without them.
VALUES = re.compile(r'\bvalues[ \t]*\((?:[^()"]|"[^"]*")*\)[ \t]*;?')

_texts = {}
_cell_starts = {}


# RAW TEXT

def raw_text(path):
    """Whole Liberty text, gunzipped if needed, kept for the life of the process."""
    if path not in _texts:
        try:
            with open(path, "rb") as handle:
                data = handle.read()
        except OSError as error:
            raise KitLibError(f"cannot read Liberty {path}: {error.strerror}") from error
        if data[:2] == b"\x1f\x8b":
            data = gzip.decompress(data)
        _texts[path] = data.decode("utf-8", errors="replace")
    return _texts[path]


def _starts(path):
    if path not in _cell_starts:
        starts = {}
        for match in CELL_START.finditer(raw_text(path)):
            name = match.group(1)
            if name in starts:
                raise KitLibError(f"cell {name} appears twice in {path}")
            starts[name] = (match.start(), match.end() - 1)
        if not starts:
            raise KitLibError(f"no cell groups found in {path}; is it a Liberty file?")
        _cell_starts[path] = starts
    return _cell_starts[path]


def liberty_cells(path):
    return set(_starts(path))


def group_end(text, brace):
    """Index just past the brace that closes the group opened at text[brace]."""
    depth = 0
    for token in TOKEN.finditer(text, brace):
        symbol = token.group()
        if symbol == "{":
            depth += 1
        elif symbol == "}":
            depth -= 1
            if depth == 0:
                return token.end()
    raise KitLibError(f"unbalanced braces from offset {brace}")


def _plain(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, list):
        return [_plain(item) for item in value]
    return value


def _parse(text, what):
    try:
        return parse_liberty(text)
    except Exception as error:  # the parser raises several unrelated types
        raise KitLibError(f"cannot parse {what}: {error}") from error


# HEADER

def header_text(path):
    text = raw_text(path)
    first = min(start for start, _ in _starts(path).values())
    return text[:first]


def read_header(path):
    text = header_text(path)
    library = _parse(text + "\n}\n", f"the header of {path}")

    def required(name):
        values = library.get_attributes(name)
        if not values:
            raise KitLibError(f"{path}: header has no {name}")
        if len(values) > 1:
            raise KitLibError(f"{path}: header has {name} {len(values)} times")
        return _plain(values[0])

    header = {}
    for name in UNIT_ATTRIBUTES + ("delay_model",):
        header[name] = str(required(name))
    for name in NUMBER_ATTRIBUTES + THRESHOLD_ATTRIBUTES:
        value = required(name)
        if not isinstance(value, (int, float)):
            raise KitLibError(f"{path}: {name} is {value!r}, not a number")
        header[name] = float(value)

    load_unit = required("capacitive_load_unit")
    if not (isinstance(load_unit, list) and len(load_unit) == 2):
        raise KitLibError(f"{path}: capacitive_load_unit is {load_unit!r}")
    header["capacitive_load_unit"] = [float(load_unit[0]), str(load_unit[1])]

    # the kit's driver model is not carried over: our input edge is our own measured shape
    header["define_lines"] = [line.strip() for line in DEFINE_LINE.findall(text)]
    return header


# CELLS

def cell_text(path, cell_name):
    starts = _starts(path)
    if cell_name not in starts:
        raise KitLibError(f"cell {cell_name} is not in {path}")
    start, brace = starts[cell_name]
    text = raw_text(path)
    return text[start:group_end(text, brace)]


def _index(table, name, where):
    values = table.get_attributes(name)
    if len(values) != 1:
        raise KitLibError(f"{where}: {table.group_name} has {len(values)} {name} lines, expected 1")
    numbers = []
    for item in values[0]:
        if isinstance(item, EscapedString):
            fields = item.value.replace(",", " ").split()
        else:
            fields = [item]
        try:
            numbers.extend(float(field) for field in fields)
        except ValueError as error:
            raise KitLibError(f"{where}: {table.group_name} {name} is not a list of numbers") from error
    if not numbers:
        raise KitLibError(f"{where}: {table.group_name} {name} is empty")
    if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        raise KitLibError(f"{where}: {table.group_name} {name} does not rise strictly: {numbers}")
    return numbers


def _arc(timing, pin_name, inputs, where):
    def attribute(name, default=...):
        value = timing.get_attribute(name)
        if value is None:
            if default is ...:
                raise KitLibError(f"{where}: timing group has no {name}")
            return default
        return str(_plain(value))

    related = attribute("related_pin")
    if related not in inputs:
        raise KitLibError(f"{where}: related_pin {related} is not an input of the cell")
    arc = {
        "pin": pin_name,
        "related_pin": related,
        "timing_sense": attribute("timing_sense"),
        "timing_type": attribute("timing_type"),
        "when": attribute("when", None),
    }
    where = f"{where} arc {related}->{pin_name}" + (f" when {arc['when']}" if arc["when"] else "")

    grids = {}
    for name in TIMING_TABLES:
        tables = timing.get_groups(name)
        if len(tables) != 1:
            raise KitLibError(f"{where}: {len(tables)} {name} tables, expected 1")
        grids[name] = (_index(tables[0], "index_1", where), _index(tables[0], "index_2", where))
    for name in TIMING_TABLES[1:]:
        if grids[name] != grids["cell_rise"]:
            raise KitLibError(f"{where}: {name} indices differ from cell_rise indices")
    arc["index_1"], arc["index_2"] = grids["cell_rise"]
    return arc


def read_cell(path, cell_name):
    piece = VALUES.sub("", cell_text(path, cell_name))
    library = _parse("library (kit) {\n" + piece + "\n}\n", f"cell {cell_name} of {path}")
    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise KitLibError(f"{path}: cell {cell_name} did not parse as one cell group")
    cell = cells[0]
    where = f"{path}: {cell_name}"

    area = cell.get_attribute("area")
    if not isinstance(area, (int, float)):
        raise KitLibError(f"{where}: no numeric area")

    pins = []
    for group in cell.get_groups("pin"):
        direction = _plain(group.get_attribute("direction"))
        if direction is None:
            raise KitLibError(f"{where}: pin {_plain(group.args[0])} has no direction")
        function = group.get_attribute("function")
        pins.append({
            "name": str(_plain(group.args[0])),
            "direction": str(direction),
            "function": None if function is None else str(_plain(function)),
        })
    inputs = [pin["name"] for pin in pins if pin["direction"] == "input"]
    outputs = {pin["name"]: pin["function"] for pin in pins if pin["direction"] == "output"}
    if not outputs:
        raise KitLibError(f"{where}: no output pin")

    arcs = []
    for group in cell.get_groups("pin"):
        name = str(_plain(group.args[0]))
        if name in outputs:
            arcs.extend(_arc(timing, name, inputs, where) for timing in group.get_groups("timing"))
    if not arcs:
        raise KitLibError(f"{where}: no timing groups on any output")

    return {
        "name": cell_name,
        "area": float(area),
        "pg_pins": [str(_plain(group.args[0])) for group in cell.get_groups("pg_pin")],
        "pins": pins,
        "inputs": inputs,
        "outputs": outputs,
        "arcs": arcs,
        "when_split": any(arc["when"] is not None for arc in arcs),
    }
