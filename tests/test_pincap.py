import json
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from lojit.engine import pool
from lojit.library import characterize, corners, driver, liberty, pincap
from lojit.library.pincap import BOUND, PincapError, bisect, compare

CASES = Path(__file__).parent / "cases"
GRIDS = Path(__file__).parent.parent / "grids"
REAL_CELLS = Path(__file__).parent.parent / "build" / "cells.json"
CELL = "lojit_test__leakbuf_1"
LEAKY = {"base": "leakbuf_1", "ports": ["A", "VGND", "VNB", "VPB", "VPWR", "X"], "inputs": ["A"],
         "outputs": {"X": "(A)"}, "netlists": {"extracted": str(CASES / "pincap_leakbuf.spice")}}
CAPACITOR = dict(LEAKY, base="capbuf_1", netlists={"extracted": str(CASES / "cell_capacitor.spice")})


# BISECTION

def linear_gap(zero, slope=1e3):
    """A gap that rises through zero at the given capacitance, and the capacitances it was asked for."""
    asked = []

    def gap_of(capacitance):
        asked.append(capacitance)
        return slope * (capacitance - zero)
    return gap_of, asked


@pytest.mark.parametrize("zero", [3.21e-15, 11.7e-15, 19.9e-15])
def test_bisection_finds_the_zero_within_its_tolerance(zero):
    gap_of, asked = linear_gap(zero)
    result = bisect(gap_of, 20e-15)
    assert result["low"] <= zero <= result["high"]
    assert result["high"] - result["low"] <= pincap.TOLERANCE * result["high"]
    # the line through a linear gap's bracket meets zero exactly
    assert result["capacitance"] == pytest.approx(zero, rel=1e-9)
    assert result["runs"] == len(asked) <= 2 + 2 + result["steps"]
    # the narrowed bracket leaves a few bisection steps only
    assert result["steps"] <= 5


@pytest.mark.parametrize("zero", [2e-15, 10.5e-15, 60e-15])
def test_a_curved_gap_is_found_when_the_first_line_misses(zero):
    """A gap that bends like a driver's delay: the line through the bracket's ends misses its zero by
    more than NARROW, and the search still ends inside the tolerance."""
    def gap_of(capacitance):
        return 3e-4 * (math.sqrt(25e-15 + capacitance) - math.sqrt(25e-15 + zero))
    result = bisect(gap_of, 20e-15)
    assert result["low"] <= zero <= result["high"]
    assert result["capacitance"] == pytest.approx(zero, rel=pincap.TOLERANCE)


def test_bisection_stops_at_its_step_count():
    needed = bisect(linear_gap(3.21e-15)[0], 20e-15)["steps"]
    assert bisect(linear_gap(3.21e-15)[0], 20e-15, max_steps=needed)["steps"] == needed
    with pytest.raises(PincapError, match=f"after {needed - 1} bisection steps"):
        bisect(linear_gap(3.21e-15)[0], 20e-15, max_steps=needed - 1)


@pytest.mark.parametrize("zero, expansions", [(39e-15, 1), (79e-15, 2), (319e-15, 4)])
def test_the_bracket_doubles_at_most_its_count(zero, expansions):
    result = bisect(linear_gap(zero)[0], 20e-15, max_expansions=expansions)
    assert result["expansions"] == expansions
    assert result["capacitance"] == pytest.approx(zero, rel=1e-9)
    with pytest.raises(PincapError, match=f"after {expansions - 1} doublings"):
        bisect(linear_gap(zero)[0], 20e-15, max_expansions=expansions - 1)


def test_a_pin_that_delays_nothing_fails():
    with pytest.raises(PincapError, match="draws no charge"):
        bisect(lambda capacitance: 1e3 * capacitance, 20e-15)


@pytest.mark.parametrize("bad", ["inside", "falling", "expanding"])
def test_a_gap_that_is_not_monotonic_fails(bad):
    def gap_of(capacitance):
        if bad == "falling":
            return -1e-12 - 1e3 * capacitance
        if bad == "expanding":
            return -1e-12 if capacitance == 0 else -2e-12 if capacitance < 30e-15 else 1e-12
        # a step outside the bracket's ends, as a lost crossing would give
        asked.append(capacitance)
        return 5e-11 if len(asked) == 4 else 1e3 * (capacitance - 4e-15)
    asked = []
    with pytest.raises(PincapError, match="not monotonic"):
        bisect(gap_of, 20e-15)


def test_a_bracket_that_starts_at_zero_fails():
    with pytest.raises(PincapError, match="above zero"):
        bisect(linear_gap(3e-15)[0], 0.0)


