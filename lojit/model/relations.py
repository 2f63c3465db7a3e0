"""lojit relations: the paper's three jitter relations measured on our own stage and chain transients."""

import json
import os
import sys
import time
from pathlib import Path

from ..args import ArgumentParser, job_count, parse_or_status
from ..clock import chain, jitter, pathcheck, spice
from ..engine import measure, pool, units
from ..library import corners, driver, liberty, scale
from . import stage, verdicts
from .runs import (CLOCK, SLOW_NOISE_HZ, TEMPERATURE, TR, WIRE, InputError, RunError, Runs,
                   build_chain, chain_entry, chain_per_phase, convergence_check, kept_figures,
                   noise_of, plan_chain_noise)

FREQUENCY_AMPLITUDE = 0.04
STAGES_AMPLITUDE = 0.04
# split points: (driver, wire only)
SPLITS = {"stage": (True, False), "source": (False, False), "wire": (True, True), "source_wire": (False, True)}
SETS = {
    "release": {"kits": ("hd", "hdll"), "multiples": tuple(range(1, 17)),
                "amplitudes": (0.02, 0.04, 0.06, 0.08, 0.10), "stages": tuple(range(1, 7)),
                "frequency_parts": ("F", "2F", "F/2", "3F/2")},
    "ci": {"kits": ("hd",), "multiples": (3, 4, 5, 8), "amplitudes": (0.02, 0.06), "stages": (1, 3),
           "frequency_parts": ("F", "F/2")},
}
GRID_KEYS = ("edges", "latency_mean_ns", "tie_pp_ps", "period_rms_ps", "period_pp_ps", "period_shortening_ps",
             "cycle_rms_ps", "cycle_max_ps", "output_period_rms_ps", "output_period_pp_ps")


# ARGUMENTS

def parse(argv):
    parser = ArgumentParser(prog="lojit relations",
                            description="Measure the frequency, amplitude and stage-count relations of stage "
                                        "and chain jitter on clkbuf_8 of each kit, and print each verdict.")
    parser.add_argument("--set", choices=sorted(SETS), default="release",
                        help="release: the full sweeps of both kits; ci: the CI sample of hd (default release)")
    parser.add_argument("--cell", default="clkbuf_8", help="base name of the cell (default clkbuf_8)")
    parser.add_argument("--build", default="build", help="folder that holds lib/ and results/ (default build)")
    parser.add_argument("--cells", default=chain.CELLS_FILE, help=f"written by lojit cells (default {chain.CELLS_FILE})")
    parser.add_argument("--out", default="build", help="folder that takes relations/, run/ and cache/ (default build)")
    parser.add_argument("--grids", help="folder to write the verdict file relations.json into (make relations "
                                        "gives grids)")
    parser.add_argument("--jobs", type=job_count, help="transients at a time (default one per core)")
    parser.add_argument("--show", metavar="FILE", help="print the table of a written verdict file and stop")
    return parse_or_status(parser, argv)


# PLAN

def stage_points(sample, period_ns, wire_pf):
    """Every stage point, frequency points first. The split points hold the stage at 100 MHz and 0.04 V
    with the driver, the next input or both taken away, as a one-stage chain has neither."""
    points = []
    for k in sample["multiples"]:
        points.append({"relation": "frequency", "label": f"k{k}", "k": k,
                       "noise": noise_of(k * 1e3 / period_ns * 1e6 / 8, FREQUENCY_AMPLITUDE)})
    for amplitude in sample["amplitudes"]:
        points.append({"relation": "amplitude", "label": f"{amplitude * 1e3:g}mV",
                       "noise": noise_of(SLOW_NOISE_HZ, amplitude)})
    for label, (driver, wire_only) in SPLITS.items():
        points.append({"relation": "split", "label": label, "driver": driver, "load_pf": wire_pf if wire_only else None,
                       "noise": noise_of(SLOW_NOISE_HZ, STAGES_AMPLITUDE)})
    return points


