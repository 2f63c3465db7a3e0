"""lojit cells: confirm twin cells in every kit view, read their arcs and build their netlists."""

import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from ..args import ArgumentParser
from ..engine import pool
from . import kitlib, kits, netlists

BASE_NAME = re.compile(r"^[a-z][a-z0-9]*_[0-9]+$")
AREA_TOLERANCE = 1e-3  # um2 between LEF SIZE and Liberty area
FLAVOURS = {"extracted": ("extracted",), "plain": ("plain",), "both": ("extracted", "plain")}
VIEWS = ("liberty", "netlist", "gds", "lef")

_lef_sizes = {}


class CellsError(RuntimeError):
    pass


# LEF

def lef_sizes(path):
    """SIZE w BY h of every MACRO in a LEF, in microns."""
    if path in _lef_sizes:
        return _lef_sizes[path]
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise CellsError(f"cannot read LEF {path}: {error.strerror}") from error

    sizes = {}
    macros = list(re.finditer(r"^\s*MACRO\s+(\S+)\s*$", text, re.M))
    for number, macro in enumerate(macros):
        end = macros[number + 1].start() if number + 1 < len(macros) else len(text)
        size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text[macro.end():end], re.M)
        if size is None:
            raise CellsError(f"{path}: MACRO {macro.group(1)} has no SIZE")
        sizes[macro.group(1)] = (float(size.group(1)), float(size.group(2)))
    if not sizes:
        raise CellsError(f"{path}: no MACRO found")
    _lef_sizes[path] = sizes
    return sizes


def check_area(cell_name, lef_size, liberty_area):
    lef_area = lef_size[0] * lef_size[1]
    if abs(lef_area - liberty_area) > AREA_TOLERANCE:
        raise CellsError(f"{cell_name}: LEF area {lef_size[0]:g} x {lef_size[1]:g} = {lef_area:.4f} um2 "
                         f"differs from Liberty area {liberty_area:.4f} um2")
    return round(lef_area, 6)


# VIEWS

def netlist_label(kit):
    return "kit CDL" if kit.netlist_format == "cdl" else "kit SPICE"


def find_views(kit, cell_names):
    """For each cell, the views that hold it: {cell: {view: bool}}."""
    present = {
        "liberty": kitlib.liberty_cells(kit.liberty),
        "netlist": netlists.kit_subckts(kit),
        "gds": netlists.gds_structures(kit.gds),
        "lef": set(lef_sizes(kit.lef)),
    }
    return {name: {view: name in present[view] for view in VIEWS} for name in cell_names}


def miss_reason(kit, view):
    return {
        "liberty": "not in the shipped Liberty",
        "netlist": f"not in the {netlist_label(kit)}",
        "gds": "not in the kit GDS",
        "lef": "not in the kit LEF",
    }[view]


def check_pins(kit, cell_name, cell, ports):
    """The kit netlist ports must be exactly the Liberty pins and pg_pins."""
    liberty_pins = [pin["name"] for pin in cell["pins"]] + cell["pg_pins"]
    if sorted(liberty_pins) != sorted(ports):
        raise CellsError(f"{cell_name}: {netlist_label(kit)} ports {' '.join(ports)} differ from "
                         f"Liberty pins {' '.join(liberty_pins)}")
    missing = [pin for pin in kit.supply_pins + kit.ground_pins if pin not in ports]
    if missing:
        raise CellsError(f"{cell_name}: supply pin(s) {' '.join(missing)} missing")


# RUN

def relative(path):
    """Built file path as written to cells.json: relative to the project root when inside it."""
    absolute = os.path.abspath(path)
    root = str(netlists.PROJECT_ROOT)
    if absolute.startswith(root + os.sep):
        return os.path.relpath(absolute, root)
    return absolute