# DELAY AND SLEW

def ramp(time, start, width, rising, vdd=1.8):
    share = np.clip((time - start) / width, 0.0, 1.0)
    return vdd * (share if rising else 1.0 - share)


@pytest.mark.parametrize("rising", [True, False])
def test_delay_and_slew_are_read_from_the_driver_input_of_the_other_sense(rising):
    time = np.linspace(0, 400e-12, 4001)
    source = ramp(time, 20e-12, 60e-12, not rising)
    nets = {"pin": ramp(time, 80e-12, 100e-12, rising), "lump": ramp(time, 90e-12, 150e-12, rising)}
    found = pincap.net_figures(time, source, nets, 1.8, rising)
    # 50% of the source at 50 ps, of the nets at 130 and 165 ps; 20-80% in 60 and 90 ps
    assert found["pin"]["delay"] == pytest.approx(80e-12, abs=1e-15)
    assert found["lump"]["delay"] == pytest.approx(115e-12, abs=1e-15)
    assert found["pin"]["slew"] == pytest.approx(60e-12, abs=1e-15)
    assert found["lump"]["slew"] == pytest.approx(90e-12, abs=1e-15)


@pytest.mark.parametrize("level", [0.7, 1.3])
def test_a_missing_crossing_fails(level):
    """A net stuck at 0.7 V misses every threshold, one stuck at 1.3 V only the slew's far end."""
    time = np.linspace(0, 400e-12, 4001)
    source = ramp(time, 20e-12, 60e-12, False)
    stuck = np.minimum(ramp(time, 80e-12, 100e-12, True), level)
    with pytest.raises(PincapError, match="crossing of a driven net is missing"):
        pincap.net_figures(time, source, {"pin": ramp(time, 80e-12, 100e-12, True), "lump": stuck}, 1.8, True)


# FIGURES FROM THE MATCHED CAPACITORS

def state_entry(state, delay, slew=None):
    entry = {"state": state, "delay_cap_rise": delay, "delay_cap_fall": delay, "pin_delay_rise_ns": 0.08,
             "pin_delay_fall_ns": 0.08}
    if slew is not None:
        entry.update(slew_cap_rise=slew, slew_cap_fall=slew)
    return entry


def found_at(vdd, *entries):
    return {"pin": "A", "vdd": vdd, "driver": "sky130_fd_sc_hd__clkinv_4", "states": list(entries)}


@pytest.mark.parametrize("delay, slew, factor, by", [(7.9, 9.48, 1.2, "slew"), (9.6, 7.9, 1.0, "delay"),
                                                     (8.0, 8.0, 1.0, "delay")])
def test_the_slew_factor_raises_the_delay_match_where_the_slew_match_is_larger(delay, slew, factor, by):
    nominal = found_at(1.8, state_entry("-", delay, slew))
    found = pincap.written_figures(found_at(1.84, state_entry("-", delay * 1.01)), nominal)
    assert found["fall"] == pytest.approx(delay * 1.01 * factor)
    assert found["fall_by"] == by and found["nominal_vdd"] == 1.8
    assert found["nominal_slew_cap_fall"] == slew and found["delay_cap_fall"] == pytest.approx(delay * 1.01)


@pytest.mark.parametrize("order", [0, 1])
def test_the_largest_state_is_written_in_either_order(order):
    """B=0 has the larger delay match, B=1 the larger figure once its slew factor of 1.3 is applied."""
    pairs = [(state_entry("B=0", 4.0), state_entry("B=0", 4.0, 4.0)),
             (state_entry("B=1", 3.5), state_entry("B=1", 3.5, 4.55))]
    if order:
        pairs.reverse()
    found = pincap.written_figures(found_at(1.76, *[pair[0] for pair in pairs]),
                                   found_at(1.8, *[pair[1] for pair in pairs]))
    assert found["rise"] == pytest.approx(4.55) and found["rise_state"] == "B=1" and found["rise_by"] == "slew"


def test_a_tie_between_states_keeps_the_first():
    found = pincap.written_figures(found_at(1.76, state_entry("B=0", 4.0), state_entry("B=1", 4.0)),
                                   found_at(1.8, state_entry("B=0", 4.0, 3.0), state_entry("B=1", 4.0, 3.0)))
    assert found["fall_state"] == "B=0"


def test_side_states_that_differ_from_the_nominal_supply_fail():
    with pytest.raises(PincapError, match="side states"):
        pincap.written_figures(found_at(1.76, state_entry("B=0", 4.0)), found_at(1.8, state_entry("B=1", 4.0, 4.2)))


