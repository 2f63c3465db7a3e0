import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lojit.clock import pathcheck, sta
from lojit.library import driver, netlists

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import chain_fixture  # noqa: E402

REAL_CELLS = netlists.PROJECT_ROOT / "build" / "cells.json"
# made-up libraries time the chain, the extracted netlists of make cells run in ngspice
real_cells = pytest.mark.skipif(not REAL_CELLS.is_file(), reason="build/cells.json is not built yet")


# GATES

def test_timed_path_just_inside_and_just_past_ten_percent():
    assert pathcheck.path_passes(1.0999, 1.0)
    assert not pathcheck.path_passes(1.1001, 1.0)
    assert pathcheck.path_passes(0.9001, 1.0)
    assert not pathcheck.path_passes(0.8999, 1.0)


def test_dc_jitter_just_inside_and_just_past_ten_percent():
    assert pathcheck.jitter_passes(43.99, 40.0)
    assert not pathcheck.jitter_passes(44.01, 40.0)
    assert pathcheck.jitter_passes(36.01, 40.0)
    assert not pathcheck.jitter_passes(35.99, 40.0)


def test_dc_jitter_at_the_two_picosecond_floor():
    # 10% of 15 ps is 1.5 ps, so the 2 ps floor rules
    assert pathcheck.jitter_passes(16.99, 15.0)
    assert not pathcheck.jitter_passes(17.01, 15.0)
    assert pathcheck.jitter_passes(13.01, 15.0)
    assert not pathcheck.jitter_passes(12.99, 15.0)


def test_a_halved_jitter_fails():
    assert not pathcheck.jitter_passes(21.0, 42.0)


def test_a_path_delay_that_is_not_positive_fails():
    with pytest.raises(pathcheck.CheckError):
        pathcheck.path_error(0.8, 0.0)


# DECK

DECK = """* chain
.param vdd_1=1.8
.param vdd_2=1.8
.param vdd_clk=1.8
VPWR_1 vpwr_1 0 dc {vdd_1}
.end
"""


def test_every_supply_parameter_is_set():
    deck = pathcheck.deck_at(DECK, ["vdd_1", "vdd_2", "vdd_clk"], 1.76)
    assert ".param vdd_1=1.76" in deck and ".param vdd_2=1.76" in deck and ".param vdd_clk=1.76" in deck
    assert deck.rstrip().endswith(".end")


def test_a_missing_supply_parameter_fails():
    with pytest.raises(pathcheck.CheckError, match="vdd_3"):
        pathcheck.deck_at(DECK, ["vdd_1", "vdd_3"], 1.76)


def test_a_deck_without_end_fails():
    with pytest.raises(pathcheck.CheckError, match=".end"):
        pathcheck.deck_at(DECK.replace(".end\n", ""), ["vdd_1"], 1.76)


CLOCK = {"rise_start_ns": 0.0, "fall_start_ns": 0.625, "rise_50_ns": 0.02, "fall_50_ns": 0.645,
         "swing_net": "clk_swing", "swing_source": "ESWING clk_swing 0 vpwr_1 0 1"}
SWUNG = DECK.replace("VPWR_1", "ESWING clk_swing 0 vpwr_1 0 1\nBCLK clk_in 0 V = v(clk_swing)\nVPWR_1")


def test_a_clean_source_holds_the_swing():
    deck = pathcheck.clean_source(SWUNG, {"clock": CLOCK}, 1.8).splitlines()
    assert "VSWING clk_swing 0 1.8" in deck
    assert not any(line.startswith("ESWING") for line in deck)
    assert "BCLK clk_in 0 V = v(clk_swing)" in deck and "VPWR_1 vpwr_1 0 dc {vdd_1}" in deck


@pytest.mark.parametrize("text", [DECK, SWUNG.replace("ESWING", "ESWING clk_swing 0 vpwr_1 0 1\nESWING")])
def test_a_clean_source_needs_one_swing_line(text):
    with pytest.raises(pathcheck.CheckError, match="ESWING"):
        pathcheck.clean_source(text, {"clock": CLOCK}, 1.8)


def test_edge_starts_come_from_chain_json():
    assert pathcheck.edge_starts({"clock": CLOCK}) == (0.0, pytest.approx(0.625e-9))
    with pytest.raises(pathcheck.CheckError, match="no clock record"):
        pathcheck.edge_starts({"period_ns": 1.25})
    with pytest.raises(pathcheck.CheckError, match="rise_50_ns"):
        pathcheck.edge_starts({"clock": {key: value for key, value in CLOCK.items() if key != "rise_50_ns"}})
    with pytest.raises(pathcheck.CheckError, match="out of order"):
        pathcheck.edge_starts({"clock": dict(CLOCK, fall_start_ns=0.7)})


