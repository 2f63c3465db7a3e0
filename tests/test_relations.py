import json
import os
import re
from pathlib import Path

import numpy as np
import pytest

from lojit.clock import jitter, spice, sta
from lojit.engine import pool
from lojit import pending
from lojit.library import netlists
from lojit.model import relations, stage, verdicts

REAL_BUILD = netlists.PROJECT_ROOT / "build"
REAL_CELLS = REAL_BUILD / "cells.json"
ci_sample = pytest.mark.skipif(
    not REAL_CELLS.is_file() or not sta.find_library(REAL_BUILD, "hd", "sky130_fd_sc_hd__clkbuf_8", 25.0, 1.8),
    reason="the CI sample is not built yet (make libs SET=ci)")
POINT_KEYS = {"frequency": "k", "amplitude": "amplitude_v", "stages": "stages", "split": "label"}
SAME_PS = 0.05              # CI sample against the committed release figures at the same point
HAND_PS = 0.1               # period p-p against our own reading of the latency sequence
DC_SHARE = 0.05             # slope k against the DC runs at VDD +- a


@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    """The CI sample of hd clkbuf_8, one transient per core."""
    out = tmp_path_factory.mktemp("relations")
    status = relations.main(["--set", "ci", "--out", str(out), "--build", str(REAL_BUILD), "--cells", str(REAL_CELLS),
                             "--jobs", str(pool.default_jobs())])
    assert status == 0
    report = json.loads((out / "relations" / "relations_ci.json").read_text())
    return {"out": out, "report": report, "hd": report["kits"]["hd"]}


def finding(entry):
    return "; ".join(f"{edge} {part['part']}: {part['text']}" for edge in jitter.EDGES for part in entry["parts"][edge])


# RELATIONS ON THE CI SAMPLE

@ci_sample
@pytest.mark.spice
@pytest.mark.parametrize("relation", verdicts.RELATIONS)
def test_each_relation_on_the_ci_sample(sample, relation):
    entry = sample["hd"][relation]
    committed = json.loads(verdicts.VERDICT_FILE.read_text())["kits"]["hd"][relation]
    if not verdicts.read()["hd"][relation]:
        pytest.xfail(f"finding, not a pass: the {relation} relation fails in the release run "
                     f"({finding(committed)}); the CI sample reads {finding(entry)}")
    assert entry["holds"], finding(entry)


@ci_sample
@pytest.mark.spice
@pytest.mark.parametrize("relation", verdicts.RELATIONS + ("split",))
def test_the_ci_sample_repeats_the_committed_figures(sample, relation):
    """The verdict file must come from the decks and code that CI runs."""
    key = POINT_KEYS[relation]
    record = json.loads(verdicts.VERDICT_FILE.read_text())["kits"]["hd"]
    committed = {point[key]: point for point in record[relation]["points"]}
    for point in sample["hd"][relation]["points"]:
        assert point[key] in committed, f"the release run has no {relation} point at {point[key]}"
        for edge in jitter.EDGES:
            for figure in ("tie_pp_ps", "period_pp_ps"):
                assert point["kept"][edge][figure] == pytest.approx(committed[point[key]]["kept"][edge][figure],
                                                                    abs=SAME_PS), f"{relation} {point[key]} {edge}"


@ci_sample
@pytest.mark.spice
def test_the_sample_converges_at_half_the_step(sample):
    convergence = sample["hd"]["convergence"]
    assert [check["run"] for check in convergence["checks"]] == ["stage k3", "stage k5", "chain of 3"]
    assert convergence["moved"] == []
    assert all(check["largest_ps"] < jitter.CONVERGENCE_PS for check in convergence["checks"])