@pytest.mark.parametrize("vdd, checked", [(1.8, (1.0, "slew", True)), (1.84, (1.2, "delay", False))])
def test_the_second_run_holds_the_written_figure_at_nominal_and_the_delay_match_elsewhere(vdd, checked):
    row = {"nominal_vdd": 1.8, "rise_by": "delay", "fall_by": "slew", "rise_factor": 1.0, "fall_factor": 1.2}
    found = pincap.checked_figures(row, {"rise": 0.0105, "fall": 0.0096}, vdd)
    assert found["fall"] == checked
    assert found["rise"][0] == 1.0


# COMPARISON

def second_run(pin=80e-12, written=80e-12, slope=0.3e-12, other_pin=60e-12, other_written=61e-12):
    """Figures of a second run matched on the delay, whose lumped copies move slope ps per 1% of the
    figure; the slew into the written figure lies other_written against the pin's other_pin."""
    return {"delay": {"pin": pin, "written": written, "low": written - slope, "high": written + slope},
            "slew": {"pin": other_pin, "written": other_written, "low": other_written - 0.2e-12,
                     "high": other_written + 0.2e-12}}


def swapped(found):
    """The same run matched on the slew: the two measures trade places."""
    return {"delay": found["slew"], "slew": found["delay"]}


@pytest.mark.parametrize("by", ["delay", "slew"])
@pytest.mark.parametrize("sign", (1, -1))
@pytest.mark.parametrize("offset, verdict", [(0.00999, "pass"), (0.01001, "MISS")])
def test_the_second_run_is_held_to_one_percent_of_the_matched_measure(by, sign, offset, verdict):
    # copies far apart, so that only the bound on the matched measure can miss
    found = second_run(written=80e-12 * (1 + sign * offset), slope=2e-12)
    result = compare(found if by == "delay" else swapped(found), 0.004, 0.005, by)
    assert result["verdict"] == verdict
    assert result["error"] == pytest.approx(sign * offset)


@pytest.mark.parametrize("sign", (1, -1))
@pytest.mark.parametrize("share, verdict", [(0.99, "pass"), (1.01, "MISS")])
def test_the_figure_itself_is_held_to_one_percent(sign, share, verdict):
    """The pin's delay just inside and just past the delay into the figure less or more 1%: the
    figure lies that far from the one that matches, though the delay moves by less than 0.4%."""
    result = compare(second_run(pin=80e-12 + sign * share * 0.3e-12), 0.004, 0.005, "delay")
    assert result["verdict"] == verdict
    assert abs(result["error"]) < 0.004
    assert result["figure_error"] == pytest.approx(-sign * share * BOUND / (1 + sign * share * BOUND), rel=1e-6)


@pytest.mark.parametrize("by", ["delay", "slew"])
@pytest.mark.parametrize("other_written, verdict", [(60e-12 * 0.99001, "pass"), (60e-12 * 0.98999, "MISS"),
                                                    (60e-12 * 1.3, "pass")])
def test_the_other_measure_may_lie_long_but_not_short(by, other_written, verdict):
    """The figure is the larger of the two matches, so by the other measure it gives the pin's figure or
    more; more than 1% short misses."""
    found = second_run(other_written=other_written)
    result = compare(found if by == "delay" else swapped(found), 0.004, 0.005, by)
    assert result["verdict"] == verdict
    assert result["other_error"] == pytest.approx(other_written / 60e-12 - 1)
    # off the nominal supply the delay match alone is held
    assert compare(found if by == "delay" else swapped(found), 0.004, 0.005, by, hold_other=False)["verdict"] == "pass"


@pytest.mark.parametrize("written, other, verdict", [
    (0.004, 0.004 * 1.0199, "refused"), (0.004 * 1.0199, 0.004, "refused"),
    (0.004, 0.004 * 1.0201, "pass"), (0.004 * 1.0201, 0.004, "pass"),
])
def test_edges_too_close_to_tell_a_swap_apart_are_refused(written, other, verdict):
    assert compare(second_run(), written, other, "delay")["verdict"] == verdict


@pytest.mark.parametrize("measure_name", ["delay", "slew"])
@pytest.mark.parametrize("change", [{"pin": math.nan}, {"written": None}, {"low": 0.0}, {"high": True}])
def test_a_figure_that_is_not_a_time_fails(measure_name, change):
    found = second_run()
    found[measure_name] = dict(found[measure_name], **change)
    with pytest.raises(PincapError):
        compare(found, 0.004, 0.005, "delay")


def test_copies_out_of_order_fail():
    found = second_run()
    found["delay"]["low"] = 80.4e-12
    with pytest.raises(PincapError, match="not below"):
        compare(found, 0.004, 0.005, "delay")


