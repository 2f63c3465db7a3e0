import json
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

from lojit import cli
from lojit.clock import chain, sta
from lojit.library import kitlib, liberty, netlists
from lojit.library.interpolation import bilinear

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import chain_fixture  # noqa: E402

REAL_CELLS = netlists.PROJECT_ROOT / "build" / "cells.json"
REAL_BUILD = netlists.PROJECT_ROOT / "build"
real_build = pytest.mark.skipif(
    not REAL_CELLS.is_file() or not all(sta.find_library(REAL_BUILD, kit, f"sky130_fd_sc_{kit}__clkbuf_8", 25.0, vdd)
                                        for kit in ("hd", "hdll") for vdd in (1.76, 1.8, 1.84)),
    reason="the CI sample is not built yet (make libs SET=ci)")


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    return chain_fixture.make_build(tmp_path_factory.mktemp("fixture"))


def make_chain(capsys, cells, build, folder, *options):
    status = chain.main(["--cells", str(cells), "--build", str(build), "--out", str(folder)] + list(options))
    captured = capsys.readouterr()
    assert status == 0, captured.err
    return json.loads((Path(folder) / "chain.json").read_text())


def run_sta(capsys, verilog, *options):
    status = sta.main([str(verilog)] + list(options))
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def one_line(err):
    lines = err.splitlines()
    assert len(lines) == 1, err
    return lines[0]


# READER

def good_lines(stages=2):
    lines = ["LOJIT parasitics Found 0 unannotated drivers.",
             "LOJIT parasitics Found 0 partially unannotated drivers.",
             "LOJIT path rise 3.1e-10 0.0 ^ clk_out",
             "LOJIT path fall 9.6e-10 6.25e-10 v clk_out"]
    for index in range(1, stages + 1):
        lines.append(f"LOJIT stage {index} n{index} 1.5e-10 0.0 5e-11 7.9e-10 6.25e-10 4e-11 2.2e-14 2e-15 2e-14")
        lines.append(f"LOJIT arc {index} 0 positive_unate -")
    return lines + ["LOJIT done"]


def test_reader_takes_the_tagged_lines():
    result = sta.read_output(good_lines(), 2, "test")
    assert result["paths"]["rise"]["delay_ns"] == pytest.approx(0.31)
    assert result["paths"]["fall"]["delay_ns"] == pytest.approx(0.335)
    assert result["paths"]["fall"]["output_edge"] == "fall"
    assert result["stages"][2]["fall"]["slew_ns"] == pytest.approx(0.04)
    assert result["stages"][1]["load_pf"] == pytest.approx(0.022)
    assert result["arcs"][1] == [{"enabled": True, "sense": "positive_unate", "when": None}]


@pytest.mark.parametrize("line", [
    "Warning: chain.sdc line 4, port 'nothere' not found.",
    "Error: cannot open 'x.lib'.",
    "LOJIT path rise 3.1e-10 0.0 ^",
    "LOJIT stage 1 n1 1.5e-10",
    "LOJIT something else",
    "Startpoint: clk_in (clock source 'clk')",
    "0.123456 data arrival time",
])
def test_reader_refuses_an_unrecognised_line(line):
    lines = good_lines()
    lines.insert(3, line)
    with pytest.raises(sta.StaError, match="does not read"):
        sta.read_output(lines, 2, "test")


def test_reader_refuses_a_missing_path():
    lines = [line for line in good_lines() if not line.startswith("LOJIT path fall")]
    with pytest.raises(sta.StaError, match="fall input edge"):
        sta.read_output(lines, 2, "test")
    lines = good_lines()
    lines[3] = "LOJIT nopath fall 0"
    with pytest.raises(sta.StaError, match="no path"):
        sta.read_output(lines, 2, "test")


def test_reader_refuses_a_missing_stage_or_end():
    with pytest.raises(sta.StaError, match="stage_3"):
        sta.read_output(good_lines(2), 3, "test")
    with pytest.raises(sta.StaError, match="stopped"):
        sta.read_output(good_lines()[:-1], 2, "test")
    with pytest.raises(sta.StaError, match="after its last result"):
        sta.read_output(good_lines() + ["LOJIT done"], 2, "test")
    with pytest.raises(sta.StaError, match="two paths"):
        sta.read_output(good_lines()[:3] + good_lines()[2:], 2, "test")


