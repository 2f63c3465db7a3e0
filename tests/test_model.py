import cmath
import json
import math
import os

import numpy as np

import pytest

from lojit.clock import jitter, spice, sta
from lojit.engine import pool
from lojit.library import netlists
from lojit.model import fit, gate, model, stage, table, verdicts
from lojit.model.runs import Runs

REAL_BUILD = netlists.PROJECT_ROOT / "build"
REAL_CELLS = REAL_BUILD / "cells.json"
ci_sample = pytest.mark.skipif(
    not REAL_CELLS.is_file() or not sta.find_library(REAL_BUILD, "hd", "sky130_fd_sc_hd__clkbuf_8", 25.0, 1.8),
    reason="the CI sample is not built yet (make libs SET=ci)")
WIRE = 0.02
PIN = 0.004


# AXES AND RUN LENGTH

def test_two_loads_are_the_chain_loads_and_five_span_them():
    assert fit.load_axis(WIRE, PIN, 2) == [WIRE, WIRE + PIN]
    five = fit.load_axis(WIRE, PIN, 5)
    assert len(five) == 5 and five[0] == pytest.approx(0.015) and five[-1] == pytest.approx(0.03)
    assert five[0] < WIRE < WIRE + PIN < five[-1]


@pytest.mark.parametrize("clock_mhz, window_ns", [(800, 40.0), (500, 40.0), (400, 40.0), (250, 40.0),
                                                   (1000 / 3, 60.0)])
def test_a_fitted_point_sees_four_noise_periods_and_every_phase_twice(clock_mhz, window_ns):
    length = fit.fit_length(1e3 / clock_mhz, 0.3, 1e8)
    assert length["window_ns"] == pytest.approx(window_ns)
    assert length["warmup_ns"] == pytest.approx(3 * 1e3 / clock_mhz + 0.3)


# PATH

def made_table(s_values, theta_values):
    axes = {"amplitude_v": [0.02, 0.06], "clock_mhz": [800.0], "load_pf": [WIRE, WIRE + PIN]}

    def grid(value):
        # S grows with amplitude and load, so the look-up must land on the right corner
        return [[[value * a / 0.02 * (1 + 10 * (load - WIRE)) for load in axes["load_pf"]]] for a in axes["amplitude_v"]]

    return {"axes": axes, "edges": {edge: {"s_ps": grid(s_values[edge]), "theta_deg": [[[theta_values[edge]] * 2]] * 2}
                                    for edge in stage.EDGES}}


# each table and edge its own S and phase lag, so a stage read from the wrong one changes the sum
FIRST = made_table({"rise": 4.0, "fall": 5.0}, {"rise": 150.0, "fall": 200.0})
STAGE = made_table({"rise": 5.0, "fall": 6.0}, {"rise": 170.0, "fall": 230.0})


def made_record(cell_class="clock buffer"):
    return {"base": "clkbuf_8", "class": cell_class, "tables": {"first": FIRST, "stage": STAGE}}


def made_chain(stages=3, inverting=False):
    phases = [{"stage": index, "rise_delay_ns": 0.13 * index, "fall_delay_ns": 0.15 * index}
              for index in range(1, stages + 1)]
    return {"name": f"hd_made_{stages}x", "kit": "hd", "cell": "sky130_fd_sc_hd__clkbuf_8", "stages": stages,
            "inverting": inverting, "wire_c_pf": WIRE, "pin_capacitance_pf": PIN, "frequency_mhz": 800.0,
            "temperature": 25.0, "tr_ns": 0.06, "vdd": 1.8, "phases": phases}


def by_hand(stages):
    """2 |sum S exp(j (theta + 2 pi f a))| at 100 MHz from (S, theta in degrees, arrival in ns)."""
    return 2 * abs(sum(s * cmath.exp(1j * (math.radians(theta) + 2 * math.pi * 1e8 * a * 1e-9))
                       for s, theta, a in stages))


