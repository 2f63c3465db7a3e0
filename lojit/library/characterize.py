"""Delay, slew and pin capacitance of each timing group, point by point in ngspice."""

import csv
import itertools
import json
import math
import os
import re
import time as clock
from importlib import resources
from pathlib import Path

import numpy as np

from ..engine import measure
from ..engine.cache import VectorCache, deck_for_key, point_key
from ..engine.measure import MeasureError
from ..engine.ngspice import NgSpice, SpiceError
from . import driver, netlists, pincap

SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
START = 50e-12            # first input edge
MAX_DOUBLINGS = 3         # of the settle window, for a missing crossing
MAX_HALVINGS = 3          # of the timestep, after the first half-step rerun
STEP_RETRIES = 3          # after "timestep too small"
SETTLE_TOLERANCE = 0.01   # of VDD, output at its rail at the start and the end
SWING_TOLERANCE = 1e-4    # of VDD, input at its levels at the start and the end
IDLE_LOAD = 1e-15         # on outputs other than the one measured
PROGRESS_EVERY = 200      # points between progress lines
INNER_STAGES = 0.4e-9     # s, settle allowance of mux2_1's inner stages
CHECK_EVERY = 100         # time points between the checks that may end a transient before its stop time
CAP_SLEW_NS = 0.05        # near the stage slews of the clock paths we time
DRIVER_NAME = "lojit_driver"
COUNTS = ("runs", "hits", "reruns", "doublings", "step_retries", "points")


class PointError(RuntimeError):
    pass


# BOOLEAN FUNCTIONS

_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|^()'*+]|\d)")


def function_to_python(text):
    """Liberty function text as a Python expression over pin names."""
    text = text.strip().strip('"')
    out = []
    position = 0
    previous = None
    while position < len(text):
        found = _TOKEN.match(text, position)
        if not found:
            raise ValueError(f"cannot read function {text!r} at {text[position:]!r}")
        token = found.group(1)
        position = found.end()
        if previous in ("name", ")", "'") and (re.match(r"[A-Za-z_(!]", token)):
            out.append(" and ")
        if token in ("!",):
            out.append(" not ")
        elif token in ("&", "*"):
            out.append(" and ")
        elif token in ("|", "+"):
            out.append(" or ")
        elif token == "^":
            out.append(" != ")
        elif token == "'":
            out[-1] = f"(not {out[-1]})"
        elif token in ("0", "1"):
            out.append(" False " if token == "0" else " True ")
        else:
            out.append(token)
        previous = "name" if re.match(r"[A-Za-z_]", token) else token
    return "".join(out)


def evaluate(function, values):
    return bool(eval(function_to_python(function), {"__builtins__": {}}, dict(values)))


def side_states(function, inputs, related_pin, when=None, sense="non_unate"):
    """Side-input states in which the related pin toggles the output in the given sense (and
    `when` holds)."""
    others = [pin for pin in inputs if pin != related_pin]
    states = []
    for bits in itertools.product((False, True), repeat=len(others)):
        state = dict(zip(others, bits))
        low = evaluate(function, {**state, related_pin: False})
        high = evaluate(function, {**state, related_pin: True})
        if low == high:
            continue
        if (sense == "positive_unate" and not high) or (sense == "negative_unate" and high):
            continue
        if when is not None and not evaluate(when, state | {related_pin: False}) \
                and not evaluate(when, state | {related_pin: True}):
            continue
        states.append(state)
    if not states:
        raise ValueError(f"no side state lets {related_pin} switch {function!r}")
    return states


def output_rises_with_input(function, related_pin, state):
    return evaluate(function, {**state, related_pin: True})


# DECK

def deck_template():
    return resources.files("lojit").joinpath("decks/arc.sp").read_text()


def net_of(pin):
    return SUPPLY_NETS.get(pin, "n_" + pin.lower())


def source_lines(inputs, shape):
    """Every input driven by the kit's shape on a normalised time axis. A point alters only DC sources:
    VT50 (the 50% time in ns), VSCALE (the 20-80% time in ns) and each input's VLO and VHI levels."""
    pwl = driver.pwl_arguments(shape)
    lines = ["VT50 t50 0 dc 1", "VSCALE tscale 0 dc 1"]
    for pin in inputs:
        low, high, drive = f"lo_{pin.lower()}", f"hi_{pin.lower()}", f"drv_{pin.lower()}"
        lines += [f"VLO_{pin} {low} 0 dc 0",
                  f"VHI_{pin} {high} 0 dc 0",
                  f"BIN_{pin} {drive} vgnd v = v({low}) + (v({high}) - v({low})) * "
                  f"pwl((time * 1e9 - v(t50)) / v(tscale), {pwl})",
                  # the series source carries the pin current
                  f"VIN_{pin} {net_of(pin)} {drive} dc 0"]
    return "\n".join(lines)


