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


def _receive(connection, process):
    try:
        return connection.recv()
    except EOFError:
        process.join()
        return {"ok": False, "trace": "", "error": f"worker process ended with status {process.exitcode} and no result"}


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
                result = _receive(receiver, process)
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


# WORKERS THAT SHARE A TARGET'S PARTS

LEND_GRACE = 2.0  # seconds a jobserver token must lie unclaimed before a target borrows it


def _session_worker(open_session, measure, run_dir, args, connection):
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    os.environ["OMP_NUM_THREADS"] = "1"
    session = None
    try:
        os.makedirs(run_dir, exist_ok=True)
        os.chdir(run_dir)
        while True:
            part = connection.recv()
            if part is None:
                break
            started = time.time()
            if session is None:
                session = open_session(*args)
            value = measure(session, part)
            connection.send({"ok": True, "part": part, "value": value, "started": started,
                             "seconds": time.time() - started})
    except EOFError:
        pass
    except Exception as error:  # ends this target only
        connection.send({"ok": False, "error": f"{type(error).__name__}: {error}", "trace": traceback.format_exc()})
    connection.close()


class _Target:
    def __init__(self, name, args, parts):
        self.name = name
        self.args = args
        self.queued = list(reversed(parts))
        self.count = len(parts)
        self.values = {}
        self.workers = 0
        self.sessions = 0
        self.started = None
        self.ended = None
        self.seconds = 0.0
        self.error = None
        self.reported = False

    def result(self):
        if self.error is not None:
            return {"ok": False, "error": self.error}
        return {"ok": True, "value": self.values}

    def times(self):
        return {"started": self.started, "ended": self.ended, "seconds": self.seconds, "sessions": self.sessions}


def next_target(targets):
    """The target that a new worker should join: one with queued parts and no worker first, in order,
    then the one with the most queued parts for each of its workers, the first on a tie."""
    waiting = [target for target in targets if target.queued and target.error is None]
    alone = [target for target in waiting if target.workers == 0]
    if alone:
        return alone[0]
    if not waiting:
        return None
    return max(waiting, key=lambda target: (len(target.queued) / target.workers, -targets.index(target)))


def run_shared(open_session, measure, targets, jobs, run_root, jobserver=None, done=None, part_done=None):
    """Measure the parts of each (name, args, parts) target; returns (name, result, times) in the order of
    targets.

    A worker process opens one target's session with open_session(*args) and then measures that
    target's parts one after another with measure(session, part), so a session is opened once for
    every worker rather than for every part. Workers are given to targets that have no worker first,
    and then to the target with the most parts still queued, so one long target takes the cores that
    the others leave. Without a jobserver at most jobs workers run. With one, a worker runs on the slot
    that make gave this process and one more for each jobserver token, at most jobs in all; a token is
    taken only after it has lain unclaimed for LEND_GRACE, so that make starts its own queued targets
    first, and tokens go back as soon as fewer workers run than this process holds slots. A result is
    {"ok": True, "value": {part: value}} or {"ok": False, "error": text} for the first part that failed,
    which also ends the target's other workers. part_done(name, part, value, left) and
    done(name, result, times) are called as parts and targets end."""
    os.environ["OMP_NUM_THREADS"] = "1"
    context = multiprocessing.get_context("spawn")
    run_root = os.path.abspath(run_root)
    own = 1 if jobserver is not None else max(1, jobs)
    cap = max(own, jobs) if jobserver is not None else own
    work = [_Target(name, args, parts) for name, args, parts in targets]
    running = {}   # connection: (target, process)
    serial = 0
    lendable = None   # since when a token has lain in the jobserver

    def report(target):
        if not target.reported:
            target.reported = True
            target.ended = time.time()
            if done is not None:
                done(target.name, target.result(), target.times())

    def settle_tokens():
        while jobserver is not None and len(jobserver.held) > max(0, len(running) - own):
            jobserver.give_back()

    def stop(connection, kill=False):
        target, process = running.pop(connection)
        if kill:
            end_processes([process])
        else:
            with contextlib.suppress(OSError):
                connection.send(None)
        connection.close()
        process.join(STOP_GRACE)
        if process.is_alive():
            process.kill()
            process.join()
        target.workers -= 1
        settle_tokens()

    def feed(connection):
        target = running[connection][0]
        if target.error is None and target.queued:
            connection.send(target.queued.pop())
        else:
            stop(connection)

    def fail(target, error):
        target.error = error
        target.queued.clear()
        for connection in [key for key, (owner, _) in running.items() if owner is target]:
            stop(connection, kill=True)
        report(target)

    try:
        for target in work:
            if not target.queued:
                report(target)
        while any(not target.reported for target in work):
            # start workers while a slot is free
            while True:
                target = next_target(work)
                if target is None:
                    break
                if len(running) >= cap:
                    break
                if len(running) >= own:
                    if lendable is None or time.monotonic() - lendable < LEND_GRACE:
                        break
                    if not jobserver.take():
                        lendable = None
                        break
                serial += 1
                parent_end, child_end = context.Pipe()
                process = context.Process(target=_session_worker, name=f"{target.name}.{serial}", daemon=True,
                                          args=(open_session, measure, os.path.join(run_root, target.name),
                                                target.args, child_end))
                try:
                    with _interrupt_blocked():
                        process.start()
                except BaseException:
                    settle_tokens()
                    raise
                child_end.close()
                running[parent_end] = (target, process)
                target.workers += 1
                target.sessions += 1
                feed(parent_end)

            watched, timeout = list(running), None
            wanted = jobserver is not None and own <= len(running) < cap and next_target(work) is not None
            if wanted and lendable is None:
                watched.append(jobserver)
            elif wanted:
                timeout = max(0.0, lendable + LEND_GRACE - time.monotonic())
            for ready in wait(watched, timeout):
                if ready is jobserver:
                    lendable = time.monotonic()
                    continue
                if ready not in running:
                    continue
                target, process = running[ready]
                message = _receive(ready, process)
                if not message["ok"]:
                    stop(ready)
                    fail(target, message["error"])
                    continue
                target.values[message["part"]] = message["value"]
                target.started = min(target.started or message["started"], message["started"])
                target.seconds += message["seconds"]
                if part_done is not None:
                    part_done(target.name, message["part"], message["value"], target.count - len(target.values))
                if len(target.values) == target.count:
                    report(target)
                feed(ready)
    except BaseException:
        end_processes([process for _, process in running.values()])
        raise
    finally:
        for connection in running:
            connection.close()
    return [(target.name, target.result(), target.times()) for target in work]


def default_jobs():
    return len(os.sched_getaffinity(0))