def collect(kit_keys, bases, flavours, out_root):
    kit_table = {key: kits.get_kit(key) for key in kit_keys}

    # presence in every view
    views = {key: find_views(kit, [kit.cell_name(base) for base in bases]) for key, kit in kit_table.items()}
    misses = []
    for base in bases:
        for key, kit in kit_table.items():
            for view, found in views[key][kit.cell_name(base)].items():
                if not found:
                    misses.append({"kit": key, "cell": kit.cell_name(base), "reason": miss_reason(kit, view)})
    complete = [base for base in bases
                if all(all(views[key][kit.cell_name(base)].values()) for key, kit in kit_table.items())]

    # Liberty, LEF and port checks
    entries = {key: {} for key in kit_table}
    for key, kit in kit_table.items():
        sizes = lef_sizes(kit.lef)
        for base in complete:
            name = kit.cell_name(base)
            cell = kitlib.read_cell(kit.liberty, name)
            ports = netlists.subckt_ports(kit.netlist, name)
            check_pins(kit, name, cell, ports)
            entries[key][name] = {
                "base": base,
                "ports": ports,
                "area": check_area(name, sizes[name], cell["area"]),
                "lef_size": list(sizes[name]),
                "liberty_area": cell["area"],
                "inputs": cell["inputs"],
                "outputs": cell["outputs"],
                "arcs": cell["arcs"],
                "netlists": {},
            }

    # Plain netlists are built in memory even when they are not written, so a kit
    # netlist that cannot be converted stops the run before Magic starts.
    for key in kit_table:
        for name in entries[key]:
            if "plain" in flavours:
                entries[key][name]["netlists"]["plain"] = relative(netlists.plain_netlist(key, name, out_root))
            else:
                netlists.plain_lines(key, name)

    # extracted netlists, one Magic run per kit in parallel
    if complete and "extracted" in flavours:
        executor = ThreadPoolExecutor(max_workers=len(kit_table))
        try:
            jobs = {key: executor.submit(netlists.extract_cells, key, list(entries[key]), out_root)
                    for key in kit_table}
            for key, job in jobs.items():
                for name, path in job.result().items():
                    entries[key][name]["netlists"]["extracted"] = relative(path)
        except BaseException:
            # Magic runs under subprocess.run in the threads and would hold the exit for up to
            # MAGIC_TIMEOUT, so it is ended here.
            executor.shutdown(wait=False, cancel_futures=True)
            pool.end_children()
            raise
        executor.shutdown()

    report = {
        "generator": "lojit cells",
        "models": {"lib": kits.MODELS_REF, "section": kits.MODELS_SECTION},
        "kits": {},
        "misses": misses,
    }
    for key, kit in kit_table.items():
        report["kits"][key] = {
            **{view: kit.refs[view] for view in VIEWS},
            "vdd": kit.vdd,
            "supply_pins": list(kit.supply_pins),
            "ground_pins": list(kit.ground_pins),
            "cells": entries[key],
        }
    return report, views, complete


def table_lines(report, views, kit_keys, bases):
    header = ("base", "kit", "liberty", "netlist", "gds", "lef", "arcs", "netlist path")
    rows = []
    for base in bases:
        for key in kit_keys:
            kit_entry = report["kits"][key]
            name = kits.KIT_TABLE[key]["prefix"] + base
            found = views[key][name]
            cell = kit_entry["cells"].get(name)
            paths = " ".join(cell["netlists"].values()) if cell else "-"
            rows.append((base, key, *("yes" if found[view] else "no" for view in VIEWS),
                         str(len(cell["arcs"])) if cell else "-", paths))
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    return ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
            for row in [header] + rows]


def parse_arguments(argv):
    parser = ArgumentParser(
        prog="lojit cells",
        description="Confirm twin cells in each kit's Liberty, netlist, GDS and LEF, and build their netlists.")
    parser.add_argument("--lib", default="hd,hdll", help="comma-separated kits (default hd,hdll)")
    parser.add_argument("--out", default="build", help="output folder (default build)")
    parser.add_argument("--flavour", choices=sorted(FLAVOURS), default="extracted",
                        help="netlists to build (default extracted)")
    parser.add_argument("bases", nargs="+", metavar="BASE", help="cell name without kit prefix, e.g. clkbuf_2")
    return parser.parse_args(argv)


def main(argv=None):
    try:
        args = parse_arguments(argv)
    except SystemExit as stop:
        return int(stop.code or 0)

    # argument checks before anything is written
    kit_keys = list(dict.fromkeys(key.strip() for key in args.lib.split(",")))
    bases = list(dict.fromkeys(args.bases))
    garbled = [base for base in bases if not BASE_NAME.match(base)]
    if garbled:
        print(f"lojit cells: garbled cell name(s) {', '.join(repr(base) for base in garbled)}; "
              "expected a base name such as clkbuf_2", file=sys.stderr)
        return 2
    try:
        for key in kit_keys:
            kits.get_kit(key)
    except (kits.KitError, kits.PdkError) as error:
        print(f"lojit cells: {error}", file=sys.stderr)
        return 2

    try:
        report, views, complete = collect(kit_keys, bases, FLAVOURS[args.flavour], args.out)
    except (kitlib.KitLibError, netlists.NetlistError, CellsError, kits.PdkError) as error:
        print(f"lojit cells: {error}", file=sys.stderr)
        return 1

    for line in table_lines(report, views, kit_keys, bases):
        print(line)
    for miss in report["misses"]:
        print(f"miss: {miss['kit']} {miss['cell']} {miss['reason']}")

    # A failed run leaves the files of the last good one in place.
    if not complete:
        print(f"lojit cells: no base is complete in every kit; {os.path.join(args.out, 'cells.json')} "
              "is left as it was", file=sys.stderr)
        return 1
    pool.write_text(os.path.join(args.out, "misses.txt"),
                    "".join(f"{miss['kit']} {miss['cell']} {miss['reason']}\n" for miss in report["misses"]))
    pool.write_text(os.path.join(args.out, "cells.json"), json.dumps(report, indent=1) + "\n")
    print(f"{len(complete)} of {len(bases)} bases complete in {', '.join(kit_keys)}; "
          f"wrote {os.path.join(args.out, 'cells.json')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
