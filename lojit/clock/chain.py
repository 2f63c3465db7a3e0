"""lojit chain: a chain of one cell as Verilog, SDC, SPEF and a SPICE deck, for OpenSTA and ngspice."""

import csv
import json
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

from ..args import ArgumentParser, parse_or_status
from ..engine import units
from ..library import corners, driver, liberty, netlists, scale
from ..library.characterize import output_rises_with_input, side_states, state_text
from . import sta

CELLS_FILE = "build/cells.json"
FLAVOUR = "extracted"
RAMP_SHARE = 0.6          # source 20-80% time per unit of --tr, as for a straight 0-100% ramp
WIRE_RES_OHM = 0.001      # from the inner node of a SPEF net to each pin
VALUE_OPTIONS = ("--stages", "--wire-c", "--clk", "--tr")
SWING_NET = "clk_swing"
RELTOL = 1e-4             # Newton tolerance of every chain transient
FILES = {"verilog": "chain.v", "sdc": "chain.sdc", "spef": "chain.spef", "spice": "chain.sp", "json": "chain.json"}


class ChainError(ValueError):
    pass


# ARGUMENTS

def stage_count(text):
    try:
        value = int(text)
    except ValueError:
        raise ChainError(f"--stages {text!r} is not a whole number") from None
    if value < 1:
        raise ChainError(f"--stages {value} must be 1 or more")
    return value


def negative_values_joined(argv):
    """argparse reads a value such as -1fF as an option, so it is joined to its option first."""
    joined = []
    for word in argv:
        if joined and joined[-1] in VALUE_OPTIONS and re.match(r"^-[\d.]", word):
            joined[-1] = f"{joined[-1]}={word}"
        else:
            joined.append(word)
    return joined


def parse(argv):
    argv = negative_values_joined(list(argv))
    parser = ArgumentParser(prog="lojit chain",
                            description="Write a chain of one cell (Verilog, SDC, SPEF, a SPICE deck and "
                                        "chain.json) and check its pulses in OpenSTA at the nominal supply.")
    parser.add_argument("--lib", required=True, help="kit key (hd or hdll)")
    parser.add_argument("--cell", required=True, help="base name such as clkbuf_8")
    parser.add_argument("--stages", required=True, help="number of stages, 1 or more")
    parser.add_argument("--wire-c", default="0.02pF", help="wire capacitance on each stage output (default 0.02pF)")
    parser.add_argument("--clk", default="800MHz", help="clock frequency or period (default 800MHz)")
    parser.add_argument("--tr", default="60ps", help="clock edge time; the source edge's 20-80%% time is 0.6 x tr (default 60ps)")
    parser.add_argument("--pin", help="input the clock passes through (default the first input in the Liberty)")
    parser.add_argument("--temp", default="25", help="temperature in C of the nominal library (default 25)")
    parser.add_argument("--out", help="output folder (default BUILD/chain/NAME)")
    parser.add_argument("--cells", default=CELLS_FILE, help=f"written by lojit cells (default {CELLS_FILE})")
    parser.add_argument("--build", default="build", help="folder that holds lib/ and results/ (default build)")
    parser.add_argument("--shapes", default=str(netlists.PROJECT_ROOT / "grids"),
                        help="folder of the driver shapes KIT_driver.json (default the project's grids)")
    return parse_or_status(parser, argv)


def chain_name(kit, base, pin, default_pin, stages, wire_pf, mhz, tr_ns):
    parts = [kit, base] + ([pin] if pin != default_pin else [])
    parts += [f"{stages}x", units.tag(round(wire_pf * 1000, 6), "fF"), units.tag(round(mhz, 6), "MHz"),
              units.tag(round(tr_ns * 1000, 6), "ps")]
    return "_".join(parts)


# CELL AND ARC

def find_cell(data, kit, base, cells_path):
    if kit not in data["kits"]:
        raise ChainError(f"kit {kit!r} is not in {cells_path}; its kits are {', '.join(sorted(data['kits']))}")
    for name, info in data["kits"][kit]["cells"].items():
        if info["base"] == base:
            return name, info
    raise ChainError(f"{kit} has no cell {base!r} in {cells_path}")


def nearest(axis, value):
    return min(range(len(axis)), key=lambda k: (abs(axis[k] - value), axis[k]))