def fine_points(points):
    """Labels of the stage points that also run at half the step: the first, and the fastest noise of the
    frequency sample that moves the latency."""
    moving = [point for point in points if point["relation"] == "frequency" and point["k"] % 8]
    chosen = [points[0]["label"]]
    if moving and moving[-1]["label"] not in chosen:
        chosen.append(moving[-1]["label"])
    return chosen


# RUN

def measure_kit_dc(kit, base, sample, args, runs, root):
    """The stage record and its DC runs (VDD, and VDD +- a for each amplitude), and each chain with its
    DC run at VDD."""
    spec, shape = stage.spec_for(kit, base, WIRE, CLOCK, TR, TEMPERATURE, cells=args.cells, build=args.build)
    vdd = spec["vdd"]
    record = {"kit": kit, "spec": spec, "shape": shape, "dc": {}, "chains": {}}
    tag = f"relations__{kit}_{base}"
    record["dc"]["vdd"] = runs.add(f"{tag}__dc", stage.deck(spec, shape, stage.supply_text(vdd)), stage.STEP_PS,
                                   stage.dc_stop_ns(spec), stage.PROBES)
    for amplitude in sample["amplitudes"]:
        for sign, name in ((-1, "vmin"), (1, "vmax")):
            supply = round(vdd + sign * amplitude, 9)
            record["dc"][(amplitude, name)] = runs.add(
                f"{tag}__dc_{supply:g}V", stage.deck(spec, shape, stage.supply_text(supply)), stage.STEP_PS,
                stage.dc_stop_ns(spec), stage.PROBES)
    for count in sample["stages"]:
        folder = root / "chains" / f"{kit}_{base}_{count}x"
        record["chains"][count] = chain_entry(build_chain(kit, base, count, folder, args), folder, runs,
                                              f"{tag}__chain{count}")
    return record


def plan_noise(record, sample, runs, values):
    """Every noise run of one kit, with the half-step runs of the first and fastest stage points and of
    the longest chain."""
    spec, shape = record["spec"], record["shape"]
    period = spec["period_ns"]
    after = 2 * period
    record["nominal_ns"] = stage.nominal_latency(values[record["dc"]["vdd"]]["vectors"], spec, after)
    path_ns = 2 * max(record["nominal_ns"].values())
    tag = f"relations__{record['kit']}_{spec['base']}"
    points = stage_points(sample, period, spec["wire_c_pf"])
    fine = fine_points(points)
    for point in points:
        noise = point["noise"]
        length = jitter.run_length(period, noise["frequency_hz"], path_ns)
        phases = stage.run_phases(noise["frequency_hz"], spec, length["window_ns"])

        def deck_at(phase):
            supply = stage.supply_text(spec["vdd"], noise["amplitude_v"], noise["frequency_hz"], phase)
            return stage.deck(spec, shape, supply, point.get("driver", True), point.get("load_pf"))

        point.update(length=length, phases_deg=phases,
                     runs={phase: runs.add(f"{tag}__{point['label']}__{phase:g}deg", deck_at(phase), stage.STEP_PS,
                                           length["stop_ns"], stage.PROBES) for phase in phases})
        if point["label"] in fine:
            point["fine"] = runs.add(f"{tag}__{point['label']}__{phases[0]:g}deg__fine", deck_at(phases[0]),
                                     stage.FINE_STEP_PS, length["stop_ns"], stage.PROBES)
    record["points"] = points

    longest = max(record["chains"], default=None)
    for count, entry in record["chains"].items():
        plan_chain_noise(entry, runs, values, f"{tag}__chain{count}", STAGES_AMPLITUDE, fine=count == longest)


