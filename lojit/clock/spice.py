"""lojit spice: transient jitter of a timed chain under sinusoidal supply noise, held to its DC figure."""

import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from ..args import ArgumentParser, job_count, parse_or_status
from ..engine import measure, pool
from ..library import corners
from . import jitter, leaveout, pathcheck, sta

STEP_PS = 1.0               # maximum timestep of every transient
FINE_STEP_PS = 0.5          # the first run again, for convergence
EDGES = jitter.EDGES
FIGURE_COLUMNS = (("latency_mean_ns", "latency_ns", 4), ("latency_min_ns", "min_ns", 4),
                  ("latency_max_ns", "max_ns", 4), ("tie_pp_ps", "tie_pp_ps", 2),
                  ("period_rms_ps", "period_rms_ps", 2), ("period_pp_ps", "period_pp_ps", 2),
                  ("period_pp_from_tie_ps", "2sin*tie_ps", 2), ("period_shortening_ps", "shortening_ps", 2),
                  ("cycle_rms_ps", "c2c_rms_ps", 2), ("cycle_max_ps", "c2c_max_ps", 2))


class InputError(ValueError):
    """Bad arguments or a missing input (exit status 2)."""


class RunError(RuntimeError):
    """A transient failed or its edges cannot be read (exit status 1)."""


# ARGUMENTS

def parse(argv):
    parser = ArgumentParser(prog="lojit spice",
                            description="Run a timed chain in ngspice with a sine on every stage supply and "
                                        "hold its transient jitter to the DC figure of lojit sta.")
    parser.add_argument("verilog", help="chain.v written by lojit chain and timed by lojit sta")
    parser.add_argument("--noise", required=True, help="sine:FREQUENCY:AMPLITUDE, for example sine:100MHz:0.04")
    parser.add_argument("--phases", default="auto", help="noise phases in degrees, comma list, or auto (default)")
    parser.add_argument("--out", default="build", help="folder that holds run/ and the vector cache cache/ (default build)")
    parser.add_argument("--jobs", type=job_count, help="transients at a time (default one per core)")
    parser.add_argument("--report", default="jitter.json", help="report file written beside chain.v")
    parser.add_argument("--temp", help="temperature in C of the transients and of the sta.json rows they are "
                                       "held to (default the chain's)")
    return parse_or_status(parser, argv)


def phase_list(text):
    if text.strip().lower() == "auto":
        return None
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        raise InputError(f"--phases {text!r} is not auto or a comma list of degrees") from None
    if not all(math.isfinite(value) and 0 <= value < 360 for value in values):
        raise InputError(f"--phases {text!r}: every phase must lie in 0 to 360 degrees")
    if len(set(values)) != len(values):
        raise InputError(f"--phases {text!r} names a phase twice")
    return values


# INPUTS

def read_timing(folder, chain, amplitude, temperature=None):
    """The sta.json rows at the noise amplitude and temperature (default the chain's), and the stage arrivals
    by supply."""
    temperature = chain["temperature"] if temperature is None else temperature
    path = Path(folder) / "sta.json"
    command = f"lojit sta {Path(folder) / chain['files']['verilog']} --amplitude {amplitude:g}"
    if not path.is_file():
        raise InputError(f"{path} is missing; run {command}")
    try:
        report = json.loads(path.read_text())
        rows = {row["edge"]: row for row in report["rows"]
                if math.isclose(row["temp"], temperature) and math.isclose(row["amplitude"], amplitude)}
    except (ValueError, KeyError, TypeError) as error:
        raise InputError(f"{path} cannot be read ({error}); run {command}") from None
    if set(rows) != set(EDGES):
        raise InputError(f"{path} has no row for both input edges at amplitude {amplitude:g} V and "
                         f"{temperature:g} C; run {command}")
    arrivals = (report.get("arrivals_by_temperature") or {}).get(f"{temperature:g}")
    if arrivals is None and report.get("arrivals_temperature") == temperature:
        arrivals = report.get("arrivals")
    if not isinstance(arrivals, dict):
        raise InputError(f"{path} holds no stage arrivals by supply at {temperature:g} C; run {command}")
    by_supply = {}
    for name, supply in (("vmin", rows["rise"]["vmin"]), ("vdd", rows["rise"]["vdd"]), ("vmax", rows["rise"]["vmax"])):
        found = [value for key, value in arrivals.items() if math.isclose(float(key), supply, abs_tol=1e-6)]
        if len(found) != 1 or len(found[0]) != chain["stages"]:
            raise InputError(f"{path} holds no arrival at every stage at {supply:.2f} V; run {command}")
        by_supply[name] = found[0]
    return rows, by_supply