def read_results(path, vdd, related_pin, pin, when):
    """Rows of one timing group at one supply from the results CSV of lojit scale."""
    if not Path(path).is_file():
        raise ChainError(f"{path} is missing; run lojit scale for this cell again")
    rows = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                supply = float(row["vdd"])
                if abs(supply - vdd) > 1e-9 or row["related_pin"] != related_pin or row["pin"] != pin \
                        or row["when"] != (when or ""):
                    continue
                rows.append({"state": row["state"], "edge": row["edge"], "slew": float(row["index_slew_ns"]),
                             "load": float(row["load_pf"]), "delay": float(row["delay_ns"])})
            except (KeyError, ValueError, TypeError):
                raise ChainError(f"{path}: row {row} cannot be read") from None
    return rows


def figure_from_table(group, slew, load):
    """Both output edges summed at the index point nearest the operating point."""
    i, j = nearest(group["index_1"], slew), nearest(group["index_2"], load)
    return group["cell_rise"][i][j] + group["cell_fall"][i][j], group["index_1"][i], group["index_2"][j]


def figure_from_results(rows, state, slew, load, path):
    mine = [row for row in rows if row["state"] == state]
    if not mine:
        raise ChainError(f"{path} has no rows for the side state {state}")
    slews = sorted({row["slew"] for row in mine})
    loads = sorted({row["load"] for row in mine})
    at_slew, at_load = slews[nearest(slews, slew)], loads[nearest(loads, load)]
    delays = {row["edge"]: row["delay"] for row in mine if row["slew"] == at_slew and row["load"] == at_load}
    if set(delays) != {"rise", "fall"}:
        raise ChainError(f"{path} lacks an edge of {state} at {at_slew} ns and {at_load} pF")
    return delays["rise"] + delays["fall"], at_slew, at_load


def choose_arc(cell, lib_cell, inputs, pin, output, vdd, slew, load, results_path):
    """The timing group and side state the chain is timed in: the state of a group's when, the slowest
    state of a group without when (from the results CSV), and the slowest group when there are several."""
    function = lib_cell["pins"][output]["function"]
    groups = [group for group in lib_cell["pins"][output].get("timing", []) if group["related_pin"] == pin]
    if not groups:
        raise ChainError(f"{cell} has no timing group from {pin} to {output}")
    candidates = []
    for group in groups:
        try:
            states = side_states(function, inputs, pin, group.get("when"), group["timing_sense"])
        except ValueError as error:
            raise ChainError(f"{cell} {pin}->{output}: {error}") from None
        if len(states) == 1:
            figure, at_slew, at_load = figure_from_table(group, slew, load)
            source = "the when of its group" if group.get("when") else "the only side state of its group"
            candidates.append((figure, group, states[0], source, at_slew, at_load))
            continue
        rows = read_results(results_path, vdd, pin, output, group.get("when"))
        for state in states:
            figure, at_slew, at_load = figure_from_results(rows, state_text(state), slew, load, results_path)
            candidates.append((figure, group, state, "the slowest side state in the results", at_slew, at_load))
    figure, group, state, source, at_slew, at_load = max(candidates, key=lambda item: item[0])
    if len(groups) > 1:
        source += f", in the slowest of {len(groups)} groups"
    return {"related_pin": pin, "pin": output, "timing_sense": group["timing_sense"], "when": group.get("when"),
            "state": state_text(state), "ties": {name: int(level) for name, level in sorted(state.items())},
            "chosen_by": source, "index_slew_ns": at_slew, "load_pf": at_load, "delay_sum_ns": figure,
            "candidates": [{"when": item[1].get("when"), "timing_sense": item[1]["timing_sense"],
                            "state": state_text(item[2]), "delay_sum_ns": item[0]} for item in candidates],
            "inverting": not output_rises_with_input(function, pin, state)}


# FILES

def stage_nets(stages):
    """(input net, output net) of every stage."""
    nets = ["clk_in"] + [f"n{index}" for index in range(1, stages)] + ["clk_out"]
    return list(zip(nets[:-1], nets[1:]))