def test_parasitics_report():
    sta.check_parasitics(["Found 0 unannotated drivers.", "Found 0 partially unannotated drivers."], "test")
    with pytest.raises(sta.StaError, match="partially unannotated drivers in the SPEF: clk_in stage_1/A"):
        sta.check_parasitics(["Found 0 unannotated drivers.", "Found 1 partially unannotated drivers.", "clk_in",
                              "stage_1/A"], "test")
    with pytest.raises(sta.StaError, match="1 unannotated"):
        sta.check_parasitics(["Found 1 unannotated drivers.", "stage_1/X", "Found 0 partially unannotated drivers."],
                             "test")
    with pytest.raises(sta.StaError, match="no complete report"):
        sta.check_parasitics(["Found 0 unannotated drivers."], "test")
    with pytest.raises(sta.StaError, match="does not read"):
        sta.check_parasitics(["Found 0 unannotated drivers.", "Found 0 partially unannotated drivers.",
                              "Warning: something"], "test")


SDF_REPORT = ["Not", "Delay type                        Total    Annotated   Annotated",
              "----------------------------------------------------------------",
              "cell arcs                             6           6           0",
              "internal net arcs                     2           2           0",
              "----------------------------------------------------------------",
              "8           8           0"]


def test_sdf_annotation_report():
    sta.check_sdf_annotation(SDF_REPORT, "test")
    missing = SDF_REPORT[:3] + ["cell arcs                             6           5           1"] + SDF_REPORT[4:]
    with pytest.raises(sta.StaError, match="1 of 6 cell arcs"):
        sta.check_sdf_annotation(missing, "test")
    with pytest.raises(sta.StaError, match="does not read"):
        sta.check_sdf_annotation(SDF_REPORT + ["something else"], "test")
    with pytest.raises(sta.StaError, match="no total"):
        sta.check_sdf_annotation(SDF_REPORT[:-1], "test")


def test_opensta_warning_fails_the_run(made, capsys, tmp_path):
    cells, build = made
    info = make_chain(capsys, cells, build, tmp_path / "c", "--lib", "hd", "--cell", "clkbuf_8", "--stages", "2")
    sdc = tmp_path / "c" / "chain.sdc"
    sdc.write_text(sdc.read_text() + "set_load 0.01 [get_ports nothere]\n")
    with pytest.raises(sta.StaError, match="nothere"):
        sta.time_chain(tmp_path / "c", info, info["library"])


def test_a_garbled_library_fails_the_run(made, capsys, tmp_path):
    cells, build = made
    info = make_chain(capsys, cells, build, tmp_path / "c", "--lib", "hd", "--cell", "clkbuf_8", "--stages", "2")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(Path(info["library"]).read_text()[:3000])
    with pytest.raises(sta.StaError):
        sta.time_chain(tmp_path / "c", info, garbled)


# WORST PICK

def row(temp, edge, jitter, amplitude=0.04):
    return {"temp": temp, "edge": edge, "amplitude": amplitude, "jitter_ps": jitter}


@pytest.mark.parametrize("rows, expected", [
    ([row(25, "rise", 30.0), row(25, "fall", 40.0)], (25, "fall")),
    ([row(25, "rise", 40.0), row(25, "fall", 30.0)], (25, "rise")),
    ([row(25, "rise", 30.0), row(25, "fall", 31.0), row(-40, "rise", 36.0), row(-40, "fall", 35.0)], (-40, "rise")),
    ([row(-40, "rise", 30.0), row(-40, "fall", 31.0), row(25, "rise", 36.0), row(25, "fall", 35.0)], (25, "rise")),
    ([row(25, "fall", 50.0, 0.1), row(25, "rise", 30.0), row(25, "fall", 31.0)], (25, "fall")),
])
def test_worst_over_edges_and_temperatures(rows, expected):
    picked = sta.worst(rows, 0.04)
    assert (picked["temp"], picked["edge"]) == expected
    assert picked["amplitude"] == 0.04