# EDGE PAIRING

def ramp(time, start, rising, supply, width=40e-12):
    share = np.clip((time - start) / width, 0.0, 1.0)
    return supply * (share if rising else 1.0 - share)


def clock(time, period, supply):
    phase = np.mod(time, period)
    rising = np.clip(phase / 40e-12, 0.0, 1.0)
    falling = np.clip((phase - period / 2) / 40e-12, 0.0, 1.0)
    return supply * (rising - falling)


@pytest.mark.parametrize("inverting", [False, True])
def test_edges_pair_by_nominal_delay_and_follow_an_inversion(inverting):
    period, supply = 1.25e-9, 1.8
    time = np.linspace(0.0, 3.2e-9, 32001)
    v_in = clock(time, period, supply)
    # the output follows the input 1.4 ns late for a rising input and 1.5 ns for a falling one,
    # longer than a period
    delayed_rise = np.interp(time - 1.4e-9, time, v_in, left=0.0)
    delayed_fall = np.interp(time - 1.5e-9, time, v_in, left=0.0)
    high_phase = np.mod(time - 1.4e-9, period) < period / 2
    v_out = np.where(high_phase, delayed_rise, delayed_fall)
    if inverting:
        v_out = supply - v_out
    delays = pathcheck.edge_delays(time, v_in, v_out, supply / 2, supply / 2, 0.0, period / 2, inverting,
                                   {"rise": 1.4, "fall": 1.5})
    assert delays["rise"] == pytest.approx(1.4, abs=1e-4)
    assert delays["fall"] == pytest.approx(1.5, abs=1e-4)


def test_a_silent_output_fails():
    time = np.linspace(0.0, 3e-9, 3001)
    v_in = clock(time, 1.25e-9, 1.8)
    with pytest.raises(pathcheck.CheckError, match="no rising crossing"):
        pathcheck.edge_delays(time, v_in, np.zeros_like(time), 0.9, 0.9, 0.0, 0.625e-9, False,
                              {"rise": 0.8, "fall": 0.8})


# INPUTS

def test_a_missing_sta_file_fails(tmp_path, capsys):
    (tmp_path / "chain.json").write_text(json.dumps({"period_ns": 1.25}))
    assert pathcheck.main([str(tmp_path), "--out", str(tmp_path / "build")]) == 2
    assert capsys.readouterr().err == (f"lojit pathcheck: {tmp_path}: {tmp_path / 'sta.json'} is missing; run "
                                       f"lojit sta {tmp_path / 'chain.v'}\n")


def test_a_missing_chain_folder_names_the_file_and_its_command(tmp_path, capsys):
    folder = tmp_path / "chain" / "hd_clkbuf_8"
    assert pathcheck.main([str(folder), "--out", str(tmp_path / "build")]) == 2
    assert capsys.readouterr().err == (f"lojit pathcheck: {folder}: {folder / 'chain.json'} is missing; run "
                                       f"lojit chain --lib KIT --cell CELL ... --out {folder} (make chains)\n")


def test_a_garbled_chain_json_or_missing_deck_names_its_command(tmp_path, monkeypatch, capsys):
    folder = timed_folder(tmp_path / "c", {"rise": 10.0, "fall": 12.0})
    (folder / "chain.json").write_text('{"period_ns": ')
    assert pathcheck.main([str(folder), "--out", str(tmp_path / "b")]) == 2
    err = capsys.readouterr().err
    assert "chain.json cannot be read as JSON" in err and f"--out {folder} (make chains) again" in err

    info = {"period_ns": 1.25, "vdd": 1.8, "inverting": False, "stages": 2, "clock": CLOCK,
            "files": {"verilog": "chain.v", "spice": "chain.sp"}}
    (folder / "chain.json").write_text(json.dumps(info))
    assert pathcheck.main([str(folder), "--out", str(tmp_path / "b")]) == 2
    err = capsys.readouterr().err
    assert f"{folder / 'chain.sp'} is missing; run lojit chain" in err
    assert not (folder / "pathcheck.json").exists()