def verilog_text(spec):
    lines = [f"// Generated by lojit chain ({spec['name']}); do not edit.",
             "module chain (clk_in, clk_out);",
             "  input clk_in;",
             "  output clk_out;"]
    lines += [f"  wire n{index};" for index in range(1, spec["stages"])]
    for index, (source, sink) in enumerate(stage_nets(spec["stages"]), start=1):
        connections = []
        for port in spec["signal_ports"]:
            if port == spec["pin"]:
                net = source
            elif port == spec["output"]:
                net = sink
            else:
                net = f"1'b{spec['arc']['ties'][port]}"
            connections.append(f".{port}({net})")
        lines.append(f"  {spec['cell']} stage_{index} ({', '.join(connections)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sdc_text(spec):
    return "\n".join([
        f"# Generated by lojit chain ({spec['name']}); do not edit.",
        f"# Input transition: 0.6 x {spec['tr_ns'] * 1000:g} ps / slew_derate_from_library {spec['slew_derate']:g}.",
        f"create_clock -name clk -period {spec['period_ns']:.9g} [get_ports clk_in]",
        f"set_input_transition {spec['input_transition_ns']:.9g} [get_ports clk_in]",
        "set_output_delay 0 -clock clk [get_ports clk_out]",
    ]) + "\n"


def spef_net(name, wire_pf, pins):
    """One *D_NET: the wire on an inner node, joined to every pin through WIRE_RES_OHM."""
    node = f"{name}:1"
    lines = [f"*D_NET {name} {wire_pf:.9g}", "*CONN"]
    for kind, pin, direction in pins:
        lines.append(f"{kind} {pin} {direction}")
    lines += ["*CAP", f"1 {node} {wire_pf:.9g}", "*RES"]
    for count, (_, pin, _) in enumerate(pins, start=1):
        lines.append(f"{count} {node} {pin} {WIRE_RES_OHM:g}")
    lines += ["*END", ""]
    return lines


def spef_text(spec):
    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "chain"', '*DATE "-"', '*VENDOR "lojit"', '*PROGRAM "lojit chain"',
             '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
             f"// Generated by lojit chain ({spec['name']}); do not edit.", "",
             "*PORTS", "clk_in I", "clk_out O", ""]
    pin, output = spec["pin"], spec["output"]
    # OpenSTA counts clk_in's driver as unannotated unless clk_in has a net of its own
    lines += spef_net("clk_in", 0.0, [("*P", "clk_in", "I"), ("*I", f"stage_1:{pin}", "I")])
    stages = spec["stages"]
    for index, (_, sink) in enumerate(stage_nets(stages), start=1):
        pins = [("*I", f"stage_{index}:{output}", "O")]
        pins.append(("*P", "clk_out", "O") if index == stages else ("*I", f"stage_{index + 1}:{pin}", "I"))
        lines += spef_net(sink, spec["wire_c_pf"], pins)
    return "\n".join(lines)


def clock_record(shape, period_ns, tr_ns, path):
    """The clock source: the driver shape stretched to a 20-80% time of RAMP_SHARE x tr, its rising edge
    starting at 0 and its falling edge at half the period."""
    ramp = RAMP_SHARE * tr_ns
    rise_50 = -shape["first"] * ramp
    return {"shape_file": str(path), "shape_cell": shape["cell"], "shape_sha256": shape["deck_sha256"],
            "shape_first": shape["first"], "shape_span": shape["span"], "ramp_2080_ns": ramp,
            "edge_ns": shape["span"] * ramp, "rise_start_ns": 0.0, "fall_start_ns": period_ns / 2,
            "rise_50_ns": rise_50, "fall_50_ns": rise_50 + period_ns / 2, "swing_net": SWING_NET,
            "swing_source": f"ESWING {SWING_NET} 0 vpwr_1 0 1", "source": "BCLK"}


def clock_line(spec, shape):
    """A B-source, because its swing must follow VPWR_1 at every instant. Its pwl extrapolates past the
    last point, so the shape goes in padded flat at both ends."""
    clock, period = spec["clock"], spec["period_ns"]
    cycle = f"(time*1e9 - {period!r}*floor(time*1e9/{period!r}))"
    pwl = driver.pwl_arguments(shape)
    ramp = clock["ramp_2080_ns"]
    rise = f"pwl(({cycle} - {clock['rise_50_ns']!r})/{ramp!r}, {pwl})"
    fall = f"pwl(({cycle} - {clock['fall_50_ns']!r})/{ramp!r}, {pwl})"
    return f"{clock['source']} clk_in 0 V = v({clock['swing_net']}) * ({rise} - {fall})"