def test_worst_needs_a_row():
    with pytest.raises(sta.StaError):
        sta.worst([row(25, "rise", 30.0)], 0.06)


# END TO END

def test_sta_on_a_made_chain(made, capsys, tmp_path):
    cells, build = made
    info = make_chain(capsys, cells, build, tmp_path / "c", "--lib", "hd", "--cell", "clkbuf_8", "--stages", "4")
    status, out, err = run_sta(capsys, tmp_path / "c" / "chain.v", "--build", str(build))
    assert status == 0, err
    assert "amplitude 0.02 V skipped" in out and "lojit scale --lib hd --cell clkbuf_8 --supplies 1.78,1.82" in out
    report = json.loads((tmp_path / "c" / "sta.json").read_text())
    assert [(item["amplitude"], item["edge"]) for item in report["rows"]] == [(0.04, "rise"), (0.04, "fall")]
    for item in report["rows"]:
        assert (item["vmin"], item["vdd"], item["vmax"], item["temp"]) == (1.76, 1.8, 1.84, 25.0)
        assert item["delay_vmin_ns"] > item["delay_vdd_ns"] > item["delay_vmax_ns"] > 0
        assert item["jitter_ps"] == pytest.approx((item["delay_vmin_ns"] - item["delay_vmax_ns"]) * 1000)
    largest = max(report["rows"], key=lambda item: item["jitter_ps"])
    assert report["uncertainty"]["jitter_ps"] == largest["jitter_ps"]
    assert report["uncertainty"]["edge"] == largest["edge"]
    assert len(report["arrivals_vdd"]) == 4 and len(report["libraries"]) == 3
    assert all(abs(item["sdf_ns"] - item["liberty_spef_ns"]) <= 1e-4 for item in report["sdf"]["rows"])
    assert len(report["sdf"]["rows"]) == 4

    sdc = (tmp_path / "c" / "chain_jitter.sdc").read_text()
    value = re.search(r"^set_clock_uncertainty -setup (\S+) \[get_clocks clk\]$", sdc, re.M)
    assert float(value.group(1)) == pytest.approx(largest["jitter_ps"] / 1000, abs=1e-6)
    for text in ("amplitude 0.04 V", "1.76 V", "1.84 V", "25 C", f"{largest['edge']} input edge",
                 "tt_025C_1v76", "tt_025C_1v84", "holds at 25 C only"):
        assert text in sdc
    for name in ("chain_vmin.sdf", "chain_vmax.sdf"):
        text = (tmp_path / "c" / name).read_text()
        assert "(IOPATH A X" in text and "(TIMESCALE 1ns)" in text
    assert info["name"] in report["chain"]


@pytest.mark.parametrize("slower", [25.0, -40.0])
def test_uncertainty_is_the_largest_over_temperatures(tmp_path, capsys, slower):
    exponents = {25.0: 3.0, -40.0: 2.0} if slower == 25.0 else {25.0: 2.0, -40.0: 3.0}
    cells, build = chain_fixture.make_build(tmp_path / "f", kits=("hdll",), bases=("clkbuf_8",),
                                            temperatures=(25.0, -40.0), exponents=exponents)
    make_chain(capsys, cells, build, tmp_path / "c", "--lib", "hdll", "--cell", "clkbuf_8", "--stages", "3")
    status, _, err = run_sta(capsys, tmp_path / "c" / "chain.v", "--build", str(build), "--temp", "25,-40",
                             "--amplitude", "0.04")
    assert status == 0, err
    report = json.loads((tmp_path / "c" / "sta.json").read_text())
    assert {item["temp"] for item in report["rows"]} == {25.0, -40.0}
    assert report["uncertainty"]["temp"] == slower
    assert report["uncertainty"]["jitter_ps"] == max(item["jitter_ps"] for item in report["rows"])
    sdc = (tmp_path / "c" / "chain_jitter.sdc").read_text()
    assert f"largest at {slower:g} C" in sdc and "holds at 25 C only" not in sdc