def evaluate(record, sample, values):
    """Figures of every point, the relations' parts and verdicts, and the convergence of the half-step runs."""
    spec = record["spec"]
    period, vdd = spec["period_ns"], spec["vdd"]
    result = {"kit": record["kit"], "cell": spec["cell"], "vdd": vdd, "temperature": spec["temperature"],
              "period_ns": period, "wire_pf": spec["wire_c_pf"], "next_input_pf": spec["pin_capacitance_pf"],
              "load_pf": spec["load_pf"], "shape_cell": spec["clock"]["shape_cell"],
              "nominal_latency_ns": record["nominal_ns"], "frequency": {"points": []},
              "amplitude": {"points": []}, "stages": {"points": []}, "split": {"points": []}}
    checks = []
    for point in record["points"]:
        noise = point["noise"]
        per_phase = [(phase, stage.run_figures(values[name]["vectors"], spec, noise["frequency_hz"],
                                               record["nominal_ns"], point["length"]["warmup_ns"]))
                     for phase, name in point["runs"].items()]
        entry = {"noise_hz": noise["frequency_hz"], "amplitude_v": noise["amplitude_v"],
                 "phases_deg": point["phases_deg"], "run": point["length"], "kept": kept_figures(per_phase),
                 "per_phase": [{"phase_deg": phase, "figures": figures} for phase, figures in per_phase],
                 "cpu_s": sum(values[name]["cpu_s"] for name in point["runs"].values())}
        if point["relation"] == "frequency":
            entry["k"] = point["k"]
            entry["f_over_F"] = point["k"] / 8
        elif point["relation"] == "amplitude":
            after = 2 * period
            low = stage.nominal_latency(values[record["dc"][(noise["amplitude_v"], "vmin")]]["vectors"], spec, after)
            high = stage.nominal_latency(values[record["dc"][(noise["amplitude_v"], "vmax")]]["vectors"], spec, after)
            entry["dc_pp_ps"] = {edge: (low[edge] - high[edge]) * 1e3 for edge in jitter.EDGES}
        else:
            entry.update(label=point["label"], driver=point["driver"],
                         load_pf=spec["load_pf"] if point["load_pf"] is None else point["load_pf"])
        if "fine" in point:
            fine = stage.run_figures(values[point["fine"]]["vectors"], spec, noise["frequency_hz"],
                                     record["nominal_ns"], point["length"]["warmup_ns"])
            first = point["phases_deg"][0]
            checks.append(convergence_check(f"stage {point['label']}", first, dict(per_phase)[first], fine))
        result[point["relation"]]["points"].append(entry)

    for count, chain_entry in record["chains"].items():
        info, noise = chain_entry["info"], chain_entry["noise"]
        per_phase = chain_per_phase(chain_entry, values)
        result["stages"]["points"].append({"stages": count, "chain": info["name"], "noise_hz": noise["frequency_hz"],
                                           "amplitude_v": noise["amplitude_v"], "phases_deg": chain_entry["phases_deg"],
                                           "kept": kept_figures(per_phase),
                                           "cpu_s": sum(values[name]["cpu_s"] for name in chain_entry["runs"].values())})
        if "fine" in chain_entry:
            first = chain_entry["phases_deg"][0]
            fine = spice.run_figures(values[chain_entry["fine"]]["vectors"], info, noise, chain_entry["nominal_ns"],
                                     chain_entry["length"])
            checks.append(convergence_check(f"chain of {count}", first, dict(per_phase)[first], fine))
    result["convergence"] = {"bound_ps": jitter.CONVERGENCE_PS, "checks": checks,
                             "moved": [item for check in checks for item in check["moved"]]}
    judge(result, sample)
    return result


def judge(result, sample):
    """Parts and verdict of each relation from its points."""
    frequency = result["frequency"]
    frequency["parts"] = {edge: verdicts.frequency_parts({point["k"]: point["kept"][edge]["period_pp_ps"]
                                                          for point in frequency["points"]},
                                                         sample["frequency_parts"])
                          for edge in jitter.EDGES}
    for relation, key, unit, plural in (("amplitude", "amplitude_v", "V", None), ("stages", "stages", "stage", "stages")):
        entry = result[relation]
        entry["parts"], entry["slope"] = {}, {}
        for edge in jitter.EDGES:
            slope, parts = verdicts.line_parts({point[key]: point["kept"][edge]["tie_pp_ps"]
                                                for point in entry["points"]}, unit, plural)
            entry["slope"][edge], entry["parts"][edge] = slope, parts
    # Delta t = Delta V / k with Delta V the supply's p-p swing, 2a
    amplitude = result["amplitude"]
    amplitude["k_mv_per_ps"] = {edge: 2e3 / amplitude["slope"][edge] for edge in jitter.EDGES}
    for relation in verdicts.RELATIONS:
        result[relation]["criterion"] = verdicts.CRITERIA[relation]
        result[relation]["holds"] = verdicts.verdict(result[relation]["parts"])
    result["split"]["shortfall_ps"] = split_shortfall(result)


