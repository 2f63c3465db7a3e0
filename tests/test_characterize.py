import math
import os
from pathlib import Path

import pytest
from scipy.optimize import brentq

from lojit.engine import pool
from lojit.library import characterize, driver
from lojit.engine.ngspice import SpiceError, is_error_line

CASES = os.path.join(os.path.dirname(__file__), "cases")
GRIDS = Path(__file__).parent.parent / "grids"
HEADER = {"slew_derate_from_library": 1.0}
for _sense in ("rise", "fall"):
    HEADER.update({f"input_threshold_pct_{_sense}": 50.0, f"output_threshold_pct_{_sense}": 50.0,
                   f"slew_lower_threshold_pct_{_sense}": 20.0, f"slew_upper_threshold_pct_{_sense}": 80.0})
BUFFER = {"ports": ["A", "VGND", "VNB", "VPB", "VPWR", "X"], "inputs": ["A"], "outputs": {"X": "(A)"}}


# SIDE STATES

def test_side_states_of_nand2():
    states = characterize.side_states("!(A&B)", ["A", "B"], "A")
    assert states == [{"B": True}]
    assert not characterize.output_rises_with_input("!(A&B)", "A", {"B": True})


def test_side_states_of_mux2_without_and_with_when():
    function = "(A0&!S) | (A1&S)"
    assert characterize.side_states(function, ["A0", "A1", "S"], "S") == [
        {"A0": False, "A1": True}, {"A0": True, "A1": False}]
    assert characterize.side_states(function, ["A0", "A1", "S"], "A0") == [
        {"A1": False, "S": False}, {"A1": True, "S": False}]
    assert characterize.side_states(function, ["A0", "A1", "S"], "S", when="!A0&A1") == [
        {"A0": False, "A1": True}]


def test_side_states_follow_the_timing_sense():
    function = "(A0&!S) | (A1&S)"
    assert characterize.side_states(function, ["A0", "A1", "S"], "S", sense="positive_unate") == [
        {"A0": False, "A1": True}]
    assert characterize.side_states(function, ["A0", "A1", "S"], "S", sense="negative_unate") == [
        {"A0": True, "A1": False}]
    with pytest.raises(ValueError, match="no side state"):
        characterize.side_states("!(A&B)", ["A", "B"], "A", sense="positive_unate")


def test_function_without_a_switching_state_fails():
    with pytest.raises(ValueError, match="no side state"):
        characterize.side_states("(A&B)", ["A", "B"], "C")


def test_garbled_function_fails():
    with pytest.raises(ValueError):
        characterize.function_to_python("A & $B")


# ERROR LINES

@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-08, timestep = 5e-24",
    "Warning: singular matrix:  check node a",
    "tran simulation(s) aborted",
    "Error on line 4 : m1 x a vgnd vgnd no_such_model",
])
def test_error_lines_fail_the_run(line):
    assert is_error_line(line)


@pytest.mark.parametrize("line", ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
                                  "Note: No compatibility mode selected!", "No. of Data Rows : 2021"])
def test_ordinary_lines_pass(line):
    assert not is_error_line(line)


# SIMULATED POINTS, EACH IN ITS OWN PROCESS

def _point(netlist, cell, slew, load, vdd):
    deck = characterize.CellDeck(cell, BUFFER, netlist, os.path.join(CASES, "models_none.lib"), "tt", HEADER,
                                 25.0, None, vdd, driver.load_kit(GRIDS, "hd", 25.0))
    point = characterize.measure_point(deck, "A", vdd, slew, load, "X", "(A)", {}, 1.0)
    return {"cap_rise": point["cap_rise"], "cap_fall": point["cap_fall"],
            "rise": point["edges"]["rise"], "fall": point["edges"]["fall"]}


def run_point(tmp_path, netlist, cell, slew, load, vdd=1.8):
    [(_, result)] = pool.run_all(_point, [("point", (os.path.join(CASES, netlist), cell, slew, load, vdd))], 1,
                                 str(tmp_path))
    return result