def instance_nets(spec, source, sink, supply):
    """Nets of one stage instance in port order, side inputs tied to its own supply or ground."""
    nets = []
    for port in spec["ports"]:
        if port == spec["pin"]:
            nets.append(source)
        elif port == spec["output"]:
            nets.append(sink)
        elif port in spec["supply_pins"]:
            nets.append(supply)
        elif port in spec["ground_pins"]:
            nets.append("0")
        else:
            nets.append(supply if spec["arc"]["ties"][port] else "0")
    return nets


def spice_text(spec, shape):
    spice, clock = spec["spice"], spec["clock"]
    lines = [spice["title"],
             f"* Generated by lojit chain from {spec['cells_file']}; do not edit.",
             "* A checker adds the analysis and sets vdd (every stage) or any vdd_N.",
             f".param vdd={spec['vdd']:g}"]
    lines += [f".param {name}={{vdd}}" for name in spice["stage_parameters"]]
    lines += [f'.lib "{spice["models"]}" {spice["section"]}',
              f'.include "{spice["netlist"]}"',
              f".temp {spec['temperature']:g}",
              "* At the default reltol of 1e-3 the latencies of buffer chains moved by up to 0.28 ps between",
              "* a step and half of it; at 1e-4 they move by 0.01 ps.",
              f".option reltol={RELTOL:g}",
              "",
              "* CLOCK",
              f"* Edges of the {shape['cell']} driver shape, {clock['ramp_2080_ns'] * 1000:.6g} ps 20-80%, with 50% "
              f"points at {clock['rise_50_ns']:.6g} and",
              f"* {clock['fall_50_ns']:.6g} ns in every {spec['period_ns']:.9g} ns period. The swing is "
              f"v({clock['swing_net']}), a copy of VPWR_1.",
              clock["swing_source"],
              clock_line(spec, shape),
              "",
              "* STAGES"]
    for index, (source, sink) in enumerate(stage_nets(spec["stages"]), start=1):
        supply = f"vpwr_{index}"
        lines += [f"VPWR_{index} {supply} 0 {{vdd_{index}}}",
                  f"Xstage_{index} {' '.join(instance_nets(spec, source, sink, supply))} {spec['cell']}",
                  f"Cwire_{index} {sink} 0 {spec['wire_c_pf']:.9g}p"]
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


def write_all(folder, spec, shape):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / FILES["verilog"]).write_text(verilog_text(spec))
    (folder / FILES["sdc"]).write_text(sdc_text(spec))
    (folder / FILES["spef"]).write_text(spef_text(spec))
    (folder / FILES["spice"]).write_text(spice_text(spec, shape))
    (folder / FILES["json"]).write_text(json.dumps(spec, indent=2) + "\n")


# SPECIFICATION

def check_edges_apart(shape, period_ns, tr_ns, text):
    edge = shape["span"] * RAMP_SHARE * tr_ns
    if edge > period_ns / 2:
        raise ChainError(f"--tr {text} gives source edges of {edge:.6g} ns ({shape['span']:.4g} x {RAMP_SHARE:g} x "
                         f"tr at {shape['temp']:g} C), longer than half the clock period ({period_ns / 2:.6g} ns), "
                         "so they overlap")


def clocks_by_temperature(spec, shapes, period_ns, tr_ns, path):
    """The clock source at every temperature of the shape file, each with its own B-source line, so that
    a chain run at a temperature takes that temperature's shape."""
    clocks = {}
    for temperature, shape in sorted(shapes.items()):
        record = clock_record(shape, period_ns, tr_ns, path)
        record["temp"] = temperature
        record["line"] = clock_line(dict(spec, clock=record), shape)
        clocks[corners.temperature_tag(temperature)] = record
    return clocks