def edge_timing(shape, t2080, window):
    """50% time of an input edge whose shape starts at START, and the stop time after the window."""
    t50 = START - shape["first"] * t2080
    stop = START + shape["span"] * t2080 + window
    return round(t50, 15), round(stop, 12)


class CellDeck:
    """One ngspice session for one cell; every input has its own shaped source and each point is
    a set of alters on DC sources, the loads and the temperature."""

    def __init__(self, cell, cell_info, netlist, models, section, header, temperature, cache, vdd_nominal, shape):
        self.cell = cell
        self.info = cell_info
        self.vdd_nominal = vdd_nominal
        self.header = header
        self.shape = shape
        self.temperature = float(temperature)
        self.cache = cache
        self.inputs = list(cell_info["inputs"])
        self.outputs = list(cell_info["outputs"])
        self.runs = 0             # transients simulated
        self.hits = 0             # transients served from the cache
        self.reruns = 0           # window doublings and convergence reruns
        self.step_retries = 0
        self.doublings = 0
        self.points = 0
        self.progress = None
        netlist = os.path.abspath(os.path.expandvars(netlist))
        self.netlist = netlist
        models = os.path.expandvars(models)
        if not os.path.isfile(netlist):
            raise FileNotFoundError(f"netlist {netlist} is missing")
        # the deck connects the subcircuit by position, in the kit's port order
        try:
            ports = netlists.subckt_ports(netlist, cell)
        except netlists.NetlistError as error:
            raise PointError(f"netlist {netlist} cannot be read: {error}") from None
        if ports != list(cell_info["ports"]):
            raise PointError(f"netlist {netlist} holds {cell} with the ports {' '.join(ports)}, not in the kit's "
                             f"order {' '.join(cell_info['ports'])}")
        ports = " ".join(net_of(port) for port in cell_info["ports"])
        loads = "\n".join(f"CL_{pin} {net_of(pin)} vgnd 1f" for pin in self.outputs)
        self.deck = deck_template().format(
            cell=cell, models=models, section=section, netlist=netlist, vdd=vdd_nominal,
            sources=source_lines(self.inputs, shape), port_nets=ports, loads=loads, temp=self.temperature)
        self.deck_key = deck_for_key(self.deck)
        self.title = self.deck.splitlines()[0]
        self.spice = NgSpice()
        self.loaded = set()       # titles of the circuits in the session
        self.current = None
        self.pins = None          # the pin capacitance runs, from open_deck

    def counts(self):
        return {name: getattr(self, name) for name in COUNTS}

    def _session(self):
        # the models load only when a point misses the cache
        return self.use_circuit(self.title, self.deck)

    def use_circuit(self, title, text):
        """The session with the circuit of this title current, loaded at its first use. The pin
        capacitance circuits share the session with the arc deck, since one process holds one ngspice."""
        if title not in self.loaded:
            self.spice.circuit(text)
            self.loaded.add(title)
        elif self.current != title:
            self.spice.select_circuit(title)
        self.current = title
        return self.spice

    def simulate(self, related_pin, vdd, t2080, window, load, pin, state, max_step, rising, finished=None):
        """Vectors of one transient from the DC state (time, input, output and the input source current)
        and the time at which the run ended. With finished(time, input, output), the run checks every
        CHECK_EVERY time points and ends at the first check that finished passes, or else at the stop
        time after the window."""
        t50, stop = edge_timing(self.shape, t2080, window)
        commands = [f"alter VVPWR dc = {vdd!r}", f"alter VT50 dc = {t50 * 1e9!r}",
                    f"alter VSCALE dc = {round(t2080 * 1e9, 12)!r}"]
        for source in self.inputs:
            if source == related_pin:
                low, high = (0.0, vdd) if rising else (vdd, 0.0)
            else:
                low = high = vdd if state[source] else 0.0
            commands += [f"alter VLO_{source} dc = {low!r}", f"alter VHI_{source} dc = {high!r}"]
        for output in self.outputs:
            commands.append(f"alter CL_{output} = {load * 1e-12 if output == pin else IDLE_LOAD!r}")
        commands.append(f"option temp = {self.temperature!r}")
        for attempt in range(STEP_RETRIES + 1):
            # ngspice 45 can end in "timestep too small" where the stop time falls a rounding error
            # away from a time point. Such a run is repeated with a 3% smaller step, and the stop
            # time sits half a step past a whole multiple.
            step = max_step * 0.97 ** attempt
            run_stop = (math.ceil(stop / step) + 0.5) * step
            analysis = f"tran {step!r} {run_stop!r} 0 {step!r}"
            ending = [early_end_rule()] if finished else []
            key = point_key(self.deck_key, commands + [analysis] + ending, self.temperature, step,
                            self.spice.version)
            vectors = self.cache.get(key) if self.cache else None
            if vectors is not None:
                self.hits += 1
                break
            spice = self._session()
            self.runs += 1
            try:
                for command in commands:
                    spice.command(command)
                if finished:
                    spice.run_tran(step, run_stop, step, every=CHECK_EVERY, finished=lambda: finished(
                        spice.vector("time"), spice.vector(net_of(related_pin)), spice.vector(net_of(pin))))
                else:
                    spice.run_tran(step, run_stop, step)
            except SpiceError as error:
                spice.destroy_plots()
                if "timestep too small" in str(error).lower() and attempt < STEP_RETRIES:
                    self.reruns += 1
                    self.step_retries += 1
                    continue
                raise
            vectors = {
                "time": spice.vector("time"),
                "input": spice.vector(net_of(related_pin)),
                "output": spice.vector(net_of(pin)),
                "current": spice.vector(f"vin_{related_pin.lower()}#branch"),
            }
            spice.destroy_plots()
            if self.cache:
                self.cache.put(key, vectors)
            break
        return vectors, min(stop, float(vectors["time"][-1]))


