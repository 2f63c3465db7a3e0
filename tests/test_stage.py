import math
import sys
from pathlib import Path

import numpy as np
import pytest

from lojit.clock import jitter
from lojit.model import stage

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import chain_fixture  # noqa: E402

PERIOD = 1.25


@pytest.fixture(scope="module")
def made_up(tmp_path_factory):
    return chain_fixture.make_build(tmp_path_factory.mktemp("fixture"), kits=("hd",))


def spec_of(made_up, base):
    cells, build = made_up
    return stage.spec_for("hd", base, cells=str(cells), build=str(build))


# DECK

def lines_of(text, first):
    return [line for line in text.splitlines() if line.split(None, 1)[:1] == [first]]


def test_the_deck_drives_the_cell_under_test_through_a_driver_on_one_supply(made_up):
    spec, shape = spec_of(made_up, "clkbuf_8")
    text = stage.deck(spec, shape, stage.supply_text(1.8, 0.04, 4e8, 22.5))
    assert lines_of(text, "VPWR") == ["VPWR vpwr 0 SIN(1.8 0.04 400000000.0 0 0 22.5)"]
    assert lines_of(text, "ESWING") == ["ESWING clk_swing 0 vpwr 0 1"]
    assert lines_of(text, "BCLK")[0].startswith("BCLK clk_in 0 V = v(clk_swing) * (pwl(")
    assert lines_of(text, "Xdriver") == ["Xdriver clk_in 0 0 vpwr vpwr n_in sky130_fd_sc_hd__clkbuf_8"]
    assert lines_of(text, "Xdut") == ["Xdut n_in 0 0 vpwr vpwr n_out sky130_fd_sc_hd__clkbuf_8"]
    assert lines_of(text, "Cwire_driver") == ["Cwire_driver n_in 0 0.02p"]
    # the next stage's input: the larger of the made-up rise and fall capacitance
    assert lines_of(text, "Cload") == ["Cload n_out 0 0.0221p"]
    assert lines_of(text, ".save") == [".save v(n_in) v(n_out) v(vpwr)"]
    assert text.rstrip().endswith(".end")
    assert ".temp 25" in text.splitlines()


def test_a_dc_supply_and_side_inputs_tied_as_the_chain_ties_them(made_up):
    spec, shape = spec_of(made_up, "mux2_1")
    text = stage.deck(spec, shape, stage.supply_text(1.76))
    assert lines_of(text, "VPWR") == ["VPWR vpwr 0 1.76"]
    ties = spec["arc"]["ties"]
    dut = lines_of(text, "Xdut")[0].split()
    ports = spec["ports"]
    for port, level in ties.items():
        assert dut[1 + ports.index(port)] == ("vpwr" if level else "0")
    assert dut[1 + ports.index(spec["pin"])] == "n_in" and dut[1 + ports.index(spec["output"])] == "n_out"


@pytest.mark.parametrize("k, runs", [(1, 2), (3, 2), (4, 8), (6, 4), (8, 1), (12, 8), (16, 1)])
def test_noise_phases_of_the_gap_rule_and_one_run_at_multiples_of_the_clock(made_up, k, runs):
    spec, _ = spec_of(made_up, "clkbuf_8")
    assert len(stage.run_phases(k * 1e8, spec, 40.0)) == runs


# FIGURES

def pairs_of(inputs, latencies):
    return [(index, start, start + latency) for index, (start, latency) in enumerate(zip(inputs, latencies))]


def test_the_stage_periods_come_from_its_latency_sequence():
    # latency alternating by 10 ps as at f = F/2, inputs jittered by the driver
    latencies = [0.15 + (0.01 if index % 2 else 0.0) for index in range(8)]
    driver = [0.0, 0.004, -0.002, 0.006, 0.0, 0.004, -0.002, 0.006]
    inputs = [index * PERIOD + offset for index, offset in enumerate(driver)]
    found = stage.own_figures(pairs_of(inputs, latencies), PERIOD, 4e8)
    assert found["tie_pp_ps"] == pytest.approx(10.0)
    assert found["period_pp_ps"] == pytest.approx(20.0)
    # seven periods +10, -10, ..., +10 ps about their mean of 10/7 ps
    assert found["period_rms_ps"] == pytest.approx(math.sqrt(100 - (10 / 7) ** 2))
    assert found["period_shortening_ps"] == pytest.approx(10.0)
    assert found["cycle_max_ps"] == pytest.approx(20.0)
    # output edges: the driver's steps of +4, -6, +8, -6 ps ride on the stage's +10, -10, so 18 - (-16)
    sinks = np.array(inputs) + np.array(latencies)
    periods = (np.diff(sinks) - PERIOD) * 1e3
    assert found["output_period_pp_ps"] == pytest.approx(periods.max() - periods.min())
    assert found["output_period_pp_ps"] == pytest.approx(34.0)


