import os
import re
import shutil
import sys
import time
from pathlib import Path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lojit.args import ArgumentParser  # noqa: E402
from lojit.engine import cache, ngspice, pool  # noqa: E402
from lojit.library import characterize, driver, netlists, scale  # noqa: E402

BENCH = Path(ROOT) / "build" / "bench"
TRANSIENT = ("trantime", "Transient analysis time")
# counts that ngspice 45 adds up over the runs of a loaded circuit just as it adds up the time
COUNTS = {"accepted": ("accept", "Accepted timepoints"), "rejected": ("rejected", "Rejected timepoints"),
          "iterations": ("traniter", "Transient iterations")}
# The expansion time of ngspice 45 runs on to the end of the circuit load and so holds the parsing
# time too, which is therefore not read.
LOADING = (("netloadtime", "Netlist loading time"), ("netpreptime", "Subckt and Param expansion time"))
_NUMBER = r"(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class BenchError(RuntimeError):
    pass


# RUSAGE FIGURES

def rusage_seconds(lines, label):
    """The one figure of an rusage command, printed as 'LABEL = SECONDS' (or 'LABEL= SECONDS')."""
    if len(lines) != 1:
        raise BenchError(f"rusage printed {len(lines)} lines where exactly one {label!r} line was expected: "
                         f"{lines!r}")
    found = re.fullmatch(rf"{re.escape(label)}\s*=\s*{_NUMBER}\s*", lines[0])
    if not found:
        raise BenchError(f"rusage line {lines[0]!r} is not '{label} = SECONDS'")
    return float(found.group(1))


def new_record():
    return {"analysis": [], "tran_wall": [], "loads": [], "cache_put_wall": 0.0, "rusage_wall": 0.0,
            "wall": None, "cpu": None, "version": None, "bound_points": [],
            **{name: [] for name in COUNTS}}


def read_rusage(spice, key, label, record):
    started = time.perf_counter()
    lines = spice.command(f"rusage {key}")
    record["rusage_wall"] += time.perf_counter() - started
    return rusage_seconds(lines, label)


def install(record):
    """Time every transient, circuit load and cache write of this process into record."""
    run_tran = ngspice.NgSpice.run_tran
    circuit = ngspice.NgSpice.circuit
    put = cache.VectorCache.put

    # ngspice 45 adds "Transient analysis time" up over every tran of the loaded circuit and starts
    # again from zero when a circuit is loaded, so a run's own figure is the difference of the
    # readings just before and just after it. The figure is elapsed time, not CPU time. A run that
    # fails still counts, as lojit counts it too.
    # The time points, rejected points and iterations are counted the same way. A run that lojit may
    # end at a check is timed and counted whole, with its pauses.
    def timed_run_tran(self, step, stop, max_step, **checks):
        before = read_rusage(self, *TRANSIENT, record)
        counts = {name: read_rusage(self, *COUNTS[name], record) for name in COUNTS}
        started = time.perf_counter()
        try:
            return run_tran(self, step, stop, max_step, **checks)
        finally:
            record["tran_wall"].append(time.perf_counter() - started)
            seconds = read_rusage(self, *TRANSIENT, record) - before
            if seconds < 0:
                raise BenchError(f"ngspice's transient analysis time fell by {-seconds:g} s during one run")
            record["analysis"].append(seconds)
            for name, (key, label) in COUNTS.items():
                count = read_rusage(self, key, label, record) - counts[name]
                if count < 0:
                    raise BenchError(f"ngspice's count of {label.lower()} fell by {-count:g} during one run")
                record[name].append(count)
            # the points that a run to its stop time would take, each at the step bound
            record["bound_points"].append(stop / max_step)

    def timed_circuit(self, deck_text):
        started = time.perf_counter()
        circuit(self, deck_text)
        wall = time.perf_counter() - started
        own = sum(read_rusage(self, key, label, record) for key, label in LOADING)
        record["loads"].append((wall, own))
        record["version"] = self.version

    def timed_put(self, key, vectors):
        started = time.perf_counter()
        try:
            return put(self, key, vectors)
        finally:
            record["cache_put_wall"] += time.perf_counter() - started

    ngspice.NgSpice.run_tran = timed_run_tran
    ngspice.NgSpice.circuit = timed_circuit
    cache.VectorCache.put = timed_put


# ONE RUN, IN ITS OWN WORKER

def measured_target(data, kit, cell, temperature, supply, grids, shape, cache_folder):
    record = new_record()
    install(record)
    started, cpu = time.perf_counter(), time.process_time()
    value = characterize.run_target(data, kit, cell, temperature, [supply], grids=grids, out=str(BENCH),
                                    cache_dir=cache_folder, log=pool.log, root=str(netlists.PROJECT_ROOT),
                                    shape=shape)
    record["wall"], record["cpu"] = time.perf_counter() - started, time.process_time() - cpu
    if len(record["analysis"]) != value["runs"]:
        raise BenchError(f"{len(record['analysis'])} transients were timed but lojit counted {value['runs']}")
    return {"target": value, "record": record, "inputs": len(data["kits"][kit]["cells"][cell]["inputs"])}


def run(name, task, run_folder):
    started = time.perf_counter()
    [(_, result)] = pool.run_all(measured_target, [(name, task)], 1, run_folder)
    if not result["ok"]:
        raise BenchError(f"the {name} run failed: {result['error']}")
    return result["value"], time.perf_counter() - started


# REPORT