# ONE POINT

def base_step(t2080, window):
    return min(max(t2080 / 24.0, window / 4000.0, 0.25e-12), 4e-12)


def first_window(t2080, load):
    """Settle window after the shape's last point. mux2_1 at 1.70 V sets the constants: its inner
    stages and weak output need 0.4 ns and 35 ns/pF."""
    return t2080 + INNER_STAGES + 35e-9 * load


def early_end_rule():
    """The rule by which a run may end before its stop time, for the cache key of such a run, whose
    vectors end where the rule ended it. The thresholds of a measurement are left out: every one
    between 1% and 99% of the swing is crossed before such a run may end, so cached vectors serve a
    changed measurement as before."""
    return (f"end at a check every {CHECK_EVERY} points once the input is within {SWING_TOLERANCE!r} and the "
            f"output within {SETTLE_TOLERANCE!r} of VDD for {INNER_STAGES!r} s")


def run_may_end(time, v_in, v_out, vdd, header, input_rising, output_rising, edge_end):
    """True at a check where a transient may end before its stop time: the input edge is over and the
    input sits at its final level, the output has sat within 1% of VDD of its final rail for the last
    INNER_STAGES and over at least the last CHECK_EVERY points, and every crossing is found. Each
    figure then comes from points that a run to the stop time has too. The cheap tests come first, as
    the check runs every CHECK_EVERY points."""
    at = time[-1]
    if at < edge_end:
        return False
    end_level = vdd if input_rising else 0.0
    if abs(v_in[-1] - end_level) > SWING_TOLERANCE * vdd:
        return False
    final = vdd if output_rising else 0.0
    held = max(0, min(len(time) - CHECK_EVERY, int(np.searchsorted(time, at - INNER_STAGES, side="left"))))
    if np.any(np.abs(v_out[held:] - final) > SETTLE_TOLERANCE * vdd):
        return False
    try:
        measure.edge_figures(time, v_in, v_out, vdd, header, input_rising, output_rising, 0.0, at)
    except MeasureError:
        return False
    return True


def measure_edge(deck, related_pin, vdd, slew, load, pin, function, state, factor, input_rising, whole_run=False):
    """One input edge from the DC state; the window doubles while a crossing is missing or the
    output has not reached its rail. A whole run goes on to the stop time, so that cap_run, the charge
    to the end of the run, covers the whole window."""
    header = deck.header
    t2080 = driver.edge_2080(slew * 1e-9, header)
    edge = deck.shape["span"] * t2080
    window = first_window(t2080, load)
    output_rising = output_rises_with_input(function, related_pin, state) == input_rising
    rail_before = 0.0 if output_rising else vdd
    start_level, end_level = (0.0, vdd) if input_rising else (vdd, 0.0)
    edge_end = START + edge

    def finished(time, v_in, v_out):
        return run_may_end(time, v_in, v_out, vdd, header, input_rising, output_rising, edge_end)

    problem = None
    for attempt in range(MAX_DOUBLINGS + 1):
        step = base_step(t2080, window) * factor
        vectors, stop = deck.simulate(related_pin, vdd, t2080, window, load, pin, state, step, input_rising,
                                      None if whole_run else finished)
        if attempt:
            deck.reruns += 1
            deck.doublings += 1
        time, v_in, v_out = vectors["time"], vectors["input"], vectors["output"]
        for level, at in ((start_level, time[0]), (end_level, stop)):
            # a source left at another level by a lost alter must never be measured
            if not measure.settled(time, v_in, level, SWING_TOLERANCE * vdd, at):
                raise PointError(f"{deck.cell} {related_pin} at {vdd} V: the input is not at {level} V at "
                                 f"{at * 1e9:.4g} ns, so its source did not take the point's levels")
        if not measure.settled(time, v_out, rail_before, SETTLE_TOLERANCE * vdd, time[0]):
            # a wrong DC state does not mend with a longer window
            raise PointError(f"{deck.cell} {related_pin}->{pin} at {vdd} V: the output does not start at "
                             f"{rail_before} V in the DC state {state_text(state)}")
        try:
            figures = measure.edge_figures(time, v_in, v_out, vdd, header, input_rising, output_rising, 0.0, stop)
            if not measure.settled(time, v_out, vdd - rail_before, SETTLE_TOLERANCE * vdd, stop):
                raise MeasureError("output not at its rail at the end of the run")
        except MeasureError as error:
            problem = error
            window *= 2
            continue
        # the source current is negative while it charges the pin; the window holds the whole shape
        charge = measure.charge(time, vectors["current"], START, START + edge)
        figures["cap"] = (-charge if input_rising else charge) / vdd
        whole = measure.charge(time, vectors["current"], START, min(stop, time[-1]))
        figures["cap_run"] = (-whole if input_rising else whole) / vdd
        figures["window"] = window
        return figures
    edge = "rising" if input_rising else "falling"
    raise PointError(f"{deck.cell} {related_pin}->{pin} {edge} input at {vdd} V, slew {slew} ns, load {load} pF: "
                     f"{problem} after {MAX_DOUBLINGS} doublings of the window")