@ci_sample
@pytest.mark.spice
def test_the_stage_deck_without_driver_and_next_input_is_the_one_stage_chain(sample):
    """Two decks of one circuit: the source into the cell under test and 20 fF of wire."""
    split = {point["label"]: point for point in sample["hd"]["split"]["points"]}
    chain = next(point for point in sample["hd"]["stages"]["points"] if point["stages"] == 1)
    for edge in jitter.EDGES:
        assert split["source_wire"]["kept"][edge]["tie_pp_ps"] == pytest.approx(chain["kept"][edge]["tie_pp_ps"],
                                                                                abs=SAME_PS)
        shortfall = sample["hd"]["split"]["shortfall_ps"][edge]
        assert shortfall["source_wire"] == pytest.approx(shortfall["chain_of_1"], abs=SAME_PS)
        # the one-stage chain lacks both, and each reads less than the stage
        assert 0 < shortfall["wire"] < shortfall["source_wire"] and 0 < shortfall["source"] < shortfall["source_wire"]


# HAND CHECKS

def crossings(time, values, rising):
    """Crossings of zero by straight lines between samples, in ns."""
    sign = values > 0 if rising else values < 0
    found = np.nonzero(~sign[:-1] & sign[1:])[0]
    return [float((time[i] - values[i] * (time[i + 1] - time[i]) / (values[i + 1] - values[i])) * 1e9) for i in found]


def latencies(vectors, edge, after_ns):
    """Each input edge of the cell under test after after_ns, paired with the next output edge of the same sense."""
    time = np.asarray(vectors["time"])
    half = np.asarray(vectors["vpwr"]) / 2
    inputs = crossings(time, np.asarray(vectors["n_in"]) - half, edge == "rise")
    outputs = crossings(time, np.asarray(vectors["n_out"]) - half, edge == "rise")
    found = []
    for start in inputs:
        later = [value for value in outputs if value > start]
        if later and later[0] >= after_ns:
            found.append(later[0] - start)
    return np.array(found)


def stage_run(sample, supply, stop_ns):
    spec, shape = stage.spec_for("hd", "clkbuf_8", cells=str(REAL_CELLS), build=str(REAL_BUILD))
    deck = stage.deck(spec, shape, supply)
    cache = os.path.abspath(sample["out"] / "cache")
    # libngspice loads once a process, so the run goes to a worker of its own
    [(_, result)] = pool.run_all(spice._transient, [("hand", (deck, stage.STEP_PS * 1e-12, stop_ns * 1e-9,
                                                              stage.PROBES, cache))], 1, str(sample["out"] / "run"))
    assert result["ok"], result.get("error")
    return spec, result["value"]["vectors"]


@ci_sample
@pytest.mark.spice
def test_period_jitter_by_hand_from_the_stage_latency_sequence(sample):
    """At f = F/2 every edge sees one of two noise phases, so the latencies alternate and the stage's own
    period p-p is twice its TIE p-p; the output edges carry the driver's jitter on top."""
    point = next(point for point in sample["hd"]["frequency"]["points"] if point["k"] == 4)
    phase = point["per_phase"][1]
    supply = stage.supply_text(1.8, point["amplitude_v"], point["noise_hz"], phase["phase_deg"])
    spec, vectors = stage_run(sample, supply, point["run"]["stop_ns"])
    for edge in jitter.EDGES:
        sequence = latencies(vectors, edge, point["run"]["warmup_ns"])
        periods = np.diff(sequence) * 1e3
        measured = phase["figures"][edge]
        assert len(sequence) == measured["edges"]
        assert measured["period_pp_ps"] == pytest.approx(periods.max() - periods.min(), abs=HAND_PS), edge
        assert measured["tie_pp_ps"] == pytest.approx((sequence.max() - sequence.min()) * 1e3, abs=HAND_PS), edge
        assert measured["period_pp_ps"] == pytest.approx(2 * measured["tie_pp_ps"], rel=0.02), edge
        assert measured["output_period_pp_ps"] > 1.5 * measured["period_pp_ps"], edge