def test_pin_capacitance_is_charge_over_swing(tmp_path):
    result = run_point(tmp_path, "cell_capacitor.spice", "lojit_test__capbuf_1", 0.05, 0.002)
    assert result["ok"], result.get("error")
    # 5 fF by hand: Q = C V, whatever the edge shape, as the window holds the whole edge
    assert result["value"]["cap_rise"] == pytest.approx(5e-15, rel=0.01)
    assert result["value"]["cap_fall"] == pytest.approx(5e-15, rel=0.01)


def rc_response(points, tau):
    """Output of an RC low pass from rest, driven by the piecewise-linear (time, share) points.

    Each straight piece u = a + b t has the exact answer y = u - b tau + (y0 - u0 + b tau) exp(-t / tau),
    so the pieces are chained without a numerical integrator."""
    starts = [(points[0][0], 0.0)]
    for (t0, u0), (t1, u1) in zip(points, points[1:]):
        slope = (u1 - u0) / (t1 - t0)
        y0 = starts[-1][1]
        starts.append((t1, u1 - slope * tau + (y0 - u0 + slope * tau) * math.exp(-(t1 - t0) / tau)))

    def output(time):
        if time <= points[0][0]:
            return 0.0
        if time >= points[-1][0]:
            end, y_end = starts[-1]
            return 1.0 + (y_end - 1.0) * math.exp(-(time - end) / tau)
        k = max(index for index, (t, _) in enumerate(points[:-1]) if t <= time)
        (t0, u0), (t1, u1) = points[k], points[k + 1]
        slope = (u1 - u0) / (t1 - t0)
        y0 = starts[k][1]
        return u0 + slope * (time - t0) - slope * tau + (y0 - u0 + slope * tau) * math.exp(-(time - t0) / tau)

    return output


def test_delay_and_slew_against_the_rc_solution(tmp_path):
    slew, load = 0.1, 0.01                   # ns, pF: tau = 10 kohm x 10 fF = 100 ps
    tau, t2080 = 100e-12, 0.1e-9
    points = driver.stretched(driver.load_kit(GRIDS, "hd", 25.0), t2080, characterize.START)
    result = run_point(tmp_path, "cell_rc.spice", "lojit_test__rcbuf_1", slew, load)
    assert result["ok"], result.get("error")

    output = rc_response(points, tau)

    def when(level):
        return brentq(lambda t: output(t) - level, points[0][0], points[-1][0] + 20 * tau, xtol=1e-18)

    delay = when(0.5) - driver.time_at(points, 0.5)
    transition = when(0.8) - when(0.2)
    for edge in ("rise", "fall"):
        assert result["value"][edge]["delay"] == pytest.approx(delay, rel=2e-3)
        assert result["value"][edge]["slew"] == pytest.approx(transition, rel=2e-3)


def test_ngspice_error_fails_the_point(tmp_path):
    result = run_point(tmp_path, "cell_badmodel.spice", "lojit_test__bad_1", 0.05, 0.002)
    assert not result["ok"]
    assert "SpiceError" in result["error"]


# RUNS THAT END AT A CHECK

RC_DECK = """* RC low pass behind a pulse
V1 in 0 pulse(0 1.8 50p 100p 100p 1n 2n)
R1 in out 10k
C1 out 0 10f
.end"""


