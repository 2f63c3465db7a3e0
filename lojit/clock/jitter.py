"""Jitter of a clock chain under sinusoidal supply noise: figures, pairing, noise phases, run length and gates."""

import cmath
import math
import re

import numpy as np

PHASE_GAP_DEG = 22.5        # largest gap between noise phases seen by the edges of all runs
WARMUP_PERIODS = 3
WINDOW_PERIODS = 32
WINDOW_NOISE_PERIODS = 4
MAX_PERIODS = 128
TIE_BOUND = 0.10            # transient TIE p-p, of the prediction
TIE_FLOOR_PS = 2.0
LATENCY_BOUND = 0.10        # mean latency, of the nominal STA path delay
CONVERGENCE_PS = 0.2
EDGES = ("rise", "fall")

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FREQUENCY = re.compile(rf"^({_NUMBER})(?:([kMG]?)Hz)?$")
_AMPLITUDE = re.compile(rf"^({_NUMBER})(?:([um]?)V)?$")
_PREFIXES = {"": 1.0, "k": 1e3, "M": 1e6, "G": 1e9, "m": 1e-3, "u": 1e-6}


class NoiseError(ValueError):
    pass


class RunLengthError(ValueError):
    pass


class PairingError(ValueError):
    pass


# NOISE

def parse_noise(text, vdd):
    """sine:FREQUENCY:AMPLITUDE, for example sine:100MHz:0.04 or sine:1e8:40mV (Hz and V without a unit)."""
    parts = text.strip().split(":") if isinstance(text, str) else []
    if len(parts) != 3 or parts[0].lower() != "sine":
        raise NoiseError(f"--noise {text!r} is not sine:FREQUENCY:AMPLITUDE (for example sine:100MHz:0.04)")
    frequency = _FREQUENCY.match(parts[1].strip())
    amplitude = _AMPLITUDE.match(parts[2].strip())
    if frequency is None:
        raise NoiseError(f"--noise {text!r}: {parts[1]!r} is not a frequency (for example 100MHz or 1e8)")
    if amplitude is None:
        raise NoiseError(f"--noise {text!r}: {parts[2]!r} is not an amplitude (for example 0.04 or 40mV)")
    hertz = float(frequency.group(1)) * _PREFIXES[frequency.group(2) or ""]
    volts = float(amplitude.group(1)) * _PREFIXES[amplitude.group(2) or ""]
    if not (math.isfinite(hertz) and math.isfinite(volts)):
        raise NoiseError(f"--noise {text!r} holds a value that is not finite")
    if hertz <= 0:
        raise NoiseError(f"--noise {text!r}: the frequency must be greater than zero")
    if volts <= 0:
        raise NoiseError(f"--noise {text!r}: the amplitude must be greater than zero")
    if volts >= vdd:
        raise NoiseError(f"--noise {text!r}: the amplitude {volts:g} V must stay below VDD ({vdd:g} V)")
    return {"spec": text, "kind": "sine", "frequency_hz": hertz, "amplitude_v": round(volts, 9)}


# NOISE PHASES

def phase_step(noise_hz, clock_hz):
    """Noise phase advance from one clock edge to the next, in degrees in [0, 360)."""
    step = (360.0 * noise_hz / clock_hz) % 360.0
    return 0.0 if math.isclose(step, 360.0, abs_tol=1e-9) or step < 1e-9 else step


def seen_phases(step, edges, offset=0.0):
    """The distinct noise phases that the given count of edges sees, sorted, in [0, 360)."""
    values = sorted(((offset + index * step) % 360.0) for index in range(max(1, edges)))
    distinct = []
    for value in values:
        if not distinct or value - distinct[-1] > 1e-6:
            distinct.append(value)
    if len(distinct) > 1 and distinct[-1] - distinct[0] > 360.0 - 1e-6:
        distinct.pop()
    return distinct


def largest_gap(phases):
    ordered = sorted(value % 360.0 for value in phases)
    gaps = [later - earlier for earlier, later in zip(ordered, ordered[1:])]
    gaps.append(360.0 - ordered[-1] + ordered[0])
    return max(gaps)