def milliseconds(seconds):
    return f"{seconds * 1e3:.2f} ms"


def figures(cold, cold_process, warm):
    target, record = cold["target"], cold["record"]
    runs = target["runs"]
    if runs == 0:
        raise BenchError("the cold run simulated no transient")
    # the arc deck loads first, then one pin capacitance circuit for each input
    if len(record["loads"]) != 1 + cold["inputs"]:
        raise BenchError(f"the cold run loaded {len(record['loads'])} circuits, not the arc deck and "
                         f"{cold['inputs']} pin circuits")
    if warm["target"]["hits"] == 0:
        raise BenchError("the warm run had no cache hit")
    accepted = sum(record["accepted"])
    if accepted <= 0:
        raise BenchError("ngspice counted no accepted time point in the cold run")
    analysis = sum(record["analysis"]) / runs
    wall = record["wall"] / runs
    load_wall, load_own = record["loads"][0]
    warm_wall = warm["record"]["wall"]
    return [
        ("cold run, empty cache", ""),
        ("points measured", str(target["points"])),
        ("transients simulated", str(runs)),
        ("cache hits", str(target["hits"])),
        ("ngspice transient analysis time, per transient", milliseconds(analysis)),
        ("ngspice transient analysis time, first transient", milliseconds(record["analysis"][0])),
        ("tran command wall time, per transient", milliseconds(sum(record["tran_wall"]) / runs)),
        ("accepted time points, per transient", f"{sum(record['accepted']) / runs:.1f}"),
        ("rejected time points, per transient", f"{sum(record['rejected']) / runs:.1f}"),
        ("time points to the stop time at the step bound, per transient",
         f"{sum(record['bound_points']) / runs:.1f}"),
        ("Newton iterations, per accepted time point",
         f"{sum(record['iterations']) / accepted:.2f}"),
        ("ngspice analysis time, per accepted time point",
         f"{1e6 * sum(record['analysis']) / accepted:.1f} us"),
        ("cache writes, per transient", milliseconds(record["cache_put_wall"] / runs)),
        ("bench rusage reads, per transient", milliseconds(record["rusage_wall"] / runs)),
        ("lojit wall time, per transient", milliseconds(wall)),
        ("ngspice analysis share of it", f"{100 * analysis / wall:.1f} %"),
        ("target wall time", f"{record['wall']:.1f} s"),
        ("target CPU time", f"{record['cpu']:.1f} s"),
        ("worker process wall time", f"{cold_process:.1f} s"),
        ("model loading, circuit call wall time", f"{load_wall:.3f} s"),
        ("model loading, ngspice's load and expansion time", f"{load_own:.3f} s"),
        ("warm run, same cache", ""),
        ("transients simulated", str(warm["target"]["runs"])),
        ("cache hits", str(warm["target"]["hits"])),
        ("target wall time", f"{warm_wall:.1f} s"),
        ("wall time per cache hit", milliseconds(warm_wall / warm["target"]["hits"])),
    ]


# MAIN

def parse(argv):
    parser = ArgumentParser(prog="tools/bench.py",
                            description="Time one cell and corner of lojit scale cold, from an empty cache "
                                        "of its own, and then warm.")
    parser.add_argument("--lib", default="hd", help="kit key (default hd)")
    parser.add_argument("--cell", default="clkbuf_2", help="base name of the cell (default clkbuf_2)")
    parser.add_argument("--temp", type=float, default=25.0, help="temperature in C (default 25)")
    parser.add_argument("--supply", type=float, default=1.80, help="supply in V (default 1.80)")
    parser.add_argument("--cells", default=os.path.join(ROOT, scale.CELLS_FILE),
                        help="written by lojit cells (default build/cells.json)")
    return parser.parse_args(argv)


def target_task(args):
    data = characterize.load_cells(args.cells)
    if args.lib not in data["kits"]:
        raise BenchError(f"kit {args.lib!r} is not in {args.cells}")
    cells = data["kits"][args.lib]["cells"]
    chosen = [cell for cell, info in cells.items() if info.get("base") == args.cell]
    if not chosen:
        raise BenchError(f"no {args.lib} cell {args.cell} in {args.cells}")
    cell = chosen[0]
    scale.check_netlist(args.cells, cell, cells[cell], "extracted")
    grids = scale.load_grids(os.path.join(ROOT, "grids"), args.lib)
    shape = driver.load_kit(Path(ROOT) / "grids", args.lib, args.temp)
    return cell, (data, args.lib, cell, args.temp, args.supply, grids, shape, str(BENCH / "cache"))


def main(argv):
    args = parse(argv)
    try:
        cell, task = target_task(args)
        shutil.rmtree(BENCH / "cache", ignore_errors=True)
        if (BENCH / "cache").exists():
            raise BenchError(f"{BENCH / 'cache'} could not be emptied")
        cold, cold_process = run("cold", task, str(BENCH / "run"))
        warm, _ = run("warm", task, str(BENCH / "run"))
        rows = figures(cold, cold_process, warm)
    except (BenchError, ValueError, OSError) as error:
        print("bench: " + " ".join(str(error).split()), file=sys.stderr)
        return 1

    print(f"{args.lib} {cell} at {args.temp:g} C and {args.supply:.2f} V, {cold['record']['version']}, "
          "one worker, one ngspice thread")
    for line in scale.table(rows):
        print(line)
    if warm["target"]["runs"]:
        print(f"bench: the warm run simulated {warm['target']['runs']} transients, not 0", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
