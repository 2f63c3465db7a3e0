"""The jitter model's tables: one stage transient a point on the stage deck, fitted with a sinusoid
where the clock edges see enough noise phases, and the model file of each set and kit."""

import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from ..clock import chain, jitter
from ..engine import measure, pool, units
from ..library import corners, driver, liberty, scale
from . import stage, table, verdicts
from .runs import TEMPERATURE, TR, WIRE, InputError, RunError, Runs, build_chain

NOISE_HZ = 100e6
FIT_NOISE_PERIODS = 4       # window of a fitted point
CANDIDATE_CLOCKS_MHZ = (800.0, 500.0, 400.0, 1000.0 / 3, 250.0)
CLOCKS_PER_CELL = 3
TABLES = ("first", "stage")
# the chain clock of each kit and cell, as the Makefile's chains run
CHAIN_CLOCKS = {("hd", "mux2_1"): "3ns", ("hdll", "mux2_1"): "4ns", ("hdll", "nand2_2"): "1.6ns"}
CLASSES = {"clkbuf_2": "clock buffer", "clkbuf_8": "clock buffer", "clkinv_4": "clock inverter",
           "buf_4": "buffer", "nand2_2": "logic", "mux2_1": "logic"}
SETS = {
    "release": {"kits": ("hd", "hdll"), "cells": tuple(CLASSES), "amplitudes": (0.02, 0.04, 0.06, 0.08, 0.10),
                "loads": 5, "clocks": CLOCKS_PER_CELL, "stages": tuple(range(1, 7))},
    "ci": {"kits": ("hd",), "cells": ("clkbuf_8",), "amplitudes": (0.02, 0.06), "loads": 2, "clocks": 1,
           "stages": ()},
}


# SELECTION

def selection(args):
    sample = SETS[args.set]
    kits = tuple(args.lib.split(",")) if args.lib else sample["kits"]
    cells = tuple(args.cell) if args.cell else sample["cells"]
    return sample, kits, cells


def chain_clock(kit, base):
    return CHAIN_CLOCKS.get((kit, base), "800MHz")


def model_path(out, kit, set_name):
    return Path(out) / "model" / set_name / f"{kit}.json"


# CLOCK AND LOAD AXES

def clock_axis(kit, base, sample, args, folder):
    """The chain's clock and the next accepted candidates below it, each held to the pulse rule on a
    2-stage chain, the stage deck's pair of cells; faster candidates that the rule refuses are named."""
    own_period, own_mhz = units.clock(chain_clock(kit, base))
    if sample["clocks"] == 1:
        candidates = [own_mhz]
    else:
        # a candidate within 1 kHz of the chain's own clock is that clock
        candidates = sorted([own_mhz] + [mhz for mhz in CANDIDATE_CLOCKS_MHZ if abs(mhz - own_mhz) > 1e-3],
                            reverse=True)
    axis, refused, specs = [], [], {}
    for mhz in candidates:
        if len(axis) == sample["clocks"]:
            break
        text = f"{1e3 / mhz:.9g}ns"
        info, reason = build_chain(kit, base, 2, folder / f"pulse_{mhz:.6g}MHz", args, clock=text,
                                             refused_ok=True)
        if info is None:
            refused.append({"clock_mhz": mhz, "reason": reason})
            continue
        if mhz > own_mhz + 1e-9:
            refused.append({"clock_mhz": mhz, "reason": "faster than the chain's own clock, not tabled"})
            continue
        axis.append(mhz)
        specs[mhz] = (text, info)
    if not axis or abs(axis[0] - own_mhz) > 1e-6:
        raise InputError(f"{kit} {base}: the pulse rule refuses the chain's own clock of {own_mhz:g} MHz on the "
                         "stage deck")
    return sorted(axis), refused, specs


def load_axis(wire_pf, pin_pf, count):
    """Loads that span a chain's stage loads: the wire alone (last stage) and the wire and next input."""
    if count == 2:
        return [wire_pf, wire_pf + pin_pf]
    return [float(value) for value in np.linspace(0.75 * wire_pf, 1.25 * (wire_pf + pin_pf), count)]


# FIT

def fit_length(period_ns, path_ns, noise_hz):
    """Warm-up and window of a fitted point: four noise periods, and at least two of each distinct phase."""
    q = table.distinct_phases(noise_hz, 1e3 / period_ns * 1e6)
    window = max(FIT_NOISE_PERIODS * 1e9 / noise_hz, 2 * max(q, table.MIN_PHASES) * period_ns)
    warmup = jitter.WARMUP_PERIODS * period_ns + path_ns
    return {"warmup_ns": warmup, "window_ns": window, "stop_ns": warmup + window}


