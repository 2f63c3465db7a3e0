"""ctypes binding to libngspice, one simulator per process."""

import ctypes
import ctypes.util
import os
import re

import numpy as np


COMMAND_LIMIT = 1024      # bytes; libngspice cuts a longer command without a message


class SpiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Lines that void a run. ngspice reports most trouble on stderr with these words;
# "warning" lines about model binning or unused options are not fatal.
ERROR_PATTERNS = [
    re.compile(r"\berror\b", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"gmin stepping failed", re.I),
    re.compile(r"source stepping failed", re.I),
    re.compile(r"no convergence", re.I),
    re.compile(r"convergence failed", re.I),
    re.compile(r"aborted", re.I),
    re.compile(r"unknown (?:parameter|device|model|subckt)", re.I),
    re.compile(r"could not find", re.I),
    re.compile(r"can't find", re.I),
    re.compile(r"not found", re.I),
    # ngspice keeps the first of two subcircuits of one name and warns only
    re.compile(r"redefinition of \.subckt", re.I),
]

# The line with which ngspice 45 reports a run paused at a breakpoint of "stop after".
PAUSED = re.compile(r"pause requested")

# Harmless lines that would match the patterns above.
BENIGN_PATTERNS = [
    re.compile(r"^stdout\s*$"),
    re.compile(r"Note: No compatibility mode selected", re.I),
    re.compile(r"Using SPARSE 1.3 as Direct Linear Solver", re.I),
]


def library_path():
    path = os.environ.get("LOJIT_LIBNGSPICE") or ctypes.util.find_library("ngspice")
    if not path:
        raise SpiceError("libngspice.so not found (install ngspice 45 with the shared library)")
    return path


def is_error_line(line):
    if any(p.search(line) for p in BENIGN_PATTERNS):
        return False
    return any(p.search(line) for p in ERROR_PATTERNS)