def measure_point(deck, related_pin, vdd, slew, load, pin, function, state, factor):
    """Both input edges of one point, each its own transient."""
    edges = {}
    caps = {}
    for input_rising in (True, False):
        figures = measure_edge(deck, related_pin, vdd, slew, load, pin, function, state, factor, input_rising)
        output_rising = output_rises_with_input(function, related_pin, state) == input_rising
        edges["rise" if output_rising else "fall"] = figures
        caps["rise" if input_rising else "fall"] = figures["cap"]
    deck.points += 1
    if deck.progress and deck.points % PROGRESS_EVERY == 0:
        deck.progress(deck.points)
    return {"edges": edges, "cap_rise": caps["rise"], "cap_fall": caps["fall"], "factor": factor}


def figures_of(point):
    return {edge: {"delay": point["edges"][edge]["delay"], "slew": point["edges"][edge]["slew"]}
            for edge in ("rise", "fall")}


def converged_point(deck, related_pin, vdd, slew, load, pin, function, state, factor=1.0):
    """Rerun at half the timestep until both edges agree, halving at most three more times."""
    coarse = measure_point(deck, related_pin, vdd, slew, load, pin, function, state, factor)
    for _ in range(MAX_HALVINGS + 1):
        fine = measure_point(deck, related_pin, vdd, slew, load, pin, function, state, factor / 2)
        deck.reruns += 1
        if all(measure.converged(figures_of(coarse)[edge], figures_of(fine)[edge]) for edge in ("rise", "fall")):
            return coarse, factor
        coarse, factor = fine, factor / 2
    raise PointError(f"{deck.cell} {related_pin}->{pin} at {vdd} V, slew {slew} ns, load {load} pF: "
                     f"no convergence after {MAX_HALVINGS + 1} halvings of the timestep")


# ONE TIMING GROUP AT ONE SUPPLY

def cap_slew_index(index_1):
    """Index slew at which pin capacitance is written: the one nearest CAP_SLEW_NS, the lower
    one on a tie."""
    return min(range(len(index_1)), key=lambda i: (round(abs(index_1[i] - CAP_SLEW_NS), 12), index_1[i]))


