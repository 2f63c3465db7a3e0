import json

import numpy as np
import pytest

from lojit import pathcheck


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
    delays = pathcheck.edge_delays(time, v_in, v_out, supply, 0.0, period / 2, inverting,
                                   {"rise": 1.4, "fall": 1.5})
    assert delays["rise"] == pytest.approx(1.4, abs=1e-4)
    assert delays["fall"] == pytest.approx(1.5, abs=1e-4)


def test_a_silent_output_fails():
    time = np.linspace(0.0, 3e-9, 3001)
    v_in = clock(time, 1.25e-9, 1.8)
    with pytest.raises(pathcheck.CheckError, match="no rising crossing"):
        pathcheck.edge_delays(time, v_in, np.zeros_like(time), 1.8, 0.0, 0.625e-9, False,
                              {"rise": 0.8, "fall": 0.8})


# INPUTS

def test_a_missing_sta_file_fails(tmp_path):
    (tmp_path / "chain.json").write_text(json.dumps({"period_ns": 1.25}))
    assert pathcheck.main([str(tmp_path), "--out", str(tmp_path / "build")]) == 2


def test_a_sta_file_without_the_amplitude_fails(tmp_path):
    (tmp_path / "chain.json").write_text(json.dumps({"period_ns": 1.25}))
    (tmp_path / "sta.json").write_text(json.dumps({"rows": [
        {"temp": 25.0, "amplitude": 0.04, "edge": "rise", "vmin": 1.76, "vdd": 1.8, "vmax": 1.84,
         "delay_vmin_ns": 0.9, "delay_vdd_ns": 0.85, "delay_vmax_ns": 0.8, "jitter_ps": 100.0}]}))
    with pytest.raises(pathcheck.CheckError, match="amplitude 0.02"):
        pathcheck.check_chain(tmp_path, [0.02], str(tmp_path / "run"))


@pytest.mark.parametrize("inverting, stages, inverts", [(False, 5, False), (True, 5, True), (True, 6, False),
                                                        (False, 6, False)])
def test_only_an_odd_count_of_inverting_stages_inverts_the_path(inverting, stages, inverts):
    assert pathcheck.path_inverts({"inverting": inverting, "stages": stages}) == inverts