class NgSpice:
    """One libngspice instance. Only one may exist in a process, because the library keeps
    global state; workers therefore run in separate processes."""

    _instance = None

    def __init__(self):
        if NgSpice._instance is not None:
            raise SpiceError("libngspice is already loaded in this process")
        os.environ.setdefault("OMP_NUM_THREADS", "1")
        self._lib = ctypes.CDLL(library_path())
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self._lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lines = []
        self.exited = None
        # keep references so the callbacks outlive this call
        self._callbacks = (
            _SEND_CHAR(self._on_char),
            _SEND_STAT(lambda text, ident, user: 0),
            _EXIT(self._on_exit),
            _SEND_DATA(0),
            _SEND_INIT(0),
            _BG_RUNNING(0),
        )
        self._lib.ngSpice_Init(*self._callbacks, None)
        NgSpice._instance = self
        self.command("set num_threads=1")
        self.version = self._read_version()

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.lines.append(line)
        return 0

    def _on_exit(self, status, immediate, quit_request, ident, user):
        self.exited = status
        return 0

    def _read_version(self):
        mark = len(self.lines)
        self._lib.ngSpice_Command(b"version -s")
        for line in self.lines[mark:]:
            found = re.search(r"ngspice-(\d+)", line)
            if found:
                return "ngspice-" + found.group(1)
        raise SpiceError("could not read the ngspice version")

    def _check(self, mark, what):
        if self.exited is not None:
            raise SpiceError(f"{what}: ngspice exited with status {self.exited}")
        bad = [line for line in self.lines[mark:] if is_error_line(line)]
        if bad:
            raise SpiceError(f"{what}: " + " | ".join(bad[:5]))

    def command(self, text):
        encoded = text.encode()
        # an alter cut short would leave the source at another value and the point would be measured
        if len(encoded) >= COMMAND_LIMIT:
            raise SpiceError(f"command of {len(encoded)} bytes refused: libngspice cuts commands of "
                             f"{COMMAND_LIMIT} bytes or more without a message ({text[:60]!r}...)")
        mark = len(self.lines)
        status = self._lib.ngSpice_Command(encoded)
        if status != 0:
            raise SpiceError(f"command {text!r} returned {status}: " + " | ".join(self.lines[mark:][-5:]))
        self._check(mark, f"command {text!r}")
        return self.lines[mark:]

    def circuit(self, deck_text):
        mark = len(self.lines)
        lines = [line for line in deck_text.splitlines()]
        array = (ctypes.c_char_p * (len(lines) + 1))()
        array[:-1] = [line.encode() for line in lines]
        array[-1] = None
        status = self._lib.ngSpice_Circ(array)
        if status != 0:
            raise SpiceError("circuit was not accepted: " + " | ".join(self.lines[mark:][-5:]))
        self._check(mark, "circuit")

    def select_circuit(self, title):
        """Make the loaded circuit whose title line is title the current one. ngspice numbers its circuits
        newest first, so the number is read from its list each time, and it lists titles in lower case."""
        found = []
        for line in self.command("setcirc"):
            fields = line.strip().split("\t")
            if fields and fields[0] == "Current":
                fields = fields[1:]
            if len(fields) == 2 and fields[0].isdigit() and fields[1].strip() == title.strip().lower():
                found.append(fields[0])
        if len(found) != 1:
            raise SpiceError(f"{len(found)} loaded circuits have the title {title!r}")
        self.command(f"setcirc {found[0]}")

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name!r}")
        length = info.contents.length
        if length <= 0 or not info.contents.realdata:
            raise SpiceError(f"vector {name!r} is empty or not real")
        return np.ctypeslib.as_array(info.contents.realdata, shape=(length,)).copy()

    def run_tran(self, step, stop, max_step, every=None, finished=None):
        """Transient analysis in the foreground; returns the log lines of the run.

        With every and finished, the analysis pauses after each further `every` accepted time points
        and ends at the first pause at which finished() is true; otherwise it runs to its stop time.
        A pause leaves the points before it as they are in a run to the stop time, since the pause
        changes neither the analysis nor its stop time."""
        mark = len(self.lines)
        analysis = f"tran {step!r} {stop!r} 0 {max_step!r}"
        if every is not None and (finished is None or int(every) != every or every < 3):
            # a pause at the first or second point changes the steps that follow it
            raise ValueError(f"a paused transient needs a whole number of points of 3 or more and a test, "
                             f"not every={every!r}")
        try:
            if every is None:
                lines = self._run_from_start(analysis, None)
            else:
                count = int(every)
                self._stop_after(count)
                lines = self._run_from_start(analysis, count)
                while self._paused(lines):
                    if finished():
                        break
                    count += int(every)
                    self._stop_after(count)
                    lines = self.command("resume")
                    points = len(self.vector("time")) if self._paused(lines) else count
                    if points != count:
                        raise SpiceError(f"tran paused at point {points}, not at its stop after {count} points")
            if not self._paused(lines):
                end = self.vector("time")[-1]
                if end < stop * (1.0 - 1e-9):
                    raise SpiceError(f"tran ended at {end:.6g} s, short of its stop time {stop:.6g} s")
        finally:
            # no breakpoint may outlive its run
            self._lib.ngSpice_Command(b"delete all")
        self._check(mark, "tran")
        return self.lines[mark:]

    def _paused(self, lines):
        return any(PAUSED.search(line) for line in lines)

    def _stop_after(self, count):
        self.command("delete all")
        self.command(f"stop after {count}")

    def _run_from_start(self, analysis, count):
        """tran from time zero, whose first pause, if any, must come at point count."""
        for _ in range(2):
            lines = self.command(analysis)
            if not self._paused(lines):
                return lines
            points = len(self.vector("time"))
            if points == count:
                return lines
            # A run that ends on the very point of its "stop after" leaves that stop pending in ngspice,
            # and it pauses the next run at its first point. That pause uses it up, so the run starts again.
            self.destroy_plots()
        raise SpiceError(f"tran paused at point {points} of a fresh start, with no stop pending")

    def destroy_plots(self):
        self._lib.ngSpice_Command(b"destroy all")


# WHOLE-DECK TRANSIENTS

def transient(deck_text, step, stop, probes, cache_root=None):
    """Vectors of one transient of a whole deck and the CPU time it took. With a cache folder, a run of
    the same deck, analysis, probes and ngspice version is read back in place of simulating again."""
    import time

    from .cache import VectorCache, deck_for_key, point_key

    names = ["time"] + list(probes)
    if cache_root is not None and not os.path.isabs(cache_root):
        raise ValueError(f"the vector cache {cache_root} must be an absolute path, as workers run in their own folders")
    spice = NgSpice()
    cache = key = None
    if cache_root is not None:
        cache = VectorCache(cache_root)
        key = point_key(deck_for_key(deck_text), [f"tran {step!r} {stop!r} 0 {step!r}", "probes " + " ".join(names)],
                        None, step, spice.version)
        found = cache.get(key)
        if found is not None:
            return {"vectors": {name: found[name] for name in names}, "cpu_s": float(found["cpu_s"]),
                    "setup_cpu_s": float(found["setup_cpu_s"]), "cached": True}
    started = time.process_time()
    spice.circuit(deck_text)
    loaded = time.process_time()
    spice.run_tran(step, stop, step)
    vectors = {name: spice.vector(name) for name in names}
    result = {"vectors": vectors, "cpu_s": time.process_time() - loaded, "setup_cpu_s": loaded - started,
              "cached": False}
    if cache is not None:
        cache.put(key, dict(vectors, cpu_s=np.array(result["cpu_s"]), setup_cpu_s=np.array(result["setup_cpu_s"])))
    return result
