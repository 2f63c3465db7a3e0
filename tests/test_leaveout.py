import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lojit import cli, pending
from lojit.clock import chain, jitter, leaveout, pathcheck, spice, sta
from lojit.library import liberty, netlists, scale

CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
sys.path.insert(0, str(CASES))
import chain_fixture  # noqa: E402

KIT, BASE = "hdll", "clkinv_4"
CELL = f"sky130_fd_sc_{KIT}__{BASE}"
COLD_ROW = f"sky130hdll_n40C-release:liberty:{CELL}/tt_n40C_*/present"
PENDING = """# open items
lojit:part:power  not built yet: power is not written
sky130hd-release:liberty:sky130_fd_sc_hd__buf_4/tt_025C_*/present  left out by lojit leave-out: an old miss
"""


# FIXTURE
# hdll clkinv_4 and clkbuf_8 at 25 and -40 C with merged libraries, a chain of clkinv_4 timed at both
# temperatures, and gate reports that pass unless a test says otherwise

@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    root = tmp_path_factory.mktemp("timed")
    cells, build = chain_fixture.make_build(root / "f", kits=(KIT,), bases=("clkbuf_8", BASE),
                                            temperatures=(25.0, -40.0), merged=True,
                                            exponents={25.0: 2.0, -40.0: 3.0})
    data = json.loads(cells.read_text())
    data["kits"][KIT]["liberty"] = str(CASES / "cells_tiny.lib")
    cells.write_text(json.dumps(data))
    folder = root / "f" / "build" / "chain" / f"{KIT}_{BASE}"
    assert chain.main(["--cells", str(cells), "--build", str(build), "--out", str(folder), "--lib", KIT,
                       "--cell", BASE, "--stages", "3"]) == 0
    assert sta.main([str(folder / "chain.v"), "--build", str(build), "--amplitude", "0.04", "--temp=25,-40"]) == 0
    return root / "f"


@pytest.fixture
def made(timed, tmp_path):
    """A copy of the fixture with passing reports, a sign-off folder and a pending list."""
    root = tmp_path / "p"
    shutil.copytree(timed, root)
    folder = root / "build" / "chain" / f"{KIT}_{BASE}"
    for temperature in (25.0, -40.0):
        write_pathcheck(folder, temperature)
        write_spice(folder, temperature)
    (root / "signoff").mkdir()
    for name in ("sky130hdll", "sky130hdll_n40C"):
        (root / "signoff" / f"{name}.toml").write_text("")
    (root / "signoff" / "pending").write_text(PENDING)
    return root


def chain_folder(root):
    return root / "build" / "chain" / f"{KIT}_{BASE}"


def tag(temperature):
    return "" if temperature == 25.0 else "_n40C"


def write_pathcheck(folder, temperature, path_error=0.0, jitter_error=0.0, passed=None, rows=None):
    """Timed path rows at 500 ps and DC jitter rows at 100 ps, moved by the given share."""
    if rows is None:
        rows = []
        for edge in ("rise", "fall"):
            for supply in (1.76, 1.84):
                spice_ns = 0.5
                sta_ns = spice_ns * (1 + path_error)
                rows.append({"check": "timed path", "edge": edge, "supply": supply, "sta_ns": sta_ns,
                             "spice_ns": spice_ns, "error_pct": 100 * path_error,
                             "passed": pathcheck.path_passes(sta_ns, spice_ns) if passed is None else passed})
            sta_ps = 100.0 * (1 + jitter_error)
            rows.append({"check": "DC jitter", "edge": edge, "amplitude": 0.04, "sta_ps": sta_ps, "spice_ps": 100.0,
                         "interpolated": [], "error_ps": sta_ps - 100.0,
                         "passed": pathcheck.jitter_passes(sta_ps, 100.0) if passed is None else passed})
            rows.append({"check": "clean source", "edge": edge, "amplitude": 0.04, "spice_ps": 101.0,
                         "informational": True})
        for row in rows:
            row["temp"] = temperature
    (folder / f"pathcheck{tag(temperature)}.json").write_text(json.dumps(rows))


