"""Input pin capacitance from the lumped capacitors that give the driving stage the pin's own 50% delay
and its own 20-80% slew, and lojit pincap, which holds the written figure to a second run of the same
deck."""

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

from ..engine import measure
from ..engine.cache import deck_for_key, point_key
from ..engine.measure import MeasureError
from ..engine.ngspice import SpiceError, is_error_line
from . import corners, driver, kitlib, liberty, netlists
from .netlists import PROJECT_ROOT

DRIVER_BASE = "clkinv_4"  # the kit's driver-shape stage
DRIVER_NAME = "lojit_pin_driver"  # its subcircuit, renamed in the deck
WIRE_PF = 0.020           # its wire, on the driven net and on the cell's outputs
TOLERANCE = 0.002         # bracket width at the end of the bisection, of its upper end
NARROW = 0.02             # half width of the bracket tried around a line's zero, of that zero
NARROW_ROUNDS = 3
MAX_STEPS = 24            # bisection steps after the bracket is found
MAX_EXPANSIONS = 4        # doublings of the bracket's upper end, which starts at the wire
MAX_DOUBLINGS = 3         # of the run's window, for a crossing not reached
START = 20e-12            # the driver's input edge begins here
WINDOW = 0.3e-9           # simulated after the input edge, before any doubling
STEPS_PER_EDGE = 120      # per 20-80% time of the driver's input edge
MAX_STEP = 0.5e-12
STEP_RETRIES = 3          # after "timestep too small", each with a 3% smaller step
CHECK_EVERY = 100         # time points between the checks that may end a run
END_SHARE = 0.9           # both driven nets past this share of the swing end a run
BOUND = 0.01              # second run: delay into the written figure against delay into the pin
RUN_TIMEOUT = 1800        # seconds for one batch ngspice run of the check
EDGES = ("rise", "fall")  # of the pin
MEASURES = ("delay", "slew")  # of the driven net, each matched by a capacitor of its own

COLUMNS = ("pin", "vdd", "temp", "driver", "wire_pf", "driver_edge_rise_ns", "driver_edge_fall_ns",
           "cap_rise_pf", "cap_fall_pf", "rise_state", "fall_state", "rise_by", "fall_by", "delay_cap_rise_pf",
           "delay_cap_fall_pf", "nominal_vdd", "nominal_delay_cap_rise_pf", "nominal_delay_cap_fall_pf",
           "nominal_slew_cap_rise_pf", "nominal_slew_cap_fall_pf", "pin_delay_rise_ns", "pin_delay_fall_ns",
           "whole_arc", "whole_state", "whole_index_slew_ns", "whole_rise_pf", "whole_fall_pf")
NUMBER_COLUMNS = ("vdd", "temp", "wire_pf", "driver_edge_rise_ns", "driver_edge_fall_ns", "cap_rise_pf",
                  "cap_fall_pf", "delay_cap_rise_pf", "delay_cap_fall_pf", "nominal_vdd", "nominal_delay_cap_rise_pf",
                  "nominal_delay_cap_fall_pf", "nominal_slew_cap_rise_pf", "nominal_slew_cap_fall_pf",
                  "pin_delay_rise_ns", "pin_delay_fall_ns", "whole_index_slew_ns", "whole_rise_pf", "whole_fall_pf")

_LEVEL = re.compile(r"^([A-Za-z_]\w*)=([01])$")
_ATTRIBUTE = re.compile(r'^\s*([A-Za-z_]\w*)\s*:\s*"?([^";\n]*?)"?\s*;', re.M)
_MEASURE_LINE = re.compile(r"^\s*((delay|slew)_\w+)\s*=\s*(\S+)")


class PincapError(ValueError):
    pass


# BISECTION

def check_inside(gap, at, low, gap_low, high, gap_high):
    if not gap_low <= gap <= gap_high:
        raise PincapError(f"the delay is not monotonic in the capacitance: {gap * 1e12:+.4f} ps at "
                          f"{at * 1e15:.6g} fF lies outside {gap_low * 1e12:+.4f} to {gap_high * 1e12:+.4f} ps "
                          f"of {low * 1e15:.6g} to {high * 1e15:.6g} fF")


