import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lojit.clock import chain, jitter, spice, sta
from lojit.library import netlists

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import chain_fixture  # noqa: E402

REAL_BUILD = netlists.PROJECT_ROOT / "build"
REAL_CELLS = REAL_BUILD / "cells.json"
CI_SUPPLIES = (1.76, 1.8, 1.84)
ci_sample = pytest.mark.skipif(
    not REAL_CELLS.is_file() or not all(sta.find_library(REAL_BUILD, "hd", "sky130_fd_sc_hd__clkbuf_2", 25.0, vdd)
                                        for vdd in CI_SUPPLIES),
    reason="the CI sample is not built yet (make libs SET=ci)")
# made-up libraries time the chain, the extracted netlists of make cells run in ngspice
real_cells = pytest.mark.skipif(not REAL_CELLS.is_file(), reason="build/cells.json is not built yet")


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    """A 3-stage hd clkbuf_8 chain on made-up libraries, timed by lojit sta at 0.04 V."""
    root = tmp_path_factory.mktemp("timed")
    cells, build = chain_fixture.make_build(root / "f", kits=("hd",), bases=("clkbuf_8",))
    folder = root / "c"
    assert chain.main(["--cells", str(cells), "--build", str(build), "--out", str(folder), "--lib", "hd", "--cell",
                       "clkbuf_8", "--stages", "3"]) == 0
    assert sta.main([str(folder / "chain.v"), "--build", str(build), "--amplitude", "0.04"]) == 0
    return folder


def copy_of(folder, target):
    target.mkdir()
    for path in Path(folder).iterdir():
        if path.is_file():
            (target / path.name).write_bytes(path.read_bytes())
    return target


def run(capsys, folder, *options):
    status = spice.main([str(Path(folder) / "chain.v")] + list(options))
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# STA ARRIVALS

def test_sta_writes_arrivals_at_every_supply(timed):
    report = json.loads((timed / "sta.json").read_text())
    assert sorted(report["arrivals"]) == ["1.76", "1.80", "1.84"]
    assert report["arrivals"]["1.80"] == report["arrivals_vdd"]
    for index in range(3):
        slow, fast = report["arrivals"]["1.76"][index], report["arrivals"]["1.84"][index]
        assert slow["rise_arrival_ns"] > fast["rise_arrival_ns"]
        assert slow["fall_arrival_ns"] > fast["fall_arrival_ns"]


def test_prediction_from_sta_arrivals(timed):
    info = json.loads((timed / "chain.json").read_text())
    rows, arrivals = spice.read_timing(timed, info, 0.04)
    found = spice.prediction(rows, arrivals, info, 100e6)
    for edge in ("rise", "fall"):
        assert sum(found[edge]["stage_jitter_ps"]) == pytest.approx(rows[edge]["jitter_ps"], abs=0.01)
        assert 0 < found[edge]["predicted_tie_ps"] < rows[edge]["jitter_ps"]
    assert found["rise"]["predicted_tie_ps"] == pytest.approx(
        jitter.predicted_tie(rows["rise"]["jitter_ps"], found["rise"]["stage_jitter_ps"],
                             found["rise"]["arrivals_ns"], 100e6))
    assert found["rise"]["arrivals_ns"] != found["fall"]["arrivals_ns"]


def test_stage_edges_follow_an_inversion():
    assert spice.stage_edges("rise", 3, False) == ["rise", "rise", "rise"]
    assert spice.stage_edges("rise", 3, True) == ["fall", "rise", "fall"]
    assert spice.stage_edges("fall", 2, True) == ["rise", "fall"]


# DECK

def test_noisy_deck_puts_a_sine_on_every_stage_supply(timed):
    info = json.loads((timed / "chain.json").read_text())
    noise = jitter.parse_noise("sine:100MHz:40mV", 1.8)
    deck = spice.noisy_deck((timed / "chain.sp").read_text(), info, noise, 22.5)
    for index in range(1, 4):
        assert f"VPWR_{index} vpwr_{index} 0 SIN(1.8 0.04 100000000.0 0 0 22.5)" in deck.splitlines()
    # the clock swings to the noisy VPWR_1
    assert "ESWING clk_swing 0 vpwr_1 0 1" in deck.splitlines()
    assert sum(line.startswith("BCLK clk_in 0 V = v(clk_swing) * (") for line in deck.splitlines()) == 1
    assert ".param vdd=1.8" in deck
    assert deck.splitlines()[-2:] == [".save v(clk_in) v(clk_out) v(vpwr_1) v(vpwr_3)", ".end"]


