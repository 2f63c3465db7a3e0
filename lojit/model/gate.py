"""Paths through the jitter model, and the gate that holds them to direct chain transients."""

import json
import math
import os
import sys
import time
from pathlib import Path

from ..clock import chain, jitter, spice, sta
from ..engine import measure, pool
from . import stage, table
from .fit import NOISE_HZ, chain_clock, load_model, model_path, selection
from .runs import (TEMPERATURE, InputError, RunError, Runs, build_chain, chain_entry, chain_per_phase,
                   convergence_check, kept_figures, plan_chain_noise)

GATE_AMPLITUDE = 0.04
TIE_BOUND = 0.10            # model path TIE p-p, of the direct transient's
TIE_FLOOR_PS = 2.0
CLASS_BOUNDS = {name: (TIE_BOUND, TIE_FLOOR_PS, "fixed before measuring, no measured reason to widen it")
                for name in ("clock buffer", "clock inverter", "buffer", "logic")}


# PATH

def check_settings(document, info, where):
    """The chain must be one that the tables describe: temperature, edge, supply and noise."""
    for key, value, name in (("temperature", info["temperature"], "temperature"), ("tr_ns", info["tr_ns"], "--tr"),
                             ("vdd", info["vdd"], "VDD")):
        if not math.isclose(document[key], value, rel_tol=1e-9, abs_tol=1e-12):
            raise InputError(f"{where} has a {name} of {value:g}, the model's tables one of {document[key]:g}")


def path_stages(record, info, edge, amplitude):
    """(S, phase lag, arrival) of every stage of a chain for one input edge: the first stage from the
    table behind the source, the others behind a driver, each at its own load and edge."""
    count, inverting = info["stages"], info["inverting"]
    found = []
    for index in range(1, count + 1):
        kind = "first" if index == 1 else "stage"
        edge_in = sta.output_edge(edge, index - 1 if inverting else 0)
        edge_out = sta.output_edge(edge, index if inverting else 0)
        load = info["wire_c_pf"] + (info["pin_capacitance_pf"] if index < count else 0.0)
        s_ps, theta = table.look_up(record["tables"][kind], edge_in, amplitude, info["frequency_mhz"], load)
        arrival = info["phases"][index - 1][f"{edge_out}_delay_ns"]
        found.append({"stage": index, "table": kind, "edge": edge_in, "load_pf": load, "s_ps": s_ps,
                      "theta_deg": theta, "arrival_ns": arrival})
    return found


def path_figures(record, info, amplitude, noise_hz=NOISE_HZ):
    """The model's TIE p-p, in-phase sum and period figures of a chain, per input edge."""
    found = {}
    clock_hz = info["frequency_mhz"] * 1e6
    for edge in stage.EDGES:
        stages = path_stages(record, info, edge, amplitude)
        tie, how = table.phasor_sum([(item["s_ps"], item["theta_deg"], item["arrival_ns"]) for item in stages],
                                    noise_hz)
        periods = table.sampled_periods(tie / 2, noise_hz, clock_hz)
        found[edge] = {"tie_pp_ps": tie, "sum": how, "in_phase_ps": 2 * sum(item["s_ps"] for item in stages),
                       **periods, "stages": stages}
    return found


def relation_note(document):
    failed = [name for name, holds in document["relations"].items() if not holds]
    return f" (the {', '.join(failed)} relation fails in {document['kit']})" if failed else ""


def read_chain(folder):
    path = Path(folder) / chain.FILES["json"]
    if not path.is_file():
        raise InputError(f"{path} is missing; run lojit chain")
    info = json.loads(path.read_text())
    if "phases" not in info:
        raise InputError(f"{path} holds no timed phases; run lojit chain again")
    return info


def path_main(args):
    try:
        info = read_chain(args.path)
        document = load_model(args.out, info["kit"], args.set)
        check_settings(document, info, info["name"])
        if info["cell"] not in document["cells"]:
            left = document["left_out"].get(info["cell"])
            raise InputError(f"{info['cell']} is not in the model" + (f": {left['reason']}" if left else ""))
        figures = path_figures(document["cells"][info["cell"]], info, args.amplitude, document["noise_hz"])
        timing = Path(args.path) / "sta.json"
        rows = json.loads(timing.read_text())["rows"] if timing.is_file() else []
    except (InputError, table.TableError, KeyError, ValueError) as error:
        print(f"lojit model: {error}", file=sys.stderr)
        return 2
    note = relation_note(document)
    print(f"lojit model: {info['name']} at {args.amplitude:g} V and {document['noise_hz'] / 1e6:g} MHz noise{note}")
    for edge in stage.EDGES:
        item = figures[edge]
        budget = [row["jitter_ps"] for row in rows if row["edge"] == edge and row["temp"] == info["temperature"]
                  and math.isclose(row["amplitude"], args.amplitude)]
        beside = f", STA budget {budget[0]:.2f} ps" if budget else ", no STA budget at this amplitude in sta.json"
        print(f"  {edge} input: model TIE p-p {item['tie_pp_ps']:.2f} ps ({item['sum']}; in phase "
              f"{item['in_phase_ps']:.2f} ps), period p-p {item['period_pp_ps']:.2f} ps, period RMS "
              f"{item['period_rms_ps']:.2f} ps{beside}{note}")
    return 0


