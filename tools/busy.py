import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from lojit.args import ArgumentParser  # noqa: E402

STAT = "/proc/stat"
IDLE_FIELDS = (3, 4)   # idle and iowait among the counters of a cpuN line
FULL_MARGIN = 0.5      # cores below the count that still reads as every core busy


class BusyError(RuntimeError):
    pass


# /proc/stat

def read_counters(text, cores):
    """(busy, total) jiffies of each named core from the text of /proc/stat."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("cpu") or words[0] == "cpu":
            continue
        try:
            core = int(words[0][3:])
            counters = [int(word) for word in words[1:]]
        except ValueError:
            raise BusyError(f"{STAT} line {line!r} cannot be read") from None
        if len(counters) < 8:
            raise BusyError(f"{STAT} line {line!r} has {len(counters)} counters, not at least 8")
        total = sum(counters[:8])
        found[core] = (total - sum(counters[field] for field in IDLE_FIELDS), total)
    missing = sorted(set(cores) - set(found))
    if missing:
        raise BusyError(f"{STAT} has no line for core {', '.join(map(str, missing))}")
    return {core: found[core] for core in cores}


def busy_cores(before, after):
    """Cores kept busy between two readings, summed over the cores read."""
    busy = 0.0
    for core, (busy_before, total_before) in before.items():
        busy_after, total_after = after[core]
        if total_after < total_before or busy_after < busy_before:
            raise BusyError(f"the counters of core {core} went backwards")
        if total_after > total_before:
            busy += (busy_after - busy_before) / (total_after - total_before)
    return busy


# SUMMARY

def summary(samples, cores):
    """Figures of a run from (end time, busy cores) samples of equal spacing."""
    if not samples:
        raise BusyError("the run ended before the first sample")
    wall = samples[-1][0]
    full = cores - FULL_MARGIN
    last_full = max((end for end, busy in samples if busy >= full), default=None)
    first_short = next((end for end, busy in samples if busy < full), None)
    return {"wall_s": wall, "cores": cores, "mean_busy": sum(busy for _, busy in samples) / len(samples),
            "full_share": sum(busy >= full for _, busy in samples) / len(samples),
            "last_full_s": last_full, "first_short_s": first_short}


def minute_rows(samples):
    """Mean busy cores in each whole minute of the run."""
    rows = {}
    for end, busy in samples:
        rows.setdefault(int((end - 1e-9) // 60), []).append(busy)
    return [(minute, sum(values) / len(values)) for minute, values in sorted(rows.items())]


# MAIN

def parse(argv):
    parser = ArgumentParser(prog="tools/busy.py",
                            description="Run a command and sample how many of this process's cores are busy "
                                        "while it runs.")
    parser.add_argument("--every", type=float, default=5.0, help="seconds between samples (default 5)")
    parser.add_argument("--out", help="CSV of end time and busy cores per sample")
    parser.add_argument("command", nargs="+", help="the command, after --")
    return parser.parse_args(argv)


def main(argv):
    args = parse(argv)
    cores = sorted(os.sched_getaffinity(0))
    try:
        with open(STAT) as handle:
            previous = read_counters(handle.read(), cores)
        started = time.monotonic()
        child = subprocess.Popen(args.command)
        samples = []
        while True:
            try:
                child.wait(timeout=args.every)
                finished = True
            except subprocess.TimeoutExpired:
                finished = False
            with open(STAT) as handle:
                current = read_counters(handle.read(), cores)
            samples.append((time.monotonic() - started, busy_cores(previous, current)))
            previous = current
            if finished:
                break
        figures = summary(samples, len(cores))
    except (BusyError, OSError) as error:
        print(f"busy: {error}", file=sys.stderr)
        return 1

    if args.out:
        with open(args.out, "w") as handle:
            handle.write("end_s,busy_cores\n")
            handle.writelines(f"{end:.1f},{busy:.3f}\n" for end, busy in samples)
    print(f"busy: {' '.join(args.command)} exited {child.returncode} after {figures['wall_s']:.0f} s on "
          f"{figures['cores']} cores")
    print(f"busy: mean {figures['mean_busy']:.2f} cores busy, every core busy in "
          f"{100 * figures['full_share']:.0f}% of the samples")
    if figures["last_full_s"] is not None:
        print(f"busy: every core busy last at {figures['last_full_s']:.0f} s, first short at "
              f"{figures['first_short_s']:.0f} s")
    for minute, busy in minute_rows(samples):
        print(f"busy: minute {minute + 1:3d}  {busy:5.2f} cores")
    return child.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