def characterize_state(deck, arc, function, state, vdd, index_1, index_2):
    """Tables of one timing group in one side state, with the pin capacitance at the cap row, the CSV
    rows and the timestep factor that the grid corners converged at."""
    pin = arc["pin"]
    corners = {(0, 0), (0, len(index_2) - 1), (len(index_1) - 1, 0), (len(index_1) - 1, len(index_2) - 1)}
    factor = 1.0
    for i, j in sorted(corners):
        _, needed = converged_point(deck, arc["related_pin"], vdd, index_1[i], index_2[j], pin, function, state)
        factor = min(factor, needed)

    tables = {name: [[None] * len(index_2) for _ in index_1]
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    cap_row = cap_slew_index(index_1)
    caps = None
    rows = []
    for i, slew in enumerate(index_1):
        for j, load in enumerate(index_2):
            point = measure_point(deck, arc["related_pin"], vdd, slew, load, pin, function, state, factor)
            if i == cap_row and j == 0:
                caps = {"rise": point["cap_rise"], "fall": point["cap_fall"], "state": state_text(state),
                        "index_slew_ns": slew, "load_pf": load,
                        "edge_2080_ns": driver.edge_2080(slew, deck.header),
                        "edge_ns": deck.shape["span"] * driver.edge_2080(slew, deck.header)}
            for edge in ("rise", "fall"):
                figures = point["edges"][edge]
                delay_ns, slew_ns = figures["delay"] * 1e9, figures["slew"] * 1e9
                tables[f"cell_{edge}"][i][j] = delay_ns
                tables[f"{edge}_transition"][i][j] = slew_ns
                rows.append({
                    "related_pin": arc["related_pin"], "pin": pin, "when": arc.get("when") or "",
                    "state": state_text(state), "vdd": vdd, "temp": deck.temperature,
                    "index_slew_ns": slew, "load_pf": load, "edge": edge,
                    "delay_ns": f"{delay_ns:.6f}", "slew_ns": f"{slew_ns:.6f}", "step_factor": factor,
                })
    return {"tables": tables, "caps": caps, "rows": rows, "state": state_text(state), "factor": factor}


def combine_states(measured):
    """One timing group from its side states in order: the slowest figure at every point, the pin
    capacitance of the first state, every state's rows and each state's timestep factor."""
    tables = {name: [list(row) for row in table] for name, table in measured[0]["tables"].items()}
    for part in measured[1:]:
        for name, table in part["tables"].items():
            for i, row in enumerate(table):
                for j, value in enumerate(row):
                    if value > tables[name][i][j]:
                        tables[name][i][j] = value
    rows = [row for part in measured for row in part["rows"]]
    return tables, measured[0]["caps"], rows, {part["state"]: part["factor"] for part in measured}


def characterize_group(deck, arc, function, states, vdd, index_1, index_2, rows):
    """Tables of one timing group; the slowest side state is kept at every point."""
    measured = [characterize_state(deck, arc, function, state, vdd, index_1, index_2) for state in states]
    tables, caps, state_rows, factors = combine_states(measured)
    rows.extend(state_rows)
    return tables, caps, factors


def slowest_point(deck, arc, function, states, factors, vdd, slew, load):
    """The four figures of one point, in ns, each the largest over the side states."""
    figures = {}
    for state in states:
        point = measure_point(deck, arc["related_pin"], vdd, slew, load, arc["pin"], function, state,
                              factors[state_text(state)])
        for edge in ("rise", "fall"):
            for name, value in ((f"cell_{edge}", point["edges"][edge]["delay"]),
                                (f"{edge}_transition", point["edges"][edge]["slew"])):
                figures[name] = max(figures.get(name, value * 1e9), value * 1e9)
    return figures


def state_text(state):
    return " ".join(f"{pin}={int(level)}" for pin, level in sorted(state.items())) or "-"


# ONE TARGET: CELL AND TEMPERATURE, EVERY SUPPLY

def max_capacitance(timings, max_transition):
    """Largest load at which every output slew at the largest index slew stays within
    max_transition, by linear interpolation between load points; never past the last load."""
    limit = None
    for timing in timings:
        loads = timing["index_2"]
        for name in ("rise_transition", "fall_transition"):
            row = timing[name][-1]
            if row[0] > max_transition:
                raise PointError(f"{timing['related_pin']} {name} is {row[0]:.4g} ns at the smallest load, past "
                                 f"the {max_transition} ns max_transition")
            load = loads[-1]
            for j in range(1, len(loads)):
                if row[j] > max_transition:
                    share = (max_transition - row[j - 1]) / (row[j] - row[j - 1])
                    load = loads[j - 1] + share * (loads[j] - loads[j - 1])
                    break
            limit = load if limit is None else min(limit, load)
    if limit is None:
        raise PointError("no timing group to derive max_capacitance from")
    return limit


def write_csv(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    with open(temporary, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0].keys()))
        writer.writeheader()
        writer.writerows(rows)
    os.replace(temporary, path)


def sdf_condition(arc, arcs, function, inputs):
    """The sdf_cond of a timing group: its when, or where it shares its pin pair without one, the one
    side state its sense allows. read_sdf tells the groups of one pin pair apart only by these."""
    if arc.get("when"):
        return arc["when"]
    shared = sum(other["related_pin"] == arc["related_pin"] and other["pin"] == arc["pin"] for other in arcs) > 1
    if not shared:
        return None
    states = side_states(function, inputs, arc["related_pin"], None, arc["timing_sense"])
    if len(states) != 1:
        raise ValueError(f"{arc_key(arc)} shares its pin pair and has {len(states)} side states, so no sdf_cond "
                         "can name it")
    return "(" + "&".join(("" if level else "!") + name for name, level in sorted(states[0].items())) + ")"


def driver_waveform(kit_info, shape, header):
    """normalized_driver_waveform at the index slews of the kit's shape cell, the same for every library
    at the shape's temperature."""
    slews = sorted({slew for info in kit_info["cells"].values() if info["base"] == shape["cell"].split("__")[-1]
                    for arc in info["arcs"] for slew in arc["index_1"]})
    if not slews:
        raise ValueError(f"the cells file holds no {shape['cell']}, whose index slews the driver waveform takes")
    waveform = driver.liberty_waveform(shape, slews, header["slew_derate_from_library"])
    return dict(waveform, name=DRIVER_NAME)


