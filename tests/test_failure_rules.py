import numpy as np
import pytest

from lojit.library import characterize, driver

HEADER = {"slew_derate_from_library": 1.0}
for _sense in ("rise", "fall"):
    HEADER.update({f"input_threshold_pct_{_sense}": 50.0, f"output_threshold_pct_{_sense}": 50.0,
                   f"slew_lower_threshold_pct_{_sense}": 20.0, f"slew_upper_threshold_pct_{_sense}": 80.0})
VDD = 1.8
ARC = {"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate", "when": None}
FUNCTION = "!(A&B)"
# lopsided on purpose: a long top tail, as a real inverter edge has
SHAPE = driver.check_shape({"cell": "sky130_fd_sc_hd__clkinv_4", "points": [[-1.0, 0.0], [-0.5, 0.2], [0.0, 0.5], [0.5, 0.8], [2.0, 1.0]],
                            "ratio_10_90_to_20_80": 2.0, "rise_fall_difference": 0.0, "deck_sha256": "0" * 64,
                            "pulse_transitions": 3}, "the stub shape")


class StubDeck:
    """Stands in for CellDeck: a smooth output edge whose delay and end level are set per test."""

    def __init__(self, delay=lambda state, step: 20e-12, final=1.0, start=0.0, settle_after=0.0,
                 cap=2e-15, function=FUNCTION, input_miss=(0.0, 0.0)):
        self.cell = "stub"
        self.function = function
        self.header = HEADER
        self.shape = SHAPE
        self.temperature = 25.0
        self.delay = delay
        self.final = final                 # share of the swing the output reaches
        self.start = start                 # share of the swing away from its rail in the DC state
        self.settle_after = settle_after   # windows shorter than this end before the output arrives
        self.cap = cap
        self.input_miss = input_miss       # volts off the input's start and end levels
        self.calls = []
        self.checked = []                  # whether each run was offered an early end
        self.runs = self.hits = self.reruns = self.doublings = self.step_retries = self.points = 0
        self.progress = None

    def simulate(self, related_pin, vdd, t2080, window, load, pin, state, max_step, rising, finished=None):
        self.calls.append((window, max_step, rising, dict(state)))
        self.checked.append(finished is not None)
        t50, stop = characterize.edge_timing(self.shape, t2080, window)
        edge_end = characterize.START + self.shape["span"] * t2080
        time = np.linspace(0.0, stop, 4001)

        # input through the shape, the pin a plain capacitor on it
        points = driver.stretched(self.shape, t2080, characterize.START)
        input_share = np.interp(time, [t for t, _ in points], [s for _, s in points])
        v_in = vdd * (input_share if rising else 1.0 - input_share)
        v_in = v_in + self.input_miss[0] * (1.0 - input_share) + self.input_miss[1] * input_share
        current = -self.cap * np.gradient(v_in, time)

        centre = t50 + self.delay(state, max_step)
        share = 0.5 * (1.0 + np.tanh((time - centre) / 10e-12))
        if window < self.settle_after:
            share = np.where(time > edge_end + 0.5 * window, 0.3, share)
        share = self.start + (self.final - self.start) * share
        output_rising = characterize.output_rises_with_input(self.function, related_pin, state) == rising
        v_out = vdd * (share if output_rising else 1.0 - share)
        self.runs += 1
        return {"time": time, "input": v_in, "output": v_out, "current": current}, stop


def edges_of(calls, rising):
    return [call for call in calls if call[2] == rising]


# WINDOW

def test_a_clean_point_measures_both_edges_and_the_capacitance():
    deck = StubDeck()
    point = characterize.measure_point(deck, "A", VDD, 0.05, 0.001, "Y", FUNCTION, {"B": True}, 1.0)
    assert point["edges"]["rise"]["delay"] == pytest.approx(20e-12, abs=0.05e-12)
    assert point["edges"]["fall"]["delay"] == pytest.approx(20e-12, abs=0.05e-12)
    assert point["cap_rise"] == pytest.approx(2e-15, rel=1e-3)
    assert point["cap_fall"] == pytest.approx(2e-15, rel=1e-3)
    assert deck.doublings == 0