def test_one_stage_saves_its_supply_once():
    info = {"spice": {"stage_supply_nets": ["vpwr_1"]}}
    assert spice.probe_nets(info) == ["clk_in", "clk_out", "vpwr_1"]


def test_a_deck_without_its_supply_line_fails(timed):
    info = json.loads((timed / "chain.json").read_text())
    text = (timed / "chain.sp").read_text().replace("VPWR_2 vpwr_2 0 {vdd_2}", "VPWR_2 vpwr_2 0 1.8")
    with pytest.raises(spice.InputError, match="VPWR_2"):
        spice.noisy_deck(text, info, jitter.parse_noise("sine:100MHz:0.04", 1.8), 0.0)


# COMMAND WITHOUT NGSPICE

@pytest.mark.parametrize("noise, message", [
    ("sine:100MHz", "not sine:FREQUENCY:AMPLITUDE"),
    ("sine:0MHz:0.04", "greater than zero"),
    ("sine:100MHz:-0.04", "greater than zero"),
    ("sine:100MHz:1.8", "below VDD"),
])
def test_bad_noise_stops_the_command(timed, capsys, noise, message):
    status, out, err = run(capsys, timed, "--noise", noise)
    assert status == 2 and message in err and out == ""


def test_slow_noise_stops_the_command_with_no_table(timed, capsys):
    status, out, err = run(capsys, timed, "--noise", "sine:1MHz:0.04")
    assert status == 2
    assert "128" in err and "58 degrees" in err and "lojit sta" in err
    assert out == ""


@pytest.mark.parametrize("phases", ["0,fast", "0,360", "10,10"])
def test_bad_phases_stop_the_command(timed, capsys, phases):
    status, _, err = run(capsys, timed, "--noise", "sine:100MHz:0.04", "--phases", phases)
    assert status == 2 and "--phases" in err


def test_missing_or_garbled_sta_json_stops_the_command(timed, tmp_path, capsys):
    folder = copy_of(timed, tmp_path / "c")
    (folder / "sta.json").unlink()
    status, _, err = run(capsys, folder, "--noise", "sine:100MHz:0.04")
    assert status == 2 and "sta.json is missing" in err

    (folder / "sta.json").write_text("{ not json")
    status, _, err = run(capsys, folder, "--noise", "sine:100MHz:0.04")
    assert status == 2 and "cannot be read" in err

    report = json.loads((timed / "sta.json").read_text())
    (folder / "sta.json").write_text(json.dumps(dict(report, arrivals={}, arrivals_by_temperature={"25": {}})))
    status, _, err = run(capsys, folder, "--noise", "sine:100MHz:0.04")
    assert status == 2 and "no arrival at every stage at 1.76 V" in err

    (folder / "sta.json").write_text(json.dumps({key: value for key, value in report.items()
                                                 if key not in ("arrivals", "arrivals_by_temperature")}))
    status, _, err = run(capsys, folder, "--noise", "sine:100MHz:0.04")
    assert status == 2 and "no stage arrivals" in err

    status, _, err = run(capsys, folder, "--noise", "sine:100MHz:0.04", "--temp=-40")
    assert status == 2 and "no row for both input edges at amplitude 0.04 V and -40 C" in err

    (folder / "sta.json").write_text(json.dumps(report))
    status, _, err = run(capsys, folder, "--noise", "sine:100MHz:0.06")
    assert status == 2 and "no row for both input edges at amplitude 0.06 V" in err


def figures_at(tie, latency):
    return {"edges": 32, "latency_mean_ns": latency, "latency_min_ns": latency - 0.01, "latency_max_ns": latency + 0.01,
            "tie_pp_ps": tie, "period_mean_ps": 0.0, "period_rms_ps": 5.0, "period_pp_ps": 15.0,
            "period_shortening_ps": 7.5, "cycle_rms_ps": 3.0, "cycle_max_ps": 6.0,
            "period_pp_from_tie_ps": 2 * math.sin(math.pi / 8) * tie}