def test_without_driver_jitter_both_period_figures_agree():
    latencies = [0.15, 0.155, 0.152, 0.149, 0.153]
    inputs = [index * PERIOD for index in range(5)]
    found = stage.own_figures(pairs_of(inputs, latencies), PERIOD, 1e8)
    for key in stage.OUTPUT_KEYS:
        assert found[f"output_{key}"] == pytest.approx(found[key])


def edge(time, start, rising, width=0.04):
    share = np.clip((time - start) / width, 0.0, 1.0)
    return share if rising else 1.0 - share


def made_run(latencies_ns, supply=None, count=6, output_width=0.04):
    """n_in with a rising edge every period and a falling one half a period later; n_out follows each by
    the latency of its edge, as ramps between the rails of a supply."""
    time = np.arange(0.0, count * PERIOD, 0.0005)
    vpwr = np.full_like(time, 1.8) if supply is None else supply(time)
    v_in, v_out = np.zeros_like(time), np.zeros_like(time)
    for index in range(count):
        start = index * PERIOD + 0.1
        v_in += edge(time, start, True) - edge(time, start + PERIOD / 2, True)
        v_out += (edge(time, start + latencies_ns["rise"], True, output_width)
                  - edge(time, start + PERIOD / 2 + latencies_ns["fall"], True, output_width))
    return {"time": time * 1e-9, "n_in": v_in * vpwr, "n_out": v_out * vpwr, "vpwr": vpwr}


def test_nominal_latency_of_each_edge_at_half_the_supply():
    vectors = made_run({"rise": 0.15, "fall": 0.17})
    found = stage.nominal_latency(vectors, {"inverting": False}, 2 * PERIOD)
    assert found["rise"] == pytest.approx(0.15, abs=1e-6)
    assert found["fall"] == pytest.approx(0.17, abs=1e-6)


def test_an_inverting_cell_pairs_the_opposite_output_edge():
    vectors = made_run({"rise": 0.15, "fall": 0.17})
    vectors["n_out"] = vectors["vpwr"] - vectors["n_out"]
    found = stage.nominal_latency(vectors, {"inverting": True}, 2 * PERIOD)
    assert found["rise"] == pytest.approx(0.15, abs=1e-6)


def test_a_dc_latency_that_moves_fails():
    vectors = made_run({"rise": 0.15, "fall": 0.17})
    late = vectors["time"] > 4.5 * PERIOD * 1e-9
    vectors["n_out"] = np.where(late, np.roll(vectors["n_out"], 4), vectors["n_out"])
    with pytest.raises(stage.StageError, match="moves by"):
        stage.nominal_latency(vectors, {"inverting": False}, 2 * PERIOD)


def test_no_edge_after_the_warm_up_or_a_missing_vector_fails():
    vectors = made_run({"rise": 0.15, "fall": 0.17})
    with pytest.raises(stage.StageError, match="no rise input edge"):
        stage.nominal_latency(vectors, {"inverting": False}, 10 * PERIOD)
    del vectors["vpwr"]
    with pytest.raises(Exception, match="no vector vpwr"):
        stage.nominal_latency(vectors, {"inverting": False}, 2 * PERIOD)


def test_run_figures_read_each_crossing_at_half_the_supply_at_that_instant():
    # A supply stepping from 1.8 to 1.9 V moves no crossing that is taken at half of it. The output ramp is
    # twice as long as the input's, so a fixed threshold would move the latency by about 1 ps.
    step = lambda time: np.where(time > 3 * PERIOD, 1.9, 1.8)  # noqa: E731
    vectors = made_run({"rise": 0.15, "fall": 0.17}, supply=step, count=10, output_width=0.08)
    spec = {"inverting": False, "period_ns": PERIOD}
    found = stage.run_figures(vectors, spec, 1e8, {"rise": 0.15, "fall": 0.17}, 2 * PERIOD)
    assert found["rise"]["tie_pp_ps"] == pytest.approx(0.0, abs=1e-3)
    assert found["fall"]["latency_mean_ns"] == pytest.approx(0.17 + 0.02, abs=1e-6)
    assert found["rise"]["edges"] == 8
    assert jitter.EDGES == tuple(found)