def test_path_stages_take_the_first_table_then_the_driven_one_and_the_last_stage_at_the_wire():
    stages = gate.path_stages(made_record(), made_chain(), "rise", 0.04)
    assert [item["table"] for item in stages] == ["first", "stage", "stage"]
    assert [item["load_pf"] for item in stages] == [WIRE + PIN, WIRE + PIN, WIRE]
    # 0.04 V is twice the 0.02 V corner; the loaded stages read 4% more
    assert [item["s_ps"] for item in stages] == pytest.approx([4.0 * 2 * 1.04, 5.0 * 2 * 1.04, 5.0 * 2])
    assert [item["theta_deg"] for item in stages] == pytest.approx([150.0, 170.0, 170.0])
    assert [item["arrival_ns"] for item in stages] == pytest.approx([0.13, 0.26, 0.39])


def test_an_inverting_chain_alternates_the_edge_of_each_stage():
    stages = gate.path_stages(made_record(), made_chain(inverting=True), "rise", 0.02)
    assert [item["edge"] for item in stages] == ["rise", "fall", "rise"]
    # each stage's arrival is that of its own output edge: fall, rise, fall
    assert [item["arrival_ns"] for item in stages] == pytest.approx([0.15, 0.26, 0.45])
    assert [item["s_ps"] for item in stages] == pytest.approx([4.0 * 1.04, 6.0 * 1.04, 5.0])
    assert [item["theta_deg"] for item in stages] == pytest.approx([150.0, 230.0, 170.0])


@pytest.mark.parametrize("edge, stages", [
    ("rise", [(4.16, 150.0, 0.13), (5.2, 170.0, 0.26), (5.0, 170.0, 0.39)]),
    ("fall", [(5.2, 200.0, 0.15), (6.24, 230.0, 0.30), (6.0, 230.0, 0.45)]),
])
def test_path_figures_add_the_stages_as_phasors_at_their_arrivals(edge, stages):
    found = gate.path_figures(made_record(), made_chain(), 0.02)[edge]
    assert found["tie_pp_ps"] == pytest.approx(by_hand(stages))
    assert found["in_phase_ps"] == pytest.approx(2 * sum(s for s, _, _ in stages))
    assert found["period_pp_ps"] == pytest.approx(2 * math.sin(math.pi / 8) * by_hand(stages))


def test_an_amplitude_outside_the_table_is_refused():
    with pytest.raises(table.TableError, match="amplitude_v 0.08 lies outside the table's 0.02 to 0.06"):
        gate.path_stages(made_record(), made_chain(), "rise", 0.08)


# GATE

def made_document(**change):
    document = {"generator": "lojit model --fit", "set": "ci", "kit": "hd", "noise_hz": 1e8, "temperature": 25.0,
                "tr_ns": 0.06, "vdd": 1.8, "relations": {"frequency": True, "amplitude": True, "stages": False},
                "cells": {"sky130_fd_sc_hd__clkbuf_8": made_record()}, "left_out": {}}
    document.update(change)
    return document


def gate_setup(tmp_path, direct_ps, document=None):
    """A made model file of hd and a made chain with a lojit spice report of the given TIE p-p."""
    out, folder = tmp_path / "b", tmp_path / "c"
    (out / "model" / "ci").mkdir(parents=True)
    folder.mkdir()
    (out / "model" / "ci" / "hd.json").write_text(json.dumps(document or made_document()))
    info = made_chain()
    (folder / "chain.json").write_text(json.dumps(info))
    report = {"chain": info["name"], "stages": 3, "temperature": 25.0,
              "noise": {"frequency_hz": 1e8, "amplitude_v": 0.02}, "convergence": {"moved": []},
              "kept": {edge: {"tie_pp_ps": direct_ps[edge]} for edge in stage.EDGES}, "cpu_s": 60.0}
    (folder / "jitter.json").write_text(json.dumps(report))
    return ["--gate", "--set", "ci", "--out", str(out), "--chain", str(folder), "--report", "jitter.json"], out


def model_ps(edge):
    return gate.path_figures(made_record(), made_chain(), 0.02)[edge]["tie_pp_ps"]