def bisect(gap_of, start_high, tolerance=TOLERANCE, max_steps=MAX_STEPS, max_expansions=MAX_EXPANSIONS,
           narrow=NARROW):
    """The capacitance at which gap_of(c), the lumped net's delay or slew less the pin's, is zero. gap_of
    must rise with c: a gap that falls, or that steps outside the bracket, stops the search."""
    if not start_high > 0:
        raise PincapError(f"the bracket must start above zero, not at {start_high!r}")
    given = gap_of

    def gap_of(capacitance):
        return float(given(float(capacitance)))

    low, gap_low = 0.0, gap_of(0.0)
    if not gap_low < 0:
        raise PincapError(f"the driven net is no slower into nothing than into the pin ({gap_low * 1e12:+.4f} ps), "
                          "so the pin draws no charge")
    high, gap_high = start_high, gap_of(start_high)
    runs = 2
    expansions = 0
    while gap_high < 0:
        if expansions == max_expansions:
            raise PincapError(f"the pin delays the driver more than {high * 1e12:.6g} fF does after {max_expansions} "
                              "doublings of the bracket")
        if not gap_high > gap_low:
            raise PincapError(f"the delay is not monotonic in the capacitance: {gap_high * 1e12:+.4f} ps at "
                              f"{high * 1e15:.6g} fF, {gap_low * 1e12:+.4f} ps at {low * 1e15:.6g} fF")
        low, gap_low = high, gap_high
        high *= 2
        gap_high = gap_of(high)
        runs += 1
        expansions += 1
    if not gap_high > gap_low:
        raise PincapError(f"the delay is not monotonic in the capacitance: {gap_high * 1e12:+.4f} ps at "
                          f"{high * 1e15:.6g} fF, {gap_low * 1e12:+.4f} ps at {low * 1e15:.6g} fF")

    # The gap is close to a line, so a bracket of NARROW around the zero of the line through the
    # ends usually holds the pin. A trial that misses it still narrows the bracket, and the next
    # round takes the line through the new ends.
    for _ in range(NARROW_ROUNDS):
        guess = low + (high - low) * (-gap_low) / (gap_high - gap_low)
        lower, upper = guess * (1 - narrow), guess * (1 + narrow)
        if low < lower:
            gap = gap_of(lower)
            runs += 1
            check_inside(gap, lower, low, gap_low, high, gap_high)
            if gap >= 0:
                high, gap_high = lower, gap
                continue
            low, gap_low = lower, gap
        if not upper < high:
            break
        gap = gap_of(upper)
        runs += 1
        check_inside(gap, upper, low, gap_low, high, gap_high)
        if gap >= 0:
            high, gap_high = upper, gap
            break
        low, gap_low = upper, gap

    steps = 0
    while high - low > tolerance * high:
        if steps == max_steps:
            raise PincapError(f"the bracket {low * 1e15:.6g} to {high * 1e15:.6g} fF is still wider than "
                              f"{tolerance:g} of its upper end after {max_steps} bisection steps")
        middle = (low + high) / 2
        gap = gap_of(middle)
        runs += 1
        steps += 1
        check_inside(gap, middle, low, gap_low, high, gap_high)
        if gap < 0:
            low, gap_low = middle, gap
        else:
            high, gap_high = middle, gap

    # the zero of the line through the bracket's ends, which lies inside it
    value = low + (high - low) * (-gap_low) / (gap_high - gap_low)
    return {"capacitance": value, "low": low, "high": high, "steps": steps, "expansions": expansions, "runs": runs}


# DECK

def deck_template():
    return resources.files("lojit").joinpath("decks/pincap.sp").read_text()


def _spice(value):
    return f"{value!r}" if isinstance(value, float) else str(value)


def net_of(pin):
    return "n_" + pin.lower()


def instance_nets(info, nets):
    """Port nets in the kit's order: rails and body pins on the supplies, signal pins from nets."""
    found = []
    for port in info["ports"]:
        if port in ("VPWR", "VPB"):
            found.append("vpwr")
        elif port in ("VGND", "VNB"):
            found.append("vgnd")
        elif port in nets:
            found.append(nets[port])
        else:
            raise PincapError(f"port {port} has no net")
    return " ".join(found)


def driver_edge_ns(shape, rising):
    """20-80% time of the driver's input edge: the shape's own edge of that sense. The driver inverts, so
    a rising pin edge takes the shape's falling one."""
    try:
        value = float(shape["edge_2080_ns"]["fall" if rising else "rise"])
    except (KeyError, TypeError, ValueError):
        raise PincapError(f"the driver shape of {shape.get('cell')} has no edge_2080_ns of each sense") from None
    if not value > 0 or not math.isfinite(value):
        raise PincapError(f"the driver shape's 20-80% time {value!r} ns is not a positive number")
    return value


def source_levels(shape, vdd, rising):
    """DC values of the shaped source: 50% time and 20-80% time in ns, start and end level."""
    t2080 = driver_edge_ns(shape, rising)
    t50 = START * 1e9 - shape["first"] * t2080
    low, high = (vdd, 0.0) if rising else (0.0, vdd)
    return {"VT50": round(t50, 12), "VSCALE": t2080, "VLO": low, "VHI": high}