@pytest.mark.parametrize("order", [1, -1])
def test_every_characterised_temperature_is_timed_by_default(tmp_path, capsys, order):
    """Three temperatures of unequal jitter in both orders; 150 C lies outside the models' range."""
    temperatures = (-40.0, 25.0, 150.0)[::order]
    exponents = dict(zip(temperatures, (2.0, 3.0, 4.0)))
    cells, build = chain_fixture.make_build(tmp_path / "f", kits=("hd",), bases=("clkbuf_8",),
                                            temperatures=temperatures, exponents=exponents)
    make_chain(capsys, cells, build, tmp_path / "c", "--lib", "hd", "--cell", "clkbuf_8", "--stages", "2")
    status, out, err = run_sta(capsys, tmp_path / "c" / "chain.v", "--build", str(build), "--amplitude", "0.04")
    assert status == 0, err
    report = json.loads((tmp_path / "c" / "sta.json").read_text())
    assert report["temperatures"] == [-40.0, 25.0, 150.0]
    assert sorted(report["arrivals_by_temperature"]) == ["-40", "150", "25"]
    largest = max(report["rows"], key=lambda item: item["jitter_ps"])
    assert report["uncertainty"]["temp"] == largest["temp"] == temperatures[-1]
    assert report["uncertainty"]["extrapolated"] is (largest["temp"] == 150.0)
    assert [row["extrapolated"] for row in report["rows"] if row["temp"] == 150.0] == [True, True]
    flagged = [line for line in out.splitlines() if line.rstrip().endswith("extrapolated")]
    assert len(flagged) == 2 and all(line.split()[0] == "150" for line in flagged)
    sdc = (tmp_path / "c" / "chain_jitter.sdc").read_text()
    assert "# Temperature 150 C is outside the -40 C to 125 C range, so the device models are extrapolated." in sdc
    assert f"largest at {temperatures[-1]:g} C" in sdc and "holds at 25 C only" not in sdc


def test_a_temperature_with_the_nominal_library_alone_is_not_timed_by_default(tmp_path, capsys):
    cells, build = chain_fixture.make_build(tmp_path / "f", kits=("hd",), bases=("clkbuf_8",))
    chain_fixture.make_build(tmp_path / "g", kits=("hd",), bases=("clkbuf_8",), supplies=(1.8,),
                             temperatures=(100.0,))
    shutil.copytree(tmp_path / "g" / "build" / "lib" / "hd" / "tt_100C_1v80", build / "lib" / "hd" / "tt_100C_1v80")
    assert sta.characterised_temperatures(build, "hd", "sky130_fd_sc_hd__clkbuf_8", 1.8) == [25.0]
    make_chain(capsys, cells, build, tmp_path / "c", "--lib", "hd", "--cell", "clkbuf_8", "--stages", "2")
    status, _, err = run_sta(capsys, tmp_path / "c" / "chain.v", "--build", str(build))
    assert status == 0, err
    assert {row["temp"] for row in json.loads((tmp_path / "c" / "sta.json").read_text())["rows"]} == {25.0}