@pytest.mark.parametrize("written, other, by", [(0.0, 0.005, "delay"), (0.004, math.inf, "delay"),
                                                (0.004, "0.005", "delay"), (0.004, 0.005, "charge")])
def test_a_figure_that_is_not_a_capacitance_fails(written, other, by):
    with pytest.raises(PincapError):
        compare(second_run(), written, other, by)


GOOD_LOG = "delay_pin = 8.0e-11\nslew_pin = 6.0e-11\ndelay_written = 8.1e-11\nslew_written = 6.1e-11\n"


@pytest.mark.parametrize("log, message", [
    ("delay_pin = 8.0e-11\nslew_pin = 6.0e-11\nslew_written = 6.1e-11\n", "no delay_written"),
    ("delay_pin = 8.0e-11\nslew_pin = 6.0e-11\ndelay_written = 8.1e-11\n", "no slew_written"),
    (GOOD_LOG + "delay_pin = 8.0e-11\n", "twice"),
    (GOOD_LOG.replace("6.1e-11", "6.1e-1l"), "not a number"),
    (GOOD_LOG.replace("delay_pin = 8", "delay_pin = -8"), "positive"),
    (GOOD_LOG.replace("slew_pin = 6.0e-11", "slew_pin = failed"), "not a number"),
])
def test_a_missing_or_garbled_measurement_fails(log, message):
    with pytest.raises(PincapError, match=message):
        pincap.measured(log, ["pin", "written"])


def test_the_measurements_are_read():
    found = pincap.measured("Measurements\ndelay_pin           =  8.012e-11 targ=  1.3e-10 trig=  5.0e-11\n"
                            "slew_pin            =  6.5e-11 targ=  1.6e-10 trig=  9.5e-11\n"
                            "delay_written       =  8.0135e-11 targ=  1.3e-10 trig=  5.0e-11\n"
                            "slew_written        =  6.49e-11 targ=  1.6e-10 trig=  9.5e-11\n", ["pin", "written"])
    assert found == {"delay": {"pin": pytest.approx(8.012e-11), "written": pytest.approx(8.0135e-11)},
                     "slew": {"pin": pytest.approx(6.5e-11), "written": pytest.approx(6.49e-11)}}


# SIDE STATES

def test_a_pin_takes_the_side_states_of_every_group_it_drives():
    low, high = {"A0": False, "A1": True}, {"A0": True, "A1": False}
    groups = [{"arc": {"related_pin": "S"}, "states": [low]}, {"arc": {"related_pin": "A0"}, "states": [{"S": False}]},
              {"arc": {"related_pin": "S"}, "states": [high, low]}]
    assert pincap.pin_states(groups, "S") == [low, high]
    with pytest.raises(PincapError, match="drives no timing group"):
        pincap.pin_states(groups, "A1")


@pytest.mark.parametrize("text", ["S=1", "A0=1 A0=0", "A0=2 A1=0", "A0=1"])
def test_a_garbled_state_fails(text):
    with pytest.raises(PincapError):
        pincap.parse_state(text, ["A0", "A1"], "here")


# SOURCE

@pytest.mark.parametrize("temperature", [25.0, 125.0])
def test_a_rising_pin_takes_the_falling_shape_into_the_inverting_driver(temperature):
    shape = driver.load_kit(GRIDS, "hd", temperature)
    rising = pincap.source_levels(shape, 1.76, True)
    falling = pincap.source_levels(shape, 1.76, False)
    assert (rising["VLO"], rising["VHI"]) == (1.76, 0.0)
    assert (falling["VLO"], falling["VHI"]) == (0.0, 1.76)
    assert rising["VSCALE"] == shape["edge_2080_ns"]["fall"]
    assert falling["VSCALE"] == shape["edge_2080_ns"]["rise"]
    assert shape["edge_2080_ns"]["fall"] != shape["edge_2080_ns"]["rise"]
    # the edge's shape starts at START
    assert rising["VT50"] == pytest.approx(pincap.START * 1e9 - shape["first"] * rising["VSCALE"])


# CONDITIONS AND LIBERTY