def deck_text(setup, pin, vdd, rising, state, lumped_pf, analysis=""):
    """The deck of one pin: setup holds cell, info, netlist, driver, driver_info, driver_netlist, models,
    section, shape and temperature. lumped_pf lists the capacitors of the lumped branches."""
    info = setup["info"]
    levels = source_levels(setup["shape"], vdd, rising)
    pwl = driver.pwl_arguments(setup["shape"])
    source = "\n".join([f"VT50 t50 0 dc {_spice(levels['VT50'])}", f"VSCALE tscale 0 dc {_spice(levels['VSCALE'])}",
                        f"VLO lo 0 dc {_spice(levels['VLO'])}", f"VHI hi 0 dc {_spice(levels['VHI'])}",
                        f"BSRC n_src vgnd v = v(lo) + (v(hi) - v(lo)) * pwl((time * 1e9 - v(t50)) / v(tscale), {pwl})"])
    others = [name for name in info["inputs"] if name != pin]
    if set(state) != set(others):
        raise PincapError(f"state {state_text(state)} does not hold exactly the side inputs {' '.join(others) or '-'}")
    sides = [f"VSIDE_{name} {net_of(name)} vgnd dc {_spice(vdd if state[name] else 0.0)}" for name in others]
    nets = {name: net_of(name) for name in others}
    nets[pin] = "n_pin"
    for name in info["outputs"]:
        nets[name] = net_of(name)
    loads = [f"CL_{name} {net_of(name)} vgnd {WIRE_PF!r}p" for name in info["outputs"]]
    lumped = []
    for number, value in enumerate(lumped_pf, start=1):
        lumped += [f"Xdriver_lump{number} {instance_nets(setup['driver_info'], {'A': 'n_src', 'Y': f'n_lump{number}'})} "
                   f"{DRIVER_NAME}",
                   f"Cwire_lump{number} n_lump{number} vgnd {WIRE_PF!r}p",
                   f"Clump_{number} n_lump{number} vgnd {_spice(float(value))}p"]
    return deck_template().format(
        cell=setup["cell"], pin=pin, models=setup["models"], section=setup["section"], netlist=setup["netlist"],
        driver_subckt=driver_subckt(setup), vdd=_spice(vdd), source=source,
        driver_pin_nets=instance_nets(setup["driver_info"], {"A": "n_src", "Y": "n_pin"}), driver=DRIVER_NAME,
        wire_pf=f"{WIRE_PF!r}", sides="\n".join(sides), port_nets=instance_nets(info, nets),
        loads="\n".join(loads), lumped="\n".join(lumped), temp=_spice(float(setup["temperature"])), analysis=analysis)


def driver_subckt(setup):
    """The driver's extracted subcircuit under a name of its own. A plain clkinv_4 under test shares the
    kit's name with it, and ngspice keeps the first of two definitions with only a warning."""
    try:
        block = netlists.netlist_blocks(setup["driver_netlist"]).get(setup["driver"])
    except netlists.NetlistError as error:
        raise PincapError(f"the driver netlist cannot be read: {error}") from None
    if block is None:
        raise PincapError(f"{setup['driver_netlist']} holds no subcircuit {setup['driver']}")
    first = block[0].split()
    return "\n".join([" ".join(first[:1] + [DRIVER_NAME] + first[2:])] + block[1:])


def title_of(cell, pin):
    return deck_template().splitlines()[0].format(cell=cell, pin=pin)


def state_text(state):
    return " ".join(f"{name}={int(level)}" for name, level in sorted(state.items())) or "-"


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
        raise PincapError(f"{where}: state {text!r} does not hold exactly the side inputs {' '.join(others) or '-'}")
    return state


def time_step(shape, rising):
    return min(driver_edge_ns(shape, rising) * 1e-9 / STEPS_PER_EDGE, MAX_STEP)


def stop_time(shape, rising, window):
    return START + shape["span"] * driver_edge_ns(shape, rising) * 1e-9 + window


# DELAY AND SLEW OF THE DRIVEN NETS

def net_figures(time, source, nets, vdd, rising):
    """Of each driven net, in s: its 50% time after the driver's input crossed 50%, and its 20-80% time."""
    try:
        start = measure.crossing(time, source, vdd / 2, not rising)
        found = {}
        for name, values in nets.items():
            near, far = (driver.LOWER, driver.UPPER) if rising else (driver.UPPER, driver.LOWER)
            found[name] = {"delay": measure.crossing(time, values, vdd / 2, rising, start) - start,
                           "slew": measure.crossing(time, values, far * vdd, rising) -
                                   measure.crossing(time, values, near * vdd, rising)}
        return found
    except MeasureError as error:
        raise PincapError(f"a crossing of a driven net is missing: {error}") from None


def past_end(values, vdd, rising):
    share = values[-1] / vdd if rising else 1.0 - values[-1] / vdd
    return share > END_SHARE


def early_end_rule():
    return f"end at a check every {CHECK_EVERY} points once both driven nets are past {END_SHARE!r} of the swing"