def build_spec(args):
    """Everything chain.json holds, from the arguments, the cells file and the nominal library, and the
    kit's driver shape."""
    wire_pf = units.capacitance_pf(args.wire_c, allow_zero=True)
    period_ns, mhz = units.clock(args.clk)
    tr_ns = units.time_ns(args.tr)
    stages = stage_count(args.stages)
    temperature = corners.parse_temperatures(args.temp)
    if len(temperature) != 1:
        raise ChainError("--temp takes one temperature")
    temperature = temperature[0]

    if not os.path.isfile(args.cells):
        raise ChainError(f"{args.cells} is missing; run lojit cells (make cells) first")
    data = scale.load_cells(args.cells)
    kit_info = data["kits"].get(args.lib)
    cell, cell_info = find_cell(data, args.lib, args.cell, args.cells)
    # The pulse rule and the source overlap follow the widest shape of any temperature that the chain may
    # be run at, so one chain.json holds at each of them.
    shapes = driver.load_all(args.shapes, args.lib)
    if temperature not in shapes:
        raise ChainError(f"{driver.shape_path(args.shapes, args.lib)} has no shape at {temperature:g} C; make refine "
                         "measures one at every characterised temperature")
    shape = shapes[temperature]
    for each in sorted(shapes.values(), key=lambda item: item["temp"]):
        check_edges_apart(each, period_ns, tr_ns, args.tr)
    vdd = round(float(kit_info["vdd"]), 6)
    if FLAVOUR not in cell_info.get("netlists", {}):
        raise ChainError(f"{args.cells} holds no {FLAVOUR} netlist for {cell}; run lojit cells again")
    netlist = os.path.abspath(scale.netlist_path(cell_info, FLAVOUR))
    if not os.path.isfile(netlist):
        raise ChainError(f"netlist {netlist} of {cell} is missing; run lojit cells (make cells) again")
    models = os.path.abspath(os.path.expandvars(data["models"]["lib"]))
    if not os.path.isfile(models):
        raise ChainError(f"device models {models} are missing (is PDK_ROOT set?)")

    library = sta.find_library(args.build, args.lib, cell, temperature, vdd)
    if library is None:
        corner = corners.corner_name("tt", temperature, vdd)
        raise ChainError(f"{args.lib} {args.cell} has no library at {corner} in {Path(args.build) / 'lib'}; run "
                         f"{sta.scale_command(args.lib, args.cell, temperature, [vdd])}")
    read = liberty.read_library(str(library))
    if cell not in read["cells"]:
        raise ChainError(f"{library} holds no {cell}")
    lib_cell = read["cells"][cell]
    derate = read["header"].get("slew_derate_from_library")
    if not isinstance(derate, (int, float)) or not derate > 0:
        raise ChainError(f"{library} has no slew_derate_from_library")
    inputs = [name for name, pin in lib_cell["pins"].items() if pin["direction"] == "input"]
    outputs = [name for name, pin in lib_cell["pins"].items() if pin["direction"] == "output"]
    if len(outputs) != 1 or not inputs:
        raise ChainError(f"{cell} has {len(outputs)} outputs and {len(inputs)} inputs; a chain needs one output")
    output = outputs[0]
    pin = args.pin or inputs[0]
    if pin not in inputs:
        raise ChainError(f"{cell} has no input {pin}; its inputs are {', '.join(inputs)}")

    input_transition = RAMP_SHARE * tr_ns / derate
    pin_info = lib_cell["pins"][pin]
    pin_pf = pin_info.get("capacitance") or (pin_info["rise_capacitance"] + pin_info["fall_capacitance"]) / 2
    tag = corners.temperature_tag(temperature)
    results = Path(args.build) / "results" / args.lib / f"{cell}__{tag}.csv"
    arc = choose_arc(cell, lib_cell, inputs, pin, output, vdd, input_transition, wire_pf + pin_pf, results)

    name = chain_name(args.lib, args.cell, pin, inputs[0], stages, wire_pf, mhz, tr_ns)
    supply_pins = list(kit_info.get("supply_pins", ["VPWR", "VPB"]))
    ground_pins = list(kit_info.get("ground_pins", ["VGND", "VNB"]))
    ports = list(cell_info["ports"])
    signal_ports = [port for port in ports if port not in supply_pins + ground_pins]
    if sorted(signal_ports) != sorted(inputs + outputs):
        raise ChainError(f"{cell}: the netlist ports {' '.join(signal_ports)} are not the Liberty pins "
                         f"{' '.join(inputs + outputs)}")
    parameters = [f"vdd_{index}" for index in range(1, stages + 1)]
    spec = {
        "generator": "lojit chain", "name": name, "kit": args.lib, "cell": cell, "base": args.cell, "pin": pin,
        "output": output, "stages": stages, "wire_c_pf": wire_pf, "period_ns": period_ns,
        "frequency_mhz": mhz, "tr_ns": tr_ns, "flavour": FLAVOUR, "temperature": temperature, "vdd": vdd,
        "inverting": arc["inverting"], "arc": {key: value for key, value in arc.items() if key != "inverting"},
        "ties": arc["ties"], "slew_derate": derate, "input_transition_ns": input_transition,
        "spice_parameters": ["vdd"] + parameters,
        "pin_capacitance_pf": pin_pf, "library": str(library), "results": str(results),
        "cells_file": args.cells, "ports": ports, "signal_ports": signal_ports, "supply_pins": supply_pins,
        "ground_pins": ground_pins, "pulse_transitions": max(each["pulse_transitions"] for each in shapes.values()),
        "clock": dict(clock_record(shape, period_ns, tr_ns, driver.shape_path(args.shapes, args.lib)),
                      temp=temperature),
        "spice": {"title": f"lojit chain {name}: {stages} x {cell} through {pin}, {wire_pf * 1000:g} fF per "
                           f"stage, {mhz:g} MHz clock, {tr_ns * 1000:g} ps edges",
                  "netlist": netlist, "models": models, "section": data["models"]["section"],
                  "clock_source": "BCLK", "stage_parameters": parameters,
                  "stage_sources": [f"VPWR_{index}" for index in range(1, stages + 1)],
                  "stage_supply_nets": [f"vpwr_{index}" for index in range(1, stages + 1)],
                  "analysis": "none: the deck holds no .tran and no .control; the checker adds its own"},
        "files": dict(FILES),
    }
    spec["clocks"] = clocks_by_temperature(spec, shapes, period_ns, tr_ns, driver.shape_path(args.shapes, args.lib))
    return spec, shape