def target_groups(cell_info, grids, kit, cell):
    """Each timing group of a cell with its grid, function and side states, in the kit's order."""
    groups = []
    for arc in cell_info["arcs"]:
        index_1, index_2 = arc_grid(arc, grids, kit, cell)
        function = cell_info["outputs"][arc["pin"]]
        states = side_states(function, cell_info["inputs"], arc["related_pin"], arc.get("when"),
                             arc["timing_sense"])
        groups.append({"arc": arc, "index_1": index_1, "index_2": index_2, "function": function,
                       "states": states, "kit_index": index_1 is arc["index_1"]})
    return groups


PIN_PART = "pin"


def target_parts(groups, supplies, nominal):
    """(group, supply, side state) of a target, then (PIN_PART, supply, pin) for the capacitance of each
    input, in the order that one worker measures them, with the pins at the nominal supply too, whose slew
    factor every supply takes. Each part is measured from its own DC states alone, so the parts can go to
    any worker that holds the cell's deck."""
    parts = [(number, vdd, state) for number, group in enumerate(groups) for vdd in supplies
             for state in range(len(group["states"]))]
    pins = []
    for group in groups:
        if group["arc"]["related_pin"] not in pins:
            pins.append(group["arc"]["related_pin"])
    pin_supplies = list(supplies) + ([] if any(math.isclose(vdd, nominal) for vdd in supplies) else [nominal])
    return parts + [(PIN_PART, vdd, pin) for vdd in pin_supplies for pin in pins]


def part_label(groups, part):
    number, vdd, _ = part
    if number == PIN_PART:
        return f"pin {part[2]} capacitance at {vdd:.2f} V"
    return f"{arc_key(groups[number]['arc'])} at {vdd:.2f} V"


def target_header(kit_info, shape):
    from . import kitlib

    header = kitlib.read_header(os.path.expandvars(kit_info["liberty"]))
    header["driver_waveform"] = driver_waveform(kit_info, shape, header)
    return header


def open_deck(cells_json, kit, cell, temperature, flavour="extracted", out="build", cache_dir=None, root=".",
              shape=None):
    """The ngspice deck of one target; its models load at the first point that misses the cache."""
    kit_info = cells_json["kits"][kit]
    cell_info = kit_info["cells"][cell]
    if shape is None:
        shape = driver.load_kit(Path(root) / "grids", kit, temperature)
    models = cells_json["models"]
    cache = VectorCache(cache_dir or os.path.join(out, "cache"))
    deck = CellDeck(cell, cell_info, os.path.join(root, cell_info["netlists"][flavour]), models["lib"],
                    models["section"], target_header(kit_info, shape), temperature, cache, kit_info["vdd"], shape)
    driver_cell, driver_info = pincap.find_cell(cells_json, kit, pincap.DRIVER_BASE, "the cells file")
    setup = {"cell": cell, "info": cell_info, "netlist": deck.netlist, "driver": driver_cell, "driver_info": driver_info,
             "driver_netlist": os.path.abspath(os.path.join(root, os.path.expandvars(driver_info["netlists"]["extracted"]))),
             "models": os.path.expandvars(models["lib"]), "section": models["section"], "shape": shape,
             "temperature": float(temperature)}
    if not os.path.isfile(setup["driver_netlist"]):
        raise FileNotFoundError(f"driver netlist {setup['driver_netlist']} is missing")
    deck.pins = pincap.PinRuns(deck, setup)
    return deck


def measure_part(deck, groups, part):
    """One part of a target: one timing group at one supply in one side state, or the capacitance of one
    input at one supply."""
    number, vdd, state = part
    if number == PIN_PART:
        if deck.pins is None:
            raise PointError(f"{deck.cell}: the deck has no pin capacitance runs")
        states = pincap.pin_states(groups, state)
        try:
            found = deck.pins.measure(state, vdd, states, slew=math.isclose(vdd, deck.vdd_nominal))
        except (pincap.PincapError, MeasureError) as error:
            raise PointError(str(error)) from None
        return dict(found, state=" / ".join(pincap.state_text(each) for each in states))
    group = groups[number]
    return characterize_state(deck, group["arc"], group["function"], group["states"][state], vdd,
                              group["index_1"], group["index_2"])


def models_name(ref):
    """The model library as the Liberty comment names it: the kit's path under $PDK_ROOT, or else the
    file name alone, so that no machine path is written."""
    return ref if ref.startswith("$PDK_ROOT/") else os.path.basename(ref)


