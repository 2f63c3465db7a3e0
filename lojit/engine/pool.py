"""Worker processes, one target and one libngspice each."""

import contextlib
import multiprocessing
import os
import signal
import threading
import time
import traceback
from multiprocessing import resource_tracker
from multiprocessing.connection import wait
from pathlib import Path

STOP_GRACE = 5.0  # seconds from SIGTERM to SIGKILL for a worker


def log(line):
    """Print one line at once; workers share the parent's stdout, so each line is flushed as it is made."""
    print(line, flush=True)


def write_text(path, text):
    """Write through NAME.tmp in the same folder, so an interrupted run leaves the old file or none."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


# SIGNALS

@contextlib.contextmanager
def _interrupt_blocked():
    # A process started with SIGINT blocked keeps it blocked through exec, so a Ctrl-C from the
    # terminal reaches only the parent, which then ends the workers itself. Starting the resource
    # tracker unblocks SIGINT in the calling thread, so it is started first.
    resource_tracker.ensure_running()
    previous = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
    try:
        yield
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, previous)


@contextlib.contextmanager
def signals_ignored():
    """A second Ctrl-C or SIGTERM must not break off the clean-up after the first."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    previous = {number: signal.signal(number, signal.SIG_IGN) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


def end_processes(processes):
    with signals_ignored():
        for process in processes:
            process.terminate()
        for process in processes:
            process.join(STOP_GRACE)
            if process.is_alive():
                process.kill()
                process.join()


def _children():
    """Live child processes of this one, from /proc; zombies are left to whoever waits on them."""
    found = []
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            with open(os.path.join(entry.path, "stat")) as handle:
                state, parent = handle.read().rsplit(")", 1)[1].split()[:2]
        except (OSError, IndexError, ValueError):
            continue
        if int(parent) == os.getpid() and state != "Z":
            found.append(int(entry.name))
    return found


def end_children():
    """End the processes that threads of this one started, such as Magic under subprocess.run."""
    with signals_ignored():
        for number in (signal.SIGTERM, signal.SIGKILL):
            for pid in _children():
                with contextlib.suppress(ProcessLookupError):
                    os.kill(pid, number)
            deadline = time.monotonic() + STOP_GRACE
            while _children() and time.monotonic() < deadline:
                time.sleep(0.05)
            if not _children():
                return


# WORKERS

def _worker(function, run_dir, args, sender):
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        os.makedirs(run_dir, exist_ok=True)
        os.chdir(run_dir)
        result = {"ok": True, "value": function(*args)}
    except Exception as error:  # reported per target, the other targets go on
        result = {"ok": False, "error": f"{type(error).__name__}: {error}", "trace": traceback.format_exc()}
    sender.send(result)
    sender.close()


def run_all(function, tasks, jobs, run_root, done=None):
    """Run function(*args) for each (name, args) in a fresh process, at most jobs at a time.

    libngspice keeps global state, so a process never runs a second target. done(name, result) is
    called as each target ends; the results come back in the order of tasks. An interrupt ends the
    running workers, starts no queued target and is raised again."""
    os.environ["OMP_NUM_THREADS"] = "1"
    context = multiprocessing.get_context("spawn")
    run_root = os.path.abspath(run_root)
    queued = list(reversed(tasks))
    running = {}
    results = {}
    try:
        while queued or running:
            while queued and len(running) < max(1, jobs):
                name, args = queued.pop()
                receiver, sender = context.Pipe(duplex=False)
                process = context.Process(target=_worker, name=name, daemon=True,
                                          args=(function, os.path.join(run_root, name), args, sender))
                with _interrupt_blocked():
                    process.start()
                    running[receiver] = (name, process)
                sender.close()

            for receiver in wait(list(running)):
                name, process = running[receiver]
                try:
                    result = receiver.recv()
                except EOFError:
                    process.join()
                    result = {"ok": False, "trace": "",
                              "error": f"worker process ended with status {process.exitcode} and no result"}
                receiver.close()
                process.join()
                del running[receiver]
                results[name] = result
                if done is not None:
                    done(name, result)
    except BaseException:
        end_processes([process for _, process in running.values()])
        raise
    return [(name, results[name]) for name, _ in tasks]


def default_jobs():
    return len(os.sched_getaffinity(0))