def _paused_runs():
    import numpy as np
    from lojit.engine.ngspice import NgSpice
    spice = NgSpice()
    spice.circuit(RC_DECK)

    def run(**kwargs):
        spice.run_tran(1e-12, 1e-9, 1e-12, **kwargs)
        vectors = (spice.vector("time"), spice.vector("out"))
        spice.destroy_plots()
        return vectors

    checks = []

    def after_200():
        checks.append(len(spice.vector("time")))
        return len(spice.vector("time")) >= 200

    full = run()
    early = run(every=50, finished=after_200)
    never = run(every=300, finished=lambda: False)
    again = run()

    # a run that ends on the point of its stop leaves the stop pending for the next run
    points = len(full[0])
    first_checks = list(checks)
    ended_on_stop = run(every=points, finished=lambda: False)
    del checks[:]
    early_after = run(every=50, finished=after_200)
    run(every=points, finished=lambda: False)
    plain_after = run()

    refused = []
    for every in (0, 2, 2.5):
        try:
            spice.run_tran(1e-12, 1e-9, 1e-12, every=every, finished=lambda: True)
        except ValueError as error:
            refused.append(str(error))
    return {"full": len(full[0]), "early": len(early[0]), "checks": first_checks, "never": len(never[0]),
            "early_equal": all(np.array_equal(a[:len(b)], b) for a, b in zip(full, early)),
            "never_equal": all(np.array_equal(a, b) for a, b in zip(full, never)),
            "again_equal": all(np.array_equal(a, b) for a, b in zip(full, again)), "refused": refused,
            "ended_on_stop": len(ended_on_stop[0]), "checks_after": list(checks),
            "early_after_equal": all(np.array_equal(a[:len(b)], b) for a, b in zip(full, early_after))
            and len(early_after[0]) == 200,
            "plain_after_equal": all(np.array_equal(a, b) for a, b in zip(full, plain_after))}


def test_a_run_ends_at_the_first_check_that_passes_with_the_points_of_a_whole_run(tmp_path):
    [(_, result)] = pool.run_all(_paused_runs, [("paused", ())], 1, str(tmp_path))
    assert result["ok"], result.get("error")
    runs = result["value"]
    assert runs["full"] > 1000
    # checked at 50, 100, 150 and 200 points, and ended at the first check that passed
    assert runs["checks"] == [50, 100, 150, 200]
    assert runs["early"] == 200 and runs["early_equal"]
    # a check that never passes leaves the whole run, and no pause outlives its run
    assert runs["never"] == runs["full"] and runs["never_equal"]
    assert runs["again_equal"]
    # the stop left pending by a run that ended on its point changes neither run that follows
    assert runs["ended_on_stop"] == runs["full"]
    assert runs["checks_after"] == [50, 100, 150, 200] and runs["early_after_equal"]
    assert runs["plain_after_equal"]
    assert len(runs["refused"]) == 3 and all("whole number of points" in text for text in runs["refused"])


def _early_and_whole(slew, load):
    deck = characterize.CellDeck("lojit_test__rcbuf_1", BUFFER, os.path.join(CASES, "cell_rc.spice"),
                                 os.path.join(CASES, "models_none.lib"), "tt", HEADER, 25.0, None, 1.8,
                                 driver.load_kit(GRIDS, "hd", 25.0))
    simulate = deck.simulate
    lengths = {}

    def counted(*args, **kwargs):
        vectors, end = simulate(*args, **kwargs)
        lengths.setdefault(mode, []).append(len(vectors["time"]))
        return vectors, end

    deck.simulate = counted
    figures = {}
    for mode in ("early", "whole"):
        if mode == "whole":
            deck.simulate = lambda *args: counted(*args[:9])
        point = characterize.measure_point(deck, "A", 1.8, slew, load, "X", "(A)", {}, 1.0)
        figures[mode] = {edge: {name: point["edges"][edge][name] for name in ("delay", "slew", "cap")}
                         for edge in ("rise", "fall")}
    return {"figures": figures, "lengths": lengths}


def test_a_point_that_ends_at_a_check_has_the_figures_of_a_whole_run(tmp_path):
    # tau = 10 kohm x 0.1 pF = 1 ns settles to 1% in 4.6 ns; the first window is 0.5 ns + 3.5 ns
    [(_, result)] = pool.run_all(_early_and_whole, [("point", (0.1, 0.1))], 1, str(tmp_path))
    assert result["ok"], result.get("error")
    value = result["value"]
    assert value["figures"]["early"] == value["figures"]["whole"]
    # Each edge ran out its first window unsettled and doubled it, in both modes alike. In the doubled
    # window the early run ended at a check, well before the stop time.
    early, whole = value["lengths"]["early"], value["lengths"]["whole"]
    assert len(early) == len(whole) == 4
    assert early[0::2] == whole[0::2]
    for short, full in zip(early[1::2], whole[1::2]):
        assert short < 0.8 * full