def split_shortfall(result):
    """How much less jitter the stage reads without its driver, without its next input and without both,
    beside the one-stage chain, which has neither, per edge in ps."""
    by_label = {point["label"]: point["kept"] for point in result["split"]["points"]}
    chains = {point["stages"]: point["kept"] for point in result["stages"]["points"]}
    found = {}
    for edge in jitter.EDGES:
        stage_ps = by_label["stage"][edge]["tie_pp_ps"]
        found[edge] = {label: stage_ps - by_label[label][edge]["tie_pp_ps"] for label in SPLITS if label != "stage"}
        if 1 in chains:
            found[edge]["chain_of_1"] = stage_ps - chains[1][edge]["tie_pp_ps"]
    return found


# REPORT

def point_lines(result):
    lines = [f"{result['cell']}: {result['vdd']:g} V, {result['temperature']:g} C, {1e3 / result['period_ns']:g} MHz "
             f"clock, load {result['wire_pf'] * 1e3:g} fF wire + {result['next_input_pf'] * 1e3:.3f} fF next input"]
    lines.append(f"  frequency sweep at {FREQUENCY_AMPLITUDE:g} V: period p-p of the stage's latency sequence (and "
                 "of its output edges) in ps")
    lines.append("     f/F  phases   rise_pp  (output)   fall_pp  (output)  rise_tie  fall_tie")
    for point in result["frequency"]["points"]:
        rise, fall = point["kept"]["rise"], point["kept"]["fall"]
        lines.append(f"  {point['f_over_F']:6.3f}  {len(point['phases_deg']):6d}  {rise['period_pp_ps']:8.2f}  "
                     f"({rise['output_period_pp_ps']:6.2f})  {fall['period_pp_ps']:8.2f}  "
                     f"({fall['output_period_pp_ps']:6.2f})  {rise['tie_pp_ps']:8.2f}  {fall['tie_pp_ps']:8.2f}")
    amplitude = result["amplitude"]
    lines.append(f"  amplitude sweep at {SLOW_NOISE_HZ / 1e6:g} MHz: TIE p-p in ps, the line, and the DC p-p of "
                 "VDD - a against VDD + a")
    lines.append("       a  rise_tie  rise_line  rise_dc  fall_tie  fall_line  fall_dc")
    for point in amplitude["points"]:
        a = point["amplitude_v"]
        lines.append(f"  {a:6.3f}  " + "  ".join(
            f"{point['kept'][edge]['tie_pp_ps']:8.2f}  {amplitude['slope'][edge] * a:9.2f}  "
            f"{point['dc_pp_ps'][edge]:7.2f}" for edge in jitter.EDGES))
    lines.append("  k = 2a / TIE p-p from the line: " + ", ".join(
        f"{edge} {amplitude['k_mv_per_ps'][edge]:.3f} mV/ps" for edge in jitter.EDGES))
    stages_entry = result["stages"]
    lines.append(f"  stage sweep at {SLOW_NOISE_HZ / 1e6:g} MHz and {STAGES_AMPLITUDE:g} V: chain TIE p-p in ps, the "
                 "line, and the step from one stage fewer")
    lines.append("  stages  rise_tie  rise_line  rise_step  fall_tie  fall_line  fall_step")
    previous = {}
    for point in stages_entry["points"]:
        count = point["stages"]
        cells = []
        for edge in jitter.EDGES:
            tie = point["kept"][edge]["tie_pp_ps"]
            step = f"{tie - previous[edge][1]:9.2f}" if edge in previous and previous[edge][0] == count - 1 else " " * 9
            cells.append(f"{tie:8.2f}  {stages_entry['slope'][edge] * count:9.2f}  {step}")
            previous[edge] = (count, tie)
        lines.append(f"  {count:6d}  " + "  ".join(cells))
    lines.append(f"  the stage at {SLOW_NOISE_HZ / 1e6:g} MHz and {STAGES_AMPLITUDE:g} V without its driver, its next "
                 "input or both: TIE p-p in ps, and how much less than the stage")
    lines.append("  stage              load_fF  rise_tie  rise_less  fall_tie  fall_less")
    shortfall = result["split"]["shortfall_ps"]
    for point in result["split"]["points"]:
        label = point["label"]
        behind = "driver" if point["driver"] else "source"
        cells = [f"{point['kept'][edge]['tie_pp_ps']:8.2f}  "
                 + (f"{shortfall[edge][label]:9.2f}" if label in shortfall[edge] else " " * 9) for edge in jitter.EDGES]
        lines.append(f"  {label:11s} {behind:6s} {point['load_pf'] * 1e3:8.3f}  " + "  ".join(cells))
    if "chain_of_1" in shortfall["rise"]:
        lines.append("  one-stage chain less than the stage: " + ", ".join(
            f"{edge} {shortfall[edge]['chain_of_1']:.2f} ps" for edge in jitter.EDGES))
    return lines