def test_a_missing_crossing_fails_after_the_last_doubling():
    deck = StubDeck(final=0.0)
    with pytest.raises(characterize.PointError, match="3 doublings"):
        characterize.measure_point(deck, "A", VDD, 0.05, 0.001, "Y", FUNCTION, {"B": True}, 1.0)
    windows = [call[0] for call in edges_of(deck.calls, True)]
    assert len(windows) == characterize.MAX_DOUBLINGS + 1
    assert windows[-1] == pytest.approx(windows[0] * 2 ** characterize.MAX_DOUBLINGS)


def test_an_output_short_of_its_rail_fails_the_point():
    # every crossing is found, but the output ends at 95% of the swing
    deck = StubDeck(final=0.95)
    with pytest.raises(characterize.PointError, match="rail"):
        characterize.measure_point(deck, "A", VDD, 0.05, 0.001, "Y", FUNCTION, {"B": True}, 1.0)


def test_an_output_that_does_not_start_at_its_rail_fails_the_point():
    deck = StubDeck(start=0.05)
    with pytest.raises(characterize.PointError, match="does not start"):
        characterize.measure_point(deck, "A", VDD, 0.05, 0.001, "Y", FUNCTION, {"B": True}, 1.0)


def test_a_short_window_doubles_until_the_output_settles():
    first = characterize.first_window(driver.edge_2080(0.05e-9, HEADER), 0.001)
    deck = StubDeck(settle_after=3 * first)
    point = characterize.measure_point(deck, "A", VDD, 0.05, 0.001, "Y", FUNCTION, {"B": True}, 1.0)
    assert point["edges"]["fall"]["window"] == pytest.approx(4 * first)
    assert deck.doublings == 4      # two for each input edge


def test_a_point_offers_its_runs_an_early_end_and_a_whole_run_does_not():
    deck = StubDeck()
    characterize.measure_point(deck, "A", VDD, 0.05, 0.001, "Y", FUNCTION, {"B": True}, 1.0)
    assert deck.checked == [True, True]
    figures = characterize.measure_edge(deck, "A", VDD, 0.05, 0.001, "Y", FUNCTION, {"B": True}, 1.0, True,
                                        whole_run=True)
    assert deck.checked == [True, True, False]
    assert figures["delay"] == pytest.approx(20e-12, abs=0.5e-12)


# INPUT LEVELS

@pytest.mark.parametrize("miss, passes", [(0.17e-3, True), (0.19e-3, False), (-0.19e-3, False)])
@pytest.mark.parametrize("where", [0, 1])
def test_an_input_off_its_levels_fails_the_point(miss, passes, where):
    # the limit is 1e-4 of 1.8 V, 0.18 mV, at time 0 and at the stop time
    deck = StubDeck(input_miss=(miss, 0.0) if where == 0 else (0.0, miss))
    if passes:
        characterize.measure_point(deck, "A", VDD, 0.05, 0.001, "Y", FUNCTION, {"B": True}, 1.0)
    else:
        with pytest.raises(characterize.PointError, match="did not take the point's levels"):
            characterize.measure_point(deck, "A", VDD, 0.05, 0.001, "Y", FUNCTION, {"B": True}, 1.0)


# EARLY END OF A RUN

CHECK = characterize.CHECK_EVERY
EDGE_END = 200e-12


def checked_run(input_rising=True, output_rising=False, points=400):
    """A run cut at a check: the input edge over at 200 ps, the output edge centred at 150 ps."""
    time = np.linspace(0.0, 1e-9, points)
    share_in = np.clip((time - 50e-12) / 150e-12, 0.0, 1.0)
    share_out = 0.5 * (1.0 + np.tanh((time - 150e-12) / 15e-12))
    v_in = VDD * (share_in if input_rising else 1.0 - share_in)
    v_out = VDD * (share_out if output_rising else 1.0 - share_out)
    return time, v_in, v_out


def may_end(time, v_in, v_out, input_rising=True, output_rising=False, edge_end=EDGE_END):
    return characterize.run_may_end(time, v_in, v_out, VDD, HEADER, input_rising, output_rising, edge_end)