def test_a_sta_file_without_the_amplitude_fails(tmp_path):
    (tmp_path / "chain.json").write_text(json.dumps({"period_ns": 1.25}))
    (tmp_path / "sta.json").write_text(json.dumps({"rows": [
        {"temp": 25.0, "amplitude": 0.04, "edge": "rise", "vmin": 1.76, "vdd": 1.8, "vmax": 1.84,
         "delay_vmin_ns": 0.9, "delay_vdd_ns": 0.85, "delay_vmax_ns": 0.8, "jitter_ps": 100.0}]}))
    with pytest.raises(pathcheck.CheckError, match="amplitude 0.02"):
        pathcheck.check_chain(tmp_path, [0.02], str(tmp_path / "run"))


# CLEAN SOURCE

def fake_run(swing, supply, delays):
    """clk_in swinging to swing, clk_out to supply, each output edge its input edge late by delays[edge] ns."""
    time = np.linspace(0.0, 3.2e-9, 32001)
    v_in = clock(time, 1.25e-9, swing)
    share = v_in / swing
    rise = np.interp(time - delays["rise"] * 1e-9, time, share, left=0.0)
    fall = np.interp(time - delays["fall"] * 1e-9, time, share, left=0.0)
    high = np.mod(time - delays["rise"] * 1e-9, 1.25e-9) < 0.625e-9
    return {"time": time, "clk_in": v_in, "clk_out": supply * np.where(high, rise, fall)}


# delays in ns by run: the chain runs give 10 and 12 ps, the clean runs 11.5 and 12.5 ps
DELAYS = {("chain", 1.76): {"rise": 0.3100, "fall": 0.3520}, ("chain", 1.84): {"rise": 0.3000, "fall": 0.3400},
          ("clean", 1.76): {"rise": 0.3110, "fall": 0.3525}, ("clean", 1.84): {"rise": 0.2995, "fall": 0.3400}}


def timed_folder(folder, budget):
    folder.mkdir()
    (folder / "chain.json").write_text(json.dumps({"period_ns": 1.25, "vdd": 1.8, "inverting": False, "stages": 2,
                                                   "clock": CLOCK}))
    rows = [{"temp": 25.0, "amplitude": 0.04, "edge": edge, "vmin": 1.76, "vdd": 1.8, "vmax": 1.84,
             "delay_vmin_ns": DELAYS["chain", 1.76][edge], "delay_vdd_ns": 0.33,
             "delay_vmax_ns": DELAYS["chain", 1.84][edge], "jitter_ps": budget[edge]} for edge in ("rise", "fall")]
    (folder / "sta.json").write_text(json.dumps({"rows": rows}))
    return folder


def fake_simulate(chain_info, chain_dir, supplies, run_root, jobs=None, cache_root=None, temperature=None):
    return {(kind, supply): fake_run(1.8 if kind == "clean" else supply, supply, DELAYS[kind, supply])
            for kind in ("chain", "clean") for supply in supplies}


def test_clean_source_rows_beside_the_gates(tmp_path, monkeypatch):
    monkeypatch.setattr(pathcheck, "simulate", fake_simulate)
    folder = timed_folder(tmp_path / "c", {"rise": 10.0, "fall": 12.0})
    lines = []
    results, misses = pathcheck.check_chain(folder, [0.04], str(tmp_path / "run"), log=lines.append)
    assert misses == 0
    clean = {row["edge"]: row for row in results if row["check"] == "clean source"}
    # the clean runs read clk_in at half the 1.8 V swing; at half the stage supply they would be 0.9 ps off
    assert clean["rise"]["spice_ps"] == pytest.approx(11.5, abs=0.01)
    assert clean["fall"]["spice_ps"] == pytest.approx(12.5, abs=0.01)
    assert clean["rise"]["excess_ps"] == pytest.approx(1.5, abs=0.01)
    assert clean["fall"]["excess_ps"] == pytest.approx(0.5, abs=0.01)
    for row in clean.values():
        assert row["informational"] is True and "passed" not in row and row["swing_v"] == 1.8
    assert sum("clean 1.80 V source" in line and "no gate" in line for line in lines) == 2


def test_clean_source_excess_is_no_miss(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pathcheck, "simulate", fake_simulate)
    # budgets inside the DC jitter gate, and 2.5 and 2 ps under the clean-source figures
    folder = timed_folder(tmp_path / "c", {"rise": 9.0, "fall": 10.5})
    assert pathcheck.main([str(folder), "--out", str(tmp_path / "b")]) == 0
    assert "chains pass" in capsys.readouterr().out
    rows = json.loads((folder / "pathcheck.json").read_text())
    assert [row["check"] for row in rows].count("clean source") == 2
    # a DC jitter miss still fails
    folder = timed_folder(tmp_path / "d", {"rise": 7.9, "fall": 12.0})
    assert pathcheck.main([str(folder), "--out", str(tmp_path / "b")]) == 1
    assert "DC jitter misses its bound on d" in capsys.readouterr().out


