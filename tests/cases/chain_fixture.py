"""A made-up build folder for lojit chain and lojit sta: cells file, netlist stubs, Liberty and results."""

import csv
import json
from pathlib import Path

from lojit.library import corners, liberty
from lojit.library.characterize import sdf_condition

CASES = Path(__file__).parent
PG_PINS = [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]
SLEWS = [0.01, 0.03, 0.1, 0.3, 1.0, 1.5]
LOADS = [0.0005, 0.005, 0.02, 0.05, 0.12]

# Tables are planes in slew and load (ns, ns/ns, ns/pF), so bilinear interpolation is exact.
BUFFER = {"cell_rise": (0.060, 0.25, 1.5), "cell_fall": (0.070, 0.30, 1.8),
          "rise_transition": (0.020, 0.05, 3.0), "fall_transition": (0.018, 0.04, 2.5)}
INVERTER = {"cell_rise": (0.030, 0.20, 2.2), "cell_fall": (0.025, 0.15, 1.6),
            "rise_transition": (0.025, 0.06, 4.0), "fall_transition": (0.020, 0.05, 3.0)}
# A slow output fall, so that six stages at 800 MHz eat up the low phase.
MUX = {"cell_rise": (0.220, 0.20, 1.2), "cell_fall": (0.320, 0.22, 1.3),
       "rise_transition": (0.120, 0.05, 2.0), "fall_transition": (0.100, 0.05, 1.8)}
CAPS = {"clkbuf_8": (0.0021, 0.0019), "clkinv_4": (0.0030, 0.0028), "mux2_1": (0.0016, 0.0015)}


def header(kit):
    return json.loads((CASES / f"liberty_header_{kit}.json").read_text())


def factor(vdd, temperature, exponents):
    return (1.8 / vdd) ** exponents.get(temperature, 2.0)


def tables(plane, scale, extra=0.0):
    return {name: [[(offset + extra + slope_slew * slew + slope_load * load) * scale for load in LOADS]
                   for slew in SLEWS]
            for name, (offset, slope_slew, slope_load) in plane.items()}


def group(related, sense, plane, scale, when=None, extra=0.0):
    return {"related_pin": related, "timing_sense": sense, "timing_type": "combinational", "when": when,
            "index_1": list(SLEWS), "index_2": list(LOADS), **tables(plane, scale, extra)}


def input_pin(base):
    rise, fall = CAPS[base]
    return {"direction": "input", "rise_capacitance": rise, "fall_capacitance": fall}


def mux_groups(kit, scale, slow_when):
    """hd: groups without when (S once per sense); hdll: one group per when, slow_when 0.05 ns slower."""
    if kit == "hd":
        return [group("A0", "positive_unate", MUX, scale, extra=0.03), group("A1", "positive_unate", MUX, scale),
                group("S", "positive_unate", MUX, scale), group("S", "negative_unate", MUX, scale, extra=0.02)]
    groups = []
    for related, sense, when in (("A0", "positive_unate", "(!A1&!S)"), ("A0", "positive_unate", "(A1&!S)"),
                                 ("A1", "positive_unate", "(!A0&S)"), ("A1", "positive_unate", "(A0&S)"),
                                 ("S", "positive_unate", "(!A0&A1)"), ("S", "negative_unate", "(A0&!A1)")):
        groups.append(group(related, sense, MUX, scale, when, extra=0.05 if when == slow_when else 0.0))
    return groups


def cell_entry(kit, base, scale, slow_when):
    name = f"sky130_fd_sc_{kit}__{base}"
    if base == "clkbuf_8":
        pins = {"A": input_pin(base),
                "X": {"direction": "output", "function": "(A)", "max_capacitance": 0.12,
                      "timing": [group("A", "positive_unate", BUFFER, scale)]}}
    elif base == "clkinv_4":
        pins = {"A": input_pin(base),
                "Y": {"direction": "output", "function": "(!A)", "max_capacitance": 0.12,
                      "timing": [group("A", "negative_unate", INVERTER, scale)]}}
    else:
        pins = {"A0": input_pin(base), "A1": input_pin(base), "S": input_pin(base),
                "X": {"direction": "output", "function": "(A0&!S) | (A1&S)", "max_capacitance": 0.12,
                      "timing": mux_groups(kit, scale, slow_when)}}
    with_conditions(pins)
    return {"name": name, "area": 10.0, "pg_pins": list(PG_PINS), "pins": pins}


def with_conditions(pins):
    """Every timing group with the sdf_cond that lojit scale writes."""
    inputs = [pin for pin, data in pins.items() if data["direction"] == "input"]
    for name, data in pins.items():
        groups = data.get("timing", [])
        arcs = [dict(group, pin=name) for group in groups]
        for group, arc in zip(groups, arcs):
            group["sdf_cond"] = sdf_condition(arc, arcs, data["function"], inputs)


