"""Cell netlists for ngspice: extracted from the kit GDS by Magic, or taken from the kit's own netlist."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import kits

PROJECT_ROOT = Path(__file__).resolve().parents[2]
EXTRACT_TCL = PROJECT_ROOT / "tcl" / "extract.tcl"
MAGIC_TIMEOUT = 600  # seconds for one Magic run over a list of cells
MODEL_PREFIX = "sky130_fd_pr__"
MICRONS_RANGE = (0.1, 100.0)  # plausible w and l of a standard-cell transistor

CELL_NAME = re.compile(r"^[a-z0-9_]+$")
SUBCKT = re.compile(r"^\s*\.subckt\s", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
SUFFIX_TO_MICRONS = {"": 1.0, "u": 1.0, "n": 1e-3}


class NetlistError(RuntimeError):
    pass


_texts = {}
_blocks = {}
_structures = {}
_model_names = {}


# KIT NETLIST FILES

def _read(path):
    if path not in _texts:
        try:
            with open(path, encoding="utf-8", errors="replace") as handle:
                _texts[path] = handle.read()
        except OSError as error:
            raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from error
    return _texts[path]


def join_continuations(lines):
    """SPICE logical lines: a line that starts with + continues the one before it."""
    logical = []
    for line in lines:
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line.rstrip())
    return logical


def parse_blocks(text, where):
    """Raw lines of every .subckt ... .ends block, by subcircuit name."""
    blocks = {}
    current = None
    for line in text.splitlines():
        if SUBCKT.match(line):
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside subcircuit {current}")
            fields = line.split()
            if len(fields) < 2:
                raise NetlistError(f"{where}: .subckt line without a name")
            current = fields[1]
            if current in blocks:
                raise NetlistError(f"{where}: subcircuit {current} is defined twice")
            blocks[current] = [line.rstrip()]
        elif current is not None:
            blocks[current].append(line.rstrip())
            if ENDS.match(line):
                current = None
    if current is not None:
        raise NetlistError(f"{where}: subcircuit {current} has no .ends")
    return blocks


def netlist_blocks(path):
    if path not in _blocks:
        _blocks[path] = parse_blocks(_read(path), path)
    return _blocks[path]


def block_ports(block, cell_name, where):
    header = join_continuations(block)[0].split()
    ports = [field for field in header[2:] if "=" not in field]
    if not ports:
        raise NetlistError(f"{where}: subcircuit {cell_name} has no ports")
    if len(set(ports)) != len(ports):
        raise NetlistError(f"{where}: subcircuit {cell_name} repeats a port: {ports}")
    return ports


def subckt_ports(path, cell_name):
    blocks = netlist_blocks(path)
    if cell_name not in blocks:
        raise NetlistError(f"subcircuit {cell_name} is not in {path}")
    return block_ports(blocks[cell_name], cell_name, path)


def kit_subckts(kit):
    return set(netlist_blocks(kit.netlist))


# KIT GDS

def gds_structures(path):
    """Structure names of a GDSII stream, from its STRNAME records."""
    if path in _structures:
        return _structures[path]
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read GDS {path}: {error.strerror}") from error

    names = set()
    position = 0
    ended = False
    while position + 4 <= len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        record = data[position + 2]
        if length < 4 or position + length > len(data):
            raise NetlistError(f"{path}: broken GDS record at byte {position}")
        if record == 0x06:  # STRNAME
            names.add(data[position + 4:position + length].rstrip(b"\0").decode("ascii", "replace"))
        elif record == 0x04:  # ENDLIB
            ended = True
            break
        position += length
    if not ended:
        raise NetlistError(f"{path}: GDS ends without an ENDLIB record")
    if not names:
        raise NetlistError(f"{path}: GDS holds no structures")
    _structures[path] = names
    return names


# DEVICE MODELS

def model_subckts(models_path, section):
    """Subcircuit names that a .lib section makes visible, following its .include files."""
    key = (models_path, section)
    if key in _model_names:
        return _model_names[key]
    text = _read(models_path)
    match = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl",
                      text, re.M | re.S | re.I)
    if match is None:
        raise NetlistError(f"{models_path}: no .lib {section} section")

    names = set()
    seen = set()
    include = re.compile(r'^\s*\.(?:include|inc)\s+"?([^"\s]+)"?', re.M | re.I)

    def walk(body, folder):
        for line in include.finditer(body):
            path = os.path.normpath(os.path.join(folder, line.group(1)))
            if path in seen:
                continue
            seen.add(path)
            if not os.path.isfile(path):
                raise NetlistError(f"{models_path} section {section} includes {path}, which is missing")
            included = _read(path)
            names.update(found.group(1) for found in
                         re.finditer(r"^\s*\.subckt\s+(\S+)", included, re.M | re.I))
            walk(included, os.path.dirname(path))

    walk(match.group(1), os.path.dirname(models_path))
    if not names:
        raise NetlistError(f"{models_path} section {section} defines no subcircuits")
    _model_names[key] = names
    return names


def kit_models(kit):
    return model_subckts(kit.models, kits.MODELS_SECTION)


# EXTRACTED FLAVOUR

def _check_cell_names(kit, cell_names):
    if not cell_names:
        raise NetlistError("no cells named")
    for name in cell_names:
        if not (CELL_NAME.match(name or "") and name.startswith(kit.prefix)):
            raise NetlistError(f"garbled cell name {name!r} for kit {kit.key} (prefix {kit.prefix})")


def reorder_extracted(text, cell_name, kit_ports, models):
    """Magic's subcircuit for one cell, with its ports put in the kit's order."""
    blocks = parse_blocks(text, f"Magic output for {cell_name}")
    if cell_name not in blocks:
        raise NetlistError(f"Magic output has no subcircuit {cell_name}")
    block = join_continuations(blocks[cell_name])
    ports = block_ports(block, cell_name, "Magic output")

    missing = [port for port in kit_ports if port not in ports]
    extra = [port for port in ports if port not in kit_ports]
    if missing:
        raise NetlistError(f"{cell_name}: extracted subcircuit lacks kit port(s) {' '.join(missing)}")
    if extra:
        raise NetlistError(f"{cell_name}: extracted subcircuit has port(s) {' '.join(extra)} "
                           "that the kit netlist lacks")

    body = block[1:]
    devices = [line.split() for line in body if line[:1] in ("X", "x")]
    capacitors = [line for line in body if line[:1] in ("C", "c")]
    if not devices:
        raise NetlistError(f"{cell_name}: extracted subcircuit has no devices")
    if not capacitors:
        raise NetlistError(f"{cell_name}: extracted subcircuit has no capacitors")
    for fields in devices:
        positional = [field for field in fields[1:] if "=" not in field]
        model = positional[-1] if positional else None
        if model not in models:
            raise NetlistError(f"{cell_name}: device {fields[0]} uses model {model}, "
                               "which the model library does not define")

    return [
        f"* {cell_name} extracted by lojit from the kit GDS by Magic "
        "(coupling and ground capacitance, no resistance)",
        f".subckt {cell_name} {' '.join(kit_ports)}",
        *[line for line in body if line[:1] not in ("C", "c") and line.lower() != ".ends"],
        *canonical_capacitors(capacitors, cell_name),
        ".ends",
    ]


def canonical_capacitors(lines, cell_name):
    """Capacitors in a fixed order, so that the same layout always gives the same netlist.

    Magic writes them in an order that changes from run to run, and a reordered matrix moves
    ngspice's figures by a few femtoseconds and changes every cache key."""
    entries = []
    for line in lines:
        fields = line.split()
        if len(fields) != 4:
            raise NetlistError(f"{cell_name}: cannot read capacitor line {line!r}")
        first, second = sorted(fields[1:3])
        entries.append((first, second, fields[3]))
    return [f"C{number} {first} {second} {value}" for number, (first, second, value) in enumerate(sorted(entries))]