ROW = {"pin": "A", "vdd": "1.8", "temp": "25.0", "driver": "sky130_fd_sc_hd__clkinv_4", "wire_pf": "0.02",
       "driver_edge_rise_ns": "0.06525", "driver_edge_fall_ns": "0.067157", "cap_rise_pf": "0.00467",
       "cap_fall_pf": "0.00557", "rise_state": "-", "fall_state": "-", "rise_by": "delay", "fall_by": "slew",
       "delay_cap_rise_pf": "0.00467", "delay_cap_fall_pf": "0.0049", "nominal_vdd": "1.8",
       "nominal_delay_cap_rise_pf": "0.00467", "nominal_delay_cap_fall_pf": "0.0049",
       "nominal_slew_cap_rise_pf": "0.0044", "nominal_slew_cap_fall_pf": "0.00557", "pin_delay_rise_ns": "0.087",
       "pin_delay_fall_ns": "0.080", "whole_arc": "A->X positive_unate", "whole_state": "-",
       "whole_index_slew_ns": "0.0531", "whole_rise_pf": "0.0051", "whole_fall_pf": "0.0052"}


def write_conditions(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [",".join(pincap.COLUMNS)] + [",".join(row[column] for column in pincap.COLUMNS) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_liberty(path, vdd, rise, fall):
    header = json.loads((CASES / "liberty_header_hd.json").read_text())
    tables = {name: [[0.1, 0.2], [0.3, 0.4]] for name in liberty.TABLE_NAMES}
    arc = {"related_pin": "A", "timing_sense": "positive_unate", "timing_type": "combinational", "when": None,
           "index_1": [0.01, 0.1], "index_2": [0.0005, 0.01], **tables}
    cell = {"name": CELL, "area": 3.7536,
            "pg_pins": [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")],
            "pins": {"A": {"direction": "input", "rise_capacitance": rise, "fall_capacitance": fall},
                     "X": {"direction": "output", "function": "(A)", "max_capacitance": 0.01, "timing": [arc]}}}
    corner = {"name": corners.corner_name("tt", 25, vdd), "process": "tt", "voltage": vdd, "temperature": 25.0,
              "kit_prefix": "lojit_test__"}
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(str(path), header, corner, [cell])


def workspace(tmp_path, rows=None, rise=0.00467, fall=0.00557, supplies=(1.8,)):
    """cells.json, conditions file and our Liberty as lojit cells and scale would leave them. The driver
    entry points at a file that is never simulated here."""
    inverter = {"base": "clkinv_4", "ports": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "inputs": ["A"],
                "outputs": {"Y": "(!A)"}, "netlists": {"extracted": str(CASES / "cell_capacitor.spice")}}
    cells = {"generator": "lojit cells", "models": {"lib": str(CASES / "models_none.lib"), "section": "tt"},
             "kits": {"hd": {"liberty": str(CASES / "pincap_kit.lib"), "vdd": 1.8,
                             "cells": {CELL: LEAKY, "sky130_fd_sc_hd__clkinv_4": inverter}}}}
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "cells.json").write_text(json.dumps(cells))
    out = tmp_path / "build"
    write_conditions(out / "results" / "hd" / f"{CELL}__025C_pins.csv",
                     rows if rows is not None else [dict(ROW, vdd=f"{vdd:g}") for vdd in supplies])
    for vdd in supplies:
        write_liberty(out / "lib" / "hd" / corners.corner_name("tt", 25, vdd) / f"{CELL}.lib", vdd, rise, fall)
    return ["--lib", "hd", "--cell", "leakbuf_1", "--pin", "A", "--supplies", ",".join(map(str, supplies)),
            "--cells", str(tmp_path / "cells.json"), "--out", str(out)]


def test_the_inputs_are_read_before_any_run(tmp_path):
    argv = workspace(tmp_path)
    [point] = pincap.prepare(pincap.parse_arguments(argv))
    assert point["written"] == {"rise": pytest.approx(0.00467), "fall": pytest.approx(0.00557)}
    assert point["setup"]["driver"] == "sky130_fd_sc_hd__clkinv_4"
    assert point["row"]["rise_state"] == {} and point["row"]["whole_rise_pf"] == pytest.approx(0.0051)
    assert (point["row"]["rise_by"], point["row"]["fall_by"]) == ("delay", "slew")


@pytest.mark.parametrize("missing", ["results", "lib"])
def test_a_missing_input_fails(tmp_path, capsys, missing):
    argv = workspace(tmp_path)
    shutil.rmtree(tmp_path / "build" / missing)
    assert pincap.main(argv) == 2
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    ({"cap_rise_pf": "0.0O467"}, "not a number"),
    ({"temp": "26.0"}, "temperature"),
    ({"wire_pf": "0.03"}, "measured behind"),
    ({"driver": "sky130_fd_sc_hd__clkinv_2"}, "measured behind"),
    ({"fall_state": "B=1"}, "side inputs"),
    ({"whole_fall_pf": "0"}, "greater than zero"),
    ({"driver_edge_rise_ns": "0.067157", "driver_edge_fall_ns": "0.06525"}, "driver_edge_rise_ns"),
    ({"vdd": "1.76"}, "no row"),
    ({"fall_by": "charge"}, "fall_by"),
    ({"rise_by": "slew"}, "rise_by"),
    ({"rise_by": "charge"}, "rise_by"),
    ({"nominal_slew_cap_rise_pf": "0.00468"}, "rise_by"),
    ({"fall_by": "delay", "cap_fall_pf": "0.0049"}, "fall_by"),
    ({"cap_fall_pf": "0.00558"}, "slew factor"),
    ({"nominal_vdd": "1.76"}, "nominal_vdd"),
    ({"nominal_slew_cap_fall_pf": "-0.00557"}, "greater than zero"),
])
def test_a_garbled_conditions_row_fails(tmp_path, capsys, change, message):
    argv = workspace(tmp_path, rows=[dict(ROW, **change)])
    assert pincap.main(argv) == 2
    assert message in capsys.readouterr().err