def stage_edges(edge, stages, inverting):
    """The edge at each stage output that an input edge gives."""
    return [sta.output_edge(edge, index if inverting else 0) for index in range(1, stages + 1)]


def relative_arrivals(rows, edges):
    """Arrival at each stage output from the launch of its clock edge, in ns."""
    return [row[f"{edge}_arrival_ns"] - row[f"{edge}_launch_ns"] for row, edge in zip(rows, edges)]


def prediction(rows, arrivals, chain, noise_hz):
    """TIE p-p that STA predicts per input edge, with the stage figures behind it."""
    found = {}
    for edge in EDGES:
        edges = stage_edges(edge, chain["stages"], chain["inverting"])
        stage_ps = jitter.stage_jitter(relative_arrivals(arrivals["vmin"], edges),
                                       relative_arrivals(arrivals["vmax"], edges))
        at_vdd = relative_arrivals(arrivals["vdd"], edges)
        found[edge] = {"dc_ps": rows[edge]["jitter_ps"], "stage_jitter_ps": stage_ps, "arrivals_ns": at_vdd,
                       "predicted_tie_ps": jitter.predicted_tie(rows[edge]["jitter_ps"], stage_ps, at_vdd,
                                                                noise_hz),
                       "sta_delay_ns": rows[edge]["delay_vdd_ns"]}
    return found


# DECKS

def noisy_deck(text, chain, noise, phase, temperature=None):
    """chain.sp at nominal VDD with a sine on every stage supply. The clock swings to VPWR_1, so it
    carries the first stage's noise as a driver on that supply would."""
    deck = pathcheck.chain_deck_at(text, chain, chain["vdd"], temperature)
    spice = chain["spice"]
    for source, net, parameter in zip(spice["stage_sources"], spice["stage_supply_nets"], spice["stage_parameters"]):
        pattern = re.compile(rf"^\s*{re.escape(source)}\s+{re.escape(net)}\s+0\s+\{{{re.escape(parameter)}\}}\s*$",
                             re.I | re.M)
        if len(pattern.findall(deck)) != 1:
            raise InputError(f"chain.sp holds no single line {source} {net} 0 {{{parameter}}}")
        line = (f"{source} {net} 0 SIN({chain['vdd']!r} {noise['amplitude_v']!r} {noise['frequency_hz']!r} "
                f"0 0 {phase!r})")
        deck = pattern.sub(line, deck)
    return saved(deck, probe_nets(chain))


def probe_nets(chain):
    """clk_in and clk_out, and the first and last stage supplies whose halves they are read at."""
    supplies = chain["spice"]["stage_supply_nets"]
    return ["clk_in", "clk_out"] + list(dict.fromkeys([supplies[0], supplies[-1]]))


def saved(deck, nets):
    """Keep only the nets measured, so long runs stay small."""
    lines = deck.rstrip("\n").splitlines()
    return "\n".join(lines[:-1] + [".save " + " ".join(f"v({net})" for net in nets), lines[-1]]) + "\n"


def _transient(deck_text, step, stop, probes, cache_root):
    from ..engine.ngspice import transient
    return transient(deck_text, step, stop, probes, cache_root)


# EDGES

def crossings(time_s, values, rising):
    """Every crossing of zero in one sense, in ns, each by bisection on a monotone cubic."""
    above = values >= 0 if rising else values <= 0
    brackets = np.nonzero(~above[:-1] & above[1:])[0]
    return [measure.crossing(time_s, values, 0.0, rising, time_s[index], time_s[index + 1]) * 1e9
            for index in brackets]


def checked(vectors, names):
    """The named vectors, each as long as time and finite everywhere."""
    found = {}
    for name in ["time"] + names:
        if name not in vectors:
            raise RunError(f"the run holds no vector {name}")
        values = np.asarray(vectors[name], dtype=float)
        if values.ndim != 1 or values.shape != np.shape(vectors["time"]) or not np.all(np.isfinite(values)):
            raise RunError(f"vector {name} is not a finite vector as long as time")
        found[name] = values
    return found