def _tail(path, count=15):
    try:
        with open(path, errors="replace") as handle:
            return "".join(handle.readlines()[-count:])
    except OSError:
        return ""


def run_magic(kit, cell_names, run_folder):
    magic = shutil.which("magic")
    if magic is None:
        raise NetlistError("magic is not on PATH; Magic 8.3 is needed to extract cell netlists")
    if not EXTRACT_TCL.is_file():
        raise NetlistError(f"Magic script {EXTRACT_TCL} is missing")

    environment = dict(os.environ, GDS=kit.gds, CELLS=" ".join(cell_names))
    log_path = os.path.join(run_folder, "magic.log")
    command = [magic, "-dnull", "-noconsole", "-rcfile", kit.magicrc, str(EXTRACT_TCL)]
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=run_folder, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=MAGIC_TIMEOUT)
        except subprocess.TimeoutExpired as error:
            raise NetlistError(f"Magic ran past {MAGIC_TIMEOUT} s on kit {kit.key}; log in {log_path}") from error
    if result.returncode != 0:
        raise NetlistError(f"Magic exited with status {result.returncode} on kit {kit.key}; "
                           f"log in {log_path}:\n{_tail(log_path)}")
    return log_path


def extract_cells(kit_key, cell_names, out_root="build"):
    """Extract cells from the kit GDS in one Magic run; returns cell name -> netlist path."""
    kit = kits.get_kit(kit_key)
    cell_names = list(dict.fromkeys(cell_names))
    _check_cell_names(kit, cell_names)
    kit_ports = {name: subckt_ports(kit.netlist, name) for name in cell_names}
    models = kit_models(kit)

    scratch = os.path.join(out_root, "scratch")
    os.makedirs(scratch, exist_ok=True)
    run_folder = tempfile.mkdtemp(prefix=f"extract_{kit.key}_", dir=scratch)
    log_path = run_magic(kit, cell_names, run_folder)

    out_folder = os.path.join(out_root, "netlists", kit.key, "extracted")
    os.makedirs(out_folder, exist_ok=True)
    paths = {}
    for name in cell_names:
        magic_output = os.path.join(run_folder, f"{name}.spice")
        if not os.path.isfile(magic_output):
            raise NetlistError(f"Magic wrote no netlist for {name}; log in {log_path}")
        with open(magic_output, errors="replace") as handle:
            lines = reorder_extracted(handle.read(), name, kit_ports[name], models)
        paths[name] = os.path.join(out_folder, f"{name}.spice")
        _write(paths[name], lines)

    shutil.rmtree(run_folder)
    return paths


