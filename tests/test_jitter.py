import math

import pytest

from lojit.clock import jitter

PERIOD = 1.25
LATENCY = 0.9
START = 0.03


def synthetic(offsets_ps, latency=LATENCY, start=START, period=PERIOD):
    """Input edges every period and sink edges a fixed latency later plus the given offsets."""
    inputs = [start + index * period for index in range(len(offsets_ps))]
    sinks = [time + latency + offset * 1e-3 for time, offset in zip(inputs, offsets_ps)]
    return inputs, sinks


# NOISE

@pytest.mark.parametrize("text, hertz, volts", [
    ("sine:100MHz:0.04", 1e8, 0.04),
    ("sine:1e8:40mV", 1e8, 0.04),
    ("sine:0.1GHz:0.04V", 1e8, 0.04),
    ("sine:250kHz:20mV", 2.5e5, 0.02),
    ("sine:1e6Hz:500uV", 1e6, 0.0005),
])
def test_noise_with_each_unit(text, hertz, volts):
    noise = jitter.parse_noise(text, 1.8)
    assert noise["frequency_hz"] == pytest.approx(hertz)
    assert noise["amplitude_v"] == pytest.approx(volts)


@pytest.mark.parametrize("text, message", [
    ("sine:100MHz", "not sine:FREQUENCY:AMPLITUDE"),
    ("square:100MHz:0.04", "not sine:FREQUENCY:AMPLITUDE"),
    ("sine:100MHz:0.04:0", "not sine:FREQUENCY:AMPLITUDE"),
    ("", "not sine:FREQUENCY:AMPLITUDE"),
    ("sine:fast:0.04", "is not a frequency"),
    ("sine:100M:0.04", "is not a frequency"),
    ("sine:100MHz:4OmV", "is not an amplitude"),
    ("sine:100MHz:40mA", "is not an amplitude"),
    ("sine:0Hz:0.04", "greater than zero"),
    ("sine:-100MHz:0.04", "greater than zero"),
    ("sine:100MHz:-0.04", "greater than zero"),
    ("sine:100MHz:0", "greater than zero"),
    ("sine:100MHz:1.8", "below VDD"),
    ("sine:100MHz:2V", "below VDD"),
])
def test_bad_noise_fails(text, message):
    with pytest.raises(jitter.NoiseError, match=message):
        jitter.parse_noise(text, 1.8)


def test_amplitude_just_below_vdd_is_taken():
    assert jitter.parse_noise("sine:100MHz:1.799", 1.8)["amplitude_v"] == pytest.approx(1.799)


# NOISE PHASES

@pytest.mark.parametrize("clock_mhz, step, phases", [
    (800.0, 45.0, [0.0, 22.5]),
    (400.0, 90.0, [0.0, 22.5, 45.0, 67.5]),
])
def test_phase_rule(clock_mhz, step, phases):
    found = jitter.phase_step(100e6, clock_mhz * 1e6)
    assert found == pytest.approx(step)
    assert jitter.run_phases(found, 32) == pytest.approx(phases)


def test_phase_rule_leaves_no_gap_above_the_limit():
    step = jitter.phase_step(137e6, 800e6)
    phases = jitter.run_phases(step, 32)
    seen = [value for phase in phases for value in jitter.seen_phases(step, 32, phase)]
    assert jitter.largest_gap(seen) <= jitter.PHASE_GAP_DEG + 1e-9
    fewer = [index * jitter.largest_gap(jitter.seen_phases(step, 32)) / (len(phases) - 1)
             for index in range(len(phases) - 1)] if len(phases) > 1 else []
    if fewer:
        seen = [value for phase in fewer for value in jitter.seen_phases(step, 32, phase)]
        assert jitter.largest_gap(seen) > jitter.PHASE_GAP_DEG


def test_noise_at_the_clock_frequency_needs_sixteen_runs():
    assert jitter.phase_step(800e6, 800e6) == 0.0
    assert jitter.run_phases(0.0, 32) == pytest.approx([22.5 * index for index in range(16)])


# RUN LENGTH