def write_target(cells_json, kit, cell, temperature, supplies, groups, measured, out="build", flavour="extracted",
                 shape=None, root=".", log=print):
    """Libraries and CSV files of one target from its measured parts, {part: characterize_state result}.
    The parts are taken in the order of target_parts whichever worker measured them."""
    from . import corners, liberty

    kit_info = cells_json["kits"][kit]
    cell_info = kit_info["cells"][cell]
    if shape is None:
        shape = driver.load_kit(Path(root) / "grids", kit, temperature)
    header = target_header(kit_info, shape)
    models = cells_json["models"]
    rows = []
    per_supply = {vdd: {"pins": {}, "caps": {}} for vdd in supplies}
    for number, group in enumerate(groups):
        arc = group["arc"]
        for vdd in supplies:
            tables, caps, state_rows, _ = combine_states([measured[(number, vdd, state)]
                                                          for state in range(len(group["states"]))])
            rows += state_rows
            timing = {"related_pin": arc["related_pin"], "timing_sense": arc["timing_sense"],
                      "timing_type": arc["timing_type"], "when": arc.get("when"),
                      "sdf_cond": sdf_condition(arc, cell_info["arcs"], group["function"], cell_info["inputs"]),
                      "index_1": list(group["index_1"]), "index_2": list(group["index_2"]), **tables}
            pin_entry = per_supply[vdd]["pins"].setdefault(arc["pin"], {
                "direction": "output", "function": group["function"], "timing": []})
            pin_entry["timing"].append(timing)
            per_supply[vdd]["caps"].setdefault(arc["related_pin"], dict(caps, arc=arc_key(arc)))

    written = []
    pin_rows = []
    for vdd in supplies:
        corner_name = corners.corner_name("tt", temperature, vdd)
        comments = ["Generated by lojit scale from our own ngspice runs; do not edit.",
                    f"Netlist flavour {flavour}; device models {models_name(models['lib'])} section "
                    f"{models['section']}; input edges of the driver shape {DRIVER_NAME} measured on "
                    f"{shape['cell']} at {shape['temp']:g} C (grids/{kit}_driver.json), 20-80% time = index slew x slew derate; "
                    "every input edge is its own transient from the DC state.",
                    f"Pin capacitance: the lumped capacitor that gives {shape['cell']} driving "
                    f"{pincap.WIRE_PF * 1000:g} fF of wire the same 50% delay as the pin, by bisection, times the factor "
                    f"by which the capacitor that gives the same 20-80% slew exceeds it at {kit_info['vdd']:g} V (at "
                    "least 1), in the slowest side state of each edge; capacitance is the larger of rise and fall. "
                    "max_capacitance: largest load "
                    "whose output slew at the largest index slew stays within default_max_transition."]
        note = corners.extrapolation_note(temperature)
        if note:
            comments.append(note)
            log(f"{kit} {cell}: {note}")
        pins = {}
        for pin in cell_info["inputs"]:
            caps = per_supply[vdd]["caps"].get(pin)
            found = measured.get((PIN_PART, vdd, pin))
            nominal = next((value for part, value in measured.items() if part[0] == PIN_PART and part[2] == pin
                            and math.isclose(part[1], kit_info["vdd"])), None)
            if caps is None or found is None or nominal is None:
                raise PointError(f"{cell}: input {pin} has no arc, so its capacitance was not measured")
            try:
                matched = pincap.written_figures(found, nominal)
            except pincap.PincapError as error:
                raise PointError(f"{cell}: {error}") from None
            for edge in ("rise", "fall"):
                if not matched[edge] > 0:
                    raise PointError(f"{cell}: input {pin} delays its driver by nothing on its {edge} edge at {vdd} V")
            pins[pin] = {"direction": "input", "rise_capacitance": matched["rise"],
                         "fall_capacitance": matched["fall"]}
            pin_rows.append({"pin": pin, "vdd": vdd, "temp": float(temperature), "driver": matched["driver"],
                             "wire_pf": pincap.WIRE_PF,
                             "driver_edge_rise_ns": f"{pincap.driver_edge_ns(shape, True):.9g}",
                             "driver_edge_fall_ns": f"{pincap.driver_edge_ns(shape, False):.9g}",
                             "cap_rise_pf": f"{matched['rise']:.9g}", "cap_fall_pf": f"{matched['fall']:.9g}",
                             "rise_state": matched["rise_state"], "fall_state": matched["fall_state"],
                             "rise_by": matched["rise_by"], "fall_by": matched["fall_by"],
                             "delay_cap_rise_pf": f"{matched['delay_cap_rise']:.9g}",
                             "delay_cap_fall_pf": f"{matched['delay_cap_fall']:.9g}",
                             "nominal_vdd": f"{matched['nominal_vdd']:g}",
                             **{f"nominal_{name}_cap_{edge}_pf": f"{matched[f'nominal_{name}_cap_{edge}']:.9g}"
                                for name in pincap.MEASURES for edge in ("rise", "fall")},
                             "pin_delay_rise_ns": f"{matched['pin_delay_rise_ns']:.9g}",
                             "pin_delay_fall_ns": f"{matched['pin_delay_fall_ns']:.9g}",
                             "whole_arc": caps["arc"], "whole_state": caps["state"],
                             "whole_index_slew_ns": caps["index_slew_ns"],
                             "whole_rise_pf": f"{caps['rise'] * 1e12:.9g}", "whole_fall_pf": f"{caps['fall'] * 1e12:.9g}"})
        for name, entry in per_supply[vdd]["pins"].items():
            entry["max_capacitance"] = max_capacitance(entry["timing"], header["default_max_transition"])
        pins.update(per_supply[vdd]["pins"])
        cell_entry = {"name": cell, "area": cell_info["area"],
                      "pg_pins": [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"),
                                  ("VPWR", "primary_power")],
                      "pins": pins}
        corner = {"name": corner_name, "process": "tt", "voltage": vdd, "temperature": float(temperature),
                  "kit_prefix": cell[: cell.index("__") + 2], "comments": comments}
        path = lib_root(out, kit, flavour) / corner_name / f"{cell}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        liberty.write_library(str(path), header, corner, [cell_entry])
        written.append(str(path))

    temperature_tag = corners.temperature_tag(temperature)
    results = results_root(out, kit, flavour) / f"{cell}__{temperature_tag}.csv"
    extrapolated = "yes" if corners.is_extrapolated(temperature) else "no"
    for row in rows:
        row["extrapolated"] = extrapolated
    write_csv(results, rows)
    write_csv(results_root(out, kit, flavour) / f"{cell}__{temperature_tag}_pins.csv", pin_rows)
    return {"libraries": written, "results": str(results)}