class StopTimeSpice:
    """Stands in for NgSpice: a buffer 30 ps behind its input, whose every run that goes on to its stop
    time ends in "timestep too small", as ngspice 45 can at the stop time."""

    version = "ngspice-45"

    def __init__(self):
        self.values = {}
        self.vectors = {}
        self.runs = []

    def circuit(self, deck_text):
        pass

    def command(self, text):
        name, _, value = text.partition(" dc = ")
        if name.startswith("alter "):
            self.values[name[len("alter "):]] = float(value or 0.0)
        return []

    def run_tran(self, step, stop, max_step, every=None, finished=None):
        import numpy as np
        self.runs.append(finished is not None)
        shape = driver.load_kit(GRIDS, "hd", 25.0)
        time = np.arange(0.0, stop, step)
        points = driver.stretched(shape, self.values["VSCALE"] * 1e-9, characterize.START)
        share = np.interp(time, [t for t, _ in points], [s for _, s in points])
        low, high = self.values["VLO_A"], self.values["VHI_A"]
        whole = {"time": time, "n_a": low + (high - low) * share,
                 "n_x": low + (high - low) * np.interp(time - 30e-12, time, share),
                 "vin_a#branch": np.zeros_like(time)}
        self.vectors = whole
        if finished is None:
            raise SpiceError("doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 5e-24")
        # every check up to the stop time, as ngspice would pause
        for end in range(every, len(time), every):
            self.vectors = {name: vector[:end] for name, vector in whole.items()}
            if finished():
                return []
        raise SpiceError("doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 5e-24")

    def vector(self, name):
        return self.vectors[name]

    def destroy_plots(self):
        pass


def test_a_run_that_ends_early_never_meets_a_failure_at_its_stop_time(monkeypatch):
    monkeypatch.setattr(characterize, "NgSpice", StopTimeSpice)
    deck = characterize.CellDeck("lojit_test__rcbuf_1", BUFFER, os.path.join(CASES, "cell_rc.spice"),
                                 os.path.join(CASES, "models_none.lib"), "tt", HEADER, 25.0, None, 1.8,
                                 driver.load_kit(GRIDS, "hd", 25.0))
    # 20 fF stands for a load whose window runs well past the output's settling
    point = characterize.measure_point(deck, "A", 1.8, 0.05, 0.02, "X", "(A)", {}, 1.0)
    assert point["edges"]["rise"]["delay"] == pytest.approx(30e-12, abs=0.5e-12)
    assert deck.step_retries == 0 and deck.spice.runs == [True, True]

    # a whole run meets it, is retried at a 3% smaller step three times and then fails
    with pytest.raises(SpiceError, match="Timestep too small"):
        characterize.measure_edge(deck, "A", 1.8, 0.05, 0.02, "X", "(A)", {}, 1.0, True, whole_run=True)
    assert deck.step_retries == characterize.STEP_RETRIES
    assert deck.spice.runs[2:] == [False] * (characterize.STEP_RETRIES + 1)


# TEMPERATURE BY ALTER

def _temperature_point(netlist, deck_temperature, run_temperature):
    from lojit.library import kitlib, kits
    kit = kits.get_kit("hd")
    header = kitlib.read_header(kit.liberty)
    info = kitlib.read_cell(kit.liberty, "sky130_fd_sc_hd__clkbuf_8")
    cell = {"ports": ["A", "VGND", "VNB", "VPB", "VPWR", "X"], "inputs": info["inputs"], "outputs": info["outputs"]}
    deck = characterize.CellDeck("sky130_fd_sc_hd__clkbuf_8", cell, netlist, kit.models, "tt", header,
                                 deck_temperature, None, 1.8, driver.load_kit(GRIDS, "hd", 25.0))
    deck.temperature = run_temperature
    point = characterize.measure_point(deck, "A", 1.8, 0.1, 0.02, "X", "(A)", {}, 1.0)
    return {edge: point["edges"][edge]["delay"] for edge in ("rise", "fall")}


