"""Worker processes, one target and one libngspice each."""

import multiprocessing
import os
import traceback
from concurrent.futures import ProcessPoolExecutor


def _worker(function, run_dir, args):
    os.environ["OMP_NUM_THREADS"] = "1"
    os.makedirs(run_dir, exist_ok=True)
    os.chdir(run_dir)
    try:
        return {"ok": True, "value": function(*args)}
    except Exception as error:  # reported per target, the other targets go on
        return {"ok": False, "error": f"{type(error).__name__}: {error}", "trace": traceback.format_exc()}


def run_all(function, tasks, jobs, run_root):
    """Run function(*args) for each (name, args) in a fresh process; results come back in order.

    libngspice keeps global state, so a process never runs a second target."""
    os.environ["OMP_NUM_THREADS"] = "1"
    context = multiprocessing.get_context("spawn")
    run_root = os.path.abspath(run_root)
    results = []
    with ProcessPoolExecutor(max_workers=max(1, jobs), mp_context=context, max_tasks_per_child=1) as pool:
        futures = [pool.submit(_worker, function, os.path.join(run_root, name), args) for name, args in tasks]
        for (name, _), future in zip(tasks, futures):
            results.append((name, future.result()))
    return results


def default_jobs():
    return len(os.sched_getaffinity(0))