# GATE

def gate_limit_ps(cell_class, direct_ps):
    share, floor, _ = CLASS_BOUNDS[cell_class]
    return max(share * abs(direct_ps), floor)


def gate_row(document, record, info, amplitude, direct, stages, direct_cpu_s=None):
    rows = []
    started = time.perf_counter()
    figures = path_figures(record, info, amplitude, document["noise_hz"])
    look_up_s = time.perf_counter() - started
    for edge in stage.EDGES:
        model_ps, direct_ps = figures[edge]["tie_pp_ps"], direct[edge]
        limit = gate_limit_ps(record["class"], direct_ps)
        rows.append({"kit": document["kit"], "cell": info["cell"], "class": record["class"], "stages": stages,
                     "edge": edge, "model_ps": model_ps, "sum": figures[edge]["sum"], "direct_ps": direct_ps,
                     "error_ps": model_ps - direct_ps, "limit_ps": limit,
                     "passed": bool(abs(model_ps - direct_ps) <= limit), "look_up_s": look_up_s,
                     "direct_cpu_s": direct_cpu_s, "note": relation_note(document)})
    return rows


def read_report(folder, name, info):
    """The kept TIE p-p per edge of a lojit spice report of the chain, which must be its own, at 25 C and
    100 MHz, and converged."""
    path = Path(folder) / name
    if not path.is_file():
        raise InputError(f"{path} is missing; run lojit spice on {folder}")
    try:
        report = json.loads(path.read_text())
        settings = (report["chain"], report["stages"], report["temperature"], report["noise"]["frequency_hz"])
        direct = {edge: float(report["kept"][edge]["tie_pp_ps"]) for edge in stage.EDGES}
        moved = report["convergence"]["moved"]
    except (ValueError, KeyError, TypeError) as error:
        raise InputError(f"{path} cannot be read ({error!r}); run lojit spice again") from None
    if settings[0] != info["name"] or settings[1] != info["stages"]:
        raise InputError(f"{path} is a report of {settings[0]} with {settings[1]} stages, not of {info['name']} "
                         f"with {info['stages']}")
    if not (math.isclose(settings[2], TEMPERATURE) and math.isclose(settings[3], NOISE_HZ)):
        raise InputError(f"{path} is not at {TEMPERATURE:g} C and {NOISE_HZ / 1e6:g} MHz")
    if moved:
        raise InputError(f"{path} records figures that moved at half the step")
    return report, direct