def nominal_from_run(vectors, spec, after_ns, crossings=None):
    """Median latency of each input edge to the next output edge of its sense, for pairing a noisy run."""
    if crossings is None:
        vectors = {name: np.asarray(value) for name, value in vectors.items()}
        crossings = stage.half_supply_crossings(vectors, "n_in"), stage.half_supply_crossings(vectors, "n_out")
    inputs, outputs = crossings
    found = {}
    for edge in stage.EDGES:
        sinks = np.array(outputs[jitter.sink_sense(edge, spec["inverting"])])
        values = [sinks[sinks > start][0] - start for start in inputs[edge] if start >= after_ns and
                  np.any(sinks > start)]
        if not values:
            raise stage.StageError(f"no {edge} input edge with an output edge behind it after {after_ns:.3f} ns")
        found[edge] = float(np.median(values))
    return found


class Planner:
    """The transients of every point of one kit's cells, and how each point is read."""

    def __init__(self, runs, relations_held, noise_hz=NOISE_HZ):
        self.runs, self.relations_held, self.noise_hz = runs, relations_held, noise_hz
        self.points = []

    def add_point(self, cell, kind, amplitude, mhz, load_pf, spec, shape, path_ns):
        q = table.distinct_phases(self.noise_hz, mhz * 1e6)
        point = {"cell": cell, "kind": kind, "amplitude_v": amplitude, "clock_mhz": mhz, "load_pf": load_pf,
                 "spec": spec, "shape": shape, "path_ns": path_ns, "q": q, "noise_hz": self.noise_hz}
        if q >= table.MIN_PHASES and self.relations_held:
            self.plan_fit(point)
        else:
            self.plan_phases(point)
        self.points.append(point)

    def _run(self, point, phase, stop_ns, what):
        spec = point["spec"]
        tag = (f"model__{spec['kit']}_{spec['base']}__{point['kind']}__{point['amplitude_v'] * 1e3:g}mV_"
               f"{point['clock_mhz']:.6g}MHz_{point['load_pf'] * 1e3:.6g}fF_{point['noise_hz'] / 1e6:g}MHzNoise")
        supply = stage.supply_text(spec["vdd"], point["amplitude_v"], point["noise_hz"], phase)
        deck = stage.deck(spec, point["shape"], supply, driver=point["kind"] == "stage", load_pf=point["load_pf"])
        return self.runs.add(f"{tag}__{what}{phase:g}deg", deck, stage.STEP_PS, stop_ns, stage.PROBES)

    def plan_fit(self, point):
        """One run at noise phase 0 over four noise periods."""
        point["fit_length"] = fit_length(point["spec"]["period_ns"], point["path_ns"], point["noise_hz"])
        point["fit_run"] = self._run(point, 0.0, point["fit_length"]["stop_ns"], "fit_")

    def plan_phases(self, point):
        """The gap rule's phase runs, as lojit spice takes them."""
        spec = point["spec"]
        length = jitter.run_length(spec["period_ns"], point["noise_hz"], point["path_ns"])
        point["phase_length"] = length
        point["phase_runs"] = {phase: self._run(point, phase, length["stop_ns"], "")
                               for phase in stage.run_phases(point["noise_hz"], spec, length["window_ns"])}

    @staticmethod
    def _pairs(point, values, name, length):
        spec = point["spec"]
        vectors = stage.spice.checked(values[name]["vectors"], stage.PROBES)
        crossings = stage.half_supply_crossings(vectors, "n_in"), stage.half_supply_crossings(vectors, "n_out")
        nominal = nominal_from_run(vectors, spec, 2 * spec["period_ns"], crossings)
        return jitter.paired_by_edge(*crossings, spec["inverting"], spec["period_ns"], nominal, length["warmup_ns"])

    @staticmethod
    def read(point, values):
        """Per edge S, phase lag and figures: the fitted sinusoid where it stands, else the gap rule's phase
        runs with the phase lag unknown. An edge whose fit left too large a residual reads "residual"
        until its phase runs are there."""
        spec, noise_hz = point["spec"], point["noise_hz"]
        found = {}
        if "fit_run" in point:
            pairs = Planner._pairs(point, values, point["fit_run"], point["fit_length"])
            for edge in stage.EDGES:
                fit = table.fit_sinusoid([sink for _, _, sink in pairs[edge]],
                                         [sink - start for _, start, sink in pairs[edge]], noise_hz)
                if table.fit_is_good(fit):
                    periods = table.sampled_periods(fit["s_ps"], noise_hz, point["clock_mhz"] * 1e6)
                    found[edge] = {"method": "fit", "s_ps": fit["s_ps"], "theta_deg": fit["theta_deg"],
                                   "latency_ns": fit["latency_ns"], "residual_ps": fit["residual_ps"],
                                   "tie_pp_ps": 2 * fit["s_ps"], **periods}
                else:
                    found[edge] = {"method": "residual", "residual_ps": fit["residual_ps"], "fit_s_ps": fit["s_ps"]}
        if "phase_runs" in point:
            per_phase = {edge: [] for edge in stage.EDGES}
            for phase, name in point["phase_runs"].items():
                pairs = Planner._pairs(point, values, name, point["phase_length"])
                for edge in stage.EDGES:
                    per_phase[edge].append((phase, stage.own_figures(pairs[edge], spec["period_ns"], noise_hz)))
            for edge in stage.EDGES:
                if found.get(edge, {}).get("method") == "fit":
                    continue
                kept = jitter.largest(per_phase[edge])[0]
                found[edge] = dict(found.get(edge, {}), method="phases after residual" if edge in found else "phases",
                                   s_ps=kept["tie_pp_ps"] / 2, theta_deg=None, latency_ns=kept["latency_mean_ns"],
                                   tie_pp_ps=kept["tie_pp_ps"], period_pp_ps=kept["period_pp_ps"],
                                   period_rms_ps=kept["period_rms_ps"])
        return found