def _write(path, lines):
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# PLAIN FLAVOUR

def _microns(text, where):
    match = NUMBER.match(text)
    if match is None or match.group(2).lower() not in SUFFIX_TO_MICRONS:
        raise NetlistError(f"{where}: cannot read {text!r} as a length")
    value = float(match.group(1)) * SUFFIX_TO_MICRONS[match.group(2).lower()]
    low, high = MICRONS_RANGE
    if not low <= value <= high:
        raise NetlistError(f"{where}: {text} is {value:g} um, outside {low:g} to {high:g} um")
    return value


def _count(text, where):
    try:
        value = float(text)
    except ValueError:
        value = 0.0
    if value < 1 or value != int(value):
        raise NetlistError(f"{where}: {text!r} is not a positive whole number")
    return int(value)


def convert_cdl_block(block, cell_name, models):
    """Kit CDL subcircuit as ngspice lines: X devices on sky130_fd_pr models, w/l in microns and m."""
    lines = join_continuations(block)
    ports = block_ports(lines, cell_name, "kit CDL")
    out = [f"* {cell_name} converted by lojit from the kit CDL",
           f".subckt {cell_name} {' '.join(ports)}"]

    for line in lines[1:]:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if ENDS.match(stripped):
            out.append(".ends")
            break
        fields = stripped.split()
        where = f"{cell_name} {fields[0]}"
        if fields[0][:1] not in ("M", "m"):
            raise NetlistError(f"{where}: unknown device line {stripped!r}; only MOS devices (M) are converted")
        if len(fields) < 6 or "=" in "".join(fields[1:6]):
            raise NetlistError(f"{where}: expected drain gate source body and model in {stripped!r}")

        model = MODEL_PREFIX + fields[5]
        if model not in models:
            raise NetlistError(f"{where}: device model {fields[5]} has no {model} in the model library")
        params = {}
        for field in fields[6:]:
            name, equals, value = field.partition("=")
            if not equals:
                raise NetlistError(f"{where}: parameter {field!r} is not name=value")
            params[name.lower()] = value
        if "w" not in params or "l" not in params:
            raise NetlistError(f"{where}: device lacks w or l")
        if params.get("mult", "1") not in ("1", "1.0"):
            raise NetlistError(f"{where}: mult={params['mult']} is not supported; only m is carried over")

        width = _microns(params["w"], where)
        length = _microns(params["l"], where)
        count = _count(params.get("m", "1"), where)
        out.append(f"X{fields[0][1:]} {' '.join(fields[1:5])} {model} w={width:g} l={length:g} m={count}")
    else:
        raise NetlistError(f"{cell_name}: kit CDL block has no .ends")
    return out


def plain_lines(kit_key, cell_name):
    """The kit's own schematic netlist of one cell as ngspice lines."""
    kit = kits.get_kit(kit_key)
    _check_cell_names(kit, [cell_name])
    blocks = netlist_blocks(kit.netlist)
    if cell_name not in blocks:
        raise NetlistError(f"subcircuit {cell_name} is not in {kit.netlist}")

    if kit.netlist_format == "spice":
        return [f"* {cell_name} copied by lojit from the kit SPICE", *blocks[cell_name]]
    if kit.netlist_format == "cdl":
        return convert_cdl_block(blocks[cell_name], cell_name, kit_models(kit))
    raise NetlistError(f"kit {kit.key}: unknown netlist format {kit.netlist_format}")


def plain_netlist(kit_key, cell_name, out_root="build"):
    """Write the plain netlist of one cell; returns its path."""
    lines = plain_lines(kit_key, cell_name)
    out_folder = os.path.join(out_root, "netlists", kit_key, "plain")
    os.makedirs(out_folder, exist_ok=True)
    path = os.path.join(out_folder, f"{cell_name}.spice")
    _write(path, lines)
    return path
