"""lojit formats: each merged library must map our design in Yosys and read cleanly in OpenSTA."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
from collections import Counter
from pathlib import Path

from ..library import kits
from ..library.netlists import PROJECT_ROOT

DESIGN = PROJECT_ROOT / "tests" / "cases" / "formats_design.v"
TOP = "formats_design"
YOSYS_TIMEOUT = 300       # seconds for one mapping run
STA_TIMEOUT = 120         # seconds for one OpenSTA run
MARKER = "lojit formats "

# Yosys and ABC log lines
_YOSYS_WARNING = re.compile(r"^Warning\b|^Warnings: \d+")
_YOSYS_ERROR = re.compile(r"^ERROR\b")
_ABC_PROBLEM = re.compile(r"^ABC: (?!\+ ).*\b(warning|error|cannot|failed)\b", re.I)
_YOSYS_END = re.compile(r"^End of script\.")

# ABC says this of every purely combinational network, so it is taken as a note and not as a warning.
ABC_NOTES = ('ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',)

# stat -liberty report
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_STAT_TITLE = re.compile(r"^\d+(?:\.\d+)*\. Printing statistics\.$")
_STAT_MODULE = re.compile(r"^=== (\S+) ===$")
_STAT_LEGEND = re.compile(r"^\s+(?:\|\s+)*(?:\+-+.*|\|?)\s*$")
_STAT_METRIC = re.compile(rf"^\s+(\d+)\s+(?:(-|{_NUMBER})\s+)?([a-z][a-z ]*[a-z])$")
_STAT_TYPE = re.compile(rf"^\s+(\d+)\s+(?:({_NUMBER})\s+)?(\S+)$")
_STAT_UNKNOWN = re.compile(r"^\s+Area for cell type \\?(\S+) is unknown!$")
_STAT_CHIP = re.compile(rf"^\s+Chip area for module '\\?(\S+)': ({_NUMBER})$")
_STAT_SEQUENTIAL = re.compile(rf"^\s+of which used for sequential elements: {_NUMBER} \({_NUMBER}%\)$")

# OpenSTA marker lines
_STA_WARNING = re.compile(r"^Warning\b")
_STA_ERROR = re.compile(r"^Error\b")
_STA_LIBRARY = re.compile(rf"^{MARKER}library (\S+)$")
_STA_CELL = re.compile(rf"^{MARKER}cell (\S+)$")
_STA_INSTANCE = re.compile(rf"^{MARKER}instance (\S+) (\S+)$")
_STA_END = f"{MARKER}end"


class FormatsError(ValueError):
    pass


# YOSYS LOG

def check_yosys_log(lines):
    """Problems found in a Yosys log, which must hold no warning or error and must reach the end of the script."""
    problems = []
    ended = False
    for line in lines:
        line = line.rstrip("\n")
        if line in ABC_NOTES:
            continue
        if _YOSYS_ERROR.match(line):
            problems.append(f"Yosys error: {line}")
        elif _YOSYS_WARNING.match(line):
            problems.append(f"Yosys warning: {line}")
        elif _ABC_PROBLEM.match(line):
            problems.append(f"ABC: {line[5:]}")
        elif _YOSYS_END.match(line):
            ended = True
    if not ended:
        problems.append("the Yosys log stops before the end of the script")
    return problems


# STAT REPORT

def parse_stat(text):
    """Module name, cell count, cell types and areas of one stat -liberty report of a flat design."""
    modules = []
    section = None          # title, metrics, types or tail
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"stat report line {number}"
        if not line.strip():
            if section == "types":
                section = "tail"
            continue
        if _STAT_TITLE.match(line):
            if section is not None:
                raise FormatsError(f"{where}: a second statistics title")
            section = "title"
            continue
        if section is None:
            raise FormatsError(f"{where}: {line.strip()!r} comes before the statistics title")

        found = _STAT_MODULE.match(line)
        if found:
            modules.append({"module": found.group(1), "cells": None, "types": {}, "area": None, "unknown": [],
                            "chip_area": None})
            section = "metrics"
            continue
        if not modules:
            raise FormatsError(f"{where}: {line.strip()!r} comes before the module heading")
        module = modules[-1]

        if section == "metrics" and _STAT_LEGEND.match(line):
            continue
        found = _STAT_METRIC.match(line)
        if section == "metrics" and found:
            if found.group(3) == "cells":
                module["cells"] = int(found.group(1))
                area = found.group(2)
                module["area"] = float(area) if area not in (None, "-") else None
                section = "types"
            continue
        found = _STAT_TYPE.match(line)
        if section == "types" and found:
            name = found.group(3)
            if name in module["types"]:
                raise FormatsError(f"{where}: cell type {name} is counted twice")
            module["types"][name] = int(found.group(1))
            continue
        found = _STAT_UNKNOWN.match(line)
        if section in ("types", "tail") and found:
            module["unknown"].append(found.group(1))
            section = "tail"
            continue
        found = _STAT_CHIP.match(line)
        if section in ("types", "tail") and found and found.group(1) == module["module"]:
            module["chip_area"] = float(found.group(2))
            section = "tail"
            continue
        if section == "tail" and _STAT_SEQUENTIAL.match(line) and module["chip_area"] is not None:
            continue
        raise FormatsError(f"{where}: {line.strip()!r} does not read as a line of a stat report")

    if section is None:
        raise FormatsError("the stat report holds no statistics")
    if len(modules) != 1:
        raise FormatsError(f"the stat report holds {len(modules)} modules, not exactly one flat module")
    module = modules[0]

    # Yosys leaves the cells line out when the module has no cells.
    if module["cells"] is None:
        raise FormatsError(f"the stat report of {module['module']} holds no cells line")
    counted = sum(module["types"].values())
    if counted != module["cells"]:
        raise FormatsError(f"the stat report of {module['module']} lists {counted} cells by type, "
                           f"not the {module['cells']} of its cells line")
    if not module["unknown"] and module["chip_area"] is None:
        raise FormatsError(f"the stat report of {module['module']} has no chip area line")
    return module


def check_stat(stat, library_cells):
    """Reasons the mapped design fails, given the parsed report and the cell names of the library."""
    reasons = []
    if stat["cells"] < 1:
        reasons.append("Yosys mapped the design to no cells")
    internal = {name: count for name, count in stat["types"].items() if name.startswith("$")}
    foreign = {name: count for name, count in stat["types"].items()
               if not name.startswith("$") and name not in library_cells}
    if internal:
        reasons.append("Yosys internal cells are left: " + ", ".join(f"{name} x{count}"
                                                                    for name, count in sorted(internal.items())))
    if foreign:
        reasons.append("cells that the library does not hold: " + ", ".join(f"{name} x{count}"
                                                                           for name, count in sorted(foreign.items())))
    if stat["unknown"]:
        reasons.append("stat found no area for " + ", ".join(stat["unknown"]))
    return reasons


# OPENSTA OUTPUT

def check_sta_output(lines):
    """Each OpenSTA output line as a marker of our script, or a problem when it is anything else."""
    result = {"libraries": [], "cells": [], "instances": {}, "ended": False, "problems": []}
    for line in lines:
        line = line.rstrip("\n")
        if result["ended"]:
            result["problems"].append(f"OpenSTA printed after the end of the script: {line!r}")
            continue
        if _STA_ERROR.match(line):
            result["problems"].append(f"OpenSTA error: {line}")
            continue
        if _STA_WARNING.match(line):
            result["problems"].append(f"OpenSTA warning: {line}")
            continue
        if line == _STA_END:
            result["ended"] = True
            continue
        found = _STA_LIBRARY.match(line)
        if found:
            result["libraries"].append(found.group(1))
            continue
        found = _STA_CELL.match(line)
        if found:
            result["cells"].append(found.group(1))
            continue
        found = _STA_INSTANCE.match(line)
        if found and found.group(1) not in result["instances"]:
            result["instances"][found.group(1)] = found.group(2)
            continue
        if found:
            result["problems"].append(f"OpenSTA lists instance {found.group(1)} twice")
            continue
        result["problems"].append(f"unrecognised OpenSTA line: {line!r}")
    if not result["ended"]:
        result["problems"].append("OpenSTA stopped before the end of the script")
    return result


def check_instances(instances, stat):
    """Reasons the netlist that OpenSTA linked differs from the one that stat counted."""
    linked = Counter(instances.values())
    if linked == Counter(stat["types"]):
        return []
    if sum(linked.values()) != stat["cells"]:
        return [f"OpenSTA links {sum(linked.values())} instances, stat counts {stat['cells']} cells"]
    names = sorted(set(linked) | set(stat["types"]))
    return ["OpenSTA links other cells than stat counts: " + ", ".join(
        f"{name} {linked.get(name, 0)}/{stat['types'].get(name, 0)}" for name in names
        if linked.get(name, 0) != stat["types"].get(name, 0))]


# TOOL RUNS

def _script_path(path):
    text = str(Path(path).resolve())
    if any(character in text for character in '"{}\\\n'):
        raise FormatsError(f"path {text!r} holds a quote, brace or backslash, which the tool scripts cannot carry")
    return text


def _yosys_path(path):
    return f'"{_script_path(path)}"'


def _tcl_path(path):
    return f"{{{_script_path(path)}}}"


def run_tool(command, folder, timeout, name):
    """Return code and output lines of one tool run, or a reason it gave none."""
    environment = dict(os.environ)

    # Yosys caches converted Liberty in TMPDIR; each run keeps its own to avoid sharing a half-written cache.
    environment["TMPDIR"] = str(folder / "tmp")
    (folder / "tmp").mkdir(exist_ok=True)
    try:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace", start_new_session=True)
    except OSError as error:
        return None, [], f"{name} could not be started: {error}"

    # Yosys starts yosys-abc as a child, so a time-out ends the whole process group.
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        return None, [], f"{name} timed out after {timeout:g} s"
    (folder / f"{name}.out").write_text(output)
    return process.returncode, output.splitlines(), None


def map_design(library, design, top, folder):
    """Map the design onto the library; the parsed stat report (or None) and the reasons it fails."""
    library_text = _yosys_path(library)
    abc = shutil.which("yosys-abc")
    if abc is None:
        raise FormatsError("yosys-abc is not on PATH")
    # Yosys 0.69 keeps one interactive yosys-abc process and talks to it through pipes, and
    # that can hang with both ends waiting. Through a wrapper it starts ABC once per run with
    # a script file instead; its own yosys-abc named with -exe is still reused. synth runs
    # without its own ABC step for the same reason, and the abc pass below maps the logic.
    wrapper = folder / "abc.sh"
    wrapper.write_text(f'#!/bin/sh\nexec "{abc}" "$@"\n')
    wrapper.chmod(0o755)
    script = "\n".join([
        f"read_liberty -lib {library_text}",
        f"read_verilog {_yosys_path(design)}",
        f"synth -top {top} -flatten -noabc",
        f"abc -exe {_yosys_path(wrapper)} -liberty {library_text}",
        "opt_clean",
        f"tee -q -o stat.rpt stat -liberty {library_text}",
        "write_verilog -noattr mapped.v",
    ]) + "\n"
    (folder / "map.ys").write_text(script)
    returncode, console, failure = run_tool(["yosys", "-q", "-l", "yosys.log", "-s", "map.ys"], folder,
                                            YOSYS_TIMEOUT, "yosys")
    if failure:
        return None, [failure]

    reasons = []
    if console:
        reasons.append(f"Yosys printed {len(console)} lines under -q, the first {console[0]!r} (all in yosys.out)")
    if returncode != 0:
        reasons.append(f"Yosys ended with status {returncode}")
    log = folder / "yosys.log"
    if log.is_file():
        reasons += check_yosys_log(log.read_text(errors="replace").splitlines())
    else:
        reasons.append("Yosys wrote no log")
    for product in ("stat.rpt", "mapped.v"):
        if not (folder / product).is_file():
            reasons.append(f"Yosys wrote no {product}")
    if not (folder / "stat.rpt").is_file():
        return None, reasons
    try:
        return parse_stat((folder / "stat.rpt").read_text(errors="replace")), reasons
    except FormatsError as error:
        return None, reasons + [str(error)]


def run_sta(folder, name, lines):
    (folder / f"{name}.tcl").write_text("\n".join(lines + [f'puts "{_STA_END}"']) + "\n")
    returncode, output, failure = run_tool(["sta", "-no_init", "-no_splash", "-exit", f"{name}.tcl"], folder,
                                           STA_TIMEOUT, name)
    if failure:
        return None, [failure]
    result = check_sta_output(output)
    reasons = list(result["problems"])
    if returncode != 0:
        reasons.append(f"OpenSTA ended with status {returncode}")
    return result, reasons


def read_library_alone(library, folder):
    result, reasons = run_sta(folder, "library", [
        f"read_liberty {_tcl_path(library)}",
        f'foreach library [get_libs *] {{ puts "{MARKER}library [get_name $library]" }}',
        f'foreach cell [get_lib_cells */*] {{ puts "{MARKER}cell [get_name $cell]" }}',
    ])
    if result is not None:
        if len(result["libraries"]) != 1:
            reasons.append(f"OpenSTA reads {len(result['libraries'])} libraries from the file, not one")
        if not result["cells"]:
            reasons.append("OpenSTA reads no cells from the library")
    return result, [f"library alone: {reason}" for reason in reasons]


def read_mapped(library, top, folder):
    result, reasons = run_sta(folder, "mapped", [
        f"read_liberty {_tcl_path(library)}",
        "read_verilog mapped.v",
        f"link_design {top}",
        f'foreach instance [get_cells *] {{ puts "{MARKER}instance [get_name $instance] '
        '[get_property $instance ref_name]" }',
    ])
    return result, [f"mapped netlist: {reason}" for reason in reasons]


# ONE LIBRARY

def check_library(library, design, top, folder):
    """Cell count, verdict and reasons for one merged library, run in its own folder."""
    library = Path(library)
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    stat, reasons = map_design(library, design, top, folder)
    alone, alone_reasons = read_library_alone(library, folder)
    reasons += alone_reasons
    if stat is not None and alone is not None:
        reasons += check_stat(stat, set(alone["cells"]))
    elif stat is not None:
        reasons.append("the mapped cells could not be held against the library, which OpenSTA did not list")

    if (folder / "mapped.v").is_file():
        mapped, mapped_reasons = read_mapped(library, top, folder)
        reasons += mapped_reasons
        if mapped is not None and stat is not None:
            reasons += check_instances(mapped["instances"], stat)
    else:
        reasons.append("mapped netlist: not read, because Yosys wrote none")

    return {"name": library.stem, "path": library, "cells": stat["cells"] if stat else None,
            "reasons": reasons, "verdict": "fail" if reasons else "pass"}


# COMMAND

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="lojit formats",
        description="Map a small design onto each merged library with Yosys and ABC, and read the library and "
                    "the mapped netlist in OpenSTA; any warning fails.")
    parser.add_argument("libraries", nargs="*", metavar="LIB", help="merged Liberty files (default: every "
                        "OUT/lib/KIT/lojit_KIT__*.lib of the kits of --lib)")
    parser.add_argument("--lib", metavar="KITS",
                        help="comma list of kits whose merged libraries are checked (default hd,hdll)")
    parser.add_argument("--out", default="build", help="build folder (default build)")
    parser.add_argument("--design", default=str(DESIGN), help="combinational Verilog to map")
    parser.add_argument("--top", default=TOP, help=f"top module of the design (default {TOP})")
    return parser.parse_args(argv)


def find_libraries(out, kit_list):
    keys = [key.strip() for key in kit_list.split(",") if key.strip()]
    if not keys:
        raise FormatsError("--lib names no kit")
    found = []
    for key in keys:
        kits.check_key(key)
        paths = sorted((Path(out) / "lib" / key).glob(f"lojit_{key}__*.lib"))
        if not paths:
            raise FormatsError(f"no merged library {Path(out) / 'lib' / key / f'lojit_{key}__*.lib'}; "
                               "run lojit libs first")
        found += paths
    return found


def prepare(args):
    if args.libraries and args.lib:
        raise FormatsError("give either --lib or library files, not both")
    if args.libraries:
        libraries = [Path(path) for path in args.libraries]
        missing = [str(path) for path in libraries if not path.is_file()]
        if missing:
            raise FormatsError(f"missing Liberty files: {', '.join(missing)}")
    else:
        libraries = find_libraries(args.out, args.lib or "hd,hdll")

    names = Counter(path.stem for path in libraries)
    twice = sorted(name for name, count in names.items() if count > 1)
    if twice:
        raise FormatsError(f"library names given more than once: {', '.join(twice)}")
    if not Path(args.design).is_file():
        raise FormatsError(f"design {args.design} is missing")
    if not re.fullmatch(r"[A-Za-z_]\w*", args.top):
        raise FormatsError(f"top module {args.top!r} is not a plain Verilog name")
    for tool in ("yosys", "yosys-abc", "sta"):
        if shutil.which(tool) is None:
            raise FormatsError(f"{tool} is not on PATH")
    return libraries


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        args = parse_arguments(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2

    try:
        libraries = prepare(args)
        results = [check_library(path, args.design, args.top, Path(args.out) / "run" / "formats" / path.stem)
                   for path in libraries]
    except (FormatsError, kits.KitError, OSError) as error:
        print(f"lojit formats: {error}", file=sys.stderr)
        return 2

    width = max(len(result["name"]) for result in results)
    for result in results:
        cells = "-" if result["cells"] is None else str(result["cells"])
        print(f"{result['name'].ljust(width)}  {cells:>4} cells  {result['verdict']}")
    for result in results:
        for reason in result["reasons"]:
            print(f"lojit formats: {result['name']}: {reason}", file=sys.stderr)
    return 0 if all(result["verdict"] == "pass" for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