def run_phases(step, edges, gap=PHASE_GAP_DEG):
    """Fewest run phases so that the edges of all runs together leave no gap above gap degrees.

    One run sees the multiples of step. Its largest gap G is split by runs at multiples of G/m,
    which puts one phase of every run into each gap of the first."""
    widest = largest_gap(seen_phases(step, edges))
    count = max(1, math.ceil(widest / gap - 1e-9))
    return [round(index * widest / count, 9) for index in range(count)]


# RUN LENGTH

def run_length(period_ns, noise_hz, nominal_ns):
    """Warm-up, measured window and stop time in ns; past MAX_PERIODS clock periods the run is refused."""
    noise_ns = 1e9 / noise_hz
    warmup = WARMUP_PERIODS * period_ns + nominal_ns
    window = max(WINDOW_PERIODS * period_ns, WINDOW_NOISE_PERIODS * noise_ns, noise_ns)
    periods = window / period_ns
    if periods > MAX_PERIODS + 1e-9:
        sweep = 360.0 * MAX_PERIODS * period_ns / noise_ns
        raise RunLengthError(
            f"noise at {noise_hz / 1e6:g} MHz needs {periods:.0f} clock periods ({WINDOW_NOISE_PERIODS} noise "
            f"periods), past the limit of {MAX_PERIODS}; a run of {MAX_PERIODS} periods would see only "
            f"{sweep:.0f} degrees of noise. Noise this slow is quasi-static along the path, so take the DC "
            "figure of lojit sta (jitter_ps in sta.json, set_clock_uncertainty in chain_jitter.sdc) instead")
    return {"warmup_ns": warmup, "window_ns": window, "stop_ns": warmup + window, "clock_periods": periods}


# PAIRING

def pair_edges(input_times, sink_times, period_ns, nominal_ns):
    """(index, input time, sink time) of each sink edge, paired by the nominal latency.

    k = round((t_sink - t_0 - L_nom) / T) with t_0 the first input edge of the sense, so a path
    longer than a period still pairs each sink with the edge that launched it."""
    if not input_times:
        raise PairingError("no input edge to pair with")
    first = input_times[0]
    pairs, used = [], set()
    for sink in sink_times:
        index = round((sink - first - nominal_ns) / period_ns)
        if index < 0 or index >= len(input_times):
            raise PairingError(f"the sink edge at {sink:.4f} ns pairs with input edge {index}, which the run "
                               f"does not hold")
        if index in used:
            raise PairingError(f"two sink edges pair with input edge {index} ({input_times[index]:.4f} ns)")
        used.add(index)
        pairs.append((index, input_times[index], sink))
    pairs.sort()
    for (earlier, _, _), (later, _, _) in zip(pairs, pairs[1:]):
        if later != earlier + 1:
            raise PairingError(f"no sink edge pairs with input edge {earlier + 1}")
    return pairs


def sink_sense(edge, inverts):
    """Sense of the sink edge that an input edge gives through the path."""
    if not inverts:
        return edge
    return "fall" if edge == "rise" else "rise"


def paired_by_edge(inputs, sinks, inverts, period_ns, nominal_ns, warmup_ns):
    """Pairs per input edge from the input and sink crossings of both senses, sinks before warmup_ns dropped."""
    paired = {}
    for edge in EDGES:
        late = [time for time in sinks[sink_sense(edge, inverts)] if time >= warmup_ns]
        if not late:
            raise PairingError(f"no sink edge of the {edge} input edge after the warm-up ({warmup_ns:.3f} ns)")
        paired[edge] = pair_edges(list(inputs[edge]), late, period_ns, nominal_ns[edge])
    return paired


# FIGURES

def rms(values):
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean((values - values.mean()) ** 2)))


def figures(pairs, period_ns, noise_hz):
    """Latency, TIE, period and cycle-to-cycle figures of paired edges of one sense (ns in, ps out)."""
    if len(pairs) < 3:
        raise PairingError(f"{len(pairs)} paired edges, at least 3 are needed for a cycle-to-cycle figure")
    indices = [index for index, _, _ in pairs]
    if indices != list(range(indices[0], indices[0] + len(indices))):
        raise PairingError("the paired edges are not consecutive")
    sinks = np.array([sink for _, _, sink in pairs])
    latency = np.array([sink - start for _, start, sink in pairs])
    tie = float(latency.max() - latency.min()) * 1e3
    return {"edges": len(pairs),
            "latency_mean_ns": float(latency.mean()), "latency_min_ns": float(latency.min()),
            "latency_max_ns": float(latency.max()), "tie_pp_ps": tie,
            **period_figures((np.diff(sinks) - period_ns) * 1e3),
            "period_pp_from_tie_ps": 2.0 * abs(math.sin(math.pi * noise_hz * period_ns * 1e-9)) * tie}