class PinRuns:
    """The pin capacitance circuits of one cell in a cell deck's ngspice session, one circuit a pin, each
    point a set of alters."""

    def __init__(self, deck, setup):
        self.deck = deck
        self.setup = setup
        self.texts = {}

    def circuit(self, pin):
        if pin not in self.texts:
            others = [name for name in self.setup["info"]["inputs"] if name != pin]
            text = deck_text(self.setup, pin, self.deck.vdd_nominal, True, dict.fromkeys(others, False), [WIRE_PF])
            self.texts[pin] = (title_of(self.setup["cell"], pin), text, deck_for_key(text))
        return self.texts[pin]

    def run(self, pin, vdd, rising, state, capacitance_pf, window):
        """Vectors of one run from the DC state: the source, the pin's net and the lumped net."""
        title, text, key_text = self.circuit(pin)
        levels = source_levels(self.setup["shape"], vdd, rising)
        commands = [f"alter VVPWR dc = {vdd!r}"] + [f"alter {name} dc = {value!r}" for name, value in levels.items()]
        commands += [f"alter VSIDE_{name} dc = {vdd if level else 0.0!r}" for name, level in sorted(state.items())]
        commands += [f"alter Clump_1 = {capacitance_pf * 1e-12!r}", f"option temp = {self.deck.temperature!r}"]
        for attempt in range(STEP_RETRIES + 1):
            # as in the arc deck, a stop time a rounding error from a time point can end ngspice 45 in
            # "timestep too small", so such a run is repeated with a 3% smaller step
            step = time_step(self.setup["shape"], rising) * 0.97 ** attempt
            stop = (math.ceil(stop_time(self.setup["shape"], rising, window) / step) + 0.5) * step
            analysis = f"tran {step!r} {stop!r} 0 {step!r}"
            key = point_key(key_text, commands + [analysis, early_end_rule()], self.deck.temperature, step,
                            self.deck.spice.version)
            cached = self.deck.cache.get(key) if self.deck.cache else None
            if cached is not None:
                self.deck.hits += 1
                return cached
            spice = self.deck.use_circuit(title, text)
            self.deck.runs += 1
            try:
                for command in commands:
                    spice.command(command)
                spice.run_tran(step, stop, step, every=CHECK_EVERY, finished=lambda: (
                    past_end(spice.vector("n_pin"), vdd, rising) and past_end(spice.vector("n_lump1"), vdd, rising)))
                vectors = {name: spice.vector(name) for name in ("time", "n_src", "n_pin", "n_lump1")}
            except SpiceError as error:
                if "timestep too small" in str(error).lower() and attempt < STEP_RETRIES:
                    self.deck.reruns += 1
                    self.deck.step_retries += 1
                    continue
                raise PincapError(f"{self.setup['cell']} pin {pin} at {vdd} V: {error}") from None
            finally:
                spice.destroy_plots()
            if self.deck.cache:
                self.deck.cache.put(key, vectors)
            return vectors

    def gap(self, pin, vdd, rising, state, capacitance_pf):
        """The lumped net's delay and slew less the pin's, and the pin's own, in s; the window doubles while
        a net has not passed END_SHARE."""
        window = WINDOW
        for attempt in range(MAX_DOUBLINGS + 1):
            vectors = self.run(pin, vdd, rising, state, capacitance_pf, window)
            if past_end(vectors["n_pin"], vdd, rising) and past_end(vectors["n_lump1"], vdd, rising):
                found = net_figures(vectors["time"], vectors["n_src"],
                                    {"pin": vectors["n_pin"], "lump": vectors["n_lump1"]}, vdd, rising)
                return {name: found["lump"][name] - found["pin"][name] for name in MEASURES}, found["pin"]
            window *= 2
            self.deck.reruns += 1
            self.deck.doublings += 1
        raise PincapError(f"{self.setup['cell']} pin {pin} at {vdd} V: the driven nets do not pass {END_SHARE:g} of "
                          f"the swing after {MAX_DOUBLINGS} doublings of the window")

    def measure(self, pin, vdd, states, slew):
        """The capacitors of one pin at one supply in pF that match the driven net's delay, and with slew
        also its slew, per side state and edge."""
        found = {"pin": pin, "vdd": vdd, "driver": self.setup["driver"], "states": []}
        for state in states:
            entry = {"state": state_text(state)}
            for edge in EDGES:
                rising = edge == "rise"
                for name in MEASURES if slew else MEASURES[:1]:
                    own = {}

                    def gap_of(capacitance):
                        gaps, own["pin"] = self.gap(pin, vdd, rising, state, capacitance * 1e12)
                        return gaps[name]

                    try:
                        result = bisect(gap_of, WIRE_PF * 1e-12)
                    except PincapError as error:
                        raise PincapError(f"{self.setup['cell']} pin {pin} {edge} {name} at {vdd} V in "
                                          f"{state_text(state)}: {error}") from None
                    entry[f"{name}_cap_{edge}"] = result["capacitance"] * 1e12
                    entry[f"pin_{name}_{edge}_ns"] = own["pin"][name] * 1e9
                    entry[f"{edge}_{name}_runs"] = result["runs"]
            found["states"].append(entry)
        return found


def slew_factor(anchor, edge):
    """How far the slew-matched capacitor lies above the delay-matched one, 1 where it does not."""
    return max(1.0, anchor[f"slew_cap_{edge}"] / anchor[f"delay_cap_{edge}"])