def run_figures(vectors, chain, noise, nominal, length):
    """Figures per input edge of one noise run; inputs at half the first stage's supply and sinks at half
    the last stage's, each at that instant."""
    period = chain["period_ns"]
    supplies = chain["spice"]["stage_supply_nets"]
    vectors = checked(vectors, probe_nets(chain))
    time_s = vectors["time"]
    clock = vectors["clk_in"] - vectors[supplies[0]] / 2
    sink = vectors["clk_out"] - vectors[supplies[-1]] / 2
    inputs = {"rise": crossings(time_s, clock, True), "fall": crossings(time_s, clock, False)}
    sinks = {"rise": crossings(time_s, sink, True), "fall": crossings(time_s, sink, False)}
    paired = jitter.paired_by_edge(inputs, sinks, pathcheck.path_inverts(chain), period, nominal,
                                   length["warmup_ns"])
    return {edge: jitter.figures(paired[edge], period, noise["frequency_hz"]) for edge in EDGES}


# REPORT

def figure_lines(kept):
    header = ["edge"] + [title for _, title, _ in FIGURE_COLUMNS]
    body = [[edge] + [f"{kept[edge][key]:.{digits}f}" for key, _, digits in FIGURE_COLUMNS] for edge in EDGES]
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    return ["  " + "  ".join(text.rjust(width) for text, width in zip(line, widths)) for line in [header] + body]


def gate_rows(kept, predicted):
    rows = []
    for edge in EDGES:
        tie, expected = kept[edge]["tie_pp_ps"], predicted[edge]["predicted_tie_ps"]
        rows.append({"check": "transient against DC", "edge": edge, "tie_pp_ps": tie,
                     "dc_ps": predicted[edge]["dc_ps"], "predicted_ps": expected, "error_ps": tie - expected,
                     "limit_ps": jitter.tie_limit_ps(expected), "passed": jitter.tie_passes(tie, expected)})
        mean, delay = kept[edge]["latency_mean_ns"], predicted[edge]["sta_delay_ns"]
        rows.append({"check": "mean latency", "edge": edge, "latency_mean_ns": mean, "sta_delay_ns": delay,
                     "error_pct": 100 * jitter.latency_error(mean, delay), "limit_pct": 100 * jitter.LATENCY_BOUND,
                     "passed": jitter.latency_passes(mean, delay)})
    return rows


def gate_line(row):
    verdict = "pass" if row["passed"] else "MISS"
    if row["check"] == "mean latency":
        return (f"{row['edge']} input: mean latency {row['latency_mean_ns']:.4f} ns, STA {row['sta_delay_ns']:.4f} ns, "
                f"{row['error_pct']:+.2f}% (bound {row['limit_pct']:g}%) {verdict}")
    return (f"{row['edge']} input: TIE p-p {row['tie_pp_ps']:.2f} ps, DC {row['dc_ps']:.2f} ps, predicted "
            f"{row['predicted_ps']:.2f} ps, error {row['error_ps']:+.2f} ps (bound {row['limit_ps']:.2f} ps) {verdict}")


# RUN