def period_figures(periods_ps):
    """Mean, RMS, p-p and worst shortening of period deviations in ps, and their cycle-to-cycle figures."""
    periods = np.asarray(periods_ps, dtype=float)
    cycles = np.diff(periods)
    return {"period_mean_ps": float(periods.mean()), "period_rms_ps": rms(periods),
            "period_pp_ps": float(periods.max() - periods.min()),
            "period_shortening_ps": float(np.max(-periods)),
            "cycle_rms_ps": float(np.sqrt(np.mean(cycles ** 2))), "cycle_max_ps": float(np.max(np.abs(cycles)))}


def largest(per_phase):
    """Figures kept over the run phases: the largest of each, the earliest least latency, the mean latency."""
    kept, phases = {}, {}
    keys = [key for key in per_phase[0][1] if key not in ("edges", "latency_mean_ns", "latency_min_ns")]
    for key in keys:
        phase, values = max(per_phase, key=lambda item: item[1][key])
        kept[key], phases[key] = values[key], phase
    phase, values = min(per_phase, key=lambda item: item[1]["latency_min_ns"])
    kept["latency_min_ns"], phases["latency_min_ns"] = values["latency_min_ns"], phase
    kept["latency_mean_ns"] = float(np.mean([values["latency_mean_ns"] for _, values in per_phase]))
    kept["edges"] = min(values["edges"] for _, values in per_phase)
    return kept, phases


def moved(coarse, fine, bound_ps=CONVERGENCE_PS):
    """Figures that move by bound_ps or more between two steps, as (key, coarse, fine) in ps."""
    found = []
    for key in coarse:
        if key == "edges":
            continue
        scale = 1e3 if key.endswith("_ns") else 1.0
        if not abs(coarse[key] - fine[key]) * scale < bound_ps:
            found.append((key, coarse[key] * scale, fine[key] * scale))
    return found


# PREDICTION

def stage_jitter(low, high):
    """Own DC jitter of every stage in ps, from its arrivals (ns from the launch) at Vmin and Vmax."""
    if len(low) != len(high) or not low:
        raise ValueError(f"{len(low)} arrivals at Vmin against {len(high)} at Vmax")
    delays_low = np.diff(np.concatenate(([0.0], low)))
    delays_high = np.diff(np.concatenate(([0.0], high)))
    return [float(value) for value in (delays_low - delays_high) * 1e3]


def predicted_tie(dc_ps, stage_ps, arrivals_ns, noise_hz):
    """TIE p-p that STA predicts: DC x |sum k exp(j 2 pi f a)| / sum k."""
    if len(stage_ps) != len(arrivals_ns) or not stage_ps:
        raise ValueError(f"{len(stage_ps)} stage figures against {len(arrivals_ns)} arrivals")
    total = sum(stage_ps)
    if not total > 0:
        raise ValueError(f"the stage figures sum to {total} ps")
    phasor = sum(k * cmath.exp(2j * math.pi * noise_hz * a * 1e-9) for k, a in zip(stage_ps, arrivals_ns))
    return dc_ps * abs(phasor) / total


# GATES

def tie_limit_ps(predicted_ps):
    return max(TIE_BOUND * abs(predicted_ps), TIE_FLOOR_PS)


def tie_passes(measured_ps, predicted_ps):
    return bool(abs(measured_ps - predicted_ps) <= tie_limit_ps(predicted_ps))


def latency_error(mean_ns, sta_ns):
    if not sta_ns > 0:
        raise ValueError(f"STA path delay {sta_ns} ns is not positive")
    return (mean_ns - sta_ns) / sta_ns


def latency_passes(mean_ns, sta_ns):
    return bool(abs(latency_error(mean_ns, sta_ns)) <= LATENCY_BOUND)