def test_a_missing_column_fails(tmp_path, capsys):
    argv = workspace(tmp_path)
    path = tmp_path / "build" / "results" / "hd" / f"{CELL}__025C_pins.csv"
    path.write_text(path.read_text().replace("whole_state", "whole_states"))
    assert pincap.main(argv) == 2
    assert "whole_state" in capsys.readouterr().err


def test_a_liberty_that_disagrees_with_its_conditions_fails(tmp_path, capsys):
    argv = workspace(tmp_path, fall=0.00558)
    assert pincap.main(argv) == 2
    assert "does not agree" in capsys.readouterr().err


# SIMULATION
# The decks below drive with the kit's clkinv_4 on the real models and take the CI sample's cells file.

def capacitor_setup(info, cell):
    data = characterize.load_cells(str(REAL_CELLS))
    driver_cell, driver_info = pincap.find_cell(data, "hd", pincap.DRIVER_BASE, "cells.json")
    return {"cell": cell, "info": info, "netlist": info["netlists"]["extracted"], "driver": driver_cell,
            "driver_info": driver_info,
            "driver_netlist": str(REAL_CELLS.parent.parent / driver_info["netlists"]["extracted"]),
            "models": os.path.expandvars(data["models"]["lib"]), "section": data["models"]["section"],
            "shape": driver.load_kit(GRIDS, "hd", 25.0), "temperature": 25.0}


def _ideal_pin(info, cell, folder):
    """Both edges of a stand-in pin, measured in a cell deck's session and again by the batch deck."""
    from lojit.engine.cache import VectorCache
    setup = capacitor_setup(info, cell)
    kit_info = characterize.load_cells(str(REAL_CELLS))["kits"]["hd"]
    deck = characterize.CellDeck(cell, info, info["netlists"]["extracted"], setup["models"], setup["section"],
                                 characterize.target_header(kit_info, setup["shape"]), 25.0,
                                 VectorCache(os.path.join(folder, "cache")), 1.8, setup["shape"])
    deck.pins = pincap.PinRuns(deck, setup)
    found = pincap.written_figures(*[deck.pins.measure("A", 1.8, [{}], slew=True)] * 2)
    checked, swapped = {}, {}
    for edge in pincap.EDGES:
        other = "fall" if edge == "rise" else "rise"
        checked[edge] = pincap.check_edge(setup, "A", 1.8, edge == "rise", {}, found[edge], found[other], 2 * found[edge],
                                          found[f"{edge}_by"], os.path.join(folder, cell, edge))
        swapped[edge] = pincap.check_edge(setup, "A", 1.8, edge == "rise", {}, found[other], found[edge], 2 * found[edge],
                                          found[f"{edge}_by"], os.path.join(folder, cell, edge, "swapped"))
    return {"found": found, "checked": checked, "swapped": swapped, "runs": deck.runs}


@pytest.mark.spice
def test_an_ideal_capacitor_reads_its_own_value(tmp_path):
    """A pin that is a bare 5 fF capacitor gives the driver exactly the delay of 5 fF, on both edges."""
    assert REAL_CELLS.is_file(), "run make cells first"
    [(_, result)] = pool.run_all(_ideal_pin, [("capbuf", (CAPACITOR, "lojit_test__capbuf_1", str(tmp_path)))],
                                 1, str(tmp_path))
    assert result["ok"], result.get("error")
    found, checked = result["value"]["found"], result["value"]["checked"]
    for edge in pincap.EDGES:
        assert found[edge] == pytest.approx(0.005, rel=pincap.TOLERANCE)
        assert checked[edge]["passed"] and abs(checked[edge]["error"]) < 1e-3
        # the whole-edge slot holds twice the figure here: a factor of 2 is far outside the bound
        assert checked[edge]["whole_excess"] / checked[edge]["pin_delay"] > 4 * BOUND