@pytest.mark.parametrize("worse", ["rise", "fall"])
@pytest.mark.parametrize("side", [-1, 1])
def test_the_gate_just_inside_and_just_past_its_bound(tmp_path, capsys, side, worse):
    # direct TIE such that the model lies 9.99% or 10.01% of it away, above or below
    inside = {edge: model_ps(edge) / (1 + side * 0.0999) for edge in stage.EDGES}
    argv, out = gate_setup(tmp_path / "in", inside)
    assert model.main(argv) == 0, capsys.readouterr().err
    rows = capsys.readouterr().out.splitlines()
    assert sum(line.endswith("pass (the stages relation fails in hd)") for line in rows) == 2
    past = dict(inside, **{worse: model_ps(worse) / (1 + side * 0.1001)})
    argv, out = gate_setup(tmp_path / "past", past)
    assert model.main(argv) == 1
    said = capsys.readouterr().out
    assert "the model gate misses its bound on sky130_fd_sc_hd__clkbuf_8" in said
    assert "stands on signoff/pending as lojit:model:sky130_fd_sc_hd__clkbuf_8" in said
    document = json.loads((out / "model" / "ci" / "hd.json").read_text())
    assert document["cells"] == {}
    assert f"3 stages, {worse} input" in document["left_out"]["sky130_fd_sc_hd__clkbuf_8"]["reason"]
    # the next run still misses, on the cell that was left out
    assert model.main(argv) == 1
    assert "sky130_fd_sc_hd__clkbuf_8 is left out of the model (model gate missed" in capsys.readouterr().out


@pytest.mark.parametrize("direct, limit", [(19.9, 2.0), (20.1, 2.01)])
def test_the_gate_takes_two_picoseconds_up_to_twenty(direct, limit):
    assert gate.gate_limit_ps("clock buffer", direct) == pytest.approx(limit)


def test_no_class_bound_is_wider_than_twice_the_plan_and_a_wider_one_gives_its_reason():
    for name, (share, floor, reason) in gate.CLASS_BOUNDS.items():
        assert share <= 2 * gate.TIE_BOUND and floor <= 2 * gate.TIE_FLOOR_PS, name
        if (share, floor) != (gate.TIE_BOUND, gate.TIE_FLOOR_PS):
            assert "measured" in reason and "fixed before measuring" not in reason, name
    assert sorted(gate.CLASS_BOUNDS) == sorted(set(fit.CLASSES.values()))


@pytest.mark.parametrize("change, message", [
    (lambda report: report.update(temperature=-40.0), "not at 25 C and 100 MHz"),
    (lambda report: report["noise"].update(frequency_hz=2e8), "not at 25 C and 100 MHz"),
    (lambda report: report["kept"].pop("fall"), "cannot be read"),
    (lambda report: report.update(chain="hd_other_3x"), "a report of hd_other_3x with 3 stages, not of hd_made_3x"),
    (lambda report: report.update(stages=6), "a report of hd_made_3x with 6 stages, not of hd_made_3x with 3"),
    (lambda report: report["convergence"].update(moved=[["rise tie_pp_ps", 8.0, 8.3]]), "moved at half the step"),
])
def test_a_report_at_other_settings_or_garbled_fails(tmp_path, capsys, change, message):
    argv, _ = gate_setup(tmp_path, {"rise": 30.0, "fall": 35.0})
    path = tmp_path / "c" / "jitter.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))
    assert model.main(argv) == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("target, text, message", [
    ("model", None, "hd.json is missing; run lojit model --fit --set ci --lib hd"),
    ("model", "{", "hd.json cannot be read"),
    ("model", '{"generator": "lojit model --fit", "set": "release", "kit": "hd", "cells": {}, "left_out": {}}',
     "holds the release set of hd, not the ci set of hd"),
    ("chain", None, "chain.json is missing"),
    ("report", None, "jitter.json is missing; run lojit spice"),
    ("report", "[1", "jitter.json cannot be read"),
])
def test_a_missing_or_garbled_file_fails(tmp_path, capsys, target, text, message):
    argv, out = gate_setup(tmp_path, {"rise": 30.0, "fall": 35.0})
    path = {"model": out / "model" / "ci" / "hd.json", "chain": tmp_path / "c" / "chain.json",
            "report": tmp_path / "c" / "jitter.json"}[target]
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    assert model.main(argv) == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("key, value, name", [("temperature", -40.0, "temperature"), ("tr_ns", 0.1, "--tr"),
                                              ("vdd", 1.2, "VDD")])