def written_figures(found, nominal):
    """Rise and fall capacitance of one pin at one supply: in each side state the delay-matched capacitor,
    raised by that state's slew factor at the nominal supply, and the largest over the side states (the
    first on a tie). found and nominal are PinRuns.measure results, nominal with the slew."""
    if [entry["state"] for entry in found["states"]] != [entry["state"] for entry in nominal["states"]]:
        raise PincapError(f"pin {found['pin']}: the side states at {found['vdd']:g} V are not those at the nominal "
                          f"{nominal['vdd']:g} V")
    result = {"pin": found["pin"], "vdd": found["vdd"], "driver": found["driver"], "nominal_vdd": nominal["vdd"]}
    for edge in EDGES:
        best = None
        for entry, anchor in zip(found["states"], nominal["states"]):
            value = entry[f"delay_cap_{edge}"] * slew_factor(anchor, edge)
            if best is None or value > best[0]:
                best = (value, entry, anchor)
        value, entry, anchor = best
        result.update({edge: value, f"{edge}_state": entry["state"],
                       f"{edge}_by": "slew" if slew_factor(anchor, edge) > 1.0 else "delay",
                       f"delay_cap_{edge}": entry[f"delay_cap_{edge}"],
                       f"nominal_delay_cap_{edge}": anchor[f"delay_cap_{edge}"],
                       f"nominal_slew_cap_{edge}": anchor[f"slew_cap_{edge}"],
                       f"pin_delay_{edge}_ns": entry[f"pin_delay_{edge}_ns"]})
    return result


def pin_states(groups, pin):
    """The side states of every timing group that pin drives, each once, in the groups' order."""
    states = []
    for group in groups:
        if group["arc"]["related_pin"] != pin:
            continue
        for state in group["states"]:
            if state not in states:
                states.append(state)
    if not states:
        raise PincapError(f"input {pin} drives no timing group, so its capacitance cannot be measured")
    return states


# CHECK: A SECOND RUN OF THE DECK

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
        if text["pin"] == pin and abs(number(text["vdd"], f"{path} line {line} vdd") - vdd) < 1e-9:
            matches.append((line, text))
    if not matches:
        raise PincapError(f"{path}: no row for pin {pin} at {vdd:g} V")
    if len(matches) > 1:
        raise PincapError(f"{path}: pin {pin} at {vdd:g} V has {len(matches)} rows")
    line, text = matches[0]
    where = f"{path} line {line}"

    row = {"pin": pin, "text": text, "where": where, "driver": text["driver"]}
    for column in NUMBER_COLUMNS:
        row[column] = number(text[column], f"{where} {column}")
        if column != "temp" and row[column] <= 0:
            raise PincapError(f"{where}: {column} is {text[column]}, must be greater than zero")
    if abs(row["temp"] - temperature) > 1e-9:
        raise PincapError(f"{where}: temperature {row['temp']:g} C, not {temperature:g} C")
    others = [name for name in info["inputs"] if name != pin]
    for edge in EDGES:
        row[f"{edge}_state"] = parse_state(text[f"{edge}_state"], others, where)
        row[f"{edge}_by"] = text[f"{edge}_by"]
        factor = slew_factor({name: row[f"nominal_{name}_pf"] for name in (f"delay_cap_{edge}", f"slew_cap_{edge}")},
                             edge)
        by = "slew" if factor > 1.0 else "delay"
        if row[f"{edge}_by"] != by:
            raise PincapError(f"{where}: {edge}_by is {text[f'{edge}_by']!r}, where the nominal figures give {by}")
        if not math.isclose(row[f"cap_{edge}_pf"], row[f"delay_cap_{edge}_pf"] * factor, rel_tol=1e-7):
            raise PincapError(f"{where}: cap_{edge}_pf {text[f'cap_{edge}_pf']} is not delay_cap_{edge}_pf "
                              f"{text[f'delay_cap_{edge}_pf']} times the slew factor {factor:.9g}")
        row[f"{edge}_factor"] = factor
    return row


def number(text, what):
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
        listed = row["text"][f"cap_{edge}_pf"]
        if abs(value - row[f"cap_{edge}_pf"]) > (half_unit(text) + half_unit(listed)) * (1 + 1e-9):
            raise PincapError(f"{path}: {key} {text} does not agree with {listed} in {row['where']}")
        written[edge] = float(value)
    return written


def kit_capacitance(path, cell, pin):
    """The kit's own pin capacitance by edge, for comparison only."""
    printed = pin_attributes(kitlib.raw_text(path), cell, pin, path)
    found = {}
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if key in printed:
            found[key] = number(printed[key], f"{path} {cell} pin {pin} {key}")
    if not found:
        raise PincapError(f"{path}: pin {pin} of {cell} has no capacitance")
    plain = found.get("capacitance")
    return {edge: found.get(f"{edge}_capacitance", plain) for edge in EDGES}