def test_amplitude_and_supply_options(tmp_path, capsys):
    cells, build = chain_fixture.make_build(tmp_path / "f", kits=("hd",), bases=("clkbuf_8",),
                                            supplies=(1.72, 1.76, 1.8, 1.84, 1.88))
    make_chain(capsys, cells, build, tmp_path / "c", "--lib", "hd", "--cell", "clkbuf_8", "--stages", "2")
    verilog = tmp_path / "c" / "chain.v"

    status, _, err = run_sta(capsys, verilog, "--build", str(build))
    assert status == 0, err
    report = json.loads((tmp_path / "c" / "sta.json").read_text())
    assert sorted({item["amplitude"] for item in report["rows"]}) == [0.04, 0.08]
    assert report["uncertainty"]["amplitude"] == 0.08

    status, _, err = run_sta(capsys, verilog, "--build", str(build), "--amplitude", "0.04")
    assert status == 0, err
    report = json.loads((tmp_path / "c" / "sta.json").read_text())
    assert {item["amplitude"] for item in report["rows"]} == {0.04}

    status, _, err = run_sta(capsys, verilog, "--build", str(build), "--amplitude", "0.08,0.04")
    assert status == 0, err
    report = json.loads((tmp_path / "c" / "sta.json").read_text())
    assert sorted({item["amplitude"] for item in report["rows"]}) == [0.04, 0.08]
    assert report["uncertainty"]["amplitude"] == 0.08

    status, _, err = run_sta(capsys, verilog, "--build", str(build), "--vmin", "1.72", "--vmax", "1.88")
    assert status == 0, err
    report = json.loads((tmp_path / "c" / "sta.json").read_text())
    assert {(item["vmin"], item["vmax"]) for item in report["rows"]} == {(1.72, 1.88)}

    # a missing library stops the run before anything is touched
    before = (tmp_path / "c" / "sta.json").read_text()
    status, _, err = run_sta(capsys, verilog, "--build", str(build), "--amplitude", "0.06")
    assert status == 2
    assert "lojit scale --lib hd --cell clkbuf_8 --supplies 1.74,1.86" in one_line(err)
    assert (tmp_path / "c" / "sta.json").read_text() == before


def test_an_amplitude_between_characterised_supplies_uses_at_libraries(tmp_path, capsys):
    cells, build = chain_fixture.make_build(tmp_path / "f", kits=("hd",), bases=("clkbuf_8",))
    data = json.loads(cells.read_text())
    data["kits"]["hd"]["liberty"] = str(CASES / "cells_tiny.lib")
    cells.write_text(json.dumps(data))
    make_chain(capsys, cells, build, tmp_path / "c", "--lib", "hd", "--cell", "clkbuf_8", "--stages", "2")
    verilog = tmp_path / "c" / "chain.v"

    status, _, err = run_sta(capsys, verilog, "--build", str(build), "--amplitude", "0.03")
    assert status == 2
    suggested = one_line(err).split("; run lojit ")[1]
    assert suggested == "scale --at 1.77,1.83 --lib hd --cell clkbuf_8 --supplies 1.76,1.80,1.84"
    status = cli.main(suggested.split() + ["--cells", str(cells), "--out", str(build)])
    capsys.readouterr()
    assert status == 0
    assert (build / "lib" / "hd" / "at" / "lojit_hd__tt_025C_1v77.lib").is_file()
    assert not (build / "lib" / "hd" / "tt_025C_1v77").exists()

    status, out, err = run_sta(capsys, verilog, "--build", str(build), "--amplitude", "0.03")
    assert status == 0, err
    report = json.loads((tmp_path / "c" / "sta.json").read_text())
    assert [row["interpolated"] for row in report["rows"]] == [[1.77, 1.83], [1.77, 1.83]]
    assert report["uncertainty"]["interpolated"] == [1.77, 1.83]
    assert len([line for line in out.splitlines() if line.rstrip().endswith("--at 1.77,1.83  in range")]) == 2
    sdc = (tmp_path / "c" / "chain_jitter.sdc").read_text()
    assert "# The libraries at 1.77, 1.83 V are interpolated in supply by lojit scale --at" in sdc

    # characterised libraries say so
    status, out, err = run_sta(capsys, verilog, "--build", str(build), "--amplitude", "0.04")
    assert status == 0, err
    assert "interpolated" not in (tmp_path / "c" / "chain_jitter.sdc").read_text()
    assert len([line for line in out.splitlines() if line.rstrip().endswith("characterised  in range")]) == 2

    # a neighbour characterised again after the --at run leaves the --at library stale
    neighbour = build / "lib" / "hd" / "tt_025C_1v84" / "sky130_fd_sc_hd__clkbuf_8.lib"
    neighbour.write_text(neighbour.read_text() + "\n")
    status, _, err = run_sta(capsys, verilog, "--build", str(build), "--amplitude", "0.03")
    assert status == 2
    assert f"is older than its neighbours ({neighbour} changed)" in one_line(err)