def main(argv):
    args, status = parse(argv)
    if args is None:
        return status
    started = time.monotonic()
    try:
        chain = sta.read_chain(args.verilog)
        for key in ("spice", "spice_parameters", "temperature", "name", "clock"):
            if key not in chain:
                raise InputError(f"chain.json has no {key}; run lojit chain again")
        pathcheck.edge_starts(chain)
        folder = Path(args.verilog).parent
        noise = jitter.parse_noise(args.noise, chain["vdd"])
        temperature = chain["temperature"]
        if args.temp is not None:
            temperatures = corners.parse_temperatures(args.temp)
            if len(temperatures) != 1:
                raise InputError("--temp takes one temperature")
            temperature = temperatures[0]
        entry = leaveout.find(leaveout.read_record(args.out), chain["kit"], chain["cell"], temperature)
        if entry is not None:
            raise InputError(f"{leaveout.line(entry)}, and nothing else was asked for")
        moved = None if math.isclose(temperature, chain["temperature"]) else temperature
        rows, arrivals = read_timing(folder, chain, noise["amplitude_v"], temperature)
        predicted = prediction(rows, arrivals, chain, noise["frequency_hz"])
        period = chain["period_ns"]
        length = jitter.run_length(period, noise["frequency_hz"], max(rows[edge]["delay_vdd_ns"] for edge in EDGES))
        step = jitter.phase_step(noise["frequency_hz"], 1e9 / period)
        phases = phase_list(args.phases) or jitter.run_phases(step, int(length["window_ns"] // period))
        text = (folder / chain["files"]["spice"]).read_text()
        decks = {phase: noisy_deck(text, chain, noise, phase, moved) for phase in phases}
        dc_deck = saved(pathcheck.chain_deck_at(text, chain, chain["vdd"], moved), ["clk_in", "clk_out"])
    except (InputError, sta.InputError, jitter.NoiseError, jitter.RunLengthError, pathcheck.CheckError, ValueError,
            KeyError, OSError, corners.CornerError) as error:
        print(f"lojit spice: {error}", file=sys.stderr)
        return 2

    name = folder.name
    flag = " (models extrapolated)" if corners.is_extrapolated(temperature) else ""
    print(f"lojit spice: {chain['name']}, sine of {noise['frequency_hz'] / 1e6:g} MHz and {noise['amplitude_v']:g} V "
          f"on every stage supply, {1e3 / period:g} MHz clock, {temperature:g} C{flag}")
    print(f"lojit spice: noise phases run {', '.join(f'{phase:g}' for phase in phases)} degrees (edge-to-edge "
          f"step {step:g} degrees), {length['warmup_ns']:.3f} ns warm-up and {length['window_ns']:.3f} ns measured")
    try:
        runs, nominal, converged = simulate(chain, name, noise, decks, dc_deck, length, predicted, args)
        per_phase = {edge: [(run["phase_deg"], run["figures"][edge]) for run in runs if run["step_ps"] == STEP_PS]
                     for edge in EDGES}
        kept = {edge: jitter.largest(per_phase[edge])[0] for edge in EDGES}
        kept_phase = {edge: jitter.largest(per_phase[edge])[1] for edge in EDGES}
        gates = gate_rows(kept, predicted)
    except (RunError, jitter.PairingError, measure.MeasureError, ValueError) as error:
        print(f"lojit spice: {name}: {error}", file=sys.stderr)
        return 1

    wall = time.monotonic() - started
    cpu = sum(run["cpu_s"] + run["setup_cpu_s"] for run in runs + [nominal])
    report = {
        "generator": "lojit spice", "chain": chain["name"], "stages": chain["stages"], "vdd": chain["vdd"],
        "temperature": temperature, "extrapolated": corners.is_extrapolated(temperature),
        "noise": noise, "period_ns": period, "phase_step_deg": step, "phases_deg": phases,
        "phase_gap_deg": jitter.PHASE_GAP_DEG, "run": dict(length, max_step_ps=STEP_PS, fine_step_ps=FINE_STEP_PS),
        "nominal_latency_ns": nominal["latency_ns"], "runs": runs, "nominal_run": nominal,
        "convergence": converged, "kept": kept, "kept_phase_deg": kept_phase, "prediction": predicted,
        "gates": gates, "wall_s": wall, "cpu_s": cpu,
    }
    pool.write_text(folder / args.report, json.dumps(report, indent=1) + "\n")

    for line in figure_lines(kept):
        print(line)
    for row in gates:
        print(f"lojit spice: {gate_line(row)}")
    largest_move = max((abs(after - before) for _, before, after in converged["all"]), default=0.0)
    print(f"lojit spice: at {FINE_STEP_PS:g} ps the figures move by {largest_move:.3f} ps at most "
          f"(bound {jitter.CONVERGENCE_PS:g} ps)")
    for run in runs + [nominal]:
        source = ", read back from the vector cache" if run["cached"] else ""
        print(f"lojit spice: {run['label']}: {run['cpu_s']:.1f} CPU s for {run['stop_ns']:.2f} ns "
              f"({run['seconds_per_ns_stage']:.3f} s per simulated ns per stage) after {run['setup_cpu_s']:.1f} s "
              f"to read the deck{source}")
    print(f"lojit spice: {wall:.1f} s wall, {cpu:.1f} CPU s; wrote {folder / args.report}")

    if converged["moved"]:
        key, coarse, fine = converged["moved"][0]
        print(f"lojit spice: {name}: {key} moves from {coarse:.3f} to {fine:.3f} ps at half the step "
              f"(bound {jitter.CONVERGENCE_PS:g} ps)", file=sys.stderr)
        return 1
    failed = False
    for check, text in (("transient against DC", "transient against DC"), ("mean latency", "mean latency")):
        if any(row["check"] == check and not row["passed"] for row in gates):
            print(f"lojit spice: {text} misses its bound on {name}")
            failed = True
    return 1 if failed else 0


def simulate(chain, name, noise, decks, dc_deck, length, predicted, args):
    """Every noise run at the full step, the first again at half the step, and one DC run at nominal VDD."""
    period = chain["period_ns"]
    probes = probe_nets(chain)
    stop = length["stop_ns"] * 1e-9
    first = next(iter(decks))
    # the half-step run is the longest, so it starts first and the others fill the remaining workers
    plans = [(first, FINE_STEP_PS)] + [(phase, STEP_PS) for phase in decks]
    dc_stop_ns = 2.5 * period + 3 * max(predicted[edge]["sta_delay_ns"] for edge in EDGES)
    # one run folder per transient, apart for every noise a chain is run with
    tag = f"{name}__{noise['frequency_hz'] / 1e6:g}MHz_{noise['amplitude_v'] * 1e3:g}mV"
    if getattr(args, "temp", None) is not None:
        tag += f"__{args.temp}C"
    # workers run in their own folders, so the cache path must not be relative
    cache = os.path.abspath(Path(args.out) / "cache")
    tasks = [(f"spice__{tag}__{phase:g}deg__{step:g}ps", (decks[phase], step * 1e-12, stop, probes, cache))
             for phase, step in plans]
    tasks.append((f"spice__{tag}__dc", (dc_deck, STEP_PS * 1e-12, dc_stop_ns * 1e-9, ["clk_in", "clk_out"], cache)))
    jobs = args.jobs or min(len(tasks), pool.default_jobs())
    results = pool.run_all(_transient, tasks, jobs, str(Path(args.out) / "run"))
    for task, result in results:
        if not result["ok"]:
            raise RunError(f"{task}: {result['error']}")

    dc = results[-1][1]["value"]
    sta_delay = {edge: predicted[edge]["sta_delay_ns"] for edge in EDGES}
    vectors = dc["vectors"]
    half = chain["vdd"] / 2
    latency = pathcheck.edge_delays(vectors["time"], vectors["clk_in"], vectors["clk_out"], half, half,
                                    *pathcheck.edge_starts(chain), pathcheck.path_inverts(chain), sta_delay)
    nominal = {"label": "DC run at nominal VDD", "step_ps": STEP_PS, "stop_ns": dc_stop_ns, "cpu_s": dc["cpu_s"],
               "setup_cpu_s": dc["setup_cpu_s"], "cached": dc["cached"],
               "seconds_per_ns_stage": dc["cpu_s"] / (dc_stop_ns * chain["stages"]), "latency_ns": latency}

    runs = []
    for (phase, step), (_, result) in zip(plans, results[:-1]):
        value = result["value"]
        runs.append({"label": f"phase {phase:g} degrees at {step:g} ps", "phase_deg": phase, "step_ps": step,
                     "stop_ns": length["stop_ns"], "cpu_s": value["cpu_s"], "setup_cpu_s": value["setup_cpu_s"],
                     "cached": value["cached"], "seconds_per_ns_stage": value["cpu_s"] / (length["stop_ns"] * chain["stages"]),
                     "figures": run_figures(value["vectors"], chain, noise, latency, length)})

    coarse = next(run for run in runs if run["phase_deg"] == first and run["step_ps"] == STEP_PS)
    fine = next(run for run in runs if run["step_ps"] == FINE_STEP_PS)
    moved = [(f"{edge} {key}", before, after) for edge in EDGES
             for key, before, after in jitter.moved(coarse["figures"][edge], fine["figures"][edge])]
    every = [(f"{edge} {key}", before, after) for edge in EDGES
             for key, before, after in jitter.moved(coarse["figures"][edge], fine["figures"][edge], 0.0)]
    return runs, nominal, {"phase_deg": first, "bound_ps": jitter.CONVERGENCE_PS, "moved": moved, "all": every}


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