@pytest.mark.parametrize("input_rising,output_rising", [(True, False), (False, True), (True, True), (False, False)])
def test_a_settled_run_may_end_at_a_check_in_every_sense(input_rising, output_rising):
    assert may_end(*checked_run(input_rising, output_rising), input_rising, output_rising)


def test_a_run_may_not_end_before_its_input_edge_is_over():
    time, v_in, v_out = checked_run()
    assert may_end(time, v_in, v_out, edge_end=time[-1])
    assert not may_end(time, v_in, v_out, edge_end=time[-1] * (1 + 1e-9))


@pytest.mark.parametrize("miss,ends", [(0.99e-4, True), (1.01e-4, False)])
def test_a_run_may_not_end_with_its_input_off_its_final_level(miss, ends):
    time, v_in, v_out = checked_run()
    v_in = v_in.copy()
    v_in[-1] -= miss * VDD
    assert may_end(time, v_in, v_out) is ends


def off_the_rail(vectors, index, share):
    time, v_in, v_out = vectors
    v_out = v_out.copy()
    v_out[index] = share * VDD
    return time, v_in, v_out


@pytest.mark.parametrize("inside", [True, False])
def test_the_output_sits_at_its_rail_for_the_inner_stage_time(inside):
    # 2.5 ps a point, so the last 0.4 ns holds more points than a check
    vectors = checked_run(points=400)
    time = vectors[0]
    first = int(np.searchsorted(time, time[-1] - characterize.INNER_STAGES))
    assert len(time) - first > CHECK
    index = first if inside else first - 1
    assert may_end(*off_the_rail(vectors, index, 0.0101)) is not inside
    assert may_end(*off_the_rail(vectors, index, 0.0099))


@pytest.mark.parametrize("back,ends", [(CHECK, False), (CHECK + 1, True)])
def test_the_output_sits_at_its_rail_over_the_last_check_of_points(back, ends):
    # 5 ps a point, so the last check of points spans more than 0.4 ns
    vectors = checked_run(points=200)
    time = vectors[0]
    assert time[-1] - time[-CHECK - 1] > characterize.INNER_STAGES
    assert may_end(*off_the_rail(vectors, -back, 0.0101)) is ends
    assert may_end(*off_the_rail(vectors, -back, 0.0099))


@pytest.mark.parametrize("name,value", [("SETTLE_TOLERANCE", 0.005), ("SWING_TOLERANCE", 2e-4),
                                        ("INNER_STAGES", 0.3e-9), ("CHECK_EVERY", 50)])
def test_the_rule_of_an_early_end_is_in_the_cache_key(monkeypatch, name, value):
    rule = characterize.early_end_rule()
    monkeypatch.setattr(characterize, name, value)
    assert characterize.early_end_rule() != rule


def test_a_run_may_not_end_without_its_crossings():
    time, v_in, v_out = checked_run()
    # an output that sat at its final rail all along has no crossing to measure
    assert not may_end(time, v_in, np.zeros_like(v_out))
    # nor may a run whose input never crossed its threshold in the run
    assert not may_end(time, np.full_like(v_in, VDD), v_out)


def test_a_garbled_run_may_not_end():
    time, v_in, v_out = checked_run()
    for vectors in ((time, v_in, np.where(time > 100e-12, np.nan, v_out)),
                    (time[::-1], v_in, v_out), (time, v_in[:-1], v_out)):
        assert not may_end(*vectors)


# TIMESTEP

def test_a_point_that_never_converges_fails_after_the_last_halving():
    # the delay moves by 2 ps for every halving of the step, far past 0.1 ps
    deck = StubDeck(delay=lambda state, step: 20e-12 + 2e-12 * np.log2(step / 1e-12))
    with pytest.raises(characterize.PointError, match="no convergence"):
        characterize.converged_point(deck, "A", VDD, 0.05, 0.001, "Y", FUNCTION, {"B": True})
    steps = sorted({call[1] for call in deck.calls}, reverse=True)
    assert len(steps) == characterize.MAX_HALVINGS + 2