def check_analysis(shape, vdd, rising, branches):
    """A batch run to the stop time with ngspice's own measurements of each net: its 50% delay from the
    source and its 20-80% slew."""
    step = time_step(shape, rising)
    stop = (math.ceil(stop_time(shape, rising, WINDOW * 2 ** MAX_DOUBLINGS) / step) + 0.5) * step
    source_sense, net_sense = ("fall", "rise") if rising else ("rise", "fall")
    half = vdd / 2
    near, far = (driver.LOWER * vdd, driver.UPPER * vdd) if rising else (driver.UPPER * vdd, driver.LOWER * vdd)
    lines = [f".tran {step!r} {stop!r} 0 {step!r}"]
    for name, net in branches:
        lines.append(f".meas tran delay_{name} trig v(n_src) val={half!r} {source_sense}=1 "
                     f"targ v({net}) val={half!r} {net_sense}=1")
        lines.append(f".meas tran slew_{name} trig v({net}) val={near!r} {net_sense}=1 "
                     f"targ v({net}) val={far!r} {net_sense}=1")
    lines += [".control", "set num_threads=1", ".endc"]
    return "\n".join(lines)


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


def measured(log_text, names):
    """Each delay_NAME and slew_NAME of the log in s, by measure and name; every one once, each a finite
    positive number."""
    found = {measure_name: {} for measure_name in MEASURES}
    for line in log_text.splitlines():
        matched = _MEASURE_LINE.match(line)
        if matched is None:
            continue
        label, measure_name = matched.group(1), matched.group(2)
        name = label[len(measure_name) + 1:]
        if name in found[measure_name]:
            raise PincapError(f"the log holds {label} twice")
        value = number(matched.group(3), label)
        if not value > 0:
            raise PincapError(f"{label} is {value!r}, not a positive time")
        found[measure_name][name] = value
    missing = [f"{measure_name}_{name}" for measure_name in MEASURES for name in names if name not in found[measure_name]]
    if missing:
        raise PincapError(f"the log holds no {', '.join(missing)}; a crossing was not reached")
    return found


def compare(found, written, other, by, bound=BOUND, hold_other=True):
    """Verdict of one edge from the second run's delays and slews (pin, written, low, high). By the measure
    that the figure was matched on, the figure's within bound of the pin's, and the pin's between those
    into the written figure less and more bound, so that the figure itself lies within bound of the one
    that matches. With hold_other, the figure may lie above the pin's by the other measure but not more
    than bound below it. Where the two edges' figures lie within twice the bound a swap could not be told
    apart, and the point is refused."""
    if by not in MEASURES:
        raise PincapError(f"the figure was matched on {by!r}, not on one of {', '.join(MEASURES)}")
    for measure_name in MEASURES:
        for name in ("pin", "written", "low", "high"):
            value = found.get(measure_name, {}).get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise PincapError(f"the {measure_name} into the {name} {value!r} is not a positive time")
    for name, value in (("written", written), ("other", other)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PincapError(f"the {name} figure {value!r} is not a positive capacitance")
    figures = found[by]
    if not figures["low"] < figures["high"]:
        raise PincapError(f"the {by} into {1 - bound:g} of the figure ({figures['low'] * 1e12:.4f} ps) is not below "
                          f"the {by} into {1 + bound:g} of it ({figures['high'] * 1e12:.4f} ps)")
    errors = {name: (found[name]["written"] - found[name]["pin"]) / found[name]["pin"] for name in MEASURES}
    # the capacitance that matches, from the line through the two bracketing copies
    matched = written * (1 - bound + 2 * bound * (figures["pin"] - figures["low"]) / (figures["high"] - figures["low"]))
    unmatched = next(name for name in MEASURES if name != by)
    result = {"by": by, "error": errors[by], "figure_error": written / matched - 1, "other_error": errors[unmatched],
              "passed": abs(errors[by]) <= bound and figures["low"] <= figures["pin"] <= figures["high"]
              and (errors[unmatched] >= -bound or not hold_other)}
    spread = abs(written - other) / min(written, other)
    result["verdict"] = "refused" if spread < 2 * bound else "pass" if result["passed"] else "MISS"
    return result


def check_edge(setup, pin, vdd, rising, state, written_pf, other_pf, whole_pf, by, folder, hold_other=True):
    """Second run of one edge: the real pin, the figure checked, that figure less and more BOUND, the other
    edge's and the whole-edge figure, each behind its own copy of the driver."""
    branches = [("pin", "n_pin"), ("written", "n_lump1"), ("low", "n_lump2"), ("high", "n_lump3"),
                ("other", "n_lump4"), ("whole", "n_lump5")]
    lumped = [written_pf, written_pf * (1 - BOUND), written_pf * (1 + BOUND), other_pf, whole_pf]
    text = deck_text(setup, pin, vdd, rising, state, lumped, check_analysis(setup["shape"], vdd, rising, branches))
    log = run_ngspice(folder, "rise" if rising else "fall", text)
    found = measured(log, [name for name, _ in branches])
    result = compare(found, written_pf, other_pf, by, hold_other=hold_other)
    result.update({name: found[by][name] for name, _ in branches})
    result["slews"] = {name: found["slew"][name] for name, _ in branches}
    result["swapped_error"] = (found[by]["other"] - found[by]["pin"]) / found[by]["pin"]
    result["pin_delay"] = found["delay"]["pin"]
    result["whole_excess"] = found["delay"]["whole"] - found["delay"]["pin"]
    return result


# COMMAND

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="lojit pincap",
        description="Hold the written rise and fall capacitance of input pins to a second run of the pin "
                    "capacitance deck: the driven net's 50%% delay or 20-80%% slew into the written figure, whichever "
                    "it was matched on, against the same into the pin, and the other no shorter than the pin's.")
    parser.add_argument("--lib", required=True, help="kit key, hd or hdll")
    parser.add_argument("--cell", required=True, action="append", help="base name (buf_4) or full cell name; repeat")
    parser.add_argument("--pin", default=None, help="one input pin (default every input of each cell)")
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
        value = round(number(item.strip(), "supply"), 6)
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


