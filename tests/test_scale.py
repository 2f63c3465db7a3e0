import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from lojit import cli
from lojit.engine import pool
from lojit.library import liberty, netlists, scale

CASES = Path(__file__).parent / "cases"
GRIDS = Path(__file__).parent.parent / "grids"
DRIVER = CASES / "stub_run.py"
PG_PINS = [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]


def stub_cells(folder, naps=None, change=None):
    """The made-up cells file of four hd buffers, with a run time in seconds for some of them."""
    data = json.loads((CASES / "cells_stub.json").read_text())
    for base, seconds in (naps or {}).items():
        data["kits"]["hd"]["cells"][f"sky130_fd_sc_hd__{base}"]["stub_nap"] = seconds
    if change:
        change(data)
    path = Path(folder) / "cells.json"
    path.write_text(json.dumps(data))
    return path


def run_command(argv, capsys):
    status = cli.main(argv)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def one_error_line(err):
    lines = err.splitlines()
    assert len(lines) == 1, err
    return lines[0]


# NETLIST PATHS

def test_netlist_path_is_taken_from_the_project_root(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    info = {"netlists": {"extracted": os.path.join("tests", "cases", "cell_rc.spice")}}
    path = scale.netlist_path(info, "extracted")
    assert path == str(netlists.PROJECT_ROOT / "tests" / "cases" / "cell_rc.spice")
    assert os.path.isfile(path)


def test_netlist_path_absolute_stays(tmp_path, monkeypatch):
    monkeypatch.chdir(netlists.PROJECT_ROOT)
    absolute = str(tmp_path / "x.spice")
    assert scale.netlist_path({"netlists": {"plain": absolute}}, "plain") == absolute


def test_help_from_another_folder(tmp_path):
    for command in ("scale", "refine", "libs"):
        result = subprocess.run([sys.executable, "-m", "lojit.cli", command, "--help"], cwd=tmp_path,
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0
        assert result.stdout.startswith(f"usage: lojit {command}")
        assert result.stderr == ""


# CELLS FILE AND SELECTION

@pytest.mark.parametrize("command", ["scale", "refine", "libs"])
def test_missing_cells_file(tmp_path, monkeypatch, capsys, command):
    monkeypatch.chdir(tmp_path)
    status, _, err = run_command([command, "--grids", "none"] if command == "scale" else [command], capsys)
    assert status == 2
    assert one_error_line(err) == (f"lojit {command}: build/cells.json is missing; "
                                   "run lojit cells (make cells) first")


@pytest.mark.parametrize("command", ["scale", "refine", "libs"])
def test_garbled_cells_file(tmp_path, capsys, command):
    path = tmp_path / "cells.json"
    path.write_text('{"kits": {"hd": ')
    status, _, err = run_command([command, "--cells", str(path)], capsys)
    assert status == 2
    assert "cannot be read as JSON" in one_error_line(err)


def test_cells_file_without_vdd(tmp_path, capsys):
    path = stub_cells(tmp_path, change=lambda data: data["kits"]["hd"].pop("vdd"))
    status, _, err = run_command(["scale", "--cells", str(path), "--lib", "hd"], capsys)
    assert status == 2
    assert "kit hd has no vdd or no cells" in one_error_line(err)


@pytest.mark.parametrize("command", ["scale", "refine", "libs"])
def test_no_target_is_an_error(tmp_path, capsys, command):
    path = stub_cells(tmp_path, change=lambda data: data["kits"]["hd"]["cells"].clear())
    status, out, err = run_command([command, "--cells", str(path), "--lib", "hd", "--grids", "none"]
                                   if command == "scale" else [command, "--cells", str(path), "--lib", "hd"],
                                   capsys)
    assert status == 2
    assert "holds no cell of hd, so there is no target" in one_error_line(err)
    assert "targets" not in out


def test_unknown_kit_and_cell(tmp_path, capsys):
    path = stub_cells(tmp_path)
    status, _, err = run_command(["scale", "--cells", str(path), "--lib", "hdll"], capsys)
    assert status == 2
    assert "kit 'hdll' is not in" in one_error_line(err)
    status, _, err = run_command(["scale", "--cells", str(path), "--lib", "hd", "--cell", "buf_2",
                                  "--cell", "clkbuf_99"], capsys)
    assert status == 2
    assert one_error_line(err).endswith(f"no such cell in {path}: hd clkbuf_99")


def test_selection_follows_the_cells_file(tmp_path):
    data = json.loads(stub_cells(tmp_path).read_text())
    args = scale.parse(["--lib", "hd", "--cell", "buf_8", "--cell", "buf_2"])[0]
    assert scale.select_cells(data, args) == [("hd", "sky130_fd_sc_hd__buf_2"), ("hd", "sky130_fd_sc_hd__buf_8")]


def test_missing_flavour(tmp_path, capsys):
    path = stub_cells(tmp_path)
    status, _, err = run_command(["scale", "--cells", str(path), "--lib", "hd", "--grids", "none",
                                  "--flavour", "plain"], capsys)
    assert status == 2
    assert one_error_line(err) == (f"lojit scale: {path} holds no plain netlist for sky130_fd_sc_hd__buf_2; "
                                   "run lojit cells --flavour plain or --flavour both first")


def test_missing_netlist_file(tmp_path, capsys):
    def move(data):
        data["kits"]["hd"]["cells"]["sky130_fd_sc_hd__buf_4"]["netlists"]["extracted"] = str(tmp_path / "gone.spice")

    path = stub_cells(tmp_path, change=move)
    for command in (["scale", "--grids", "none"], ["refine"]):
        status, _, err = run_command(command + ["--cells", str(path), "--lib", "hd"], capsys)
        assert status == 2
        assert f"netlist {tmp_path / 'gone.spice'} of sky130_fd_sc_hd__buf_4 is missing" in one_error_line(err)


@pytest.mark.parametrize("command", ["scale", "refine"])
@pytest.mark.parametrize("jobs", ["0", "-3", "two", "1.5"])
def test_jobs_below_one_or_garbled(tmp_path, capsys, command, jobs):
    status, _, err = run_command([command, "--cells", str(tmp_path / "absent.json"), "--jobs", jobs], capsys)
    assert status == 2
    assert one_error_line(err) == f"lojit {command}: argument --jobs: needs a whole number of 1 or more, not {jobs!r}"


def test_one_job_is_accepted(tmp_path, capsys):
    status, _, err = run_command(["scale", "--cells", str(tmp_path / "absent.json"), "--jobs", "1"], capsys)
    assert status == 2
    assert "absent.json is missing" in one_error_line(err)


# GRIDS

def test_missing_grids_folder_or_file(tmp_path, capsys):
    path = stub_cells(tmp_path)
    for folder in (tmp_path / "nowhere", tmp_path):
        status, _, err = run_command(["scale", "--cells", str(path), "--lib", "hd", "--grids", str(folder)], capsys)
        assert status == 2
        assert one_error_line(err) == (f"lojit scale: {folder / 'hd.json'} is missing; run make refine to build "
                                       "it, or pass --grids none to use the kit's own index")


@pytest.mark.parametrize("text", ['{"cells": ', '["hd"]', '{"generated": "x"}'])
def test_garbled_grids(tmp_path, capsys, text):
    path = stub_cells(tmp_path)
    (tmp_path / "grids").mkdir()
    (tmp_path / "grids" / "hd.json").write_text(text)
    status, _, err = run_command(["scale", "--cells", str(path), "--lib", "hd", "--grids",
                                  str(tmp_path / "grids")], capsys)
    assert status == 2
    assert "run make refine again" in one_error_line(err)


def test_grids_none_keeps_the_kit_index():
    assert scale.load_grids("none", "hd") is None


def test_committed_grids_are_read():
    grids = scale.load_grids(netlists.PROJECT_ROOT / "grids", "hd")
    assert grids["cells"]


# DRIVER SHAPE

def test_the_shape_lies_beside_the_grids(tmp_path):
    assert scale.shape_folder(scale.parse(["--grids", "none"])[0]) == netlists.PROJECT_ROOT / "grids"
    assert scale.shape_folder(scale.parse(["--grids", str(tmp_path)])[0]) == tmp_path


def shape_text(change):
    data = json.loads((GRIDS / "hd_driver.json").read_text())
    change(data)
    return json.dumps(data)


@pytest.mark.parametrize("text, message", [
    (None, "hd_driver.json is missing; make refine measures the driver shape"),
    ('{"points": [[-1.0, 0.0]', "cannot be read"),
    (shape_text(lambda data: data["shapes"]["025C"]["points"].pop()), "truncated"),
    (shape_text(lambda data: data["shapes"]["025C"].pop("pulse_transitions")), "has no pulse_transitions"),
    (shape_text(lambda data: data["shapes"].pop("025C")), "has no shape at 25 C"),
])
@pytest.mark.parametrize("command", ["scale", "refine"])
def test_a_missing_or_garbled_shape_stops_the_run(tmp_path, capsys, command, text, message):
    path = stub_cells(tmp_path)
    grids = tmp_path / "grids"
    grids.mkdir()
    (grids / "hd.json").write_text('{"cells": {}}')
    if text is not None:
        (grids / "hd_driver.json").write_text(text)
    status, out, err = run_command([command, "--cells", str(path), "--lib", "hd", "--grids", str(grids)], capsys)
    assert status == 2
    assert message in one_error_line(err)
    assert out == ""


# A RUN WITH NGSPICE REPLACED

def run_driver(arguments, folder, marks, makeflags=None):
    """Each output line with the time it arrived, on the clock of the marks' file times, the status and the
    error output. MAKEFLAGS is the one given, never the one of a make that runs the tests."""
    environment = {name: value for name, value in os.environ.items() if name != "MAKEFLAGS"}
    if makeflags is not None:
        environment["MAKEFLAGS"] = makeflags
    process = subprocess.Popen([sys.executable, str(DRIVER)] + arguments, cwd=folder, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               env=dict(environment, STUB_MARKS=str(marks)))
    lines = [(time.time(), line.rstrip("\n")) for line in process.stdout]
    error = process.stderr.read()
    return lines, process.wait(timeout=120), error


def arrival(lines, text):
    found = [moment for moment, line in lines if text in line]
    assert found, f"no line with {text!r} in {[line for _, line in lines]}"
    return found[0]


def test_scale_reports_each_target_as_it_ends(tmp_path):
    marks = tmp_path / "marks"
    marks.mkdir()
    path = stub_cells(tmp_path, naps={"buf_2": 4})
    lines, status, error = run_driver(["scale", "--cells", str(path), "--lib", "hd", "--cell", "buf_2",
                                       "--cell", "buf_4", "--grids", "none", "--supplies", "1.80", "--jobs", "2",
                                       "--out", str(tmp_path / "build")], tmp_path, marks)
    assert status == 0, error
    progress = arrival(lines, "hd sky130_fd_sc_hd__buf_2 25 C: 200 points done")
    slow_done = arrival(lines, "lojit scale: hd sky130_fd_sc_hd__buf_2 25 C done")
    fast_done = arrival(lines, "lojit scale: hd sky130_fd_sc_hd__buf_4 25 C done")
    assert fast_done < slow_done
    assert slow_done - progress > 2.0

    text = [line for _, line in lines]
    summary = text.index("lojit scale: summary")
    assert text[summary + 2].split()[:3] == ["hd", "sky130_fd_sc_hd__buf_2", "25"]
    assert text[summary + 3].split()[:3] == ["hd", "sky130_fd_sc_hd__buf_4", "25"]
    assert text[-1].startswith("lojit scale: 2 of 2 targets written, 28 transients simulated, 392 cache hits")
    assert not (tmp_path / "build" / "misses").exists()

    # each target's own counts, as one worker of one session gave them
    # two parts, the timing group and the pin capacitance
    assert ("hd sky130_fd_sc_hd__buf_4 25 C: 1 supplies, 400 points, 14 transients simulated and 196 from the "
            "cache (0 reruns: 0 window doublings, 0 after 'timestep too small', the rest for convergence), "
            "1 sessions") in " ".join(text)


def test_a_target_that_cannot_be_planned_fails_alone(tmp_path):
    marks = tmp_path / "marks"
    marks.mkdir()
    path = stub_cells(tmp_path)
    grids = tmp_path / "grids"
    grids.mkdir()
    shutil.copy(GRIDS / "hd_driver.json", grids)
    group = {"index_1": [0.01, 0.5, 1.5], "index_2": [0.0005, 0.1]}
    (grids / "hd.json").write_text(json.dumps({"cells": {"sky130_fd_sc_hd__buf_2": {"A->X positive_unate": group}}}))
    lines, status, error = run_driver(["scale", "--cells", str(path), "--lib", "hd", "--cell", "buf_2",
                                       "--cell", "buf_4", "--grids", str(grids), "--supplies", "1.80",
                                       "--jobs", "2", "--out", str(tmp_path / "build")], tmp_path, marks)
    assert status == 1
    assert error == ("lojit scale: hd sky130_fd_sc_hd__buf_4 25 C failed: ValueError: the refined grids of hd have "
                     "no cell sky130_fd_sc_hd__buf_4; run make refine\n")
    assert lines[-1][1].startswith("lojit scale: 1 of 2 targets written, 14 transients simulated")
    assert [mark.name for mark in marks.glob("*.started")] == ["sky130_fd_sc_hd__buf_2.started"]
    assert (tmp_path / "build" / "misses" / "hd__sky130_fd_sc_hd__buf_4__025C.txt").is_file()


def test_scale_failed_target(tmp_path):
    marks = tmp_path / "marks"
    marks.mkdir()

    def fail(data):
        data["kits"]["hd"]["cells"]["sky130_fd_sc_hd__buf_4"]["stub_error"] = "no crossing after 3 doublings"

    path = stub_cells(tmp_path, change=fail)
    lines, status, error = run_driver(["scale", "--cells", str(path), "--lib", "hd", "--grids", "none",
                                       "--supplies", "1.80", "--jobs", "2", "--out", str(tmp_path / "build")],
                                      tmp_path, marks)
    assert status == 1
    assert error == ("lojit scale: hd sky130_fd_sc_hd__buf_4 25 C failed: PointError: no crossing after 3 "
                     "doublings\n")
    assert lines[-1][1].startswith("lojit scale: 3 of 4 targets written, 42 transients simulated, 588 cache hits")
    misses = tmp_path / "build" / "misses"
    assert [path.name for path in misses.iterdir()] == ["hd__sky130_fd_sc_hd__buf_4__025C.txt"]
    assert (misses / "hd__sky130_fd_sc_hd__buf_4__025C.txt").read_text() == \
        "hd sky130_fd_sc_hd__buf_4 25 C PointError: no crossing after 3 doublings\n"

    # written again, the target leaves the list
    data = json.loads(path.read_text())
    del data["kits"]["hd"]["cells"]["sky130_fd_sc_hd__buf_4"]["stub_error"]
    path.write_text(json.dumps(data))
    _, status, error = run_driver(["scale", "--cells", str(path), "--lib", "hd", "--cell", "buf_4", "--grids", "none",
                                   "--supplies", "1.80", "--jobs", "1", "--out", str(tmp_path / "build")],
                                  tmp_path, marks)
    assert status == 0, error
    assert not list(misses.iterdir())


def started_at(marks):
    return sorted(mark.stat().st_mtime for mark in marks.glob("*.started"))


def test_scale_takes_workers_from_the_jobserver_and_gives_them_back(tmp_path):
    # one token, so that make's slot and the borrowed one stay within the core count of a 2-core machine
    marks = tmp_path / "marks"
    marks.mkdir()
    path = stub_cells(tmp_path, naps={base: 10 for base in ("buf_2", "buf_4")})
    fifo = tmp_path / "jobserver"
    os.mkfifo(fifo)
    keep = os.open(fifo, os.O_RDWR | os.O_NONBLOCK)
    os.write(keep, b"+")
    lines, status, error = run_driver(["scale", "--cells", str(path), "--lib", "hd", "--cell", "buf_2",
                                       "--cell", "buf_4", "--grids", "none", "--supplies", "1.80", "--jobs", "make",
                                       "--out", str(tmp_path / "build")],
                                      tmp_path, marks, makeflags=f" -j2 --jobserver-auth=fifo:{fifo}")
    assert status == 0, error
    text = [line for _, line in lines]
    assert f"lojit scale: 2 targets on one worker and one more for each token that make's jobserver lends, at " \
           f"most {pool.default_jobs()}" in text

    # The borrowed worker starts after the grace and before the first target ends. The grace runs from
    # no earlier than the plan line, and a worker's own start-up only delays its mark, so the bound holds
    # however slowly the first worker started on a loaded machine.
    moments = started_at(marks)
    ends = sorted(mark.stat().st_mtime for mark in marks.glob("*.finished"))
    assert len(moments) == 2 and moments[-1] < ends[0]
    planned = arrival(lines, "targets on one worker and one more for each token")
    assert moments[1] - planned >= pool.LEND_GRACE - 0.3
    assert os.read(keep, 16) == b"+"
    os.close(keep)


def test_scale_without_a_jobserver_runs_one_worker(tmp_path):
    marks = tmp_path / "marks"
    marks.mkdir()
    path = stub_cells(tmp_path, naps={"buf_2": 1, "buf_4": 1})
    lines, status, error = run_driver(["scale", "--cells", str(path), "--lib", "hd", "--cell", "buf_2",
                                       "--cell", "buf_4", "--grids", "none", "--supplies", "1.80", "--jobs", "make",
                                       "--out", str(tmp_path / "build")], tmp_path, marks)
    assert status == 0, error
    text = [line for _, line in lines if line.startswith("lojit scale:")]
    assert text[:2] == ["lojit scale: MAKEFLAGS names no jobserver, so one worker",
                        "lojit scale: 2 targets on 1 workers"]
    first, second = started_at(marks)
    assert second - first > 0.9


def test_scale_refuses_a_jobserver_it_cannot_open(tmp_path):
    marks = tmp_path / "marks"
    marks.mkdir()
    path = stub_cells(tmp_path)
    lines, status, error = run_driver(["scale", "--cells", str(path), "--lib", "hd", "--grids", "none",
                                       "--supplies", "1.80", "--jobs", "make", "--out", str(tmp_path / "build")],
                                      tmp_path, marks, makeflags=f"-j2 --jobserver-auth=fifo:{tmp_path / 'gone'}")
    assert status == 2
    assert not any("targets on" in line for _, line in lines)
    assert error.startswith("lojit scale: make's jobserver") and "cannot be opened" in error
    assert not list(marks.iterdir())


def test_refine_writes_grids_and_counts_hits_apart(tmp_path):
    marks = tmp_path / "marks"
    marks.mkdir()
    path = stub_cells(tmp_path)
    grids = tmp_path / "grids"
    grids.mkdir()
    shutil.copy(GRIDS / "hd_driver.json", grids)
    lines, status, error = run_driver(["refine", "--cells", str(path), "--lib", "hd", "--cell", "buf_2",
                                       "--cell", "buf_8", "--grids", str(grids), "--jobs", "2",
                                       "--out", str(tmp_path / "build")], tmp_path, marks)
    assert status == 0, error
    text = [line for _, line in lines]
    assert text[-1] == "lojit refine: 2 of 2 cells refined, 10 transients simulated, 80 cache hits"
    assert any(line.startswith("hd sky130_fd_sc_hd__buf_2 A->X positive_unate: round 1:") for line in text)
    written = json.loads((grids / "hd.json").read_text())
    assert sorted(written["cells"]) == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_8"]
    group = written["cells"]["sky130_fd_sc_hd__buf_2"]["A->X positive_unate"]
    assert sorted(group) == ["index_1", "index_2", "kit_grid_midpoint_error_pct", "kit_points",
                             "midpoint_error_pct"]
    assert group["kit_points"] == [3, 2] and len(group["index_1"]) > 3
    assert written["generated"].startswith("Generated by lojit refine (make refine)")
    assert "driver shape of hd_driver.json" in written["generated"]
    assert not list(grids.glob("*.tmp"))


def test_refine_refuses_garbled_grids_before_running(tmp_path, capsys):
    path = stub_cells(tmp_path)
    (tmp_path / "hd.json").write_text("{")
    status, _, err = run_command(["refine", "--cells", str(path), "--lib", "hd", "--grids", str(tmp_path)], capsys)
    assert status == 2
    assert "cannot be read as JSON" in one_error_line(err)


# MERGING

def single_cell_library(path, name, voltage):
    arc = {"related_pin": "A", "timing_sense": "positive_unate", "timing_type": "combinational", "when": None,
           "index_1": [0.01, 0.5], "index_2": [0.001, 0.1],
           **{table: [[0.1, 0.2], [0.3, 0.4]] for table in ("cell_rise", "cell_fall", "rise_transition",
                                                             "fall_transition")}}
    cell = {"name": name, "area": 3.7536, "pg_pins": list(PG_PINS),
            "pins": {"A": {"direction": "input", "rise_capacitance": 0.0023, "fall_capacitance": 0.0022},
                     "X": {"direction": "output", "function": "(A)", "max_capacitance": 0.1, "timing": [arc]}}}
    corner = {"name": path.parent.name, "process": "tt", "voltage": voltage, "temperature": 25.0,
              "kit_prefix": "sky130_fd_sc_hd__", "comments": ["Made up for the merge tests."]}
    path.parent.mkdir(parents=True, exist_ok=True)
    header = json.loads((CASES / "liberty_header_hd.json").read_text())
    liberty.write_library(str(path), header, corner, [cell])


@pytest.fixture
def scaled(tmp_path):
    """clkbuf_8 before clkbuf_1 in the cells file, both at 1.76 and 1.80 V, and a left-over clkbuf_4."""
    cells = {f"sky130_fd_sc_hd__{base}": {"base": base} for base in ("clkbuf_8", "clkbuf_1")}
    path = tmp_path / "cells.json"
    path.write_text(json.dumps({"models": {}, "kits": {"hd": {"vdd": 1.8, "cells": cells}}}))
    out = tmp_path / "build"
    for corner, voltage in (("tt_025C_1v76", 1.76), ("tt_025C_1v80", 1.8)):
        for base in ("clkbuf_8", "clkbuf_1", "clkbuf_4"):
            single_cell_library(out / "lib" / "hd" / corner / f"sky130_fd_sc_hd__{base}.lib",
                                f"sky130_fd_sc_hd__{base}", voltage)
    return ["--cells", str(path), "--out", str(out), "--lib", "hd"], out / "lib" / "hd"


def test_libs_merges_the_chosen_cells_only(scaled, capsys):
    arguments, folder = scaled
    status, out, err = run_command(["libs"] + arguments + ["--supplies", "1.76,1.80"], capsys)
    assert status == 0, err
    for corner in ("tt_025C_1v76", "tt_025C_1v80"):
        merged = folder / f"lojit_hd__{corner}.lib"
        assert list(liberty.read_library(merged)["cells"]) == ["sky130_fd_sc_hd__clkbuf_8",
                                                               "sky130_fd_sc_hd__clkbuf_1"]
        assert f"lojit libs: {merged} (2 cells)" in out
    assert sorted(path.name for path in folder.iterdir() if path.is_file()) == [
        "lojit_hd__tt_025C_1v76.lib", "lojit_hd__tt_025C_1v80.lib"]


def test_libs_named_cell(scaled, capsys):
    arguments, folder = scaled
    assert run_command(["libs"] + arguments + ["--supplies", "1.80", "--cell", "clkbuf_1"], capsys)[0] == 0
    assert list(liberty.read_library(folder / "lojit_hd__tt_025C_1v80.lib")["cells"]) == [
        "sky130_fd_sc_hd__clkbuf_1"]
    assert not (folder / "lojit_hd__tt_025C_1v76.lib").exists()


def test_libs_missing_cell_writes_nothing(scaled, capsys):
    arguments, folder = scaled
    (folder / "tt_025C_1v76" / "sky130_fd_sc_hd__clkbuf_1.lib").unlink()
    status, out, err = run_command(["libs"] + arguments + ["--supplies", "1.76,1.80"], capsys)
    assert status == 2
    assert one_error_line(err).endswith("hd clkbuf_1 has no single-cell library at 25 C and 1.76 V; run lojit "
                                        f"scale --lib hd --cell clkbuf_1 --supplies 1.76 --cells "
                                        f"{arguments[1]} --out {arguments[3]}")
    assert not list(folder.glob("lojit_*"))


def test_libs_default_supplies_need_every_corner(scaled, capsys):
    arguments, folder = scaled
    status, _, err = run_command(["libs"] + arguments, capsys)
    assert status == 2
    lines = err.splitlines()
    assert len(lines) == 2
    assert "hd clkbuf_8 has no single-cell library at 25 C and 1.70, 1.72, 1.74, 1.78, 1.82" in lines[0]
    assert "--supplies 1.70,1.72,1.74,1.78,1.82,1.84,1.86,1.88,1.90" in lines[0]
    assert not list(folder.glob("lojit_*"))


def test_libs_garbled_part_keeps_the_last_merge(scaled, capsys):
    arguments, folder = scaled
    assert run_command(["libs"] + arguments + ["--supplies", "1.76,1.80"], capsys)[0] == 0
    before = {path.name: path.read_text() for path in folder.glob("lojit_*")}
    (folder / "tt_025C_1v80" / "sky130_fd_sc_hd__clkbuf_1.lib").write_text("library (x) {\n")
    status, _, err = run_command(["libs"] + arguments + ["--supplies", "1.76,1.80"], capsys)
    assert status == 1
    assert "sky130_fd_sc_hd__clkbuf_1.lib" in err
    assert {path.name: path.read_text() for path in folder.glob("lojit_*")} == before
    assert not list(folder.glob("*.tmp"))


def test_libs_unknown_supply(scaled, capsys):
    arguments, _ = scaled
    status, _, err = run_command(["libs"] + arguments + ["--supplies", "1.75"], capsys)
    assert status == 2
    assert "supply 1.75 V is not one of the characterised supplies" in one_error_line(err)


def test_refine_refuses_grids_none(tmp_path, capsys):
    path = stub_cells(tmp_path)
    status, _, err = run_command(["refine", "--cells", str(path), "--lib", "hd", "--grids", "none"], capsys)
    assert status == 2
    assert one_error_line(err) == ("lojit refine: --grids names the folder that lojit refine writes; "
                                   "none is for lojit scale")


def test_a_negative_temperature_is_spelt_so_that_argparse_reads_it(tmp_path, capsys):
    args = type("Args", (), {"vdd_noise": scale.AMPLITUDES, "cells": scale.CELLS_FILE, "out": "build",
                             "flavour": "plain"})()
    command = scale.scale_command(args, "hd", "clkbuf_8", -40.0, [1.8])
    assert command == "lojit scale --lib hd --cell clkbuf_8 --temp=-40 --supplies 1.80 --flavour plain"
    parsed, status = scale.parse(command.split()[2:])
    assert status is None and parsed.temp == "-40" and parsed.flavour == "plain"
    # argparse takes "-40,125" after a space for an option of its own
    assert scale.parse(["--temp", "-40,125"])[1] == 2
    assert scale.parse(["--temp=-40,125"])[0].temp == "-40,125"
    capsys.readouterr()


# SHARED TARGET AGAINST ONE WORKER

REAL_CELLS = netlists.PROJECT_ROOT / "build" / "cells.json"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def corner_grids(folder, kit, cell):
    """The committed grid of each timing group cut to its corner points, beside the kit's driver shape."""
    grids = json.loads((GRIDS / f"{kit}.json").read_text())
    cut = {key: {"index_1": [group["index_1"][0], group["index_1"][-1]],
                 "index_2": [group["index_2"][0], group["index_2"][-1]]}
           for key, group in grids["cells"][cell].items()}
    folder.mkdir()
    (folder / f"{kit}.json").write_text(json.dumps({"cells": {cell: cut}}))
    shutil.copy(GRIDS / f"{kit}_driver.json", folder)
    return folder


@pytest.mark.spice
def test_a_target_shared_by_workers_equals_one_worker(tmp_path, capsys):
    """hd nand2_2 at 1.76 V on its grid corners, two parts that two workers measure from an empty cache,
    against one worker that measures B after A in one session from another empty cache."""
    assert REAL_CELLS.is_file(), "run make cells first"
    cell = "sky130_fd_sc_hd__nand2_2"
    grids = corner_grids(tmp_path / "grids", "hd", cell)
    libraries, simulated = {}, {}
    for name, jobs in (("one", "1"), ("shared", "2")):
        out = tmp_path / name
        status, stdout, err = run_command(["scale", "--cells", str(REAL_CELLS), "--lib", "hd", "--cell", "nand2_2",
                                           "--supplies", "1.76", "--grids", str(grids), "--jobs", jobs,
                                           "--out", str(out)], capsys)
        assert status == 0, err
        assert f"lojit scale: 1 targets on {jobs} workers" in stdout
        assert f"{jobs} sessions" in stdout
        libraries[name] = liberty.read_library(str(out / "lib" / "hd" / "tt_025C_1v76" / f"{cell}.lib"))
        simulated[name] = int(stdout.splitlines()[-1].split(" transients simulated")[0].split()[-1])
    # each run filled a cache of its own
    assert simulated["shared"] == simulated["one"] > 0

    one, shared = (libraries[name]["cells"][cell]["pins"] for name in ("one", "shared"))
    compared = 0
    for pin in ("A", "B"):
        for edge in ("rise", "fall"):
            assert shared[pin][f"{edge}_capacitance"] == pytest.approx(one[pin][f"{edge}_capacitance"], rel=1e-6)
    for timing_one, timing_shared in zip(one["Y"]["timing"], shared["Y"]["timing"], strict=True):
        for table in TABLES:
            for row_one, row_shared in zip(timing_one[table], timing_shared[table], strict=True):
                for value_one, value_shared in zip(row_one, row_shared, strict=True):
                    assert abs(value_shared - value_one) <= 1e-5, (timing_one["related_pin"], table)
                    compared += 1
    assert compared == 2 * 4 * 4