def residual_fallbacks(planner, reads):
    """Plans the phase runs of every fitted point where an edge's residual passed its bound; returns them."""
    again = []
    for point in planner.points:
        if "fit_run" in point and "phase_runs" not in point:
            if any(entry["method"] == "residual" for entry in reads[id(point)].values()):
                planner.plan_phases(point)
                again.append(point)
    return again


def cell_table(points, read, axes, kind):
    """One table of a cell: per edge, each figure over amplitude, clock and load."""
    shape = [len(axes[name]) for name in table.AXES]
    edges = {}
    for edge in stage.EDGES:
        grids = {key: np.full(shape, None, dtype=object).tolist() for key in
                 ("s_ps", "theta_deg", "latency_ns", "residual_ps", "method", "tie_pp_ps", "period_pp_ps",
                  "period_rms_ps")}
        for point in points:
            if point["kind"] != kind:
                continue
            index = [axes["amplitude_v"].index(point["amplitude_v"]), axes["clock_mhz"].index(point["clock_mhz"]),
                     axes["load_pf"].index(point["load_pf"])]
            entry = read[id(point)][edge]
            for key in grids:
                grids[key][index[0]][index[1]][index[2]] = entry.get(key)
        edges[edge] = grids
    return {"axes": axes, "edges": edges}


def fit_main(args):
    sample, kits, cells = selection(args)
    try:
        held = verdicts.read(args.relations)
    except verdicts.RelationsError as error:
        print(f"lojit model: {error}", file=sys.stderr)
        return 2
    runs = Runs(os.path.abspath(Path(args.out) / "cache"))
    jobs = args.jobs or pool.default_jobs()
    started = time.monotonic()
    planners, cell_records = {}, {}
    try:
        for kit in kits:
            planner = planners[kit] = Planner(runs, held[kit]["amplitude"])
            for base in cells:
                folder = Path(args.out) / "model" / "decks" / f"{kit}_{base}"
                axis, refused, infos = clock_axis(kit, base, sample, args, folder)
                record = {"base": base, "class": CLASSES[base], "clocks_left_out": refused, "specs": {}}
                for mhz in axis:
                    text, info = infos[mhz]
                    spec, shape = stage.spec_for(kit, base, WIRE, text, TR, TEMPERATURE,
                                                 cells=args.cells, build=args.build)
                    record["specs"][mhz] = (spec, shape, 2 * max(row[f"{edge}_delay_ns"] for row in info["phases"][-1:]
                                                                 for edge in stage.EDGES))
                first = record["specs"][axis[0]][0]
                loads = load_axis(first["wire_c_pf"], first["pin_capacitance_pf"], sample["loads"])
                record["axes"] = {"amplitude_v": list(sample["amplitudes"]), "clock_mhz": axis, "load_pf": loads}
                cell = first["cell"]
                for kind in TABLES:
                    for amplitude in sample["amplitudes"]:
                        for mhz in axis:
                            spec, shape, path_ns = record["specs"][mhz]
                            for load in loads:
                                planner.add_point(cell, kind, amplitude, mhz, load, spec, shape, path_ns)
                cell_records[(kit, cell)] = record
    except (InputError, chain.ChainError, stage.StageError, units.UnitError,
            scale.SelectionError, corners.CornerError, liberty.LibertyError, driver.ShapeError, table.TableError,
            OSError, KeyError, ValueError) as error:
        print(f"lojit model: {error}", file=sys.stderr)
        return 2

    count = sum(len(planner.points) for planner in planners.values())
    print(f"lojit model: fitting {count} points of {', '.join(cells)} in {', '.join(kits)} ({len(runs.tasks)} "
          f"transients) at {NOISE_HZ / 1e6:g} MHz noise")
    try:
        values = runs.run(jobs, Path(args.out) / "run")
        reads = {kit: {id(point): Planner.read(point, values) for point in planner.points}
                 for kit, planner in planners.items()}

        # an edge whose fit leaves too large a residual falls back to the phase runs, and says so
        again = {kit: residual_fallbacks(planner, reads[kit]) for kit, planner in planners.items()}
        if runs.tasks:
            values.update(runs.run(jobs, Path(args.out) / "run"))
        for kit, points in again.items():
            reads[kit].update({id(point): Planner.read(point, values) for point in points})
    except (RunError, stage.StageError, jitter.PairingError, jitter.RunLengthError, measure.MeasureError,
            table.TableError, ValueError) as error:
        print(f"lojit model: {error}", file=sys.stderr)
        return 1

    for kit, planner in planners.items():
        document = {"generator": "lojit model --fit", "set": args.set, "kit": kit, "noise_hz": NOISE_HZ,
                    "temperature": TEMPERATURE, "tr_ns": units.time_ns(TR), "vdd": None,
                    "relations": held[kit], "cells": {}, "left_out": {}}
        for (record_kit, cell), record in cell_records.items():
            if record_kit != kit:
                continue
            points = [point for point in planner.points if point["cell"] == cell]
            document["vdd"] = points[0]["spec"]["vdd"]
            document["cells"][cell] = {
                "base": record["base"], "class": record["class"], "axes": record["axes"],
                "clocks_left_out": record["clocks_left_out"],
                "wire_pf": record["specs"][record["axes"]["clock_mhz"][0]][0]["wire_c_pf"],
                "tables": {kind: cell_table(points, reads[kit], record["axes"], kind) for kind in TABLES}}
        path = model_path(args.out, kit, args.set)
        path.parent.mkdir(parents=True, exist_ok=True)
        if path.is_file():
            # a fit of some cells replaces theirs and keeps the others of the same set
            try:
                earlier = load_model(args.out, kit, args.set)
            except InputError:
                earlier = None
            if earlier is not None:
                for cell, record in earlier["cells"].items():
                    if cell not in document["cells"]:
                        document["cells"][cell] = record
                for cell, item in earlier.get("left_out", {}).items():
                    if cell not in document["cells"]:
                        document["left_out"][cell] = item
        pool.write_text(path, json.dumps(document, indent=1) + "\n")
        for line in fit_lines(document):
            print(line)
        print(f"lojit model: wrote {path}")
    cpu = sum(value["cpu_s"] for value in values.values())
    print(f"lojit model: {len(values)} transients, {time.monotonic() - started:.1f} s wall, {cpu:.1f} CPU s")
    return 0