def gate_main(args):
    sample, kits, cells = selection(args)
    started = time.monotonic()
    rows, documents, expected, checks = [], {}, set(), []
    try:
        if args.chain:
            info = read_chain(args.chain)
            document = documents[info["kit"]] = load_model(args.out, info["kit"], args.set)
            check_settings(document, info, info["name"])
            report, direct = read_report(args.chain, args.report, info)
            expected.add((info["kit"], info["cell"]))
            if info["cell"] in document["cells"]:
                rows += gate_row(document, document["cells"][info["cell"]], info, report["noise"]["amplitude_v"],
                                 direct, info["stages"], report.get("cpu_s"))
        else:
            runs = Runs(os.path.abspath(Path(args.out) / "cache"))
            entries = []
            longest = max(sample["stages"])
            for kit in kits:
                document = documents[kit] = load_model(args.out, kit, args.set)
                for base in cells:
                    cell = f"sky130_fd_sc_{kit}__{base}"
                    expected.add((kit, cell))
                    if cell not in document["cells"]:
                        continue
                    for count in sample["stages"]:
                        folder = Path(args.out) / "model" / "chains" / f"{kit}_{base}_{count}x"
                        info = build_chain(kit, base, count, folder, args, clock=chain_clock(kit, base))
                        check_settings(document, info, info["name"])
                        tag = f"model__{kit}_{base}__chain{count}"
                        entries.append((kit, cell, count, chain_entry(info, folder, runs, tag), tag))
            jobs = args.jobs or pool.default_jobs()
            values = runs.run(jobs, Path(args.out) / "run")
            for kit, cell, count, entry, tag in entries:
                plan_chain_noise(entry, runs, values, tag, GATE_AMPLITUDE, fine=count == longest)
            values.update(runs.run(jobs, Path(args.out) / "run"))
            for kit, cell, count, entry, tag in entries:
                per_phase = chain_per_phase(entry, values)
                kept = kept_figures(per_phase)
                if "fine" in entry:
                    fine = spice.run_figures(values[entry["fine"]]["vectors"], entry["info"], entry["noise"],
                                             entry["nominal_ns"], entry["length"])
                    first = entry["phases_deg"][0]
                    checks.append(convergence_check(f"{cell} chain of {count}", first, dict(per_phase)[first], fine))
                cpu = sum(values[name]["cpu_s"] for name in list(entry["runs"].values()) + [entry["dc"]])
                rows += gate_row(documents[kit], documents[kit]["cells"][cell], entry["info"], GATE_AMPLITUDE,
                                 {edge: kept[edge]["tie_pp_ps"] for edge in stage.EDGES}, count, cpu)
    except (InputError, RunError, table.TableError, chain.ChainError,
            jitter.PairingError, jitter.RunLengthError, measure.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"lojit model: {error}", file=sys.stderr)
        return 2 if isinstance(error, (InputError, KeyError, OSError)) else 1

    for name, (share, floor, reason) in sorted(CLASS_BOUNDS.items()):
        print(f"lojit model: {name} bound {share:.0%} or {floor:g} ps, whichever is larger: {reason}")
    for check in checks:
        print(f"lojit model: {check['run']} at {check['phase_deg']:g} degrees: at {stage.FINE_STEP_PS:g} ps the "
              f"figures move by {check['largest_ps']:.3f} ps at most (bound {jitter.CONVERGENCE_PS:g} ps)")
    for row in rows:
        verdict = "pass" if row["passed"] else "MISS"
        print(f"lojit model: {row['cell']} {row['stages']} stages {row['edge']} input: model {row['model_ps']:.2f} ps "
              f"({row['sum']}), direct {row['direct_ps']:.2f} ps, error {row['error_ps']:+.2f} ps (bound "
              f"{row['limit_ps']:.2f} ps) {verdict}{row['note']}")

    # a cell that misses leaves the model file; one left out before is still a miss
    missed = {}
    for kit, cell in sorted({(row["kit"], row["cell"]) for row in rows if not row["passed"]}):
        worst = max((row for row in rows if row["cell"] == cell), key=lambda row: abs(row["error_ps"]) / row["limit_ps"])
        document = documents[kit]
        document["left_out"][cell] = {"reason": f"model gate missed: {worst['stages']} stages, {worst['edge']} input, "
                                                f"{worst['error_ps']:+.2f} ps against {worst['limit_ps']:.2f} ps",
                                      "record": document["cells"].pop(cell)}
        pool.write_text(model_path(args.out, kit, args.set), json.dumps(document, indent=1) + "\n")
    for kit, cell in sorted(expected):
        left = documents[kit]["left_out"].get(cell)
        if left is not None:
            missed[cell] = left["reason"]
        elif cell not in documents[kit]["cells"]:
            missed[cell] = "neither fitted nor left out"
    for cell, reason in missed.items():
        print(f"lojit model: {cell} is left out of the model ({reason}); it stands on signoff/pending as "
              f"lojit:model:{cell}")
    moved = [item for check in checks for item in check["moved"]]
    report = {"generator": "lojit model --gate", "set": args.set, "rows": rows, "convergence": checks,
              "left_out": missed, "wall_s": time.monotonic() - started}
    path = Path(args.out) / "model" / args.set / "gate.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    pool.write_text(path, json.dumps(report, indent=1) + "\n")
    if moved:
        print(f"lojit model: {moved[0][0]} moves from {moved[0][1]:.3f} to {moved[0][2]:.3f} ps at half the step",
              file=sys.stderr)
        return 1
    if not rows and not missed:
        print("lojit model: the gate found no path to hold", file=sys.stderr)
        return 1
    if missed:
        print(f"lojit model: the model gate misses its bound on {', '.join(missed)}")
        return 1
    print(f"lojit model: every path within its class bound; wrote {path}")
    return 0