# RUN

def phase_lines(rows):
    lines = ["  stage  net        high_ns   low_ns  limit_ns"]
    for row in rows:
        mark = "  too short" if min(row["high_ns"], row["low_ns"]) < row["limit_ns"] else ""
        lines.append(f"  {row['stage']:5d}  {row['net']:8s} {row['high_ns']:9.4f} {row['low_ns']:8.4f} "
                     f"{row['limit_ns']:9.4f}{mark}")
    return lines


def main(argv):
    args, status = parse(argv)
    if args is None:
        return status
    try:
        spec, shape = build_spec(args)
    except (ChainError, units.UnitError, scale.SelectionError, corners.CornerError, liberty.LibertyError,
            driver.ShapeError, ValueError, OSError) as error:
        print(f"lojit chain: {error}", file=sys.stderr)
        return 2
    out = Path(args.out) if args.out else Path(args.build) / "chain" / spec["name"]

    # Files are staged and checked apart, so a refused chain leaves nothing behind.
    staging = Path(tempfile.mkdtemp(prefix="lojit_chain_"))
    try:
        write_all(staging, spec, shape)
        try:
            result = sta.time_chain(staging, spec, spec["library"], run_folder=staging)
            rows = sta.phases(result, spec)
        except (sta.StaError, sta.InputError) as error:
            print(f"lojit chain: {error}", file=sys.stderr)
            return 1
        print(f"lojit chain: {spec['name']}, phases at {spec['vdd']:.2f} V from {spec['library']}")
        for line in phase_lines(rows):
            print(line)
        short = sta.too_short(rows)
        if short:
            row = min(short, key=lambda item: min(item["high_ns"], item["low_ns"]) - item["limit_ns"])
            print(f"lojit chain: refused, {sta.short_phase(row, spec['pulse_transitions'])}", file=sys.stderr)
            return 2
        spec["phases"] = rows
        write_all(staging, spec, shape)

        out.mkdir(parents=True, exist_ok=True)
        sta.remove_outputs(out)
        for name in FILES.values():
            shutil.move(str(staging / name), str(out / name))
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    print(f"lojit chain: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