def test_a_chain_unlike_the_tables_is_refused(tmp_path, capsys, key, value, name):
    argv, out = gate_setup(tmp_path, {"rise": 30.0, "fall": 35.0})
    info = made_chain()
    info[key] = value
    (tmp_path / "c" / "chain.json").write_text(json.dumps(info))
    assert model.main(["--path", str(tmp_path / "c"), "--set", "ci", "--out", str(out)]) == 2
    assert f"has a {name} of {value:g}" in capsys.readouterr().err


def test_a_gate_with_nothing_to_hold_fails(tmp_path, capsys):
    argv, out = gate_setup(tmp_path, {"rise": 30.0, "fall": 35.0}, made_document(cells={}))
    assert model.main(argv) == 1
    assert "sky130_fd_sc_hd__clkbuf_8 is left out of the model (neither fitted nor left out)" in capsys.readouterr().out


def test_the_path_figures_name_a_failing_relation(tmp_path, capsys):
    argv, out = gate_setup(tmp_path, {"rise": 30.0, "fall": 35.0})
    assert model.main(["--path", str(tmp_path / "c"), "--set", "ci", "--out", str(out), "--amplitude", "0.02"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 and all(line.endswith("(the stages relation fails in hd)") for line in lines)
    assert "no STA budget" in lines[1]


def test_the_fit_fails_without_the_relation_verdicts(tmp_path, capsys):
    assert model.main(["--fit", "--set", "ci", "--out", str(tmp_path), "--relations", str(tmp_path / "none.json")]) == 2
    assert "none.json is missing; make relations writes it" in capsys.readouterr().err


# FIT DECISIONS

class FakeRuns:
    def __init__(self):
        self.tasks = []

    def add(self, name, deck, step, stop, probes):
        self.tasks.append((name, stop))
        return name


@pytest.fixture
def planner(monkeypatch):
    monkeypatch.setattr(stage, "deck", lambda spec, shape, supply, driver=True, load_pf=None: supply)
    return fit.Planner(FakeRuns(), True)


SPEC = {"kit": "hd", "base": "clkbuf_8", "vdd": 1.8, "period_ns": 1.25, "inverting": False}


@pytest.mark.parametrize("clock_mhz, fitted", [(800.0, True), (400.0, True), (300.0, False), (200.0, False)])
def test_a_point_is_fitted_where_the_edges_see_four_phases_or_more(planner, clock_mhz, fitted):
    spec = dict(SPEC, period_ns=1e3 / clock_mhz)
    planner.add_point("cell", "stage", 0.04, clock_mhz, 0.024, spec, None, 0.3)
    point = planner.points[0]
    assert ("fit_run" in point) is fitted and ("phase_runs" in point) is not fitted


def test_without_the_amplitude_relation_every_point_takes_the_phase_runs(monkeypatch):
    monkeypatch.setattr(stage, "deck", lambda spec, shape, supply, driver=True, load_pf=None: supply)
    planner = fit.Planner(FakeRuns(), False)
    planner.add_point("cell", "stage", 0.04, 800.0, 0.024, SPEC, None, 0.3)
    assert "phase_runs" in planner.points[0] and len(planner.points[0]["phase_runs"]) == 2


def made_vectors(distortion):
    """A stage run at 800 MHz under 100 MHz noise: n_out follows n_in by a latency that moves as a sine,
    plus a third harmonic on the falling edge only."""
    time = np.arange(0.0, 48.0, 0.002)
    v_in, v_out = np.zeros_like(time), np.zeros_like(time)
    for index in range(38):
        start = index * 1.25 + 0.1
        for offset, edge in ((0.0, "rise"), (0.625, "fall")):
            t = start + offset
            angle = 2 * math.pi * 0.1 * t
            latency = 0.15 + 0.005 * math.sin(angle) + (distortion * math.sin(3 * angle) if edge == "fall" else 0.0)
            sign = 1.0 if edge == "rise" else -1.0
            v_in += sign * np.clip((time - t) / 0.04, 0, 1)
            v_out += sign * np.clip((time - t - latency) / 0.04, 0, 1)
    supply = np.full_like(time, 1.8)
    return {"time": time * 1e-9, "n_in": v_in * supply, "n_out": v_out * supply, "vpwr": supply}


def test_an_edge_that_fails_its_fit_alone_takes_the_phase_runs_alone(planner):
    planner.add_point("cell", "stage", 0.04, 800.0, 0.024, SPEC, None, 0.3)
    point = planner.points[0]
    values = {point["fit_run"]: {"vectors": made_vectors(0.002)}}
    read = fit.Planner.read(point, values)
    assert read["rise"]["method"] == "fit" and read["rise"]["s_ps"] == pytest.approx(5.0, abs=0.05)
    assert read["fall"]["method"] == "residual"
    assert fit.residual_fallbacks(planner, {id(point): read}) == [point]
    for name in point["phase_runs"].values():
        values[name] = {"vectors": made_vectors(0.002)}
    read = fit.Planner.read(point, values)
    assert read["rise"]["method"] == "fit" and read["rise"]["theta_deg"] is not None
    assert read["fall"]["method"] == "phases after residual" and read["fall"]["theta_deg"] is None
    assert read["fall"]["residual_ps"] > table.RESIDUAL_SHARE * read["fall"]["fit_s_ps"]


def test_the_clock_axis_names_refused_and_faster_clocks(monkeypatch, tmp_path):
    def build(kit, base, stages, folder, args, clock, refused_ok):
        period = float(clock[:-2])
        if period < 2.5:
            return None, f"refused, the low phase at stage_2 is too short at {clock}"
        return {"phases": [{"rise_delay_ns": 0.2, "fall_delay_ns": 0.3}] * 2}, None
    monkeypatch.setattr(fit, "build_chain", build)
    axis, left, _ = fit.clock_axis("hd", "mux2_1", fit.SETS["release"], None, tmp_path)
    # the chain's own clock is 3 ns; 400 MHz passes the rule but is faster than the chain, 800 and 500 do not
    assert axis == pytest.approx([250.0, 1000 / 3])
    assert [item["clock_mhz"] for item in left] == pytest.approx([800.0, 500.0, 400.0])
    assert left[0]["reason"].startswith("refused") and left[2]["reason"].startswith("faster than")


# THE CI SAMPLE

@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    out = tmp_path_factory.mktemp("model")
    status = model.main(["--fit", "--set", "ci", "--out", str(out), "--build", str(REAL_BUILD), "--cells",
                         str(REAL_CELLS), "--jobs", str(pool.default_jobs())])
    assert status == 0
    return out, json.loads((out / "model" / "ci" / "hd.json").read_text())


def run_stage(out, decks):
    """Transients of stage decks in workers of their own, through the sample's vector cache."""
    cache = os.path.abspath(out / "cache")
    tasks = [(name, (deck, stage.STEP_PS * 1e-12, stop * 1e-9, stage.PROBES, cache)) for name, (deck, stop) in decks.items()]
    results = dict(pool.run_all(spice._transient, tasks, pool.default_jobs(), str(out / "run")))
    assert all(result["ok"] for result in results.values())
    return {name: result["value"]["vectors"] for name, result in results.items()}


@ci_sample
@pytest.mark.spice
def test_the_ci_table_is_fitted_everywhere_with_a_small_residual(fitted):
    _, document = fitted
    record = document["cells"]["sky130_fd_sc_hd__clkbuf_8"]
    assert record["axes"]["clock_mhz"] == [800.0] and record["axes"]["amplitude_v"] == [0.02, 0.06]
    for kind in fit.TABLES:
        for edge in stage.EDGES:
            entry = record["tables"][kind]["edges"][edge]
            flat = [(method, residual, s) for a, b, c in zip(entry["method"], entry["residual_ps"], entry["s_ps"])
                    for d, e, f in zip(a, b, c) for method, residual, s in zip(d, e, f)]
            assert all(method == "fit" and residual <= table.RESIDUAL_SHARE * s for method, residual, s in flat)


@ci_sample
@pytest.mark.spice
def test_a_table_point_against_the_gap_rule_phase_runs_of_the_same_stage(fitted):
    """The fitted 2S at 0.06 V, 800 MHz and the chain's stage load against the largest TIE p-p of the
    stage's own runs at the gap rule's phases; the fit sees the worst phase, the runs 16 phases 22.5
    degrees apart, so the runs read at most 2% less."""
    out, document = fitted
    record = document["cells"]["sky130_fd_sc_hd__clkbuf_8"]
    spec, shape = stage.spec_for("hd", "clkbuf_8", cells=str(REAL_CELLS), build=str(REAL_BUILD))
    load = record["axes"]["load_pf"][1]
    assert load == pytest.approx(spec["load_pf"])
    length = jitter.run_length(spec["period_ns"], 1e8, 0.6)
    phases = stage.run_phases(1e8, spec, length["window_ns"])
    assert phases == [0.0, 22.5]
    decks = {f"hand_{phase:g}": (stage.deck(spec, shape, stage.supply_text(1.8, 0.06, 1e8, phase), load_pf=load),
                                 length["stop_ns"]) for phase in phases}
    vectors = run_stage(out, decks)
    for edge in stage.EDGES:
        largest = 0.0
        for name, values in vectors.items():
            nominal = fit.nominal_from_run(values, spec, 2 * spec["period_ns"])
            latency = [sink - start for _, start, sink in stage.paired(values, spec, nominal, length["warmup_ns"])[edge]]
            largest = max(largest, (max(latency) - min(latency)) * 1e3)
        fitted_tie = 2 * record["tables"]["stage"]["edges"][edge]["s_ps"][1][0][1]
        assert 0.98 * fitted_tie <= largest <= 1.0 * fitted_tie + 0.05, edge


@ci_sample
@pytest.mark.spice
@pytest.mark.parametrize("k", [4, 8])
def test_the_fall_back_at_f_over_2_and_f_against_its_own_phase_runs(fitted, k):
    """At f = F/2 and F the edges see two phases and one, so the point takes the gap rule's phase runs;
    its figure is the largest of them, and the relations' run of the same stage reads the same."""
    out, _ = fitted
    spec, shape = stage.spec_for("hd", "clkbuf_8", cells=str(REAL_CELLS), build=str(REAL_BUILD))
    runs = Runs(os.path.abspath(out / "cache"))
    planner = fit.Planner(runs, True, noise_hz=k * 1e8)
    planner.add_point(spec["cell"], "stage", 0.04, 800.0, spec["load_pf"], spec, shape, 0.6)
    point = planner.points[0]
    # every edge sees two phases at F/2, so the gap rule asks for eight runs, and one phase at F, so one run
    assert "fit_run" not in point and len(point["phase_runs"]) == (8 if k == 4 else 1)
    values = runs.run(pool.default_jobs(), out / "run")
    found = fit.Planner.read(point, values)
    committed = {p["k"]: p for p in json.loads(verdicts.VERDICT_FILE.read_text())["kits"]["hd"]["frequency"]["points"]}
    for edge in stage.EDGES:
        assert found[edge]["method"] == "phases" and found[edge]["theta_deg"] is None
        per_phase = []
        for name in point["phase_runs"].values():
            nominal = fit.nominal_from_run(values[name]["vectors"], spec, 2 * spec["period_ns"])
            pairs = stage.paired(values[name]["vectors"], spec, nominal, point["phase_length"]["warmup_ns"])[edge]
            latency = [sink - start for _, start, sink in pairs]
            per_phase.append((max(latency) - min(latency)) * 1e3)
        assert found[edge]["tie_pp_ps"] == pytest.approx(max(per_phase), abs=1e-6)
        assert found[edge]["tie_pp_ps"] == pytest.approx(committed[k]["kept"][edge]["tie_pp_ps"], abs=0.1)