def cells_info(kit, base, netlist):
    entry = cell_entry(kit, base, 1.0, None)
    inputs = [pin for pin, data in entry["pins"].items() if data["direction"] == "input"]
    outputs = {pin: data["function"] for pin, data in entry["pins"].items() if data["direction"] == "output"}
    arcs = [{key: value for key, value in timing.items() if key in
             ("related_pin", "timing_sense", "timing_type", "when", "index_1", "index_2")} | {"pin": pin}
            for pin in outputs for timing in entry["pins"][pin]["timing"]]
    return {"base": base, "ports": inputs + ["VGND", "VNB", "VPB", "VPWR"] + list(outputs), "area": 10.0,
            "inputs": inputs, "outputs": outputs, "arcs": arcs, "netlists": {"extracted": str(netlist)}}


def results_rows(scale, supplies, temperature, slow_state):
    """hd mux2_1 A0->X per side state; slow_state(slew, load) names the slower state at each point."""
    rows = []
    for vdd in supplies:
        for state in ("A1=0 S=0", "A1=1 S=0"):
            for slew in SLEWS:
                for load in LOADS:
                    extra = 0.03 if state == slow_state(slew, load) else 0.0
                    for edge, name in (("rise", "cell_rise"), ("fall", "cell_fall")):
                        offset, slope_slew, slope_load = MUX[name]
                        delay = (offset + extra + slope_slew * slew + slope_load * load) * scale(vdd)
                        rows.append({"related_pin": "A0", "pin": "X", "when": "", "state": state, "vdd": vdd,
                                     "temp": temperature, "index_slew_ns": slew, "load_pf": load, "edge": edge,
                                     "delay_ns": f"{delay:.6f}", "slew_ns": "0.1", "step_factor": 1.0,
                                     "extrapolated": "no"})
    return rows


def make_build(root, kits=("hd", "hdll"), bases=("clkbuf_8", "clkinv_4", "mux2_1"), supplies=(1.76, 1.8, 1.84),
               temperatures=(25.0,), exponents=None, slow_when="(A1&!S)", slow_state=None, merged=False):
    """Write ROOT/cells.json, ROOT/models.lib, ROOT/netlists and ROOT/build; returns (cells path, build path)."""
    root = Path(root)
    exponents = exponents or {}
    slow_state = slow_state or (lambda slew, load: "A1=1 S=0")
    build = root / "build"
    (root / "netlists").mkdir(parents=True, exist_ok=True)
    models = root / "models.lib"
    models.write_text("* device models stand-in\n.lib tt\n.endl tt\n")
    data = {"generator": "tests/cases/chain_fixture.py", "models": {"lib": str(models), "section": "tt"},
            "kits": {}, "misses": []}
    for kit in kits:
        cells = {}
        for base in bases:
            name = f"sky130_fd_sc_{kit}__{base}"
            netlist = root / "netlists" / f"{name}.spice"
            info = cells_info(kit, base, netlist)
            netlist.write_text(f".subckt {name} {' '.join(info['ports'])}\n.ends\n")
            cells[name] = info
        data["kits"][kit] = {"liberty": str(root / f"{kit}.lib"), "vdd": 1.8, "supply_pins": ["VPWR", "VPB"],
                             "ground_pins": ["VGND", "VNB"], "cells": cells}
        for temperature in temperatures:
            for vdd in supplies:
                corner = corners.corner_name("tt", temperature, vdd)
                scale = factor(vdd, temperature, exponents)
                parts = []
                for base in bases:
                    entry = cell_entry(kit, base, scale, slow_when)
                    path = build / "lib" / kit / corner / f"{entry['name']}.lib"
                    path.parent.mkdir(parents=True, exist_ok=True)
                    liberty.write_library(str(path), header(kit), {
                        "name": corner, "process": "tt", "voltage": vdd, "temperature": float(temperature),
                        "kit_prefix": f"sky130_fd_sc_{kit}__",
                        "comments": ["Made up by tests/cases/chain_fixture.py."]}, [entry])
                    parts.append(str(path))
                if merged:
                    liberty.merge_libraries(parts, str(build / "lib" / kit / f"lojit_{kit}__{corner}.lib"))
            if kit == "hd" and "mux2_1" in bases:
                tag = corners.corner_name("tt", temperature, 1.8).split("_")[1]
                rows = results_rows(lambda vdd: factor(vdd, temperature, exponents), supplies, temperature,
                                    slow_state)
                path = build / "results" / kit / f"sky130_fd_sc_{kit}__mux2_1__{tag}.csv"
                path.parent.mkdir(parents=True, exist_ok=True)
                with open(path, "w", newline="") as handle:
                    writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                    writer.writeheader()
                    writer.writerows(rows)
    cells_path = root / "cells.json"
    cells_path.write_text(json.dumps(data, indent=1))
    return cells_path, build


def real_chain(root, real_cells, *extra):
    """A 2-stage hd clkbuf_8 chain on the real extracted netlist, timed by made-up libraries: (folder, build)."""
    from lojit.clock import chain

    _, build = make_build(Path(root) / "f", kits=("hd",), bases=("clkbuf_8",))
    folder = Path(root) / "c"
    status = chain.main(["--cells", str(real_cells), "--build", str(build), "--out", str(folder), "--lib", "hd",
                         "--cell", "clkbuf_8", "--stages", "2", *extra])
    if status != 0:
        raise RuntimeError(f"lojit chain ended with status {status}")
    return folder, build