@pytest.mark.parametrize("amplitude, message", [
    ("0.11", "1.69 V lies outside the characterised supplies of hd clkbuf_8 at 25 C in"),
    ("0.05", "1.75 V lies outside the characterised supplies of hd clkbuf_8 at 25 C in"),
    ("0.03", "run lojit scale --at 1.77,1.83 --lib hd --cell clkbuf_8 --supplies 1.76,1.80,1.84"),
    ("0.06", "run lojit scale --lib hd --cell clkbuf_8 --supplies 1.74,1.86"),
])
def test_an_amplitude_without_libraries(made, capsys, tmp_path, amplitude, message):
    cells, build = made
    make_chain(capsys, cells, build, tmp_path / "c", "--lib", "hd", "--cell", "clkbuf_8", "--stages", "2")
    status, _, err = run_sta(capsys, tmp_path / "c" / "chain.v", "--build", str(build), "--amplitude", amplitude)
    assert status == 2
    assert message in one_line(err)


@pytest.mark.parametrize("options, message", [
    (["--vdd-noise", "0.02"], "no amplitude can be timed"),
    (["--amplitude", "0.04", "--vmin", "1.76", "--vmax", "1.84"], "exclude"),
    (["--vmin", "1.76"], "go together"),
    (["--vmin", "1.84", "--vmax", "1.88"], "either side"),
    (["--vmin", "low", "--vmax", "1.84"], "not a number"),
    (["--amplitude", "0.02:0.04:0.02"], "one value"),
    (["--amplitude", "-0.04"], "greater than zero"),
    (["--temp", "hot"], "not a number"),
])
def test_bad_sta_arguments(made, capsys, tmp_path, options, message):
    cells, build = made
    make_chain(capsys, cells, build, tmp_path / "c", "--lib", "hd", "--cell", "clkbuf_8", "--stages", "2")
    status, _, err = run_sta(capsys, tmp_path / "c" / "chain.v", "--build", str(build), *options)
    assert status == 2
    assert message in one_line(err)


def test_missing_or_garbled_chain_json(made, capsys, tmp_path):
    cells, build = made
    make_chain(capsys, cells, build, tmp_path / "c", "--lib", "hd", "--cell", "clkbuf_8", "--stages", "2")
    status, _, err = run_sta(capsys, tmp_path / "nothing" / "chain.v", "--build", str(build))
    assert status == 2 and "lojit chain" in one_line(err)
    path = tmp_path / "c" / "chain.json"
    text = path.read_text()
    path.write_text(text[:100])
    status, _, err = run_sta(capsys, tmp_path / "c" / "chain.v", "--build", str(build))
    assert status == 2 and "JSON" in one_line(err)
    data = json.loads(text)
    del data["arc"]
    path.write_text(json.dumps(data))
    status, _, err = run_sta(capsys, tmp_path / "c" / "chain.v", "--build", str(build))
    assert status == 2 and "no arc" in one_line(err)


def test_an_unannotated_driver_fails_and_leaves_no_figures(made, capsys, tmp_path):
    cells, build = made
    make_chain(capsys, cells, build, tmp_path / "c", "--lib", "hd", "--cell", "clkbuf_8", "--stages", "3")
    verilog = tmp_path / "c" / "chain.v"
    assert run_sta(capsys, verilog, "--build", str(build))[0] == 0
    spef = tmp_path / "c" / "chain.spef"
    spef.write_text(re.sub(r"\*D_NET n2 .*?\*END\n", "", spef.read_text(), flags=re.S))
    status, _, err = run_sta(capsys, verilog, "--build", str(build))
    assert status == 1 and "unannotated" in one_line(err)
    for name in sta.OUTPUTS:
        assert not (tmp_path / "c" / name).exists()