def run_target(cells_json, kit, cell, temperature, supplies, grids=None, out="build", flavour="extracted",
               cache_dir=None, log=print, root=".", shape=None):
    """Characterise one cell at one temperature for every supply in one deck; returns the libraries written."""
    started = clock.time()
    if shape is None:
        shape = driver.load_kit(Path(root) / "grids", kit, temperature)
    groups = target_groups(cells_json["kits"][kit]["cells"][cell], grids, kit, cell)
    for group in groups:
        if group["kit_index"]:
            log(f"{kit} {cell} {arc_key(group['arc'])}: no grids given, the kit's index is used")
    deck = open_deck(cells_json, kit, cell, temperature, flavour=flavour, out=out, cache_dir=cache_dir, root=root,
                     shape=shape)
    deck.progress = lambda count: log(f"{kit} {cell} {temperature:g} C: {count} points done")
    measured = {part: measure_part(deck, groups, part) for part in target_parts(groups, supplies, cells_json["kits"][kit]["vdd"])}
    value = write_target(cells_json, kit, cell, temperature, supplies, groups, measured, out=out, flavour=flavour,
                         shape=shape, root=root, log=log)
    elapsed = clock.time() - started
    log(f"{kit} {cell} {temperature:g} C: {len(supplies)} supplies, {deck.points} points, {deck.runs} transients "
        f"simulated and {deck.hits} from the cache ({deck.reruns} reruns: {deck.doublings} window doublings, "
        f"{deck.step_retries} after 'timestep too small', the rest for convergence), {elapsed:.1f} s")
    return dict(value, **deck.counts(), seconds=elapsed)


def lib_root(out, kit, flavour="extracted"):
    """Libraries of the plain netlists lie apart from the extracted ones, which lojit sta times."""
    root = Path(out) / "lib" / kit
    return root if flavour == "extracted" else root / flavour


def results_root(out, kit, flavour="extracted"):
    root = Path(out) / "results" / kit
    return root if flavour == "extracted" else root / flavour


def arc_grid(arc, grids, kit, cell):
    """The committed refined grid of a timing group; the kit's own index only when no grids are
    given at all (lojit refine, or --grids none)."""
    key = arc_key(arc)
    if grids is None:
        return arc["index_1"], arc["index_2"]
    refined = grids.get("cells", {}).get(cell)
    if refined is None:
        raise ValueError(f"the refined grids of {kit} have no cell {cell}; run make refine")
    if key not in refined:
        raise ValueError(f"the refined grids of {kit} {cell} have no group {key!r}; run make refine")
    return refined[key]["index_1"], refined[key]["index_2"]


def arc_key(arc):
    """Names a timing group; hd mux2_1 has two from S to X that differ only by sense."""
    key = f"{arc['related_pin']}->{arc['pin']} {arc['timing_sense']}"
    if arc.get("when"):
        key += f" when {arc['when']}"
    return key


def load_cells(path):
    with open(path) as handle:
        data = json.load(handle)
    if "kits" not in data or "models" not in data:
        raise ValueError(f"{path} is not a cells file written by lojit cells")
    return data
