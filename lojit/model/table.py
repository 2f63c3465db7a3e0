"""The jitter model's arithmetic: a sinusoid fitted to a stage's latency sequence, look-up in its table,
and stages added along a path."""

import cmath
import math
from fractions import Fraction

import numpy as np

MIN_PHASES = 4              # distinct noise phases that the edges must see for a fit
RESIDUAL_SHARE = 0.05       # residual RMS of a fit, of its amplitude S
AXES = ("amplitude_v", "clock_mhz", "load_pf")


class TableError(ValueError):
    pass


# FIT

def distinct_phases(noise_hz, clock_hz):
    """q of f/F = p/q in lowest terms: the count of distinct noise phases that the clock edges see."""
    if not (noise_hz > 0 and clock_hz > 0):
        raise TableError(f"noise {noise_hz} Hz and clock {clock_hz} Hz must be positive")
    return Fraction(noise_hz / clock_hz).limit_denominator(1000).denominator


def fit_sinusoid(times_ns, latencies_ns, noise_hz):
    """L_k = L0 + S sin(2 pi f t_k + theta) by least squares. Returns S and the residual RMS in ps, theta in
    degrees and L0 in ns."""
    times = np.asarray(times_ns, dtype=float) * 1e-9
    latencies = np.asarray(latencies_ns, dtype=float)
    if times.shape != latencies.shape or times.ndim != 1 or len(times) < 2 * MIN_PHASES:
        raise TableError(f"a fit needs at least {2 * MIN_PHASES} edges with a time each, not {len(latencies)}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(latencies))):
        raise TableError("a fit needs finite edge times and latencies")
    angle = 2 * math.pi * noise_hz * times
    columns = np.column_stack([np.ones_like(angle), np.sin(angle), np.cos(angle)])
    (offset, sine, cosine), *_ = np.linalg.lstsq(columns, latencies, rcond=None)
    residual = latencies - columns @ np.array([offset, sine, cosine])
    return {"s_ps": float(math.hypot(sine, cosine) * 1e3), "theta_deg": float(math.degrees(math.atan2(cosine, sine))),
            "latency_ns": float(offset), "residual_ps": float(np.sqrt(np.mean(residual ** 2)) * 1e3)}


def fit_is_good(fit):
    return bool(fit["residual_ps"] <= RESIDUAL_SHARE * fit["s_ps"])


def sampled_periods(s_ps, noise_hz, clock_hz):
    """Period p-p and RMS in ps of a latency S sin(2 pi f t + theta) sampled at the clock, at its worst
    phase."""
    swing = 2 * s_ps * abs(math.sin(math.pi * noise_hz / clock_hz))
    return {"period_pp_ps": 2 * swing, "period_rms_ps": swing / math.sqrt(2)}


# LOOK-UP

def bracket(axis, value, name):
    """Index of the interval that holds value and the share of the way along it; outside the axis is
    refused with its name and range."""
    if not axis:
        raise TableError(f"the {name} axis is empty")
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{name} {value!r} is not a number")
    low, high = axis[0], axis[-1]
    tolerance = 1e-9 * max(1.0, abs(high))
    if value < low - tolerance or value > high + tolerance:
        raise TableError(f"{name} {value:g} lies outside the table's {low:g} to {high:g}")
    if len(axis) == 1:
        return 0, 0.0
    index = min(max(int(np.searchsorted(axis, value, side="right")) - 1, 0), len(axis) - 2)
    share = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, min(max(share, 0.0), 1.0)


def corners(axes, point):
    """(weight, index) of each table corner that a point takes a share of."""
    brackets = [bracket(axis, value, name) for axis, value, name in zip(axes, point, AXES)]
    found = []
    for corner in range(8):
        weight, index = 1.0, []
        for axis_number, (start, share) in enumerate(brackets):
            upper = (corner >> axis_number) & 1
            if upper and len(axes[axis_number]) == 1:
                weight = 0.0
                break
            weight *= share if upper else 1.0 - share
            index.append(start + upper)
        if weight > 0.0:
            found.append((weight, tuple(index)))
    return found


def interpolate(axes, values, point):
    """Linear in each axis of a table values[i][j][k] over axes (a, b, c) at point (x, y, z)."""
    total = 0.0
    for weight, index in corners(axes, point):
        entry = values[index[0]][index[1]][index[2]]
        if entry is None or not math.isfinite(entry):
            raise TableError(f"the table has no value at {dict(zip(AXES, index))}")
        total += weight * entry
    return total


def unwrapped(angles_deg, reference):
    """Each angle moved by whole turns to within half a turn of the reference."""
    return [None if angle is None else angle - 360.0 * round((angle - reference) / 360.0) for angle in angles_deg]


def look_up(table, edge, amplitude, clock_mhz, load_pf):
    """S in ps and the phase lag in degrees (None where unknown) of one edge, linear in each axis."""
    axes = [table["axes"][name] for name in AXES]
    point = (amplitude, clock_mhz, load_pf)
    values = table["edges"][edge]
    s_ps = interpolate(axes, values["s_ps"], point)
    phases = values["theta_deg"]
    used = [phases[a][b][c] for _, (a, b, c) in corners(axes, point)]
    if any(angle is None for angle in used):
        return s_ps, None
    turned = [[unwrapped(row, used[0]) for row in plane] for plane in phases]
    return s_ps, interpolate(axes, turned, point)


# PATH

def phasor_sum(stages, noise_hz):
    """TIE p-p in ps of a path whose stages (S in ps, theta in degrees, arrival in ns) add as phasors at
    their arrivals; where any phase is unknown, all are taken in phase."""
    if not stages:
        raise TableError("a path needs one stage or more")
    if any(theta is None for _, theta, _ in stages):
        return 2 * sum(s for s, _, _ in stages), "in phase"
    total = sum(s * cmath.exp(1j * (math.radians(theta) + 2 * math.pi * noise_hz * arrival * 1e-9))
                for s, theta, arrival in stages)
    return 2 * abs(total), "phasor"