def test_supplies_the_wrong_way_round_fail(tmp_path, capsys):
    # delays that fall with the supply's droop, as libraries swapped between Vmin and Vmax would give
    cells, build = chain_fixture.make_build(tmp_path / "f", kits=("hd",), bases=("clkbuf_8",),
                                            exponents={25.0: -2.0})
    make_chain(capsys, cells, build, tmp_path / "c", "--lib", "hd", "--cell", "clkbuf_8", "--stages", "2")
    status, _, err = run_sta(capsys, tmp_path / "c" / "chain.v", "--build", str(build))
    assert status == 1 and "no slower at 1.76 V" in one_line(err)
    assert not (tmp_path / "c" / "sta.json").exists()


def without_sdf_cond(build, target):
    """A copy of a build folder whose libraries carry no sdf_cond."""
    shutil.copytree(build, target)
    count = 0
    for path in Path(target).glob("lib/**/*.lib"):
        text, removed = re.subn(r"^[ \t]*sdf_cond : \"[^\"]*\";\n", "", path.read_text(), flags=re.M)
        path.write_text(text)
        count += removed
    assert count
    return Path(target)


def test_sdf_round_trip_of_conditional_groups(tmp_path, capsys):
    cells, build = chain_fixture.make_build(tmp_path / "f", kits=("hdll",), bases=("mux2_1",))
    make_chain(capsys, cells, build, tmp_path / "c", "--lib", "hdll", "--cell", "mux2_1", "--stages", "3",
               "--clk", "400MHz")
    verilog = tmp_path / "c" / "chain.v"
    status, _, err = run_sta(capsys, verilog, "--build", str(build))
    assert status == 0, err
    assert "(COND" in (tmp_path / "c" / "chain_vmin.sdf").read_text()

    # without sdf_cond, read_sdf puts the other group's delays on the timed arc, and the check says so
    bare = without_sdf_cond(build, tmp_path / "bare")
    status, _, err = run_sta(capsys, verilog, "--build", str(bare))
    assert status == 1 and "from the SDF against" in one_line(err)


def test_sdf_delay_just_either_side_of_the_bound():
    sta.check_sdf_delay("x.sdf", "rise", 1.0, 1.0 + 0.99e-4)
    sta.check_sdf_delay("x.sdf", "fall", 1.0 + 0.99e-4, 1.0)
    with pytest.raises(sta.StaError, match="from the SDF"):
        sta.check_sdf_delay("x.sdf", "rise", 1.0, 1.0 + 1.01e-4)
    with pytest.raises(sta.StaError, match="from the SDF"):
        sta.check_sdf_delay("x.sdf", "rise", 1.0 + 1.01e-4, 1.0)


def sdf_conditions(library):
    cell = next(iter(liberty.read_library(str(library))["cells"].values()))
    return [group["sdf_cond"] for pin in cell["pins"].values() for group in pin.get("timing", [])]


def test_sdf_conditions_tell_groups_of_one_pin_pair_apart(made):
    _, build = made
    folder = build / "lib" / "hd" / "tt_025C_1v80"
    assert sdf_conditions(folder / "sky130_fd_sc_hd__mux2_1.lib") == [None, None, "(!A0&A1)", "(A0&!A1)"]
    folder = build / "lib" / "hdll" / "tt_025C_1v80"
    assert sdf_conditions(folder / "sky130_fd_sc_hdll__mux2_1.lib") == [
        "(!A1&!S)", "(A1&!S)", "(!A0&S)", "(A0&S)", "(!A0&A1)", "(A0&!A1)"]
    folder = build / "lib" / "hd" / "tt_025C_1v80"
    assert sdf_conditions(folder / "sky130_fd_sc_hd__clkbuf_8.lib") == [None]


def test_sdf_round_trip_through_groups_of_both_senses(made, capsys, tmp_path):
    cells, build = made
    make_chain(capsys, cells, build, tmp_path / "c", "--lib", "hd", "--cell", "mux2_1", "--pin", "S", "--stages",
               "3", "--clk", "400MHz")
    status, _, err = run_sta(capsys, tmp_path / "c" / "chain.v", "--build", str(build))
    assert status == 0, err
    report = json.loads((tmp_path / "c" / "sta.json").read_text())
    assert len(report["sdf"]["rows"]) == 4
    assert all(abs(item["sdf_ns"] - item["liberty_spef_ns"]) <= sta.SDF_TOLERANCE_NS for item in report["sdf"]["rows"])
    assert "(COND (A0&!A1)" in (tmp_path / "c" / "chain_vmin.sdf").read_text()

    bare = without_sdf_cond(build, tmp_path / "bare")
    status, _, err = run_sta(capsys, tmp_path / "c" / "chain.v", "--build", str(bare))
    assert status == 1 and "from the SDF against" in one_line(err)