def write_spice(folder, temperature, tie=None, latency=None, passed=None, gates=None):
    """Gates against a prediction of 48.50 ps and an STA delay of 0.5 ns; tie and latency by edge."""
    tie, latency = tie or {}, latency or {}
    if gates is None:
        gates = []
        for edge in ("rise", "fall"):
            measured = tie.get(edge, 48.5)
            gates.append({"check": "transient against DC", "edge": edge, "tie_pp_ps": measured, "dc_ps": 40.0,
                          "predicted_ps": 48.5, "error_ps": measured - 48.5, "limit_ps": 4.85,
                          "passed": jitter.tie_passes(measured, 48.5) if passed is None else passed})
            mean = latency.get(edge, 0.5)
            gates.append({"check": "mean latency", "edge": edge, "latency_mean_ns": mean, "sta_delay_ns": 0.5,
                          "error_pct": 100 * jitter.latency_error(mean, 0.5), "limit_pct": 10.0,
                          "passed": jitter.latency_passes(mean, 0.5) if passed is None else passed})
    name = "jitter_0.04.json" if temperature == 25.0 else "jitter_0.04_-40C.json"
    report = {"generator": "lojit spice", "temperature": temperature, "noise": {"amplitude_v": 0.04}, "gates": gates}
    (folder / name).write_text(json.dumps(report))


def run_leave_out(capsys, root, *options):
    status = leaveout.main([str(chain_folder(root)), "--set", "release", "--noise", "0.04", "--noise-temp=25,-40",
                            "--build", str(root / "build"), "--pending", str(root / "signoff" / "pending"),
                            "--signoff", str(root / "signoff"), *options])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def merged(root, temperature, vdd):
    corner = f"tt_{'n40C' if temperature == -40.0 else '025C'}_{vdd.replace('.', 'v')}"
    return root / "build" / "lib" / KIT / f"lojit_{KIT}__{corner}.lib"


def cells_in(path):
    return sorted(liberty.read_library(str(path))["cells"])