def test_altered_temperature_matches_a_fresh_session(tmp_path):
    from lojit.library import netlists
    netlist = netlists.plain_netlist("hd", "sky130_fd_sc_hd__clkbuf_8", out_root=str(tmp_path))
    results = dict(pool.run_all(_temperature_point, [("altered", (netlist, 25.0, 125.0)),
                                                     ("fresh", (netlist, 125.0, 125.0)),
                                                     ("nominal", (netlist, 25.0, 25.0))], 3, str(tmp_path)))
    for result in results.values():
        assert result["ok"], result.get("error")
    altered, fresh, nominal = (results[name]["value"] for name in ("altered", "fresh", "nominal"))
    for edge in ("rise", "fall"):
        assert altered[edge] == pytest.approx(fresh[edge], abs=0.01e-12)
        # and the temperature did change the delay, though by under 10% at 1.8 V
        assert abs(altered[edge] - nominal[edge]) > 0.3e-12


# MODEL LIBRARY

REAL_CELLS = Path(__file__).parent.parent / "build" / "cells.json"
# the kit's combined library, which the decks loaded before its continuous section
COMBINED_REF = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"


def _models_point(models_ref, slew, load):
    from lojit.library import scale
    data = scale.load_cells(str(REAL_CELLS))
    kit_info = data["kits"]["hd"]
    cell = "sky130_fd_sc_hd__clkbuf_8"
    shape = driver.load_kit(GRIDS, "hd", 25.0)
    deck = characterize.CellDeck(cell, kit_info["cells"][cell],
                                 str(REAL_CELLS.parent.parent / kit_info["cells"][cell]["netlists"]["extracted"]),
                                 models_ref, data["models"]["section"], characterize.target_header(kit_info, shape),
                                 25.0, None, kit_info["vdd"], shape)
    point = characterize.measure_point(deck, "A", 1.8, slew, load, "X", "(A)", {}, 1.0)
    return {"deck": deck.deck, "edges": {edge: {name: point["edges"][edge][name] for name in ("delay", "slew")}
                                         for edge in ("rise", "fall")}}


@pytest.mark.spice
def test_the_continuous_section_times_a_ci_point_as_the_combined_library_does(tmp_path):
    """hd clkbuf_8 A to X at 1.80 V and 25 C, at index (3, 3) of its committed grid, in one session on
    each library, both from the extracted netlist of the CI sample."""
    import json
    from lojit.library import kits
    assert REAL_CELLS.is_file(), "run make cells first"
    group = json.loads((GRIDS / "hd.json").read_text())["cells"]["sky130_fd_sc_hd__clkbuf_8"]
    [(key, grid)] = group.items()
    assert key.startswith("A->X")
    slew, load = grid["index_1"][3], grid["index_2"][3]
    results = dict(pool.run_all(_models_point, [("combined", (COMBINED_REF, slew, load)),
                                                ("continuous", (kits.MODELS_REF, slew, load))], 2, str(tmp_path)))
    for result in results.values():
        assert result["ok"], result.get("error")
    combined, continuous = results["combined"]["value"], results["continuous"]["value"]
    assert "/combined/sky130.lib.spice" in combined["deck"]
    assert "/combined/continuous/sky130.lib.spice" in continuous["deck"]
    for edge in ("rise", "fall"):
        for name in ("delay", "slew"):
            assert combined["edges"][edge][name] > 10e-12
            assert abs(continuous["edges"][edge][name] - combined["edges"][edge][name]) <= 0.01e-12, (edge, name)


def state_part(state, delay, slew, cap):
    tables = {"cell_rise": [[delay, 2.0], [3.0, 4.0]], "cell_fall": [[1.0, delay], [3.0, 4.0]],
              "rise_transition": [[slew, 0.5], [0.6, 0.7]], "fall_transition": [[0.4, 0.5], [0.6, slew]]}
    return {"tables": tables, "caps": {"rise": cap, "fall": cap}, "rows": [{"state": state}], "state": state,
            "factor": 0.5 if state == "B=1" else 1.0}