@ci_sample
@pytest.mark.spice
def test_slope_k_against_dc_runs_at_vdd_plus_and_minus_a(sample):
    amplitude = sample["hd"]["amplitude"]
    a = max(point["amplitude_v"] for point in amplitude["points"])
    after = 2 * 1.25
    by_supply = {}
    for supply in (1.8 - a, 1.8 + a):
        spec, vectors = stage_run(sample, stage.supply_text(round(supply, 9)), stage.dc_stop_ns({"period_ns": 1.25}))
        by_supply[supply] = {edge: latencies(vectors, edge, after) for edge in jitter.EDGES}
    k_dc = {}
    for edge in jitter.EDGES:
        low, high = by_supply[1.8 - a][edge], by_supply[1.8 + a][edge]
        assert np.ptp(low) < 1e-4 and np.ptp(high) < 1e-4
        k_dc[edge] = 2 * a * 1e3 / ((low.mean() - high.mean()) * 1e3)
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        k = amplitude["k_mv_per_ps"][edge]
        assert k == pytest.approx(k_dc[edge], rel=DC_SHARE), edge
        # the two edges lie further apart than the check's bound, so a swapped edge fails it
        assert abs(k / k_dc[other] - 1) > DC_SHARE, edge


# VERDICT FILE AND PENDING LIST

def test_every_failing_relation_stands_on_the_pending_list():
    rows = pending.read_rows((netlists.PROJECT_ROOT / "signoff" / "pending").read_text())
    listed = {key.split(":")[2] for key, _ in rows if key.startswith("lojit:relation:")}
    failing = {relation for kits in verdicts.read().values() for relation, holds in kits.items() if not holds}
    assert listed == failing
    assert not any(key == "lojit:part:relations" for key, _ in rows)


def test_the_verdict_file_is_the_release_set_of_both_kits():
    data = json.loads(verdicts.VERDICT_FILE.read_text())
    assert data["set"] == "release" and sorted(data["kits"]) == ["hd", "hdll"]
    for record in data["kits"].values():
        assert [point["k"] for point in record["frequency"]["points"]] == list(relations.SETS["release"]["multiples"])
        assert [point["stages"] for point in record["stages"]["points"]] == list(relations.SETS["release"]["stages"])
        assert [point["amplitude_v"] for point in record["amplitude"]["points"]] == \
            list(relations.SETS["release"]["amplitudes"])
    # no machine path goes into a committed file
    assert not re.search(r'"(/|[A-Za-z]:\\\\)', verdicts.VERDICT_FILE.read_text())


def test_a_run_that_moves_at_half_the_step_writes_nothing(tmp_path, monkeypatch, capsys):
    moved = {"bound_ps": 0.2, "checks": [{"run": "stage k1", "phase_deg": 0.0, "largest_ps": 0.3,
                                          "moved": [["rise tie_pp_ps", 8.0, 8.3]]}],
             "moved": [["rise tie_pp_ps", 8.0, 8.3]]}
    monkeypatch.setattr(relations, "measure_kit_dc", lambda *arguments: {})
    monkeypatch.setattr(relations.Runs, "run", lambda self, jobs, root: {})
    monkeypatch.setattr(relations, "plan_noise", lambda *arguments: None)
    monkeypatch.setattr(relations, "evaluate", lambda record, sample, values: {"convergence": moved})
    status = relations.main(["--set", "release", "--out", str(tmp_path / "b"), "--grids", str(tmp_path / "g")])
    err = capsys.readouterr().err
    assert status == 1 and "rise tie_pp_ps moves from 8.000 to 8.300 ps at half the step; nothing written" in err
    assert not (tmp_path / "g").exists() and not (tmp_path / "b" / "relations").exists()


def test_only_the_release_set_writes_verdicts(tmp_path, capsys):
    assert relations.main(["--set", "ci", "--grids", str(tmp_path)]) == 2
    assert "--grids takes the release set only" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_show_prints_the_table_or_stops_on_a_bad_file(tmp_path, capsys):
    assert relations.main(["--show", str(verdicts.VERDICT_FILE)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1].split()[:3] == ["relation", "cell", "edge"]
    assert any(line.startswith("lojit relations: finding: the stages relation fails") for line in out)
    path = tmp_path / "relations.json"
    path.write_text('{"generator": "lojit relations", "set": "release", "kits": {"hd": {}, "hdll": {}}}')
    assert relations.main(["--show", str(path)]) == 2
    assert "hd: no cell" in capsys.readouterr().err