# HAND CHECK

def hand_delay(cell, info, input_slew, input_edge):
    """Per-stage table look-ups summed, each stage at its own input slew and load."""
    timing = next(group for group in cell["pins"][info["output"]]["timing"]
                  if group["related_pin"] == info["pin"] and group.get("when") == info["arc"]["when"])
    pin = cell["pins"][info["pin"]]
    slew, edge, total = input_slew, input_edge, 0.0
    for index in range(1, info["stages"] + 1):
        if info["inverting"]:
            edge = "fall" if edge == "rise" else "rise"
        load = info["wire_c_pf"] + (pin[f"{edge}_capacitance"] if index < info["stages"] else 0.0)
        total += bilinear(timing["index_1"], timing["index_2"], timing[f"cell_{edge}"], slew, load)
        slew = bilinear(timing["index_1"], timing["index_2"], timing[f"{edge}_transition"], slew, load)
    return total


def check_by_hand(folder, amplitude):
    info = json.loads((Path(folder) / "chain.json").read_text())
    report = json.loads((Path(folder) / "sta.json").read_text())
    rows = [item for item in report["rows"] if item["amplitude"] == amplitude]
    assert len(rows) == 2
    for item in rows:
        delays = {}
        for key in ("vmin", "vmax"):
            library = next(path for path in report["libraries"] if f"_{item[key]:.2f}".replace(".", "v") in path)
            cell = liberty.read_library(library)["cells"][info["cell"]]
            delays[key] = hand_delay(cell, info, info["input_transition_ns"], item["edge"])
            assert delays[key] == pytest.approx(item[f"delay_{key}_ns"], rel=1e-4)
        jitter = (delays["vmin"] - delays["vmax"]) * 1000
        assert item["jitter_ps"] == pytest.approx(jitter, rel=1e-3, abs=0.01)
    # the two edges differ by far more than the tolerance, so a swapped edge shows
    rise, fall = (next(item["jitter_ps"] for item in rows if item["edge"] == edge) for edge in ("rise", "fall"))
    assert abs(rise - fall) > 0.01 * max(rise, fall)


@pytest.mark.parametrize("kit, base", [("hd", "clkbuf_8"), ("hdll", "clkbuf_8"), ("hdll", "clkinv_4")])
def test_jitter_by_hand(made, capsys, tmp_path, kit, base):
    cells, build = made
    make_chain(capsys, cells, build, tmp_path / "c", "--lib", kit, "--cell", base, "--stages", "5")
    status, _, err = run_sta(capsys, tmp_path / "c" / "chain.v", "--build", str(build), "--amplitude", "0.04")
    assert status == 0, err
    check_by_hand(tmp_path / "c", 0.04)


@real_build
@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_real_default_chain_by_hand(capsys, tmp_path, kit):
    info = make_chain(capsys, REAL_CELLS, REAL_BUILD, tmp_path / "c", "--lib", kit, "--cell", "clkbuf_8",
                      "--stages", "6", "--wire-c", "0.02pF", "--clk", "800MHz", "--tr", "60ps")
    assert info["input_transition_ns"] == pytest.approx({"hd": 0.036, "hdll": 0.048}[kit])
    kit_liberty = json.loads(REAL_CELLS.read_text())["kits"][kit]["liberty"]
    assert info["slew_derate"] == kitlib.read_header(os.path.expandvars(kit_liberty))["slew_derate_from_library"]
    status, _, err = run_sta(capsys, tmp_path / "c" / "chain.v", "--build", str(REAL_BUILD), "--amplitude", "0.04",
                             "--temp=25")
    assert status == 0, err
    check_by_hand(tmp_path / "c", 0.04)