def fit_lines(document):
    lines = []
    for cell, record in document["cells"].items():
        axes = record["axes"]
        lines.append(f"{cell} ({record['class']}): amplitudes {', '.join(f'{a:g}' for a in axes['amplitude_v'])} V, "
                     f"clocks {', '.join(f'{c:.4g}' for c in axes['clock_mhz'])} MHz, loads "
                     f"{', '.join(f'{l * 1e3:.3g}' for l in axes['load_pf'])} fF")
        for item in record["clocks_left_out"]:
            lines.append(f"  {item['clock_mhz']:.4g} MHz left out: {item['reason']}")
        for kind in TABLES:
            for edge in stage.EDGES:
                entry = record["tables"][kind]["edges"][edge]
                flat = [(s, m, r) for plane_s, plane_m, plane_r in zip(entry["s_ps"], entry["method"], entry["residual_ps"])
                        for row_s, row_m, row_r in zip(plane_s, plane_m, plane_r) for s, m, r in zip(row_s, row_m, row_r)]
                fits = [r / s for s, m, r in flat if m == "fit" and s]
                methods = sorted({m for _, m, _ in flat})
                lines.append(f"  {kind:5s} {edge}: TIE p-p {2 * min(s for s, _, _ in flat):.2f} to "
                             f"{2 * max(s for s, _, _ in flat):.2f} ps, {', '.join(methods)}"
                             + (f", residual at most {max(fits):.2%} of S" if fits else ""))
    return lines


# MODEL FILE

def load_model(out, kit, set_name):
    path = model_path(out, kit, set_name)
    command = f"lojit model --fit --set {set_name} --lib {kit}"
    if not path.is_file():
        raise InputError(f"{path} is missing; run {command}")
    try:
        document = json.loads(path.read_text())
    except ValueError as error:
        raise InputError(f"{path} cannot be read ({error}); run {command} again") from None
    if not isinstance(document, dict) or document.get("generator") != "lojit model --fit" \
            or not isinstance(document.get("cells"), dict) or not isinstance(document.get("left_out"), dict):
        raise InputError(f"{path} was not written by lojit model --fit; run {command} again")
    if document.get("set") != set_name or document.get("kit") != kit:
        raise InputError(f"{path} holds the {document.get('set')} set of {document.get('kit')}, not the {set_name} "
                         f"set of {kit}")
    return document