def test_a_chain_json_without_a_clock_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pathcheck, "simulate", fake_simulate)
    folder = timed_folder(tmp_path / "c", {"rise": 10.0, "fall": 12.0})
    (folder / "chain.json").write_text(json.dumps({"period_ns": 1.25, "vdd": 1.8, "inverting": False, "stages": 2}))
    assert pathcheck.main([str(folder), "--out", str(tmp_path / "b")]) == 2
    assert "no clock record" in capsys.readouterr().err
    assert not (folder / "pathcheck.json").exists()


@pytest.mark.parametrize("inverting, stages, inverts", [(False, 5, False), (True, 5, True), (True, 6, False),
                                                        (False, 6, False)])
def test_only_an_odd_count_of_inverting_stages_inverts_the_path(inverting, stages, inverts):
    assert pathcheck.path_inverts({"inverting": inverting, "stages": stages}) == inverts


# AGAINST A DECK OF OUR OWN

def shaped_pwl(shape, ramp_ns, period_ns, swing, periods):
    """PWL points (ns, V) of the clock: each rising edge's shape starts at a whole period, each falling
    edge's half a period later."""
    points = [(0.0, 0.0)]
    for cycle in range(periods):
        for start, rising in ((cycle * period_ns, True), ((cycle + 0.5) * period_ns, False)):
            for t, share in shape["points"]:
                at = start + (t - shape["first"]) * ramp_ns
                level = swing * (share if rising else 1 - share)
                if at > points[-1][0]:
                    points.append((at, level))
    return points


def own_delays(ngspice, folder, text, info, shape, supply):
    """Delays of the first rising and falling input edge, from ngspice -b and .meas."""
    lines = [line for line in text.splitlines() if not line.startswith(("BCLK ", "ESWING "))]
    assert len(lines) == len(text.splitlines()) - 2
    assert lines.count(".param vdd=1.8") == 1 and lines[-1] == ".end"
    lines[lines.index(".param vdd=1.8")] = f".param vdd={supply}"
    points = shaped_pwl(shape, 0.6 * info["tr_ns"], info["period_ns"], info["vdd"], 2)
    lines[-1:] = ["VCLK clk_in 0 PWL(" + " ".join(f"{t!r}n {v!r}" for t, v in points) + ")",
                  f".tran 0.1p {2 * info['period_ns']}n 0 0.1p",
                  f".meas tran in_rise WHEN v(clk_in)={info['vdd'] / 2} RISE=1",
                  f".meas tran in_fall WHEN v(clk_in)={info['vdd'] / 2} FALL=1",
                  f".meas tran out_rise WHEN v(clk_out)={supply / 2} RISE=1",
                  f".meas tran out_fall WHEN v(clk_out)={supply / 2} FALL=1",
                  ".end"]
    deck = folder / f"own_{supply}.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = {name: float(value) for name, value in
             re.findall(r"^(in_rise|in_fall|out_rise|out_fall)\s*=\s*(\S+)", done.stdout, re.M)}
    assert len(found) == 4, done.stdout[-2000:]
    return {edge: (found[f"out_{edge}"] - found[f"in_{edge}"]) * 1e9 for edge in ("rise", "fall")}


@real_cells
@pytest.mark.spice
def test_clean_source_jitter_against_a_deck_of_our_own(tmp_path, capsys):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder, build = chain_fixture.real_chain(tmp_path, REAL_CELLS)
    assert sta.main([str(folder / "chain.v"), "--build", str(build), "--amplitude", "0.04"]) == 0
    capsys.readouterr()
    info = json.loads((folder / "chain.json").read_text())
    assert info["inverting"] is False
    results, _ = pathcheck.check_chain(folder, [0.04], str(tmp_path / "run"), log=lambda line: None, jobs=2)
    clean = {row["edge"]: row for row in results if row["check"] == "clean source"}
    assert sorted(clean) == ["fall", "rise"]

    shape = driver.load(info["clock"]["shape_file"], info["temperature"])
    text = (folder / "chain.sp").read_text()
    own = {supply: own_delays(ngspice, tmp_path, text, info, shape, supply) for supply in (1.76, 1.84)}
    for edge, row in clean.items():
        assert row["delay_vmin_ns"] == pytest.approx(own[1.76][edge], abs=0.2e-3)
        assert row["delay_vmax_ns"] == pytest.approx(own[1.84][edge], abs=0.2e-3)
        jitter = (own[1.76][edge] - own[1.84][edge]) * 1e3
        assert row["spice_ps"] == pytest.approx(jitter, abs=0.2)
        # a halved or doubled figure would sit outside the bound
        assert jitter > 0.8
    # so would a swapped edge
    for supply in (1.76, 1.84):
        assert abs(own[supply]["rise"] - own[supply]["fall"]) * 1e3 > 0.4