def setup_of(data, kit, cell, info, flavour, temperature, shape, cells_path):
    """What the deck needs of the cell under test, the kit's driver-shape stage and the models."""
    if flavour not in info["netlists"]:
        raise PincapError(f"{cell} has no {flavour} netlist in {cells_path}")
    driver_cell, driver_info = find_cell(data, kit, DRIVER_BASE, cells_path)
    if shape.get("cell") not in (None, driver_cell):
        raise PincapError(f"the {kit} driver shape was measured on {shape['cell']}, not on {driver_cell}")
    setup = {"cell": cell, "info": info, "netlist": project_path(info["netlists"][flavour]),
             "driver": driver_cell, "driver_info": driver_info,
             "driver_netlist": project_path(driver_info["netlists"]["extracted"]),
             "models": os.path.expandvars(data["models"]["lib"]), "section": data["models"]["section"],
             "shape": shape, "temperature": float(temperature)}
    for key, what in (("netlist", "netlist"), ("driver_netlist", "driver netlist"), ("models", "device models")):
        if not os.path.isfile(setup[key]):
            raise PincapError(f"{what} {setup[key]} is missing")
    return setup


def prepare(args):
    """Every input of every supply, read and checked before the first simulation."""
    from .characterize import lib_root, load_cells, results_root

    temperature = number(args.temp, "temperature")
    supplies = parse_supplies(args.supplies)
    if not os.path.isfile(args.cells):
        raise PincapError(f"{args.cells} is missing; run lojit cells first")
    data = load_cells(args.cells)
    try:
        shape = driver.load_kit(args.shapes, args.lib, temperature)
    except driver.ShapeError as error:
        raise PincapError(str(error)) from None
    kit_liberty = os.path.expandvars(data["kits"][args.lib]["liberty"]) if args.lib in data["kits"] else None

    points = []
    for name in args.cell:
        cell, info = find_cell(data, args.lib, name, args.cells)
        pins = [args.pin] if args.pin else list(info["inputs"])
        for pin in pins:
            if pin not in info["inputs"]:
                raise PincapError(f"{pin} is not an input of {cell} (inputs {', '.join(info['inputs'])})")
        setup = setup_of(data, args.lib, cell, info, args.flavour, temperature, shape, args.cells)
        if not os.path.isfile(kit_liberty):
            raise PincapError(f"kit Liberty {kit_liberty} is missing")
        for pin in pins:
            kit_caps = kit_capacitance(kit_liberty, cell, pin)
            for vdd in supplies:
                corner = corners.corner_name("tt", temperature, vdd)
                tag = corner.split("_")[1]
                conditions = results_root(args.out, args.lib, args.flavour) / f"{cell}__{tag}_pins.csv"
                row = read_conditions(conditions, pin, vdd, temperature, info)
                if not math.isclose(row["nominal_vdd"], data["kits"][args.lib]["vdd"], abs_tol=1e-9):
                    raise PincapError(f"{row['where']}: nominal_vdd is {row['nominal_vdd']:g} V, where the kit's is "
                                      f"{data['kits'][args.lib]['vdd']:g} V")
                if row["driver"] != setup["driver"] or not math.isclose(row["wire_pf"], WIRE_PF, rel_tol=1e-9):
                    raise PincapError(f"{row['where']}: measured behind {row['driver']} and {row['wire_pf']} pF, not "
                                      f"{setup['driver']} and {WIRE_PF} pF")
                for edge in EDGES:
                    expected = driver_edge_ns(shape, edge == "rise")
                    if not math.isclose(row[f"driver_edge_{edge}_ns"], expected, rel_tol=1e-8):
                        raise PincapError(f"{row['where']}: driver_edge_{edge}_ns is {row[f'driver_edge_{edge}_ns']:.9g}, "
                                          f"where the {args.lib} shape at {temperature:g} C gives {expected:.9g} for a "
                                          f"{edge} pin edge")
                library_root = lib_root(args.out, args.lib, args.flavour)
                written = written_capacitance(library_root / corner / f"{cell}.lib", cell, pin, vdd, row)
                folder = Path(args.out) / "run" / "pincap" / f"{args.lib}__{cell}__{pin}__{corner}"
                points.append({"kit": args.lib, "cell": cell, "pin": pin, "vdd": vdd, "row": row, "written": written,
                               "kit_caps": kit_caps, "setup": setup, "folder": folder})
    return points