def test_a_point_that_converges_keeps_its_step():
    deck = StubDeck()
    point, factor = characterize.converged_point(deck, "A", VDD, 0.05, 0.001, "Y", FUNCTION, {"B": True})
    assert factor == 1.0
    assert point["factor"] == 1.0


def test_convergence_just_inside_and_just_past_its_limit():
    coarse = {"delay": 100e-12, "slew": 50e-12}
    assert characterize.measure.converged(coarse, {"delay": 100.09e-12, "slew": 50e-12})
    assert not characterize.measure.converged(coarse, {"delay": 100.11e-12, "slew": 50e-12})
    assert not characterize.measure.converged(coarse, {"delay": 100e-12, "slew": 49.89e-12})


# SIDE STATES

MUX = "(A0&!S) | (A1&S)"
MUX_ARC = {"related_pin": "A0", "pin": "X", "timing_sense": "positive_unate", "when": None}


@pytest.mark.parametrize("slow", [False, True])
def test_the_slowest_side_state_is_kept(slow):
    states = characterize.side_states(MUX, ["A0", "A1", "S"], "A0")
    assert [state["A1"] for state in states] == [False, True]

    def delay(state, step):
        return 30e-12 if state["A1"] == slow else 10e-12

    deck = StubDeck(delay=delay, function=MUX)
    tables, _, _ = characterize.characterize_group(deck, MUX_ARC, MUX, states, VDD, [0.01, 0.1], [0.001, 0.01], [])
    factors = {characterize.state_text(state): 1.0 for state in states}
    figures = characterize.slowest_point(deck, MUX_ARC, MUX, states, factors, VDD, 0.05, 0.005)
    for name in ("cell_rise", "cell_fall"):
        for row in tables[name]:
            for value in row:
                assert value == pytest.approx(0.030, abs=0.05e-3)
        assert figures[name] == pytest.approx(0.030, abs=0.05e-3)


# CAPACITANCE

def test_capacitance_is_written_at_the_index_slew_nearest_50ps():
    assert characterize.cap_slew_index([0.01, 0.0231, 0.0531, 0.1225]) == 2
    assert characterize.cap_slew_index([0.01, 0.0456, 0.0531, 0.1225]) == 2
    assert characterize.cap_slew_index([0.01, 0.045, 0.055]) == 1       # a tie takes the lower
    assert characterize.cap_slew_index([0.2, 1.5]) == 0


# MAX CAPACITANCE

def timing(rise_last_row, fall_last_row, loads=(0.001, 0.01, 0.1)):
    rows = len(rise_last_row)
    return {"related_pin": "A", "index_2": list(loads),
            "rise_transition": [[0.01] * rows, list(rise_last_row)],
            "fall_transition": [[0.01] * rows, list(fall_last_row)]}


def test_max_capacitance_stays_at_the_last_load_while_within_the_limit():
    assert characterize.max_capacitance([timing([0.2, 0.5, 1.5], [0.2, 0.4, 1.2])], 1.5) == 0.1


def test_max_capacitance_just_past_the_limit_interpolates_between_loads():
    limit = characterize.max_capacitance([timing([0.2, 0.5, 1.5001], [0.2, 0.4, 1.2])], 1.5)
    assert limit < 0.1
    assert limit == pytest.approx(0.01 + (1.0 / 1.0001) * 0.09)


@pytest.mark.parametrize("order", [0, 1])
def test_max_capacitance_takes_the_least_over_edges_and_groups(order):
    fast = timing([0.2, 0.5, 1.0], [0.2, 0.4, 1.0])
    slow = timing([0.2, 0.5, 1.0], [0.2, 0.5, 2.5])       # fall reaches 1.5 ns halfway to 0.1 pF
    groups = [fast, slow] if order == 0 else [slow, fast]
    assert characterize.max_capacitance(groups, 1.5) == pytest.approx(0.055)


def test_max_capacitance_fails_when_even_the_smallest_load_is_too_slow():
    with pytest.raises(characterize.PointError, match="smallest load"):
        characterize.max_capacitance([timing([1.6, 2.0, 3.0], [0.2, 0.4, 1.2])], 1.5)