def test_run_length_at_800_and_400_mhz():
    fast = jitter.run_length(1.25, 100e6, 0.88)
    assert fast["warmup_ns"] == pytest.approx(3 * 1.25 + 0.88)
    assert fast["window_ns"] == pytest.approx(40.0)
    slow = jitter.run_length(2.5, 100e6, 0.88)
    assert slow["window_ns"] == pytest.approx(80.0)
    noise_bound = jitter.run_length(1.25, 50e6, 0.88)
    assert noise_bound["window_ns"] == pytest.approx(80.0)
    assert noise_bound["stop_ns"] == pytest.approx(80.0 + 3.75 + 0.88)


def test_one_mhz_noise_on_an_800_mhz_clock_stops():
    with pytest.raises(jitter.RunLengthError, match=r"3200 clock periods.*58 degrees.*lojit sta"):
        jitter.run_length(1.25, 1e6, 0.88)


def test_run_length_just_inside_and_just_past_128_periods():
    assert jitter.run_length(1.25, 25e6, 0.88)["clock_periods"] == pytest.approx(128)
    with pytest.raises(jitter.RunLengthError):
        jitter.run_length(1.25, 24.9e6, 0.88)


# PAIRING

def test_pairing_of_a_path_longer_than_a_period():
    inputs, sinks = synthetic([0.0] * 8, latency=2.9)
    pairs = jitter.pair_edges(inputs, sinks[:6], PERIOD, 2.9)
    assert [index for index, _, _ in pairs] == list(range(6))
    assert all(sink - start == pytest.approx(2.9) for _, start, sink in pairs)
    figures = jitter.figures(pairs, PERIOD, 100e6)
    assert figures["latency_mean_ns"] == pytest.approx(2.9)
    assert jitter.latency_passes(figures["latency_mean_ns"], 2.9)


def test_a_sink_paired_one_period_late_fails_the_latency_gate():
    inputs, sinks = synthetic([0.0] * 8, latency=2.9)
    pairs = jitter.pair_edges(inputs, sinks[1:7], PERIOD, 2.9 + PERIOD)
    figures = jitter.figures(pairs, PERIOD, 100e6)
    assert figures["latency_mean_ns"] == pytest.approx(2.9 + PERIOD)
    assert not jitter.latency_passes(figures["latency_mean_ns"], 2.9)


def test_pairing_refuses_a_missing_or_twice_paired_edge():
    inputs, sinks = synthetic([0.0] * 6)
    with pytest.raises(jitter.PairingError, match="does not hold"):
        jitter.pair_edges(inputs[:3], sinks, PERIOD, LATENCY)
    with pytest.raises(jitter.PairingError, match="two sink edges"):
        jitter.pair_edges(inputs, [sinks[1], sinks[1] + 0.1], PERIOD, LATENCY)
    with pytest.raises(jitter.PairingError, match="input edge 2"):
        jitter.pair_edges(inputs, [sinks[1], sinks[3]], PERIOD, LATENCY)
    with pytest.raises(jitter.PairingError):
        jitter.pair_edges([], sinks, PERIOD, LATENCY)


# FIGURES