@pytest.mark.parametrize("order", [("A=0", "B=1"), ("B=1", "A=0")])
def test_combined_states_keep_the_slowest_at_every_point_in_both_orders(order):
    parts = {"A=0": state_part("A=0", 1.5, 0.45, 0.002), "B=1": state_part("B=1", 1.25, 0.55, 0.003)}
    tables, caps, rows, factors = characterize.combine_states([parts[state] for state in order])
    assert tables["cell_rise"] == [[1.5, 2.0], [3.0, 4.0]]
    assert tables["cell_fall"] == [[1.0, 1.5], [3.0, 4.0]]
    assert tables["rise_transition"] == [[0.55, 0.5], [0.6, 0.7]]
    assert tables["fall_transition"] == [[0.4, 0.5], [0.6, 0.55]]
    # the pin capacitance and the rows follow the order of the states
    assert caps == parts[order[0]]["caps"]
    assert [row["state"] for row in rows] == list(order)
    assert factors == {"A=0": 1.0, "B=1": 0.5}
    assert parts["A=0"]["tables"]["cell_rise"] == [[1.5, 2.0], [3.0, 4.0]]


def test_arc_keys_tell_every_kit_group_apart():
    groups = [{"related_pin": "S", "pin": "X", "timing_sense": "positive_unate", "when": None},
              {"related_pin": "S", "pin": "X", "timing_sense": "negative_unate", "when": None},
              {"related_pin": "S", "pin": "X", "timing_sense": "positive_unate", "when": "(!A0&A1)"}]
    keys = [characterize.arc_key(group) for group in groups]
    assert len(set(keys)) == 3
    assert keys[0] == "S->X positive_unate"


def test_the_kit_index_is_taken_only_without_grids():
    arc = {"related_pin": "A", "pin": "X", "timing_sense": "positive_unate", "when": None,
           "index_1": [0.01, 1.5], "index_2": [0.0005, 0.1]}
    grids = {"cells": {"cell": {"A->X positive_unate": {"index_1": [0.01, 0.5, 1.5], "index_2": [0.0005, 0.1]}}}}
    assert characterize.arc_grid(arc, grids, "hd", "cell")[0] == [0.01, 0.5, 1.5]
    assert characterize.arc_grid(arc, None, "hd", "cell")[0] == [0.01, 1.5]
    with pytest.raises(ValueError, match="no cell"):
        characterize.arc_grid(arc, {"cells": {}}, "hd", "cell")
    stale = {"cells": {"cell": {"A->X": {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.1]}}}}
    with pytest.raises(ValueError, match="no group"):
        characterize.arc_grid(arc, stale, "hd", "cell")


# NETLIST PORTS

def new_deck(path):
    return characterize.CellDeck("lojit_test__rcbuf_1", BUFFER, str(path), os.path.join(CASES, "models_none.lib"),
                                 "tt", HEADER, 25.0, None, 1.8, driver.load_kit(GRIDS, "hd", 25.0))


@pytest.mark.parametrize("text, message", [
    (".subckt lojit_test__rcbuf_1 A VGND VNB VPB X VPWR\nR1 A X 1k\n.ends\n",
     "with the ports A VGND VNB VPB X VPWR, not in the kit's order A VGND VNB VPB VPWR X"),
    ("* no subcircuit at all\nR1 A X 1k\n", "cannot be read"),
    (".subckt lojit_test__rcbuf_1 A VGND VNB VPB VPWR X\nR1 A X 1k\n", "cannot be read"),
    (".subckt lojit_test__other_1 A VGND VNB VPB VPWR X\nR1 A X 1k\n.ends\n", "cannot be read"),
])
def test_a_netlist_in_another_port_order_or_garbled_fails(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(characterize.PointError, match=message):
        new_deck(path)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="is missing"):
        new_deck(tmp_path / "absent.spice")


def test_plain_libraries_lie_apart():
    assert characterize.lib_root("build", "hd") == Path("build/lib/hd")
    assert characterize.lib_root("build", "hd", "plain") == Path("build/lib/hd/plain")
    assert characterize.results_root("build", "hdll", "plain") == Path("build/results/hdll/plain")