def fake_simulation(tie_scale=1.0, latency_scale=1.0, moved=()):
    """A stand-in for simulate: figures a given share off the prediction and the STA delay."""
    def simulate(chain_info, name, noise, decks, dc_deck, length, predicted, args):
        figures = {edge: figures_at(predicted[edge]["predicted_tie_ps"] * tie_scale,
                                    predicted[edge]["sta_delay_ns"] * latency_scale) for edge in ("rise", "fall")}
        runs = [{"label": f"phase {phase:g} degrees at {spice.STEP_PS:g} ps", "phase_deg": phase,
                 "step_ps": spice.STEP_PS,
                 "stop_ns": length["stop_ns"], "cpu_s": 1.0, "setup_cpu_s": 1.0, "seconds_per_ns_stage": 0.01,
                 "cached": False, "figures": figures} for phase in decks]
        nominal = {"label": "DC run at nominal VDD", "step_ps": spice.STEP_PS, "stop_ns": 4.0, "cpu_s": 1.0,
                   "setup_cpu_s": 1.0, "cached": True, "seconds_per_ns_stage": 0.1, "latency_ns": {"rise": 0.4, "fall": 0.45}}
        return runs, nominal, {"phase_deg": 0.0, "bound_ps": 0.2, "moved": list(moved), "all": list(moved)}
    return simulate


def test_a_passing_run_writes_jitter_json(timed, tmp_path, capsys, monkeypatch):
    folder = copy_of(timed, tmp_path / "c")
    monkeypatch.setattr(spice, "simulate", fake_simulation(1.05, 1.05))
    status, out, err = run(capsys, folder, "--noise", "sine:100MHz:0.04")
    assert status == 0, err
    assert "noise phases run 0, 22.5 degrees (edge-to-edge step 45 degrees)" in out
    assert "misses" not in out
    assert "to read the deck, read back from the vector cache" in out.splitlines()[-2]
    assert "from the vector cache" not in out.split("DC run at nominal VDD")[0]
    report = json.loads((folder / "jitter.json").read_text())
    for key in ("noise", "phases_deg", "phase_step_deg", "run", "runs", "kept", "prediction", "gates",
                "convergence", "nominal_latency_ns", "wall_s", "cpu_s"):
        assert key in report
    assert report["phases_deg"] == [0.0, 22.5] and report["run"]["window_ns"] == pytest.approx(40.0)
    assert all(row["passed"] for row in report["gates"]) and len(report["gates"]) == 4
    for edge in ("rise", "fall"):
        dc = report["prediction"][edge]["dc_ps"]
        assert f"DC {dc:.2f} ps" in out


@pytest.mark.parametrize("tie_scale, latency_scale, line", [
    (1.2, 1.0, "transient against DC misses its bound on c"),
    (0.8, 1.0, "transient against DC misses its bound on c"),
    (1.0, 1.11, "mean latency misses its bound on c"),
    (1.0, 0.89, "mean latency misses its bound on c"),
])
def test_a_gate_miss_fails_the_command(timed, tmp_path, capsys, monkeypatch, tie_scale, latency_scale, line):
    folder = copy_of(timed, tmp_path / "c")
    monkeypatch.setattr(spice, "simulate", fake_simulation(tie_scale, latency_scale))
    status, out, _ = run(capsys, folder, "--noise", "sine:100MHz:0.04")
    assert status == 1
    assert f"lojit spice: {line}" in out.splitlines()


def test_a_figure_that_moves_at_half_the_step_fails(timed, tmp_path, capsys, monkeypatch):
    folder = copy_of(timed, tmp_path / "c")
    monkeypatch.setattr(spice, "simulate", fake_simulation(moved=[("rise tie_pp_ps", 20.0, 20.3)]))
    status, _, err = run(capsys, folder, "--noise", "sine:100MHz:0.04")
    assert status == 1 and "rise tie_pp_ps moves from 20.000 to 20.300 ps" in err


# EDGES FROM WAVEFORMS

