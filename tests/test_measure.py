import math

import numpy as np
import pytest

from lojit.engine import measure
from lojit.engine.measure import MeasureError

HEADER = {"slew_derate_from_library": 1.0}
for sense in ("rise", "fall"):
    HEADER[f"input_threshold_pct_{sense}"] = 50.0
    HEADER[f"output_threshold_pct_{sense}"] = 50.0
    HEADER[f"slew_lower_threshold_pct_{sense}"] = 20.0
    HEADER[f"slew_upper_threshold_pct_{sense}"] = 80.0


# CROSSINGS

def test_crossing_on_a_line_is_exact():
    time = np.linspace(0, 1e-9, 11)
    values = 1.8 * time / 1e-9
    assert measure.crossing(time, values, 0.9, True) == pytest.approx(0.5e-9, rel=1e-12)


def test_crossing_between_samples_follows_the_curve():
    # coarse samples of an exponential; linear interpolation would be 2% off here
    tau = 100e-12
    time = np.linspace(0, 600e-12, 13)
    values = 1.8 * (1 - np.exp(-time / tau))
    exact = tau * math.log(2)
    found = measure.crossing(time, values, 0.9, True)
    linear = np.interp(0.9, values, time)
    assert abs(found - exact) < 0.25 * abs(linear - exact)
    assert found == pytest.approx(exact, rel=5e-3)


def test_crossing_sense_and_window():
    time = np.linspace(0, 4e-9, 401)
    values = np.where(time < 2e-9, 1.8 * np.clip((time - 0.5e-9) / 0.1e-9, 0, 1),
                      1.8 * np.clip(1 - (time - 2.5e-9) / 0.1e-9, 0, 1))
    assert measure.crossing(time, values, 0.9, True) == pytest.approx(0.55e-9, rel=1e-9)
    assert measure.crossing(time, values, 0.9, False) == pytest.approx(2.55e-9, rel=1e-9)
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing(time, values, 0.9, True, after=1e-9)
    with pytest.raises(MeasureError, match="no falling crossing"):
        measure.crossing(time, values, 0.9, False, before=2e-9)


def test_missing_crossing_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing(time, np.full(11, 0.5), 0.9, True)


@pytest.mark.parametrize("time, values, message", [
    ([], [], "fewer than two"),
    ([0.0], [0.0], "fewer than two"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "differ in shape"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], "not strictly increasing"),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0], "not finite"),
])
def test_garbled_or_empty_vectors_fail(time, values, message):
    with pytest.raises(MeasureError, match=message):
        measure.crossing(time, values, 0.9, True)


# EDGES

def ramp_pair(delay, out_full):
    """Input ramp 0-1.8 V in 100 ps at 1 ns; output a ramp of out_full seconds, centred delay later."""
    time = np.linspace(0, 3e-9, 30001)
    v_in = 1.8 * np.clip((time - 1e-9) / 100e-12, 0, 1)
    centre = 1.05e-9 + delay
    v_out = 1.8 * np.clip((time - centre) / out_full + 0.5, 0, 1)
    return time, v_in, v_out


def test_edge_figures_of_known_ramps():
    time, v_in, v_out = ramp_pair(40e-12, 200e-12)
    figures = measure.edge_figures(time, v_in, v_out, 1.8, HEADER, True, True, 0.5e-9, 3e-9)
    assert figures["delay"] == pytest.approx(40e-12, abs=1e-16)
    assert figures["slew"] == pytest.approx(0.6 * 200e-12, rel=1e-9)


def test_slew_is_divided_by_the_derate():
    time, v_in, v_out = ramp_pair(40e-12, 200e-12)
    header = dict(HEADER, slew_derate_from_library=0.75)
    figures = measure.edge_figures(time, v_in, v_out, 1.8, header, True, True, 0.5e-9, 3e-9)
    assert figures["slew"] == pytest.approx(0.6 * 200e-12 / 0.75, rel=1e-9)


def test_inverting_edge_is_measured_on_the_falling_output():
    time, v_in, v_out = ramp_pair(30e-12, 100e-12)
    figures = measure.edge_figures(time, v_in, 1.8 - v_out, 1.8, HEADER, True, False, 0.5e-9, 3e-9)
    assert figures["delay"] == pytest.approx(30e-12, abs=1e-16)
    with pytest.raises(MeasureError):
        measure.edge_figures(time, v_in, 1.8 - v_out, 1.8, HEADER, True, True, 0.5e-9, 3e-9)


# CONVERGENCE

def test_convergence_limit_is_the_larger_of_0p1_ps_and_0p1_percent():
    # 50 ps: 0.1 ps rules
    base = {"delay": 50e-12, "slew": 50e-12}
    assert measure.converged(base, {"delay": 50e-12 + 0.099e-12, "slew": 50e-12})
    assert not measure.converged(base, {"delay": 50e-12 + 0.101e-12, "slew": 50e-12})
    # 500 ps: 0.1% (0.5 ps) rules, for both figures and in either direction
    base = {"delay": 500e-12, "slew": 500e-12}
    assert measure.converged(base, {"delay": 500e-12, "slew": 500e-12 - 0.49e-12})
    assert not measure.converged(base, {"delay": 500e-12, "slew": 500e-12 - 0.51e-12})
    assert not measure.converged({"delay": 500e-12 - 0.51e-12, "slew": 500e-12}, base)


# CHARGE AND SETTLING

def test_charge_of_a_known_current():
    time = np.linspace(0, 1e-9, 101)
    current = np.where((time > 0.2e-9) & (time < 0.6e-9), 1e-3, 0.0)
    assert measure.charge(time, current, 0.0, 1e-9) == pytest.approx(0.4e-12, rel=0.03)
    assert measure.charge(time, np.full(101, 2e-3), 0.25e-9, 0.75e-9) == pytest.approx(1e-12, rel=1e-12)
    with pytest.raises(MeasureError):
        measure.charge(time, current, 0.5e-9, 2e-9)


def test_settled_just_inside_and_past_the_tolerance():
    time = np.array([0.0, 1e-9])
    assert measure.settled(time, np.array([1.8, 1.8 - 0.0179]), 1.8, 0.018, 1e-9)
    assert not measure.settled(time, np.array([1.8, 1.8 - 0.0181]), 1.8, 0.018, 1e-9)
    with pytest.raises(MeasureError):
        measure.settled(time, np.array([1.8, 1.8]), 1.8, 0.018, 2e-9)