def pending_rows(root):
    return [line for line in (root / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]


def one_line(err):
    lines = err.splitlines()
    assert len(lines) == 1, err
    return lines[0]


def uncertainty(root):
    text = (chain_folder(root) / "chain_jitter.sdc").read_text()
    return float(re.search(r"^set_clock_uncertainty -setup (\S+) \[get_clocks clk\]$", text, re.M).group(1)), text


# LEAVING OUT

def test_a_passing_chain_leaves_everything_in_and_drops_its_own_stale_rows(made, capsys):
    sdc = (chain_folder(made) / "chain_jitter.sdc").read_text()
    status, out, err = run_leave_out(capsys, made)
    assert status == 0, err
    assert "0 cell temperatures left out" in out
    for temperature in (25.0, -40.0):
        for vdd in ("1.76", "1.80", "1.84"):
            assert cells_in(merged(made, temperature, vdd)) == [f"sky130_fd_sc_{KIT}__clkbuf_8", CELL]
    assert (chain_folder(made) / "chain_jitter.sdc").read_text() == sdc
    assert pending_rows(made) == ["lojit:part:power  not built yet: power is not written"]
    assert (made / "signoff" / "pending").read_text().startswith("# open items\n")
    record = json.loads((made / "build" / leaveout.RECORD).read_text())
    assert record["left_out"] == [] and record["set"] == "release"


def test_a_transient_miss_at_minus_40_leaves_the_cold_corners(made, capsys):
    write_spice(chain_folder(made), -40.0, tie={"rise": 43.64})
    cold = json.loads((chain_folder(made) / "sta.json").read_text())
    warm = max(row["jitter_ps"] for row in cold["rows"] if row["temp"] == 25.0)
    assert max(row["jitter_ps"] for row in cold["rows"]) > warm  # -40 C sets the SDC before
    status, out, err = run_leave_out(capsys, made)
    assert status == 0, err

    for vdd in ("1.76", "1.80", "1.84"):
        assert cells_in(merged(made, -40.0, vdd)) == [f"sky130_fd_sc_{KIT}__clkbuf_8"]
        assert cells_in(merged(made, 25.0, vdd)) == [f"sky130_fd_sc_{KIT}__clkbuf_8", CELL]
    value, text = uncertainty(made)
    assert value == pytest.approx(warm / 1000, abs=1e-6)
    assert "Temperatures timed: 25 C." in text and "largest at 25 C" in text
    assert "tt_n40C" not in text.split("# -40 C is")[0]
    assert "# -40 C is left out by lojit leave-out: transient gate misses on hdll_clkinv_4 at -40 C" in text

    rows = pending_rows(made)
    assert rows[0] == "lojit:part:power  not built yet: power is not written"
    assert len(rows) == 2 and rows[1].startswith(f"{COLD_ROW}  left out by lojit leave-out: ")
    assert "TIE p-p 43.64 against 48.50 ps predicted, -4.86 ps (bound 4.85 ps)" in rows[1]

    record = json.loads((made / "build" / leaveout.RECORD).read_text())
    (entry,) = record["left_out"]
    assert (entry["kit"], entry["cell"], entry["temperature"]) == (KIT, CELL, -40.0)
    assert entry["corners"] == ["tt_n40C_1v76", "tt_n40C_1v80", "tt_n40C_1v84"]
    assert entry["worst"]["error"] == pytest.approx(-4.86) and entry["worst"]["bound"] == pytest.approx(4.85)
    assert f"lojit leave-out: {KIT} {CELL} at -40 C is left out by lojit leave-out (" in out

    # the chain passes again: its row goes, the others stay, and its SDC takes -40 C again
    write_spice(chain_folder(made), -40.0)
    status, _, err = run_leave_out(capsys, made)
    assert status == 0, err
    assert pending_rows(made) == ["lojit:part:power  not built yet: power is not written"]
    value, text = uncertainty(made)
    assert value == pytest.approx(max(row["jitter_ps"] for row in cold["rows"]) / 1000, abs=1e-6)
    assert leaveout.MARK not in text and "Temperatures timed: 25 C, -40 C." in text


def test_a_temperature_no_longer_timed_keeps_its_entry(made, capsys):
    """sta.json timed again without the left-out -40 C, and a passing noise report of an earlier run still
    there: -40 C cannot be judged again, so the entry, its row and the libraries without the cell stay."""
    write_spice(chain_folder(made), -40.0, tie={"rise": 43.64})
    status, _, err = run_leave_out(capsys, made)
    assert status == 0, err
    timing = json.loads((chain_folder(made) / "sta.json").read_text())
    timing["temperatures"] = [25.0]
    timing["rows"] = [row for row in timing["rows"] if row["temp"] == 25.0]
    (chain_folder(made) / "sta.json").write_text(json.dumps(timing))
    write_spice(chain_folder(made), -40.0)
    status, out, err = run_leave_out(capsys, made)
    assert status == 0, err
    assert "is kept from the last record" in out
    assert [row.split()[0] for row in pending_rows(made)][1:] == [COLD_ROW]
    assert cells_in(merged(made, -40.0, "1.80")) == [f"sky130_fd_sc_{KIT}__clkbuf_8"]

    # without a record to carry, a noise temperature that sta.json does not time is refused
    (made / "build" / leaveout.RECORD).unlink()
    status, _, err = run_leave_out(capsys, made)
    assert status == 2 and "does not time -40 C" in one_line(err)


def test_a_library_left_without_any_cell_is_refused(made):
    path = merged(made, -40.0, "1.80")
    assert [part.name for part in leaveout.without(path, {CELL})] == [f"sky130_fd_sc_{KIT}__clkbuf_8.lib"]
    with pytest.raises(leaveout.ReportError, match="alone"):
        leaveout.without(path, {CELL, f"sky130_fd_sc_{KIT}__clkbuf_8"})
    assert leaveout.without(path, {"sky130_fd_sc_hdll__nand2_2"}) is None


def test_a_run_of_one_set_keeps_the_rows_of_the_other(made, capsys):
    before = (made / "signoff" / "pending").read_text()
    status, _, err = run_leave_out(capsys, made, "--set", "ci")
    assert status == 0, err
    assert (made / "signoff" / "pending").read_text() == before


def test_a_report_without_an_amplitude_that_sta_times_fails(made, capsys):
    rows = json.loads((chain_folder(made) / "pathcheck.json").read_text())
    kept = [row for row in rows if not (row["check"] == "DC jitter" and row["edge"] == "fall")]
    write_pathcheck(chain_folder(made), 25.0, rows=kept)
    status, _, err = run_leave_out(capsys, made)
    assert status == 2 and "no DC jitter row for the fall input at 0.04 V" in one_line(err)


def test_every_temperature_left_out_removes_the_sdc(made, capsys):
    write_pathcheck(chain_folder(made), 25.0, path_error=0.2)
    write_pathcheck(chain_folder(made), -40.0, path_error=0.2)
    status, out, err = run_leave_out(capsys, made)
    assert status == 0, err
    assert not (chain_folder(made) / "chain_jitter.sdc").exists()
    assert "removed, since every temperature is left out" in out
    assert len(pending_rows(made)) == 3


def test_a_row_of_ours_is_no_accuracy_gate():
    rows = pending.read_rows(f"{COLD_ROW}  left out by lojit leave-out: the transient gate misses\n")
    assert len(rows) == 1 and pending.gates(rows) == []


# BOUNDS

GATES = {
    "timed path": (lambda folder, share: write_pathcheck(folder, -40.0, path_error=share), 0.10),
    "DC jitter": (lambda folder, share: write_pathcheck(folder, -40.0, jitter_error=share), 0.10),
    "transient": (lambda folder, share: write_spice(folder, -40.0, tie={"fall": 48.5 * (1 - share)}), 0.10),
    "mean latency": (lambda folder, share: write_spice(folder, -40.0, latency={"rise": 0.5 * (1 + share)}), 0.10),
}


@pytest.mark.parametrize("gate", sorted(GATES))
@pytest.mark.parametrize("step, missed", [(-0.0001, False), (0.0001, True)])
def test_a_gate_just_inside_and_just_outside_its_bound(made, capsys, gate, step, missed):
    write, bound = GATES[gate]
    write(chain_folder(made), bound + step)
    status, _, err = run_leave_out(capsys, made)
    assert status == 0, err
    entries = json.loads((made / "build" / leaveout.RECORD).read_text())["left_out"]
    assert bool(entries) is missed
    if missed:
        assert {miss["gate"] for miss in entries[0]["misses"]} == {gate}
        assert entries[0]["worst"]["share"] == pytest.approx(1.001, abs=1e-6)


@pytest.mark.parametrize("passed", [True, False])
def test_a_report_is_not_taken_on_its_word(made, capsys, passed):
    """A pass beside figures that miss, and a miss beside figures that pass, both leave the cell out."""
    write_pathcheck(chain_folder(made), -40.0, jitter_error=0.0 if not passed else 0.2, passed=passed)
    status, _, err = run_leave_out(capsys, made)
    assert status == 0, err
    assert len(json.loads((made / "build" / leaveout.RECORD).read_text())["left_out"]) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_miss_names_the_row_in_either_order(made, capsys, order):
    gates = []
    for edge, measured in (("rise", 40.0), ("fall", 43.0))[::order]:
        gates.append({"check": "transient against DC", "edge": edge, "tie_pp_ps": measured, "predicted_ps": 48.5,
                      "passed": False})
        gates.append({"check": "mean latency", "edge": edge, "latency_mean_ns": 0.5, "sta_delay_ns": 0.5,
                      "passed": True})
    write_spice(chain_folder(made), -40.0, gates=gates)
    status, _, err = run_leave_out(capsys, made)
    assert status == 0, err
    (entry,) = json.loads((made / "build" / leaveout.RECORD).read_text())["left_out"]
    assert entry["worst"]["edge"] == "rise" and entry["worst"]["error"] == pytest.approx(-8.5)
    assert "worst transient TIE, rise input at 0.04 V" in pending_rows(made)[-1]
    assert "2 misses in all" in pending_rows(made)[-1]


# MISSING AND GARBLED INPUTS

def garble(folder, name, text):
    (folder / name).write_text(text)


@pytest.mark.parametrize("name, change, message", [
    ("pathcheck_n40C.json", None, "pathcheck_n40C.json is missing; run lojit pathcheck"),
    ("jitter_0.04_-40C.json", None, "jitter_0.04_-40C.json is missing; run lojit spice"),
    ("pathcheck.json", "{not json", "pathcheck.json cannot be read as JSON"),
    ("jitter_0.04.json", '{"generator": "lojit sta"}', "jitter_0.04.json is not a report of lojit spice"),
    ("pathcheck_n40C.json", '[{"check": "timed path", "temp": -40, "edge": "rise", "supply": 1.76, "sta_ns": "0.5", '
                            '"spice_ns": 0.5, "passed": true}]', "sta_ns is '0.5', not a finite number"),
    ("pathcheck_n40C.json", '[{"check": "DC jitter", "temp": 25, "edge": "rise"}]', "is at 25 C, not -40 C"),
    ("pathcheck.json", '[{"check": "clean source", "temp": 25, "informational": true}]', "holds no timed path row"),
    ("jitter_0.04.json", '{"generator": "lojit spice", "temperature": 25, "noise": {"amplitude_v": 0.04}, '
                         '"gates": []}', "holds no mean latency gate on the fall input"),
])
def test_a_missing_or_garbled_report_fails_and_writes_nothing(made, capsys, name, change, message):
    folder = chain_folder(made)
    write_spice(folder, -40.0, tie={"rise": 40.0})
    if change is None:
        (folder / name).unlink()
    else:
        garble(folder, name, change)
    before = (made / "signoff" / "pending").read_text()
    status, out, err = run_leave_out(capsys, made)
    assert status == 2
    assert message in one_line(err) and one_line(err).startswith("lojit leave-out: ")
    assert (made / "signoff" / "pending").read_text() == before
    assert not (made / "build" / leaveout.RECORD).exists()
    assert cells_in(merged(made, -40.0, "1.80")) == [f"sky130_fd_sc_{KIT}__clkbuf_8", CELL]


def test_a_kit_temperature_without_a_configuration_fails(made, capsys):
    (made / "signoff" / "sky130hdll_n40C.toml").unlink()
    write_spice(chain_folder(made), -40.0, tie={"rise": 40.0})
    status, _, err = run_leave_out(capsys, made)
    assert status == 2 and "sky130hdll_n40C.toml is missing" in one_line(err)


@pytest.mark.parametrize("text", ["{not json", '{"generator": "lojit leave-out", "left_out": [{"kit": "hdll"}]}',
                                  '{"generator": "lojit sta", "left_out": []}'])
def test_a_garbled_record_stops_every_command_that_reads_it(made, capsys, text):
    (made / "build" / leaveout.RECORD).write_text(text)
    folder = chain_folder(made)
    for command in (["libs", "--cells", str(made / "cells.json"), "--out", str(made / "build"), "--lib", KIT,
                     "--cell", BASE, "--temp=-40", "--supplies", "1.76,1.80,1.84"],
                    ["sta", str(folder / "chain.v"), "--build", str(made / "build"), "--amplitude", "0.04"],
                    ["pathcheck", str(folder), "--out", str(made / "build")],
                    ["spice", str(folder / "chain.v"), "--noise", "sine:100MHz:0.04", "--out", str(made / "build")]):
        assert cli.main(command) == 2
        assert "leave_out.json" in one_line(capsys.readouterr().err)


# COMMANDS THAT READ THE RECORD

@pytest.fixture
def left(made, capsys):
    write_spice(chain_folder(made), -40.0, tie={"rise": 43.64})
    assert run_leave_out(capsys, made)[0] == 0
    return made


REASON = f"{KIT} {CELL} at -40 C is left out by lojit leave-out (transient gate misses on hdll_clkinv_4 at -40 C"


def test_libs_skips_the_left_out_corner_and_refuses_it_alone(left, capsys):
    common = ["--cells", str(left / "cells.json"), "--out", str(left / "build"), "--lib", KIT,
              "--supplies", "1.76,1.80,1.84"]
    assert scale.merge_main(common + ["--cell", "clkbuf_8", "--cell", BASE, "--temp=-40,25"]) == 0
    out = capsys.readouterr().out
    (skip,) = [line for line in out.splitlines() if "left out" in line]
    assert skip.startswith(f"lojit libs: {REASON}") and skip.endswith("so the libraries at -40 C are merged without it")
    assert cells_in(merged(left, -40.0, "1.76")) == [f"sky130_fd_sc_{KIT}__clkbuf_8"]
    assert cells_in(merged(left, 25.0, "1.76")) == [f"sky130_fd_sc_{KIT}__clkbuf_8", CELL]

    assert scale.merge_main(common + ["--cell", BASE, "--temp=-40"]) == 2
    line = one_line(capsys.readouterr().err)
    assert line.startswith(f"lojit libs: {REASON}") and line.endswith("and nothing else was asked for")


def test_scale_at_skips_the_left_out_corner_and_refuses_it_alone(left, capsys):
    common = ["--at", "1.78", "--cells", str(left / "cells.json"), "--out", str(left / "build"), "--lib", KIT,
              "--supplies", "1.76,1.80,1.84"]
    assert scale.main(common + ["--cell", "clkbuf_8", "--cell", BASE, "--temp=-40,25"]) == 0
    out = capsys.readouterr().out
    (skip,) = [line for line in out.splitlines() if "left out" in line]
    assert skip.startswith(f"lojit scale: {REASON}")
    assert skip.endswith("so the --at libraries at -40 C are written without it")
    at = left / "build" / "lib" / KIT / "at"
    assert cells_in(at / f"lojit_{KIT}__tt_n40C_1v78.lib") == [f"sky130_fd_sc_{KIT}__clkbuf_8"]
    assert cells_in(at / f"lojit_{KIT}__tt_025C_1v78.lib") == [f"sky130_fd_sc_{KIT}__clkbuf_8", CELL]

    assert scale.main(common + ["--cell", BASE, "--temp=-40"]) == 2
    line = one_line(capsys.readouterr().err)
    assert line.startswith(f"lojit scale: {REASON}") and line.endswith("and nothing else was asked for")


def test_sta_skips_the_left_out_temperature_and_refuses_it_alone(left, capsys):
    verilog = chain_folder(left) / "chain.v"
    status = sta.main([str(verilog), "--build", str(left / "build"), "--amplitude", "0.04", "--temp=25,-40"])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    (skip,) = [line for line in captured.out.splitlines() if "left out" in line]
    assert skip.startswith(f"lojit sta: {REASON}") and skip.endswith("so -40 C is not timed")
    assert json.loads((verilog.parent / "sta.json").read_text())["temperatures"] == [25.0]

    assert sta.main([str(verilog), "--build", str(left / "build"), "--amplitude", "0.04", "--temp=-40"]) == 2
    line = one_line(capsys.readouterr().err)
    assert line.startswith(f"lojit sta: {REASON}") and line.endswith("and nothing else was asked for")


def test_pathcheck_skips_the_left_out_chain_and_refuses_it_alone(left, capsys, monkeypatch, tmp_path):
    checked = []
    monkeypatch.setattr(pathcheck, "check_chain", lambda folder, *args, **options: checked.append(folder) or ([], 0))
    other = tmp_path / "other"
    other.mkdir()
    (other / "chain.json").write_text(json.dumps({"kit": "hd", "cell": "sky130_fd_sc_hd__clkbuf_8",
                                                  "temperature": 25.0}))
    folder = chain_folder(left)
    assert pathcheck.main([str(folder), str(other), "--out", str(left / "build"), "--temp=-40"]) == 0
    out = capsys.readouterr().out
    (skip,) = [line for line in out.splitlines() if "left out" in line]
    assert skip.startswith(f"lojit pathcheck: {REASON}") and skip.endswith(f"so {folder.name} is not checked there")
    assert checked == [str(other)]

    assert pathcheck.main([str(folder), "--out", str(left / "build"), "--temp=-40"]) == 2
    line = one_line(capsys.readouterr().err)
    assert line.startswith(f"lojit pathcheck: {REASON}") and line.endswith("and nothing else was asked for")
    # the chain's own temperature is not left out
    assert pathcheck.main([str(folder), "--out", str(left / "build")]) == 0


def test_spice_refuses_the_left_out_temperature(left, capsys):
    verilog = chain_folder(left) / "chain.v"
    assert spice.main([str(verilog), "--noise", "sine:100MHz:0.04", "--temp=-40", "--out", str(left / "build")]) == 2
    line = one_line(capsys.readouterr().err)
    assert line.startswith(f"lojit spice: {REASON}") and line.endswith("and nothing else was asked for")


# PLANTED FAULT

def test_a_planted_dc_jitter_miss_leaves_the_corner_out(made, capsys, tmp_path):
    """The DC jitter rows lie 3% from ngspice at -40 C: inside 10%, outside the 1% of the patched copy."""
    write_pathcheck(chain_folder(made), -40.0, jitter_error=0.03)
    status, _, err = run_leave_out(capsys, made)
    assert status == 0, err
    assert json.loads((made / "build" / leaveout.RECORD).read_text())["left_out"] == []

    copy = tmp_path / "copy"
    shutil.copytree(netlists.PROJECT_ROOT / "lojit", copy / "lojit", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["git", "apply", str(FAULTS / "dc_jitter_bound_one_percent.patch")], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([sys.executable, "-m", "lojit.cli", "leave-out", str(chain_folder(made)), "--set", "release",
                           "--noise", "0.04", "--noise-temp=25,-40", "--build", str(made / "build"),
                           "--pending", str(made / "signoff" / "pending"), "--signoff", str(made / "signoff")],
                          cwd=copy, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(copy)},
                          timeout=120)
    assert done.returncode == 0, done.stderr

    for vdd in ("1.76", "1.80", "1.84"):
        assert cells_in(merged(made, -40.0, vdd)) == [f"sky130_fd_sc_{KIT}__clkbuf_8"]
        assert cells_in(merged(made, 25.0, vdd)) == [f"sky130_fd_sc_{KIT}__clkbuf_8", CELL]
    _, text = uncertainty(made)
    assert "Temperatures timed: 25 C." in text and "DC jitter gate misses" in text
    row = pending_rows(made)[-1]
    assert row.startswith(f"{COLD_ROW}  left out by lojit leave-out: DC jitter gate misses on hdll_clkinv_4 at -40 C")
    assert "OpenSTA 103.00 against ngspice 100.00 ps, +3.00 ps (bound 2.00 ps)" in row