def clock_wave(time_ns, period, tr, shifts=None, swing=1.8):
    """A trapezoid clock, each edge of cycle k moved by shifts[k] ns."""
    points, levels = [0.0], [0.0]
    for index in range(int(time_ns[-1] // period) + 1):
        shift = shifts[index] if shifts is not None and index < len(shifts) else 0.0
        start = index * period + shift
        points += [start, start + tr, start + period / 2, start + period / 2 + tr]
        levels += [0.0, swing, swing, 0.0]
    return np.interp(time_ns, points[1:], levels[1:])


def test_run_figures_on_a_made_waveform():
    period, tr, latency = 1.25, 0.06, 0.4
    time_ns = np.arange(0, 20.0, 0.001)
    offsets = [0.003 * math.sin(2 * math.pi * index / 8) for index in range(20)]
    info = {"period_ns": period, "vdd": 1.8, "inverting": False, "stages": 2,
            "spice": {"stage_supply_nets": ["vpwr_1", "vpwr_2"]}}
    vectors = {"time": time_ns * 1e-9, "clk_in": clock_wave(time_ns, period, tr),
               "clk_out": clock_wave(time_ns - latency, period, tr, offsets), "vpwr_1": np.full(time_ns.shape, 1.8),
               "vpwr_2": np.full(time_ns.shape, 1.8)}
    length = {"warmup_ns": 3 * period + latency}
    noise = {"frequency_hz": 100e6, "amplitude_v": 0.04}
    found = spice.run_figures(vectors, info, noise, {"rise": latency, "fall": latency}, length)
    for edge in ("rise", "fall"):
        assert found[edge]["latency_max_ns"] == pytest.approx(latency + 0.003, abs=1e-6)
        assert found[edge]["latency_min_ns"] == pytest.approx(latency - 0.003, abs=1e-6)
        assert found[edge]["tie_pp_ps"] == pytest.approx(6.0, abs=0.01)
        assert found[edge]["period_pp_ps"] == pytest.approx(3 * math.sqrt(2), abs=0.01)

    # sinks at half the last stage's own supply: a 2 V supply moves the 50% point up by 0.1 V
    vectors["vpwr_2"] = np.full(time_ns.shape, 2.0)
    found = spice.run_figures(vectors, info, noise, {"rise": latency, "fall": latency}, length)
    assert found["rise"]["latency_max_ns"] == pytest.approx(latency + 0.003 + 0.1 / 1.8 * tr, abs=1e-6)
    assert found["fall"]["latency_max_ns"] == pytest.approx(latency + 0.003 - 0.1 / 1.8 * tr, abs=1e-6)

    # inputs at half the first stage's own supply: 1.7 V moves the input's 50% point down by 0.05 V
    vectors["vpwr_2"] = np.full(time_ns.shape, 1.8)
    vectors["vpwr_1"] = np.full(time_ns.shape, 1.7)
    found = spice.run_figures(vectors, info, noise, {"rise": latency, "fall": latency}, length)
    assert found["rise"]["latency_max_ns"] == pytest.approx(latency + 0.003 + 0.05 / 1.8 * tr, abs=1e-6)
    assert found["fall"]["latency_max_ns"] == pytest.approx(latency + 0.003 - 0.05 / 1.8 * tr, abs=1e-6)


def test_a_missing_or_garbled_vector_fails():
    time_ns = np.arange(0, 10.0, 0.001)
    info = {"period_ns": 1.25, "vdd": 1.8, "inverting": False, "stages": 1,
            "spice": {"stage_supply_nets": ["vpwr_1"]}}
    vectors = {"time": time_ns * 1e-9, "clk_in": clock_wave(time_ns, 1.25, 0.06),
               "clk_out": clock_wave(time_ns - 0.3, 1.25, 0.06), "vpwr_1": np.full(time_ns.shape, 1.8)}
    length = {"warmup_ns": 4.0}
    noise = {"frequency_hz": 100e6, "amplitude_v": 0.04}
    nominal = {"rise": 0.3, "fall": 0.3}
    assert spice.run_figures(vectors, info, noise, nominal, length)["rise"]["edges"] >= 3
    with pytest.raises(spice.RunError, match="clk_out"):
        spice.run_figures({key: value for key, value in vectors.items() if key != "clk_out"}, info, noise, nominal,
                          length)
    garbled = dict(vectors, clk_out=vectors["clk_out"][:-5])
    with pytest.raises(spice.RunError, match="clk_out"):
        spice.run_figures(garbled, info, noise, nominal, length)
    garbled = dict(vectors, vpwr_1=np.where(time_ns > 5, np.nan, 1.8))
    with pytest.raises(spice.RunError, match="vpwr_1"):
        spice.run_figures(garbled, info, noise, nominal, length)
    # two stages: the first stage's supply is read as well
    two = dict(info, stages=2, spice={"stage_supply_nets": ["vpwr_1", "vpwr_2"]})
    last_only = {key: value for key, value in vectors.items() if key != "vpwr_1"} | {"vpwr_2": vectors["vpwr_1"]}
    with pytest.raises(spice.RunError, match="vpwr_1"):
        spice.run_figures(last_only, two, noise, nominal, length)
    silent = dict(vectors, clk_out=np.zeros(time_ns.shape))
    with pytest.raises(jitter.PairingError):
        spice.run_figures(silent, info, noise, nominal, length)


# REAL RUN

@real_cells
@pytest.mark.spice
def test_noise_on_vpwr_1_reaches_the_clock(tmp_path, capsys):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder, _ = chain_fixture.real_chain(tmp_path, REAL_CELLS)
    capsys.readouterr()
    info = json.loads((folder / "chain.json").read_text())
    deck = spice.noisy_deck((folder / "chain.sp").read_text(), info, jitter.parse_noise("sine:500MHz:0.1", 1.8), 0.0)
    # mid high phase and mid low phase of four periods, at four points of the sine
    lines = [".tran 1p 5n 0 1p"]
    for cycle in range(4):
        for name, at in (("high", 0.4), ("low", 1.0)):
            time = f"{cycle * info['period_ns'] + at:.4f}n"
            lines += [f".meas tran {name}{cycle} FIND v(clk_in) AT={time}",
                      f".meas tran supply_{name}{cycle} FIND v(vpwr_1) AT={time}"]
    deck = deck.replace("\n.end\n", "\n" + "\n".join(lines) + "\n.end\n")
    (tmp_path / "noise.sp").write_text(deck)
    done = subprocess.run([ngspice, "-b", "noise.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.M)}
    supplies = [values[f"supply_high{cycle}"] for cycle in range(4)]
    assert max(supplies) - min(supplies) > 0.1
    for cycle in range(4):
        assert values[f"high{cycle}"] == pytest.approx(values[f"supply_high{cycle}"], abs=1e-6)
        assert values[f"low{cycle}"] == pytest.approx(0.0, abs=1e-6)


@ci_sample
@pytest.mark.spice
def test_real_two_stage_chain(tmp_path, capsys):
    folder = tmp_path / "c"
    status = chain.main(["--cells", str(REAL_CELLS), "--build", str(REAL_BUILD), "--out", str(folder), "--lib", "hd",
                         "--cell", "clkbuf_2", "--stages", "2"])
    assert status == 0, capsys.readouterr().err
    status = sta.main([str(folder / "chain.v"), "--build", str(REAL_BUILD), "--amplitude", "0.04", "--temp=25"])
    assert status == 0, capsys.readouterr().err
    capsys.readouterr()

    status, out, err = run(capsys, folder, "--noise", "sine:100MHz:0.04", "--out", str(tmp_path / "b"), "--jobs", "4")
    report = json.loads((folder / "jitter.json").read_text())
    assert report["convergence"]["moved"] == [], err
    assert report["phases_deg"] == [0.0, 22.5]
    missed = [row for row in report["gates"] if not row["passed"]]
    assert status == (1 if missed else 0), err
    for row in missed:
        assert f"lojit spice: {row['check']} misses its bound on c" in out.splitlines()
    for edge in ("rise", "fall"):
        kept = report["kept"][edge]
        assert kept["edges"] >= 31
        assert 0.7 < kept["tie_pp_ps"] / report["prediction"][edge]["predicted_tie_ps"] < 1.3
        assert kept["period_pp_ps"] == pytest.approx(kept["period_pp_from_tie_ps"], rel=0.1)
        assert jitter.latency_passes(kept["latency_mean_ns"], report["prediction"][edge]["sta_delay_ns"])
    assert all(run["seconds_per_ns_stage"] > 0 for run in report["runs"])
