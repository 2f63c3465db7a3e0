"""Crossings, delays, slews and charge measured from simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def check_waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasureError(f"time and value vectors differ in shape: {time.shape} and {values.shape}")
    if time.size < 2:
        raise MeasureError("waveform has fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time vector is not strictly increasing")
    return time, values


def _hermite_slopes(time, values, i):
    """Monotone (Fritsch-Carlson) slopes at samples i and i+1."""

    def secant(k):
        return (values[k + 1] - values[k]) / (time[k + 1] - time[k])

    mid = secant(i)
    slopes = []
    for k in (i, i + 1):
        left = secant(k - 1) if k - 1 >= 0 else mid
        right = secant(k) if k + 1 < len(time) else mid
        if k == i:
            right = mid
        else:
            left = mid
        if left * right <= 0:
            slopes.append(0.0)
        else:
            slopes.append(2.0 / (1.0 / left + 1.0 / right))
    return slopes


def _interval_value(time, values, i, slopes, t):
    h = time[i + 1] - time[i]
    u = (t - time[i]) / h
    h00 = (1 + 2 * u) * (1 - u) ** 2
    h10 = u * (1 - u) ** 2
    h01 = u * u * (3 - 2 * u)
    h11 = u * u * (u - 1)
    return h00 * values[i] + h10 * h * slopes[0] + h01 * values[i + 1] + h11 * h * slopes[1]


def crossing(time, values, threshold, rising, after=None, before=None):
    """First time the waveform crosses threshold in the given sense inside [after, before].

    The crossing is found by bisection on a monotone cubic through the two samples that
    bracket the threshold, so it does not depend on where the simulator put its points."""
    time, values = check_waveform(time, values)
    start = 0 if after is None else int(np.searchsorted(time, after, side="left"))
    start = max(start - 1, 0)
    stop = len(time) - 1 if before is None else min(int(np.searchsorted(time, before, side="right")), len(time) - 1)
    sign = 1.0 if rising else -1.0
    above = sign * (values - threshold)
    for i in range(start, stop):
        if above[i] < 0 <= above[i + 1]:
            lower, upper = time[i], time[i + 1]
            if after is not None and upper < after:
                continue
            slopes = _hermite_slopes(time, values, i)
            for _ in range(80):
                middle = 0.5 * (lower + upper)
                if sign * (_interval_value(time, values, i, slopes, middle) - threshold) < 0:
                    lower = middle
                else:
                    upper = middle
            found = 0.5 * (lower + upper)
            if after is not None and found < after:
                continue
            if before is not None and found > before:
                break
            return found
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {threshold:.6g} V in the window")


def edge_figures(time, v_in, v_out, vdd, header, input_rising, output_rising, after, before):
    """Delay and slew of one output edge, in seconds, by the library's thresholds."""
    sense_in = "rise" if input_rising else "fall"
    sense_out = "rise" if output_rising else "fall"
    t_in = crossing(time, v_in, vdd * header[f"input_threshold_pct_{sense_in}"] / 100.0, input_rising, after, before)
    t_out = crossing(time, v_out, vdd * header[f"output_threshold_pct_{sense_out}"] / 100.0, output_rising,
                     after, before)
    low = vdd * header[f"slew_lower_threshold_pct_{sense_out}"] / 100.0
    high = vdd * header[f"slew_upper_threshold_pct_{sense_out}"] / 100.0
    first, second = (low, high) if output_rising else (high, low)
    t_first = crossing(time, v_out, first, output_rising, after, before)
    t_second = crossing(time, v_out, second, output_rising, t_first, before)
    slew = (t_second - t_first) / header["slew_derate_from_library"]
    return {"delay": t_out - t_in, "slew": slew, "t_in": t_in, "t_out": t_out}


def charge(time, current, start, stop):
    """Integral of current over [start, stop] by the trapezoid rule on the samples and the cut ends."""
    time, current = check_waveform(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"charge window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def settled(time, values, level, tolerance, at):
    """True when the waveform sits within tolerance of level at time `at`."""
    time, values = check_waveform(time, values)
    # the simulator may end a rounding error short of its stop time
    slack = 1e-6 * (time[-1] - time[0])
    if not time[0] <= at <= time[-1] + slack:
        raise MeasureError(f"time {at:.4g} s lies outside the waveform")
    at = min(at, time[-1])
    return abs(float(np.interp(at, time, values)) - level) <= tolerance


def converged(coarse, fine, rel=1e-3, abs_s=0.1e-12):
    """A rerun at half the step agrees when every figure moves by less than 0.1 ps or 0.1%."""
    for key in ("delay", "slew"):
        a, b = coarse[key], fine[key]
        if abs(a - b) >= max(abs_s, rel * abs(b)):
            return False
    return True