@pytest.mark.spice
def test_a_pin_pulled_up_reads_less_on_its_rising_edge(tmp_path):
    """200 kohm to VPWR helps the pin rise and holds back its fall, so rise < 5 fF < fall; a figure given
    to the other edge misses the second run."""
    assert REAL_CELLS.is_file(), "run make cells first"
    [(_, result)] = pool.run_all(_ideal_pin, [("leakbuf", (LEAKY, CELL, str(tmp_path)))], 1, str(tmp_path))
    assert result["ok"], result.get("error")
    found, checked, swapped = (result["value"][key] for key in ("found", "checked", "swapped"))
    assert found["rise"] < 0.005 < found["fall"]
    for edge in pincap.EDGES:
        assert checked[edge]["verdict"] == "pass"
        assert swapped[edge]["verdict"] == "MISS"


def _kit_pin(base, folder):
    data = characterize.load_cells(str(REAL_CELLS))
    cell, info = pincap.find_cell(data, "hd", base, "cells.json")
    deck = characterize.open_deck(data, "hd", cell, 25.0, out=folder, root=str(REAL_CELLS.parent.parent))
    groups = characterize.target_groups(info, None, "hd", cell)
    found = pincap.written_figures(*[deck.pins.measure("A", 1.8, pincap.pin_states(groups, "A"), slew=True)] * 2)
    setup = deck.pins.setup
    checked = {}
    for edge in pincap.EDGES:
        other = "fall" if edge == "rise" else "rise"
        runs = {"written": (found[edge], found[other]), "swapped": (found[other], found[edge]),
                "high": (found[edge] * 1.02, found[other])}
        checked[edge] = {name: pincap.check_edge(setup, "A", 1.8, edge == "rise", {}, written, other_figure,
                                                 2 * found[edge], found[f"{edge}_by"],
                                                 os.path.join(folder, cell, edge, name))
                         for name, (written, other_figure) in runs.items()}
    return {"found": found, "checked": checked, "runs": deck.runs}


@pytest.mark.spice
@pytest.mark.parametrize("base", ["clkinv_4", "clkbuf_8", "clkbuf_2"])
def test_the_driver_delay_into_the_written_figure_matches_a_second_run(tmp_path, base):
    """hd clkinv_4 (inverting), clkbuf_8 and clkbuf_2 at 1.80 V and 25 C: the figure found in the session
    gives the driven net the pin's own 50% delay or 20-80% slew, whichever it was matched on, within 1% in
    a batch run of the same deck, read by ngspice's .meas, and lies within 1% of the capacitance that
    matches, and twice the figure moves the delay by more than 1%. The other edge's figure may move the
    delay by less than 1% on a small pin, so the check holds the figure itself: a swap and a figure 2%
    high miss."""
    assert REAL_CELLS.is_file(), "run make cells first"
    [(_, result)] = pool.run_all(_kit_pin, [(base, (base, str(tmp_path)))], 1, str(tmp_path))
    assert result["ok"], result.get("error")
    found, checked = result["value"]["found"], result["value"]["checked"]
    for edge in pincap.EDGES:
        written = checked[edge]["written"]
        print(f"hd {base} {edge}: {found[edge] * 1e3:.4f} fF by the {written['by']}, the pin's "
              f"{written['pin'] * 1e12:.3f} ps, into the figure {written['written'] * 1e12:.3f} ps "
              f"({written['error'] * 100:+.3f}%, figure {written['figure_error'] * 100:+.3f}%, other measure "
              f"{written['other_error'] * 100:+.3f}%), the other edge's figure {written['swapped_error'] * 100:+.3f}%, "
              f"twice the figure {written['whole_excess'] / written['pin_delay'] * 100:+.2f}% on the delay")
        assert written["verdict"] == "pass"
        assert written["whole_excess"] / written["pin_delay"] > BOUND
        assert checked[edge]["swapped"]["verdict"] == "MISS"
        assert checked[edge]["high"]["verdict"] == "MISS"


# DECK AND SESSION WITHOUT NGSPICE

def text_setup():
    inverter = {"ports": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "inputs": ["A"], "outputs": {"Y": "(!A)"}}
    return {"cell": "lojit_test__capbuf_1", "info": CAPACITOR, "netlist": str(CASES / "cell_capacitor.spice"),
            "driver": "lojit_test__capbuf_1", "driver_info": inverter,
            "driver_netlist": str(CASES / "cell_capacitor.spice"), "models": str(CASES / "models_none.lib"),
            "section": "tt", "shape": driver.load_kit(GRIDS, "hd", 25.0), "temperature": 25.0}