def grid_points(points):
    """Points without their phase runs, each kept figure to 1e-6."""
    return [{key: value for key, value in point.items() if key not in ("kept", "per_phase", "cpu_s", "run")}
            | {"kept": {edge: {key: round(point["kept"][edge][key], 6) for key in GRID_KEYS
                               if key in point["kept"][edge]} for edge in jitter.EDGES}}
            for point in points]


def grid_record(result):
    """What the verdict file keeps of one cell: settings, kept figures of every point, parts and verdicts,
    the split of the stage and the half-step checks."""
    record = {key: result[key] for key in ("cell", "vdd", "temperature", "period_ns", "wire_pf", "next_input_pf",
                                           "load_pf", "shape_cell", "nominal_latency_ns", "convergence")}
    for relation in verdicts.RELATIONS:
        entry = result[relation]
        record[relation] = {key: entry[key] for key in ("criterion", "holds", "parts", "slope", "k_mv_per_ps")
                            if key in entry} | {"points": grid_points(entry["points"])}
    record["split"] = {"shortfall_ps": result["split"]["shortfall_ps"], "points": grid_points(result["split"]["points"])}
    return record


def plot(results, folder, set_name):
    """Period p-p against f/F, and TIE p-p against amplitude and stage count, one PNG each."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    written = []
    for relation, x_key, y_key, x_label, y_label in (
            ("frequency", "f_over_F", "period_pp_ps", "f / F", "stage period jitter p-p (ps)"),
            ("amplitude", "amplitude_v", "tie_pp_ps", "noise amplitude a (V)", "stage TIE p-p (ps)"),
            ("stages", "stages", "tie_pp_ps", "stages", "chain TIE p-p (ps)")):
        figure, axes = plt.subplots(figsize=(6.4, 4.0))
        for result in results.values():
            for edge, marker in (("rise", "o"), ("fall", "s")):
                xs = [point[x_key] for point in result[relation]["points"]]
                ys = [point["kept"][edge][y_key] for point in result[relation]["points"]]
                axes.plot(xs, ys, marker=marker, label=f"{result['cell']} {edge}")
                if "slope" in result[relation]:
                    axes.plot([0, max(xs)], [0, result[relation]["slope"][edge] * max(xs)], linestyle=":",
                              color=axes.lines[-1].get_color())
        axes.set_xlabel(x_label)
        axes.set_ylabel(y_label)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize="small")
        path = Path(folder) / f"{set_name}_{relation}.png"
        figure.tight_layout()
        figure.savefig(path, dpi=120)
        plt.close(figure)
        written.append(path)
    return written


def show(path):
    try:
        verdicts.read(path)
        data = json.loads(Path(path).read_text())
    except verdicts.RelationsError as error:
        print(f"lojit relations: {error}", file=sys.stderr)
        return 2
    print(f"lojit relations: {path}, {data.get('note', '')}".rstrip(", "))
    for line in verdicts.table_lines(data):
        print(line)
    for line in verdicts.findings(data):
        print(f"lojit relations: {line}")
    return 0


def main(argv):
    args, status = parse(argv)
    if args is None:
        return status
    if args.show:
        return show(args.show)
    if args.grids and args.set != "release":
        print("lojit relations: --grids takes the release set only, because the model reads its verdicts",
              file=sys.stderr)
        return 2
    started = time.monotonic()
    sample = SETS[args.set]
    root = Path(args.out) / "relations"
    runs = Runs(os.path.abspath(Path(args.out) / "cache"))
    jobs = args.jobs or pool.default_jobs()
    try:
        records = {kit: measure_kit_dc(kit, args.cell, sample, args, runs, root / args.set) for kit in sample["kits"]}
    except (InputError, chain.ChainError, stage.StageError, units.UnitError, scale.SelectionError, corners.CornerError,
            liberty.LibertyError, driver.ShapeError, pathcheck.CheckError, OSError, KeyError, ValueError) as error:
        print(f"lojit relations: {error}", file=sys.stderr)
        return 2

    print(f"lojit relations: {args.set} set, {args.cell} of {', '.join(sample['kits'])} at {CLOCK}, {WIRE} wire, "
          f"{TR} edges, {TEMPERATURE:g} C")
    try:
        values = runs.run(jobs, Path(args.out) / "run")
        for record in records.values():
            plan_noise(record, sample, runs, values)
        count = len(runs.tasks)
        values.update(runs.run(jobs, Path(args.out) / "run"))
        results = {kit: evaluate(record, sample, values) for kit, record in records.items()}
    except (RunError, stage.StageError, jitter.PairingError, jitter.RunLengthError, measure.MeasureError,
            pathcheck.CheckError, spice.RunError, spice.InputError, verdicts.RelationsError, ValueError) as error:
        print(f"lojit relations: {error}", file=sys.stderr)
        return 1

    for kit, result in results.items():
        for check in result["convergence"]["checks"]:
            print(f"lojit relations: {kit} {check['run']} at {check['phase_deg']:g} degrees: at {stage.FINE_STEP_PS:g} ps "
                  f"the figures move by {check['largest_ps']:.3f} ps at most (bound {jitter.CONVERGENCE_PS:g} ps)")
    moved = [(kit, result["convergence"]["moved"][0]) for kit, result in results.items()
             if result["convergence"]["moved"]]
    if moved:
        kit, (key, before, after) = moved[0]
        print(f"lojit relations: {kit}: {key} moves from {before:.3f} to {after:.3f} ps at half the step; "
              "nothing written", file=sys.stderr)
        return 1

    wall = time.monotonic() - started
    cpu = sum(value["cpu_s"] + value["setup_cpu_s"] for value in values.values())
    cached = sum(1 for value in values.values() if value["cached"])
    report = {"generator": "lojit relations", "set": args.set, "cell": args.cell, "clock": CLOCK, "wire": WIRE,
              "tr": TR, "kits": results, "transients": len(values), "noise_transients": count,
              "cached": cached, "wall_s": wall, "cpu_s": cpu}
    root.mkdir(parents=True, exist_ok=True)
    pool.write_text(root / f"relations_{args.set}.json", json.dumps(report, indent=1) + "\n")
    for result in results.values():
        for line in point_lines(result):
            print(line)
    for line in verdicts.table_lines(report):
        print(line)
    for line in verdicts.findings(report):
        print(f"lojit relations: {line}")
    for path in plot(results, root, args.set):
        print(f"lojit relations: plotted {path}")
    if args.grids:
        grid = {"generator": "lojit relations (make relations); generated, do not edit",
                "note": f"{args.set} set, {CLOCK} clock, {WIRE} wire, {TR} edges, {TEMPERATURE:g} C",
                "criteria": verdicts.CRITERIA, "set": args.set,
                "kits": {kit: grid_record(result) for kit, result in results.items()}}
        path = Path(args.grids) / "relations.json"
        pool.write_text(path, json.dumps(grid, indent=1) + "\n")
        print(f"lojit relations: wrote {path}")
    print(f"lojit relations: {len(values)} transients ({cached} from the vector cache), {wall:.1f} s wall, "
          f"{cpu:.1f} CPU s; wrote {root / f'relations_{args.set}.json'}")
    return 0

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
