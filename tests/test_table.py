import cmath
import math

import numpy as np
import pytest

from lojit.model import table

NOISE_HZ = 1e8
PERIOD_NS = 1.25


# FIT

def sequence(s_ps, theta_deg, count=32, offset_ns=0.15, period_ns=PERIOD_NS, noise=0.0, start_ns=3.0):
    times = start_ns + np.arange(count) * period_ns
    latencies = offset_ns + s_ps * 1e-3 * np.sin(2 * math.pi * NOISE_HZ * times * 1e-9 + math.radians(theta_deg))
    latencies = latencies + noise * 1e-3 * np.cos(7 * np.arange(count))
    return times, latencies


@pytest.mark.parametrize("theta", [-170.0, -30.0, 0.0, 75.0, 180.0])
def test_the_fit_finds_amplitude_phase_and_offset(theta):
    fit = table.fit_sinusoid(*sequence(5.0, theta), NOISE_HZ)
    assert fit["s_ps"] == pytest.approx(5.0, abs=1e-9)
    assert math.cos(math.radians(fit["theta_deg"] - theta)) == pytest.approx(1.0, abs=1e-12)
    assert fit["latency_ns"] == pytest.approx(0.15, abs=1e-12)
    assert fit["residual_ps"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("share, good", [(0.0499, True), (0.0501, False)])
def test_a_residual_just_inside_and_just_past_five_percent(share, good):
    times, latencies = sequence(10.0, 20.0, count=64)
    # a disturbance with nothing of the offset, sine or cosine in it leaves the fit as it was and adds
    # exactly its own RMS to the residual
    angle = 2 * math.pi * NOISE_HZ * times * 1e-9
    columns = np.column_stack([np.ones_like(angle), np.sin(angle), np.cos(angle)])
    disturbance = np.cos(2.3 * np.arange(64))
    disturbance -= columns @ np.linalg.lstsq(columns, disturbance, rcond=None)[0]
    disturbance /= np.sqrt(np.mean(disturbance ** 2))
    fit = table.fit_sinusoid(times, latencies + share * 10.0 * 1e-3 * disturbance, NOISE_HZ)
    assert fit["s_ps"] == pytest.approx(10.0, abs=1e-9)
    assert fit["residual_ps"] == pytest.approx(share * 10.0, rel=1e-9)
    assert table.fit_is_good(fit) is good


def test_too_few_or_garbled_edges_fail():
    times, latencies = sequence(5.0, 0.0, count=7)
    with pytest.raises(table.TableError, match="at least 8 edges"):
        table.fit_sinusoid(times, latencies, NOISE_HZ)
    times, latencies = sequence(5.0, 0.0)
    latencies[3] = float("nan")
    with pytest.raises(table.TableError, match="finite"):
        table.fit_sinusoid(times, latencies, NOISE_HZ)
    with pytest.raises(table.TableError, match="with a time each"):
        table.fit_sinusoid(times[:-1], latencies, NOISE_HZ)


@pytest.mark.parametrize("noise_mhz, clock_mhz, phases", [
    (100, 800, 8), (100, 500, 5), (100, 400, 4), (100, 1000 / 3, 10), (100, 250, 5), (400, 800, 2), (800, 800, 1),
    (300, 800, 8), (200, 800, 4)])
def test_distinct_phases_of_the_clock_edges(noise_mhz, clock_mhz, phases):
    assert table.distinct_phases(noise_mhz * 1e6, clock_mhz * 1e6) == phases


def test_period_figures_of_a_sampled_sinusoid_by_hand():
    # P_k = S (sin(w t + w T) - sin(w t)) swings by 2 S sin(pi f / F); at f / F = 1/8 that is 0.7654 S
    found = table.sampled_periods(5.0, 1e8, 8e8)
    assert found["period_pp_ps"] == pytest.approx(4 * 5.0 * math.sin(math.pi / 8))
    assert found["period_rms_ps"] == pytest.approx(2 * 5.0 * math.sin(math.pi / 8) / math.sqrt(2))
    # the clock sees eight noise phases; the worst of them over a sweep of the noise phase
    times = np.arange(801) * 1.25e-9
    spans, squares = [], []
    for phase in np.linspace(0, 2 * math.pi, 721):
        periods = np.diff(5.0 * np.sin(2 * math.pi * 1e8 * times + phase))
        spans.append(periods.max() - periods.min())
        squares.append(np.sqrt(np.mean(periods ** 2)))
    assert max(spans) == pytest.approx(found["period_pp_ps"], rel=1e-6)
    assert max(squares) == pytest.approx(found["period_rms_ps"], rel=1e-3)


# LOOK-UP

AXES = ([0.02, 0.06, 0.10], [400.0, 800.0], [0.015, 0.02, 0.03])


def plane(a, c, l):
    """A table value whose every corner differs, with squares in every axis, so that an interval other
    than the one around the point interpolates to another value."""
    return 100 * a + 0.01 * c + 300 * l + 5 * a * c / 800 + 2000 * a * l + 0.1 * c * l \
        + 900 * a * a + 2e-5 * c * c + 4e4 * l * l


def made_table(function=plane):
    return [[[function(a, c, l) for l in AXES[2]] for c in AXES[1]] for a in AXES[0]]


def by_hand(point):
    """Trilinear interpolation written out from the eight corners around the point."""
    result = 0.0
    lows = []
    for axis, value in zip(AXES, point):
        index = max(k for k in range(len(axis) - 1) if axis[k] <= value)
        lows.append((index, (value - axis[index]) / (axis[index + 1] - axis[index])))
    for da in (0, 1):
        for dc in (0, 1):
            for dl in (0, 1):
                weight = 1.0
                for (index, share), upper in zip(lows, (da, dc, dl)):
                    weight *= share if upper else 1 - share
                corner = [AXES[n][lows[n][0] + d] for n, d in enumerate((da, dc, dl))]
                result += weight * plane(*corner)
    return result


@pytest.mark.parametrize("point", [
    (0.03, 500.0, 0.017),      # off the grid in every axis, first intervals
    (0.09, 700.0, 0.027),      # the last interval of every axis
    (0.04, 800.0, 0.025),      # on the grid in clock
    (0.10, 400.0, 0.015),      # a corner
])
def test_look_up_against_a_hand_interpolation(point):
    made = {"axes": dict(zip(table.AXES, AXES)),
            "edges": {"rise": {"s_ps": made_table(), "theta_deg": made_table(lambda a, c, l: 10.0)}}}
    s_ps, theta = table.look_up(made, "rise", *point)
    assert s_ps == pytest.approx(by_hand(point), rel=1e-12)
    assert theta == pytest.approx(10.0)
    # the value itself is not linear, so a point off the grid differs from it
    if point == (0.03, 500.0, 0.017):
        assert abs(s_ps - plane(*point)) > 0.01


def test_the_corners_of_the_made_table_all_differ():
    values = [value for plane_values in made_table() for row in plane_values for value in row]
    assert len(set(round(value, 9) for value in values)) == len(values)


@pytest.mark.parametrize("point, message", [
    ((0.019, 500.0, 0.02), "amplitude_v 0.019 lies outside the table's 0.02 to 0.1"),
    ((0.101, 500.0, 0.02), "amplitude_v 0.101 lies outside"),
    ((0.04, 399.0, 0.02), "clock_mhz 399 lies outside the table's 400 to 800"),
    ((0.04, 801.0, 0.02), "clock_mhz 801 lies outside"),
    ((0.04, 500.0, 0.0149), "load_pf 0.0149 lies outside the table's 0.015 to 0.03"),
    ((0.04, 500.0, 0.0301), "load_pf 0.0301 lies outside"),
    ((0.04, float("nan"), 0.02), "clock_mhz nan is not a number"),
])
def test_a_point_outside_the_table_is_refused_naming_the_axis(point, message):
    with pytest.raises(table.TableError, match=message.replace("(", "\\(")):
        table.interpolate(AXES, made_table(), point)


def test_a_missing_table_value_fails():
    values = made_table()
    values[1][0][1] = None
    with pytest.raises(table.TableError, match="no value"):
        table.interpolate(AXES, values, (0.05, 500.0, 0.018))


def test_a_single_clock_axis_takes_its_own_clock_only():
    axes = (AXES[0], [800.0], AXES[2])
    values = [[[plane(a, 800.0, l) for l in AXES[2]]] for a in AXES[0]]
    # half-way between the amplitude corners, on the grid in load
    expected = (plane(0.02, 800.0, 0.02) + plane(0.06, 800.0, 0.02)) / 2
    assert table.interpolate(axes, values, (0.04, 800.0, 0.02)) == pytest.approx(expected)
    with pytest.raises(table.TableError, match="clock_mhz 500 lies outside the table's 800 to 800"):
        table.interpolate(axes, values, (0.04, 500.0, 0.02))


def test_phase_lags_are_interpolated_across_the_wrap():
    axes = ([0.02, 0.06], [800.0], [0.02, 0.03])
    made = {"axes": dict(zip(table.AXES, axes)),
            "edges": {"rise": {"s_ps": [[[1.0, 2.0]], [[3.0, 4.0]]], "theta_deg": [[[170.0, -170.0]], [[170.0, -170.0]]]}}}
    s_ps, theta = table.look_up(made, "rise", 0.04, 800.0, 0.025)
    assert s_ps == pytest.approx(2.5)
    assert math.cos(math.radians(theta - 180.0)) == pytest.approx(1.0)
    made["edges"]["rise"]["theta_deg"][0][0][0] = None
    assert table.look_up(made, "rise", 0.04, 800.0, 0.025)[1] is None


def test_an_unknown_phase_lag_counts_only_at_a_corner_that_the_point_uses():
    made = {"axes": dict(zip(table.AXES, AXES)),
            "edges": {"rise": {"s_ps": made_table(), "theta_deg": made_table(lambda a, c, l: 40.0)}}}
    made["edges"]["rise"]["theta_deg"][2][1][2] = None      # 0.10 V, 800 MHz, 30 fF
    assert table.look_up(made, "rise", 0.03, 500.0, 0.017)[1] == pytest.approx(40.0)
    assert table.look_up(made, "rise", 0.09, 700.0, 0.027)[1] is None
    # on the grid next to it the corner takes no share
    assert table.look_up(made, "rise", 0.06, 800.0, 0.03)[1] == pytest.approx(40.0)


# PATH

def test_a_phasor_sum_by_hand():
    # two stages of 3 and 4 ps, a quarter noise period apart at 100 MHz with equal lags: |3 + 4j| = 5
    tie, how = table.phasor_sum([(3.0, 10.0, 0.0), (4.0, 10.0, 2.5)], 1e8)
    assert how == "phasor" and tie == pytest.approx(10.0)
    # half a period apart they cancel down to the difference, and a lag of 180 degrees adds them again
    assert table.phasor_sum([(3.0, 0.0, 0.0), (4.0, 0.0, 5.0)], 1e8)[0] == pytest.approx(2.0)
    assert table.phasor_sum([(3.0, 0.0, 0.0), (4.0, 180.0, 5.0)], 1e8)[0] == pytest.approx(14.0)


def test_stages_in_phase_give_the_plain_sum_and_an_unknown_phase_takes_it():
    stages = [(2.0, 30.0, 0.13), (3.0, 30.0, 0.13), (5.0, 30.0, 0.13)]
    assert table.phasor_sum(stages, 1e8)[0] == pytest.approx(20.0)
    spread = [(2.0, 30.0, 0.13), (3.0, None, 0.9), (5.0, 80.0, 2.0)]
    assert table.phasor_sum(spread, 1e8) == (pytest.approx(20.0), "in phase")


def test_a_quadrature_sum_would_read_short():
    stages = [(5.0, 180.0, 0.14 * index) for index in range(1, 7)]
    tie = table.phasor_sum(stages, 1e8)[0]
    expected = 2 * abs(sum(5.0 * cmath.exp(1j * (math.pi + 2 * math.pi * 1e8 * 0.14e-9 * index)) for index in range(1, 7)))
    assert tie == pytest.approx(expected)
    assert tie > 2 * math.sqrt(6 * 25.0) * 2


def test_an_empty_path_fails():
    with pytest.raises(table.TableError, match="one stage or more"):
        table.phasor_sum([], 1e8)
