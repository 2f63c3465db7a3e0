import json
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from lojit import cli
from lojit.engine import pool

CASES = Path(__file__).parent / "cases"
GRIDS = Path(__file__).parent.parent / "grids"
DRIVER = CASES / "stub_run.py"


# USAGE

@pytest.mark.parametrize("flag", ["--help", "-h"])
def test_help_goes_to_stdout(capsys, flag):
    assert cli.main([flag]) == 0
    captured = capsys.readouterr()
    assert captured.out.startswith(
        "usage: lojit {cells,scale,driver,refine,libs,chain,sta,pathcheck,branch,spice,leave-out,relations,model,pincap,unseen,formats}")
    assert all(f"  {name}" in captured.out for name in ("cells", "scale", "driver", "refine", "libs"))
    assert captured.err == ""


def test_no_argument(capsys):
    assert cli.main([]) == 2
    captured = capsys.readouterr()
    assert captured.out.startswith("usage: lojit")
    assert captured.err == ""


@pytest.mark.parametrize("word", ["frob", "Scale", "--jobs"])
def test_unknown_command(capsys, word):
    assert cli.main([word, "--help"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert lines[0] == f"lojit: unknown command {word!r}"
    assert lines[1].startswith("usage: lojit")


def test_command_help(capsys):
    assert cli.main(["libs", "--help"]) == 0
    captured = capsys.readouterr()
    assert captured.out.startswith("usage: lojit libs")
    for option in ("--lib", "--cell", "--temp", "--vdd-noise", "--supplies", "--cells", "--out"):
        assert option in captured.out
    assert captured.err == ""


def test_unknown_option_is_one_line(capsys):
    assert cli.main(["scale", "--colour", "red"]) == 2
    captured = capsys.readouterr()
    assert captured.err == "lojit scale: unrecognized arguments: --colour red\n"


def test_sigterm_handler_is_put_back(tmp_path, capsys):
    before = signal.getsignal(signal.SIGTERM)
    cli.main(["scale", "--cells", str(tmp_path / "absent.json")])
    assert signal.getsignal(signal.SIGTERM) is before


# FILES

def test_write_text_follows_the_umask(tmp_path):
    previous = os.umask(0o027)
    try:
        pool.write_text(tmp_path / "a" / "misses.txt", "x\n")
        os.umask(0o002)
        pool.write_text(tmp_path / "b.json", "{}\n")
    finally:
        os.umask(previous)
    assert (tmp_path / "a" / "misses.txt").stat().st_mode & 0o777 == 0o640
    assert (tmp_path / "b.json").stat().st_mode & 0o777 == 0o664
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["a", "b.json", "misses.txt"]


def test_write_text_interrupted_keeps_the_old_file(tmp_path, monkeypatch):
    target = tmp_path / "cells.json"
    target.write_text("good\n")

    def interrupt(source, destination):
        raise KeyboardInterrupt

    monkeypatch.setattr(pool.os, "replace", interrupt)
    with pytest.raises(KeyboardInterrupt):
        pool.write_text(target, "new\n")
    assert target.read_text() == "good\n"
    assert not (tmp_path / "cells.json.tmp").exists()


# INTERRUPTS

def stub_cells(folder, seconds):
    data = json.loads((CASES / "cells_stub.json").read_text())
    for info in data["kits"]["hd"]["cells"].values():
        info["stub_nap"] = seconds
    path = Path(folder) / "cells.json"
    path.write_text(json.dumps(data))
    return path


def as_from_a_terminal():
    # A shell that runs the tests in the background leaves SIGINT ignored in every child, and lojit
    # keeps an ignore that it inherits; a terminal starts a command with the default disposition.
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def interrupt_driver(arguments, folder, marks, started, how, makeflags=None):
    """Start the driver, wait for the given count of start marks, then interrupt it.

    SIGINT goes to the whole process group, as a Ctrl-C in a terminal does; SIGTERM to the driver alone."""
    environment = {name: value for name, value in os.environ.items() if name != "MAKEFLAGS"}
    if makeflags is not None:
        environment["MAKEFLAGS"] = makeflags
    process = subprocess.Popen([sys.executable, str(DRIVER)] + arguments, cwd=folder, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, start_new_session=True,
                               env=dict(environment, STUB_MARKS=str(marks)), preexec_fn=as_from_a_terminal)
    try:
        deadline = time.monotonic() + 60
        while len(list(marks.glob("*.started")) + list(marks.glob("*.magic"))) < started:
            assert process.poll() is None, process.communicate()
            assert time.monotonic() < deadline, "the targets did not start"
            time.sleep(0.05)
        time.sleep(0.3)
        sent = time.monotonic()
        if how == "SIGINT":
            os.killpg(process.pid, signal.SIGINT)
        else:
            process.send_signal(signal.SIGTERM)
        out, err = process.communicate(timeout=30)
        return process.returncode, out, err, time.monotonic() - sent
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)


def assert_gone(marks):
    time.sleep(0.2)
    for mark in marks.iterdir():
        with pytest.raises(ProcessLookupError):
            os.kill(int(mark.read_text()), 0)


@pytest.mark.parametrize("how", ["SIGINT", "SIGTERM"])
@pytest.mark.parametrize("command", ["scale", "refine"])
def test_interrupt_stops_the_workers(tmp_path, command, how):
    marks = tmp_path / "marks"
    marks.mkdir()
    path = stub_cells(tmp_path, 60)
    # refine reads its driver shape from the grids folder it writes
    if command == "refine":
        (tmp_path / "grids").mkdir()
        shutil.copy(GRIDS / "hd_driver.json", tmp_path / "grids")
    arguments = [command, "--cells", str(path), "--lib", "hd", "--jobs", "2", "--out", str(tmp_path / "build"),
                 "--grids", "none" if command == "scale" else str(tmp_path / "grids")]
    if command == "scale":
        arguments += ["--supplies", "1.80"]
    status, out, err, seconds = interrupt_driver(arguments, tmp_path, marks, 2, how)
    assert status == 130
    assert err == f"lojit {command}: interrupted\n"
    assert seconds < 10
    assert "summary" not in out

    # the two running targets were ended and the two queued ones never started
    assert sorted(mark.name for mark in marks.iterdir()) == ["sky130_fd_sc_hd__buf_2.started",
                                                             "sky130_fd_sc_hd__buf_4.started"]
    assert_gone(marks)
    assert not (tmp_path / "build" / "misses").exists()
    if command == "refine":
        assert sorted(path.name for path in (tmp_path / "grids").iterdir()) == ["hd_driver.json"]
    else:
        assert not (tmp_path / "grids").exists()


def test_an_inherited_ignore_of_sigint_is_kept(tmp_path):
    marks = tmp_path / "marks"
    marks.mkdir()
    path = stub_cells(tmp_path, 60)
    arguments = ["scale", "--cells", str(path), "--lib", "hd", "--jobs", "2", "--out", str(tmp_path / "build"),
                 "--grids", "none", "--supplies", "1.80"]
    process = subprocess.Popen([sys.executable, str(DRIVER)] + arguments, cwd=tmp_path, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, start_new_session=True,
                               env=dict(os.environ, STUB_MARKS=str(marks)),
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_IGN))
    try:
        deadline = time.monotonic() + 60
        while len(list(marks.glob("*.started"))) < 2:
            assert process.poll() is None and time.monotonic() < deadline
            time.sleep(0.05)
        os.killpg(process.pid, signal.SIGINT)
        time.sleep(2.0)
        assert process.poll() is None
        process.send_signal(signal.SIGTERM)
        _, err = process.communicate(timeout=30)
        assert process.returncode == 130 and err == "lojit scale: interrupted\n"
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
    assert_gone(marks)