CLOCKS = {"n40C": {"source": "BCLK", "line": "BCLK clk_in 0 V = 0.4", "temp": -40.0},
          "125C": {"source": "BCLK", "line": "BCLK clk_in 0 V = 0.6", "temp": 125.0}}


def test_a_deck_at_another_temperature_takes_its_clock_source():
    text = ".title chain\n.param vdd_1=1.8\n.temp 25\nBCLK clk_in 0 V = 0.5\nV1 a 0 {vdd_1}\n.end\n"
    chain = {"clocks": CLOCKS}
    deck = pathcheck.deck_at(text, ["vdd_1"], 1.76, -40.0, pathcheck.clock_at(chain, -40.0))
    assert ".temp -40\n" in deck and ".temp 25" not in deck and ".param vdd_1=1.76" in deck
    assert "BCLK clk_in 0 V = 0.4\n" in deck and "V = 0.5" not in deck
    assert "BCLK clk_in 0 V = 0.6\n" in pathcheck.deck_at(text, ["vdd_1"], 1.76, 125.0, pathcheck.clock_at(chain, 125.0))
    plain = pathcheck.deck_at(text, ["vdd_1"], 1.76)
    assert ".temp 25\n" in plain and "V = 0.5\n" in plain
    for broken in (text.replace(".temp 25\n", ""), text.replace(".temp 25\n", ".temp 25\n.temp 27\n")):
        with pytest.raises(pathcheck.CheckError, match=".temp lines, not one"):
            pathcheck.deck_at(broken, ["vdd_1"], 1.76, 125.0, CLOCKS["125C"])
    for broken in (text.replace("BCLK clk_in 0 V = 0.5\n", ""), text.replace("V1 a", "BCLK b 0 1\nV1 a")):
        with pytest.raises(pathcheck.CheckError, match="lines of the clock source BCLK, not one"):
            pathcheck.deck_at(broken, ["vdd_1"], 1.76, 125.0, CLOCKS["125C"])
    with pytest.raises(pathcheck.CheckError, match="no clock source was given"):
        pathcheck.deck_at(text, ["vdd_1"], 1.76, 125.0)


@pytest.mark.parametrize("chain", [{}, {"clocks": {"125C": CLOCKS["125C"]}},
                                   {"clocks": {"n40C": {"source": "BCLK"}}}])
def test_a_chain_without_a_clock_at_the_temperature_fails(chain):
    with pytest.raises(pathcheck.CheckError, match="no clock source at -40 C; run lojit chain again"):
        pathcheck.clock_at(chain, -40.0)


def test_another_temperature_takes_its_own_rows_and_report(tmp_path, monkeypatch, capsys):
    seen = []

    def simulate(chain_info, chain_dir, supplies, run_root, jobs=None, cache_root=None, temperature=None):
        seen.append(temperature)
        return fake_simulate(chain_info, chain_dir, supplies, run_root)
    monkeypatch.setattr(pathcheck, "simulate", simulate)
    folder = timed_folder(tmp_path / "c", {"rise": 10.0, "fall": 12.0})
    status = pathcheck.main([str(folder), "--out", str(tmp_path / "b"), "--temp=-40"])
    assert status == 2 and "has no row at -40 C to check" in capsys.readouterr().err

    sta = json.loads((folder / "sta.json").read_text())
    sta["rows"] += [dict(row, temp=-40.0) for row in sta["rows"]]
    (folder / "sta.json").write_text(json.dumps(sta))
    assert pathcheck.main([str(folder), "--out", str(tmp_path / "b"), "--temp=-40"]) == 0
    out = capsys.readouterr().out
    assert "c at -40 C rise input at 1.76 V" in out
    assert seen == [-40.0]
    rows = json.loads((folder / "pathcheck_n40C.json").read_text())
    assert {row["temp"] for row in rows} == {-40.0} and not (folder / "pathcheck.json").exists()
