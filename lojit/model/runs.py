"""Transients of the stage deck and of chains, run once through the vector cache, and the chains that
the relations and the model's gate hold to them."""

import contextlib
import io
import json
from pathlib import Path

from ..clock import chain, jitter, pathcheck, spice, sta
from ..engine import pool

CLOCK = "800MHz"
WIRE = "0.02pF"
TR = "60ps"
TEMPERATURE = 25.0
SLOW_NOISE_HZ = 100e6


class InputError(ValueError):
    pass


class RunError(RuntimeError):
    pass


class Runs:
    """Transients by name, each deck run once however many points ask for it."""

    def __init__(self, cache):
        self.cache = cache
        self.tasks, self.names = [], {}

    def add(self, name, deck, step_ps, stop_ns, probes):
        key = (deck, step_ps, stop_ns, tuple(probes))
        if key not in self.names:
            self.names[key] = name
            self.tasks.append((name, (deck, step_ps * 1e-12, stop_ns * 1e-9, list(probes), self.cache)))
        return self.names[key]

    def run(self, jobs, run_root):
        results = dict(pool.run_all(spice._transient, self.tasks, jobs, run_root))
        for name, result in results.items():
            if not result["ok"]:
                raise RunError(f"{name}: {result['error']}")
        self.tasks = []
        return {name: result["value"] for name, result in results.items()}


def noise_of(frequency_hz, amplitude):
    return {"kind": "sine", "frequency_hz": frequency_hz, "amplitude_v": amplitude}


def sta_delays(info):
    """Nominal path delay of each input edge from the phases that lojit chain timed."""
    last = info["phases"][-1]
    inversions = info["stages"] if info["inverting"] else 0
    return {edge: last[f"{sta.output_edge(edge, inversions)}_delay_ns"] for edge in jitter.EDGES}


def build_chain(kit, base, stages, folder, args, clock=CLOCK, refused_ok=False):
    """A chain of lojit chain, its messages kept back unless it is refused. With refused_ok a chain that
    the pulse rule refuses gives None and the reason."""
    argv = ["--lib", kit, "--cell", base, "--stages", str(stages), "--wire-c", WIRE, "--clk", clock, "--tr", TR,
            f"--temp={TEMPERATURE:g}", "--out", str(folder), "--build", args.build, "--cells", args.cells]
    said = io.StringIO()
    with contextlib.redirect_stdout(said), contextlib.redirect_stderr(said):
        status = chain.main(argv)
    if status == 2 and refused_ok and "refused" in said.getvalue():
        return None, said.getvalue().strip().splitlines()[-1]
    if status != 0:
        raise InputError(f"lojit chain {' '.join(argv)} stopped with {status}: {said.getvalue().strip()}")
    info = json.loads((Path(folder) / chain.FILES["json"]).read_text())
    return (info, None) if refused_ok else info


def chain_entry(info, folder, runs, tag):
    """A chain with its DC run at VDD, whose latency pairs the noise runs' edges."""
    text = (Path(folder) / info["files"]["spice"]).read_text()
    delays = sta_delays(info)
    stop = 2.5 * info["period_ns"] + 3 * max(delays.values())
    dc_deck = spice.saved(pathcheck.chain_deck_at(text, info, info["vdd"]), ["clk_in", "clk_out"])
    return {"info": info, "text": text, "sta_delay_ns": delays,
            "dc": runs.add(f"{tag}__dc", dc_deck, spice.STEP_PS, stop, ["clk_in", "clk_out"])}


def plan_chain_noise(entry, runs, values, tag, amplitude, fine=False):
    """The gap rule's noise runs of one chain at 100 MHz, as lojit spice runs them."""
    info = entry["info"]
    vectors = values[entry["dc"]]["vectors"]
    half = info["vdd"] / 2
    entry["nominal_ns"] = pathcheck.edge_delays(vectors["time"], vectors["clk_in"], vectors["clk_out"], half, half,
                                                *pathcheck.edge_starts(info), pathcheck.path_inverts(info),
                                                entry["sta_delay_ns"])
    noise = noise_of(SLOW_NOISE_HZ, amplitude)
    entry["noise"] = noise
    entry["length"] = jitter.run_length(info["period_ns"], SLOW_NOISE_HZ, max(entry["sta_delay_ns"].values()))
    step = jitter.phase_step(SLOW_NOISE_HZ, 1e9 / info["period_ns"])
    entry["phases_deg"] = jitter.run_phases(step, int(entry["length"]["window_ns"] // info["period_ns"]))
    decks = {phase: spice.noisy_deck(entry["text"], info, noise, phase) for phase in entry["phases_deg"]}
    entry["runs"] = {phase: runs.add(f"{tag}__{phase:g}deg", deck, spice.STEP_PS, entry["length"]["stop_ns"],
                                     spice.probe_nets(info))
                     for phase, deck in decks.items()}
    if fine:
        first = entry["phases_deg"][0]
        entry["fine"] = runs.add(f"{tag}__{first:g}deg__fine", decks[first], spice.FINE_STEP_PS,
                                 entry["length"]["stop_ns"], spice.probe_nets(info))


def chain_per_phase(entry, values):
    """Figures of each noise run of a planned chain, by phase."""
    info, noise = entry["info"], entry["noise"]
    return [(phase, spice.run_figures(values[name]["vectors"], info, noise, entry["nominal_ns"], entry["length"]))
            for phase, name in entry["runs"].items()]


def kept_figures(per_phase):
    """The largest figures of each edge over the phase runs of one point."""
    return {edge: jitter.largest([(phase, figures[edge]) for phase, figures in per_phase])[0] for edge in jitter.EDGES}


def convergence_check(what, phase, coarse, fine):
    """The figures of one run against the same run at half the step."""
    every = [(f"{edge} {key}", before, after) for edge in jitter.EDGES
             for key, before, after in jitter.moved(coarse[edge], fine[edge], 0.0)]
    return {"run": what, "phase_deg": phase,
            "moved": [(f"{edge} {key}", before, after) for edge in jitter.EDGES
                      for key, before, after in jitter.moved(coarse[edge], fine[edge])],
            "largest_ps": max(abs(after - before) for _, before, after in every)}