def checked_figures(row, written, vdd):
    """What the second run holds at one supply, per edge: (divisor, measure, hold_other). At the nominal
    supply the written figure on the measure it came from; elsewhere the delay-matched figure, the written
    one over its slew factor. The other edge's written figure goes in over the same divisor, as a swap
    would be checked."""
    if math.isclose(vdd, row["nominal_vdd"], abs_tol=1e-9):
        return {edge: (1.0, row[f"{edge}_by"], True) for edge in EDGES}
    return {edge: (row[f"{edge}_factor"], "delay", False) for edge in EDGES}


def check_point(point):
    row, written = point["row"], point["written"]
    checked = checked_figures(row, written, point["vdd"])
    results = {}
    for edge in EDGES:
        other = "fall" if edge == "rise" else "rise"
        divisor, by, hold_other = checked[edge]
        results[edge] = check_edge(point["setup"], point["pin"], point["vdd"], edge == "rise", row[f"{edge}_state"],
                                   written[edge] / divisor, written[other] / divisor, row[f"whole_{edge}_pf"], by,
                                   point["folder"], hold_other)
        results[edge]["figure_pf"] = written[edge] / divisor
    return results


def table_lines(points):
    header = ("kit", "cell", "pin", "vdd_V", "edge", "state", "written_fF", "slew_factor", "checked_fF", "by",
              "kit_fF", "whole_fF", "pin_by_ps", "checked_by_ps", "error_%", "figure_%", "other_measure_%",
              "swapped_%", "whole_excess_delay_ps", "whole_excess_delay_%", "verdict")
    rows = []
    for point in points:
        for edge in EDGES:
            result = point["result"][edge]
            kit = point["kit_caps"][edge]
            rows.append((point["kit"], point["cell"], point["pin"], f"{point['vdd']:.2f}", edge,
                         state_text(point["row"][f"{edge}_state"]), f"{point['written'][edge] * 1e3:.4f}",
                         f"{point['row'][f'{edge}_factor']:.4f}", f"{result['figure_pf'] * 1e3:.4f}", result["by"],
                         f"{kit * 1e3:.4f}" if kit else "-", f"{point['row'][f'whole_{edge}_pf'] * 1e3:.4f}",
                         f"{result['pin'] * 1e12:.3f}", f"{result['written'] * 1e12:.3f}",
                         f"{result['error'] * 100:+.3f}", f"{result['figure_error'] * 100:+.3f}",
                         f"{result['other_error'] * 100:+.3f}", f"{result['swapped_error'] * 100:+.3f}", f"{result['whole_excess'] * 1e12:+.3f}",
                         f"{result['whole_excess'] / result['pin_delay'] * 100:+.2f}", result["verdict"]))
    widths = [max(len(line[column]) for line in [header] + rows) for column in range(len(header))]
    return ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in [header] + rows]


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        args = parse_arguments(argv)
    except SystemExit as stop:
        return int(stop.code or 0)

    try:
        points = prepare(args)
        for point in points:
            point["result"] = check_point(point)
    except (PincapError, ValueError, OSError) as error:
        print(f"lojit pincap: {error}", file=sys.stderr)
        return 2
    except (KeyError, TypeError) as error:
        print(f"lojit pincap: {args.cells} or a file beside it is not laid out as expected: "
              f"{type(error).__name__} {error}", file=sys.stderr)
        return 2

    for line in table_lines(points):
        print(line)
    missed = 0
    for point in points:
        for edge in EDGES:
            result = point["result"][edge]
            if result["verdict"] == "pass":
                continue
            missed += 1
            where = f"lojit pincap: {point['kit']} {point['cell']} {point['pin']} {edge} at {point['vdd']:g} V"
            if result["verdict"] == "refused":
                print(f"{where}: the rise and fall figures checked lie within {2 * BOUND * 100:g}% of each other, so "
                      "a swap of the two could not be told apart and the point is refused", file=sys.stderr)
            else:
                other = next(name for name in MEASURES if name != result["by"])
                print(f"{where}: the figure checked, {result['figure_pf'] * 1e3:.4f} fF, lies "
                      f"{result['figure_error'] * 100:+.3f}% off the capacitance that gives the pin's {result['by']} "
                      f"and moves the {result['by']} by {result['error'] * 100:+.3f}%, against {BOUND * 100:g}%, and "
                      f"its {other} by {result['other_error'] * 100:+.3f}%", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