def test_the_driver_is_renamed_where_the_cell_under_test_shares_its_name():
    """A plain clkinv_4 under test and the extracted driver define one subcircuit name, and ngspice keeps
    the first of the two with a warning only; the deck renames the driver's copy, and the warning fails."""
    from lojit.engine.ngspice import is_error_line
    text = pincap.deck_text(text_setup(), "A", 1.8, True, {}, [0.005])
    assert f".subckt {pincap.DRIVER_NAME} A VGND VNB VPB VPWR X" in text
    assert text.count(".subckt lojit_test__capbuf_1") == 0
    assert [line.split()[-1] for line in text.splitlines() if line.startswith("Xdriver")] == [pincap.DRIVER_NAME] * 2
    assert is_error_line("Warning: redefinition of .subckt sky130_fd_sc_hd__clkinv_4, ignored")


class StubSession:
    """Answers a pin run with ramps, after failing the first `failures` transients as ngspice 45 can."""
    version = "ngspice-45"

    def __init__(self, failures):
        self.failures, self.steps = failures, []

    def command(self, text):
        return []

    def run_tran(self, step, stop, max_step, every=None, finished=None):
        self.steps.append(step)
        if len(self.steps) <= self.failures:
            from lojit.engine.ngspice import SpiceError
            raise SpiceError("tran: Error: Timestep too small; time = 1.2e-10")
        self.time = np.arange(0.0, stop, step)

    def vector(self, name):
        starts = {"n_src": 20e-12, "n_pin": 80e-12, "n_lump1": 81e-12}
        return ramp(self.time, starts.get(name, 0.0), 60e-12, name != "n_src") if name != "time" else self.time

    def destroy_plots(self):
        pass


class StubDeck:
    temperature, cache, vdd_nominal = 25.0, None, 1.8
    runs = hits = reruns = doublings = step_retries = 0

    def __init__(self, failures):
        self.spice = StubSession(failures)

    def use_circuit(self, title, text):
        return self.spice


@pytest.mark.parametrize("failures, passes", [(pincap.STEP_RETRIES, True), (pincap.STEP_RETRIES + 1, False)])
def test_a_run_ended_by_a_too_small_timestep_is_repeated_at_a_smaller_step(failures, passes):
    deck = StubDeck(failures)
    runs = pincap.PinRuns(deck, text_setup())
    if passes:
        gaps, pin = runs.gap("A", 1.8, True, {}, 0.005)
        assert gaps["delay"] == pytest.approx(1e-12, abs=1e-15) and pin["delay"] > 0
        assert gaps["slew"] == pytest.approx(0.0, abs=1e-15) and pin["slew"] > 0
        assert deck.step_retries == failures
        assert deck.spice.steps[-1] == pytest.approx(deck.spice.steps[0] * 0.97 ** failures)
    else:
        with pytest.raises(PincapError, match="Timestep too small"):
            runs.gap("A", 1.8, True, {}, 0.005)


def test_off_the_nominal_supply_the_other_edge_goes_in_over_the_same_factor(monkeypatch):
    """A swap of the written figures must still be seen where the delay matches of rise and fall lie
    close together: hd mux2_1 S at 1.76 V writes 3.849 and 3.348 fF over delay matches of 3.231 and
    3.219 fF."""
    asked = {}

    def check_edge(setup, pin, vdd, rising, state, figure, other, whole, by, folder, hold_other):
        asked["rise" if rising else "fall"] = (figure, other, by, hold_other)
        return {}

    monkeypatch.setattr(pincap, "check_edge", check_edge)
    row = {"nominal_vdd": 1.8, "rise_by": "slew", "fall_by": "slew", "rise_factor": 1.1913, "fall_factor": 1.0399,
           "rise_state": {}, "fall_state": {}, "whole_rise_pf": 0.004, "whole_fall_pf": 0.0037}
    point = {"row": row, "written": {"rise": 0.003849, "fall": 0.0033476}, "setup": None, "pin": "S", "vdd": 1.76,
             "folder": "unused"}
    pincap.check_point(point)
    assert asked["rise"] == (pytest.approx(0.003849 / 1.1913), pytest.approx(0.0033476 / 1.1913), "delay", False)
    assert asked["fall"] == (pytest.approx(0.0033476 / 1.0399), pytest.approx(0.003849 / 1.0399), "delay", False)
    # so the spread that decides a refusal is that of the written figures, 15%
    assert abs(asked["rise"][0] - asked["rise"][1]) / asked["rise"][1] == pytest.approx(0.003849 / 0.0033476 - 1)