@pytest.mark.parametrize("how", ["SIGINT", "SIGTERM"])
def test_interrupt_gives_the_jobserver_tokens_back(tmp_path, how):
    marks = tmp_path / "marks"
    marks.mkdir()
    path = stub_cells(tmp_path, 60)
    fifo = tmp_path / "jobserver"
    os.mkfifo(fifo)
    keep = os.open(fifo, os.O_RDWR | os.O_NONBLOCK)
    os.write(keep, b"+")
    arguments = ["scale", "--cells", str(path), "--lib", "hd", "--jobs", "make", "--out", str(tmp_path / "build"),
                 "--grids", "none", "--supplies", "1.80"]
    status, _, err, seconds = interrupt_driver(arguments, tmp_path, marks, 2, how,
                                               makeflags=f" -j2 --jobserver-auth=fifo:{fifo}")
    assert status == 130
    assert err == "lojit scale: interrupted\n"
    assert seconds < 10
    assert len(list(marks.glob("*.started"))) == 2
    assert_gone(marks)
    assert os.read(keep, 16) == b"+"
    os.close(keep)


@pytest.mark.parametrize("how", ["SIGINT", "SIGTERM"])
def test_interrupt_stops_cells_and_keeps_its_files(tmp_path, how):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set for the cells tests"
    marks = tmp_path / "marks"
    marks.mkdir()
    out = tmp_path / "build"
    out.mkdir()
    (out / "cells.json").write_text('{"kits": "from the last good run"}\n')
    (out / "misses.txt").write_text("hd sky130_fd_sc_hd__clkbuf_6 not in the shipped Liberty\n")
    before = {path.name: path.read_text() for path in out.iterdir()}

    # the stand-in for Magic is a sleep, one per kit
    status, _, err, seconds = interrupt_driver(["cells", "--lib", "hd,hdll", "--out", str(out), "clkbuf_2"],
                                               tmp_path, marks, 2, how)
    assert status == 130
    assert err == "lojit cells: interrupted\n"
    assert seconds < 10
    assert_gone(marks)
    assert {path.name: path.read_text() for path in out.iterdir() if path.is_file()} == before