@pytest.mark.parametrize("offsets, shortening", [
    ([0.0, 3.0, -1.0, 2.0, 0.0], 4.0),
    ([0.0, 2.0, -1.0, 3.0, 0.0], 3.0),
])
def test_every_figure_by_hand(offsets, shortening):
    inputs, sinks = synthetic(offsets)
    figures = jitter.figures(jitter.pair_edges(inputs, sinks, PERIOD, LATENCY), PERIOD, 100e6)
    assert figures["edges"] == 5
    assert figures["tie_pp_ps"] == pytest.approx(4.0, abs=1e-6)
    assert figures["latency_mean_ns"] == pytest.approx(LATENCY + 0.8e-3)
    assert figures["latency_min_ns"] == pytest.approx(LATENCY - 1e-3)
    assert figures["latency_max_ns"] == pytest.approx(LATENCY + 3e-3)
    assert figures["period_mean_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["period_rms_ps"] == pytest.approx(math.sqrt(38 / 4), abs=1e-6)
    assert figures["period_pp_ps"] == pytest.approx(7.0, abs=1e-6)
    assert figures["period_shortening_ps"] == pytest.approx(shortening, abs=1e-6)
    assert figures["cycle_rms_ps"] == pytest.approx(math.sqrt((49 + 49 + 25) / 3), abs=1e-6)
    assert figures["cycle_max_ps"] == pytest.approx(7.0, abs=1e-6)
    assert figures["period_pp_from_tie_ps"] == pytest.approx(2 * math.sin(math.pi / 8) * 4.0, abs=1e-6)


def test_period_rms_is_taken_about_the_mean():
    inputs, sinks = synthetic([0.0, 1.0, 2.0, 3.0, 4.0])
    figures = jitter.figures(jitter.pair_edges(inputs, sinks, PERIOD, LATENCY), PERIOD, 100e6)
    assert figures["period_mean_ps"] == pytest.approx(1.0, abs=1e-6)
    assert figures["period_rms_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["period_pp_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["period_shortening_ps"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["tie_pp_ps"] == pytest.approx(4.0, abs=1e-6)


def test_figures_need_three_edges():
    inputs, sinks = synthetic([0.0, 1.0])
    with pytest.raises(jitter.PairingError, match="at least 3"):
        jitter.figures(jitter.pair_edges(inputs, sinks, PERIOD, LATENCY), PERIOD, 100e6)


@pytest.mark.parametrize("inverts", [False, True])
def test_rising_and_falling_edges_are_kept_apart(inverts):
    rise_inputs, rise_sinks = synthetic([0.0, 6.0, 0.0, 6.0, 0.0, 6.0])
    fall_inputs, fall_sinks = synthetic([0.0, 1.0, 0.0, 1.0, 0.0, 1.0], latency=1.1, start=START + PERIOD / 2)
    inputs = {"rise": rise_inputs, "fall": fall_inputs}
    rise_sense, fall_sense = ("fall", "rise") if inverts else ("rise", "fall")
    sinks = {rise_sense: rise_sinks, fall_sense: fall_sinks}
    paired = jitter.paired_by_edge(inputs, sinks, inverts, PERIOD, {"rise": LATENCY, "fall": 1.1}, 0.0)
    rise = jitter.figures(paired["rise"], PERIOD, 100e6)
    fall = jitter.figures(paired["fall"], PERIOD, 100e6)
    assert rise["tie_pp_ps"] == pytest.approx(6.0, abs=1e-6)
    assert fall["tie_pp_ps"] == pytest.approx(1.0, abs=1e-6)
    assert rise["latency_mean_ns"] == pytest.approx(LATENCY + 3e-3)
    assert fall["latency_mean_ns"] == pytest.approx(1.1 + 0.5e-3)


def test_sinks_in_the_warmup_are_dropped():
    inputs, sinks = synthetic([50.0, 0.0, 1.0, 0.0, 1.0])
    paired = jitter.paired_by_edge({"rise": inputs, "fall": inputs}, {"rise": sinks, "fall": sinks}, False,
                                   PERIOD, {"rise": LATENCY, "fall": LATENCY}, sinks[1] - 0.01)
    assert [index for index, _, _ in paired["rise"]] == [1, 2, 3, 4]
    assert jitter.figures(paired["rise"], PERIOD, 100e6)["tie_pp_ps"] == pytest.approx(1.0, abs=1e-6)


def test_no_sink_after_the_warmup_fails():
    inputs, sinks = synthetic([0.0] * 4)
    with pytest.raises(jitter.PairingError, match="after the warm-up"):
        jitter.paired_by_edge({"rise": inputs, "fall": inputs}, {"rise": sinks, "fall": []}, False, PERIOD,
                              {"rise": LATENCY, "fall": LATENCY}, 0.0)


def figures_with(**values):
    base = {"edges": 32, "latency_mean_ns": 0.9, "latency_min_ns": 0.88, "latency_max_ns": 0.92,
            "tie_pp_ps": 40.0, "period_rms_ps": 5.0, "period_pp_ps": 15.0, "period_shortening_ps": 7.0,
            "cycle_rms_ps": 3.0, "cycle_max_ps": 6.0, "period_mean_ps": 0.0, "period_pp_from_tie_ps": 30.0}
    return dict(base, **values)


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_figure_over_phases_in_either_order(reverse):
    runs = [(0.0, figures_with(tie_pp_ps=40.0, period_rms_ps=6.0, latency_min_ns=0.87, latency_max_ns=0.92)),
            (22.5, figures_with(tie_pp_ps=45.0, period_rms_ps=5.0, latency_min_ns=0.88, latency_max_ns=0.93,
                                latency_mean_ns=0.92))]
    kept, phases = jitter.largest(runs[::-1] if reverse else runs)
    assert (kept["tie_pp_ps"], phases["tie_pp_ps"]) == (45.0, 22.5)
    assert (kept["period_rms_ps"], phases["period_rms_ps"]) == (6.0, 0.0)
    assert (kept["latency_min_ns"], phases["latency_min_ns"]) == (0.87, 0.0)
    assert (kept["latency_max_ns"], phases["latency_max_ns"]) == (0.93, 22.5)
    assert kept["latency_mean_ns"] == pytest.approx(0.91)


def test_convergence_just_inside_and_just_past_the_bound():
    coarse = figures_with()
    assert jitter.moved(coarse, figures_with(tie_pp_ps=40.199)) == []
    assert [key for key, _, _ in jitter.moved(coarse, figures_with(tie_pp_ps=40.2001))] == ["tie_pp_ps"]
    assert [key for key, _, _ in jitter.moved(coarse, figures_with(latency_mean_ns=0.9 - 0.2001e-3))] == \
        ["latency_mean_ns"]


# PREDICTION

def test_two_equal_stages_half_a_noise_period_apart_cancel():
    assert jitter.predicted_tie(50.0, [10.0, 10.0], [0.0, 5.0], 100e6) == pytest.approx(0.0, abs=1e-9)


def test_stages_at_one_arrival_give_the_dc_figure():
    assert jitter.predicted_tie(54.7, [10.0, 20.0, 25.0], [0.3, 0.3, 0.3], 100e6) == pytest.approx(54.7)
    assert jitter.predicted_tie(54.7, [54.7], [0.75], 100e6) == pytest.approx(54.7)


@pytest.mark.parametrize("stages, arrivals", [([30.0, 10.0], [0.0, 5.0]), ([10.0, 30.0], [0.0, 5.0])])
def test_unequal_stages_half_a_period_apart(stages, arrivals):
    assert jitter.predicted_tie(40.0, stages, arrivals, 100e6) == pytest.approx(20.0)


def test_stages_a_quarter_period_apart():
    assert jitter.predicted_tie(20.0, [10.0, 10.0], [0.0, 2.5], 100e6) == pytest.approx(20.0 / math.sqrt(2))


def test_stage_jitter_from_arrivals():
    found = jitter.stage_jitter([0.12, 0.25, 0.40], [0.11, 0.22, 0.35])
    assert found == pytest.approx([10.0, 20.0, 20.0])
    with pytest.raises(ValueError):
        jitter.stage_jitter([0.12, 0.25], [0.11])
    with pytest.raises(ValueError):
        jitter.predicted_tie(10.0, [0.0, 0.0], [0.1, 0.2], 100e6)


# GATES

def test_tie_gate_just_inside_and_just_past_ten_percent():
    assert jitter.tie_passes(54.99, 50.0) and jitter.tie_passes(45.01, 50.0)
    assert not jitter.tie_passes(55.01, 50.0) and not jitter.tie_passes(44.99, 50.0)


def test_tie_gate_at_the_two_picosecond_floor():
    assert jitter.tie_limit_ps(10.0) == 2.0 and jitter.tie_limit_ps(20.0) == 2.0
    assert jitter.tie_passes(11.99, 10.0) and jitter.tie_passes(8.01, 10.0)
    assert not jitter.tie_passes(12.01, 10.0) and not jitter.tie_passes(7.99, 10.0)


def test_latency_gate_just_inside_and_just_past_ten_percent():
    assert jitter.latency_passes(1.0999, 1.0) and jitter.latency_passes(0.9001, 1.0)
    assert not jitter.latency_passes(1.1001, 1.0) and not jitter.latency_passes(0.8999, 1.0)
    with pytest.raises(ValueError):
        jitter.latency_error(1.0, 0.0)
