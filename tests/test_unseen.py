import copy
import json
import shutil
from pathlib import Path

import pytest

from lojit import cli
from lojit.library import corners, interpolation, liberty, scale, unseen

CASES = Path(__file__).parent / "cases"
PG_PINS = [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]
SLEWS = [0.01, 0.05, 0.2, 0.6, 1.5]
LOADS = [0.001, 0.005, 0.02, 0.1]


# BOUND

@pytest.mark.parametrize("library, spice, expected", [
    (105.0, 100.0, True), (105.01, 100.0, False), (94.99, 100.0, False), (95.0, 100.0, True),
    (12.0, 10.0, True), (12.01, 10.0, False), (7.99, 10.0, False),      # 2 ps floor
])
def test_bound_just_either_side(library, spice, expected):
    assert unseen.passes(library, spice) is expected


def test_compare_rows():
    library = {"cell_rise": 0.105, "cell_fall": 0.2, "rise_transition": 0.0500, "fall_transition": 0.012}
    spice = {"cell_rise": 0.1, "cell_fall": 0.2, "rise_transition": 0.0521, "fall_transition": 0.010}
    rows = {row["figure"]: row for row in unseen.compare(library, spice)}
    assert rows["cell_rise"]["error_pct"] == pytest.approx(5.0) and rows["cell_rise"]["passed"]
    assert rows["rise_transition"]["error_ps"] == pytest.approx(-2.1)
    assert rows["rise_transition"]["limit_ps"] == pytest.approx(2.605) and rows["rise_transition"]["passed"]
    assert rows["fall_transition"]["share"] == pytest.approx(1.0) and rows["fall_transition"]["passed"]


def test_compare_refuses_a_missing_or_zero_figure():
    library = dict.fromkeys(unseen.FIGURES, 0.1)
    with pytest.raises(unseen.GateError):
        unseen.compare(library, dict(library, cell_fall=0.0))
    with pytest.raises(KeyError):
        unseen.compare(library, {name: 0.1 for name in unseen.FIGURES[:3]})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_per_cell_and_supply(order):
    rows = [{"kit": "hd", "cell": "c", "vdd": 1.78, "share": share} for share in (0.2, 0.7, 0.4)][::order]
    rows += [{"kit": "hd", "cell": "c", "vdd": 1.82, "share": 0.1}]
    worst = unseen.worst_rows(rows)
    assert [(row["vdd"], row["share"]) for row in worst] == [(1.78, 0.7), (1.82, 0.1)]


# POINT LIST

def test_points_lie_off_the_midpoints_in_the_first_a_middle_and_the_last_interval():
    points = unseen.group_points(SLEWS, LOADS)
    assert points == [[0.023333, 0.003667], [0.023333, 0.073333], [0.1, 0.015], [0.9, 0.003667], [0.9, 0.073333]]
    unseen.check_group("g", SLEWS, LOADS, points)
    # never one of the midpoints that lojit refine simulated
    for slew, load in points:
        index = unseen.interval_of(SLEWS, slew)
        assert abs(slew - (SLEWS[index] + SLEWS[index + 1]) / 2) > 0.1 * (SLEWS[index + 1] - SLEWS[index])
        index = unseen.interval_of(LOADS, load)
        assert abs(load - (LOADS[index] + LOADS[index + 1]) / 2) > 0.1 * (LOADS[index + 1] - LOADS[index])


def test_a_two_point_axis_has_one_interval():
    points = unseen.group_points(SLEWS, [0.001, 0.1])
    assert points == [[0.023333, 0.067], [0.1, 0.067], [0.9, 0.067]]
    unseen.check_group("g", SLEWS, [0.001, 0.1], points)


@pytest.mark.parametrize("change, message", [
    (lambda points: points[:2], "no point in the last slew interval"),
    (lambda points: [point for point in points if point[0] != 0.023333], "no point in the first slew interval"),
    (lambda points: [point for point in points if point[0] != 0.1], "no point in a middle slew interval"),
    (lambda points: [point for point in points if point[1] != 0.073333], "no point in the last load interval"),
    (lambda points: [[0.1, 0.003667] if point == [0.1, 0.015] else point for point in points],
     "no point in a middle load interval"),
    (lambda points: points + [[0.2, 0.01]], "slew 0.2 does not lie strictly between index points"),
    (lambda points: points + [[0.1, 0.1]], "load 0.1 does not lie strictly between index points"),
    (lambda points: [], "holds no point"),
])
def test_a_point_list_that_misses_an_interval_fails(change, message):
    with pytest.raises(unseen.InputError, match=message):
        unseen.check_group("g", SLEWS, LOADS, change(unseen.group_points(SLEWS, LOADS)))


def test_midpoints():
    assert unseen.midpoints([1.84, 1.76, 1.80]) == [1.78, 1.82]


# OPENSTA OUTPUT

def section(sense, arcs, vdd=1.78, slew=0.03, load=0.003):
    lines = ["Library: lojit_sky130_fd_sc_hd__tt_025C_1v78", "Cell: sky130_fd_sc_hd__x", f"Arc sense: {sense}",
             "Arc type: combinational"]
    for start, end, delay, transition in arcs:
        lines += [f"A {start} -> X {end}", f"P = 1.000000 V = {vdd:.6f} T = 25.000000"]
        for name, value in (("Delay", delay), ("Slew", transition)):
            lines += [f"------- input_net_transition = {slew:.6f}", f"|       total_output_net_capacitance = {load:.6f}",
                      "|        0.001000     0.005000", "v      --------------------",
                      "0.010000 | 0.010000     0.020000", "0.050000 | 0.030000     0.040000",
                      f"Table value = {value:.6f}", "PVT scale factor = 1.000000", f"{name} = {value:.6f}", ""]
        lines += ["Driver waveform slew = 0.050000", "", "............................................."]
    return lines


def output(cond_a="", cond_b="A1*!S"):
    return (["LOJIT point u0", f"LOJIT edge positive_unate cond={cond_a} ^^=1.05e-10 vv=1.2e-10",
             f"LOJIT edge positive_unate cond={cond_b} ^^=1.1e-10 vv=1.3e-10"]
            + section("positive_unate", [("^", "^", 0.105, 0.05), ("v", "v", 0.12, 0.04)])
            + section("positive_unate", [("^", "^", 0.11, 0.06), ("v", "v", 0.13, 0.045)])
            + ["LOJIT end u0"])


EXPECTED = {"u0": (1.78, 0.03, 0.003)}


def test_dcalc_output_is_read_and_the_group_found_by_its_condition():
    found = unseen.read_dcalc(output("!A1*!S"), EXPECTED)
    first = unseen.figures_of_point(found["u0"], "positive_unate", "(!A1&!S)", ["A0", "A1", "S"])
    second = unseen.figures_of_point(found["u0"], "positive_unate", "(A1&!S)", ["A0", "A1", "S"])
    assert first == {"cell_rise": 0.105, "rise_transition": 0.05, "cell_fall": 0.12, "fall_transition": 0.04}
    assert second == {"cell_rise": 0.11, "rise_transition": 0.06, "cell_fall": 0.13, "fall_transition": 0.045}
    with pytest.raises(unseen.GateError, match="0 sections"):
        unseen.figures_of_point(found["u0"], "negative_unate", "(A1&!S)", ["A0", "A1", "S"])


def test_two_sections_of_one_condition_fail():
    found = unseen.read_dcalc(output("A1*!S"), EXPECTED)
    with pytest.raises(unseen.GateError, match="2 sections"):
        unseen.figures_of_point(found["u0"], "positive_unate", "(A1&!S)", ["A0", "A1", "S"])


def changed(lines, old, new):
    text = "\n".join(lines)
    assert old in text
    return text.replace(old, new, 1).split("\n")


@pytest.mark.parametrize("lines, message", [
    (output() + ["Warning: something"], "outside any point"),
    (changed(output(), "Arc type: combinational", "Arc type: combinational\nWarning: x.lib line 3"),
     "does not read"),
    (output()[:-1], "ends inside point"),
    (changed(output(), "LOJIT point u0", "LOJIT point u1"), "no end line|ends as"),
    (changed(output(), "V = 1.780000", "V = 1.800000"), "looked up at 1.8 V"),
    (changed(output(), "input_net_transition = 0.030000", "input_net_transition = 0.031000"), "slew"),
    (changed(output(), "total_output_net_capacitance = 0.003000", "total_output_net_capacitance = 0.002000"), "load"),
    (changed(output(), "Delay = 0.105000", "Delay = 0.107000"), "against the edge"),
    (changed(output(), "Arc sense: positive_unate", "Arc sense: negative_unate"), "section against"),
    (changed(output(), "Slew = 0.050000", "Slew = 0.050000\nSlew = 0.050000"), "two Slew lines"),
    (output()[:3] + section("positive_unate", [("^", "^", 0.105, 0.05), ("v", "v", 0.12, 0.04)]) + ["LOJIT end u0"],
     "2 timing edges and 1 report_dcalc sections"),
    ([], "no figure for point u0"),
])
def test_a_garbled_or_unread_opensta_line_fails(lines, message):
    with pytest.raises(unseen.GateError, match=message):
        unseen.read_dcalc(lines, EXPECTED)


@pytest.mark.parametrize("cond, when, expected", [
    ("", None, True), ("A1*!S", "(A1&!S)", True), ("!S*A1", "(A1&!S)", True), ("A1*!S", "(!A1&!S)", False),
    ("", "(A1&!S)", False), ("A1*!S", None, False),
])
def test_same_condition(cond, when, expected):
    assert unseen.same_condition(cond, when, ["A0", "A1", "S"]) is expected


# OPENSTA ON A MADE LIBRARY

def plane(offset, slew_gain, load_gain, bend):
    """Corners all differ and the surface is not bilinear."""
    return [[offset + slew_gain * slew + load_gain * load + bend * slew * load + 0.02 * slew * slew
             for load in LOADS] for slew in SLEWS]


def group(related, sense="positive_unate", when=None, offset=0.0):
    return {"related_pin": related, "timing_sense": sense, "timing_type": "combinational", "when": when,
            "sdf_cond": when, "index_1": list(SLEWS), "index_2": list(LOADS),
            "cell_rise": plane(0.05 + offset, 0.3, 4.0, 2.0), "cell_fall": plane(0.04 + offset, 0.2, 3.0, 1.5),
            "rise_transition": plane(0.02 + offset, 0.1, 6.0, 1.0),
            "fall_transition": plane(0.015 + offset, 0.1, 5.0, 1.2)}


def made_library(path, vdd):
    mux = {"name": "sky130_fd_sc_hd__mux2_1", "area": 11.26, "pg_pins": list(PG_PINS),
           "pins": {"A0": {"direction": "input", "rise_capacitance": 0.0017, "fall_capacitance": 0.0016},
                    "A1": {"direction": "input", "rise_capacitance": 0.0018, "fall_capacitance": 0.0015},
                    "S": {"direction": "input", "rise_capacitance": 0.0034, "fall_capacitance": 0.0031},
                    "X": {"direction": "output", "function": "(A0&!S) | (A1&S)", "max_capacitance": 0.1,
                          "timing": [group("A0", when="(!A1&!S)"), group("A0", when="(A1&!S)", offset=0.01),
                                     group("A1"), group("S", "positive_unate", "(!A0&A1)", 0.02),
                                     group("S", "negative_unate", "(A0&!A1)", 0.03)]}}}
    corner = {"name": corners.corner_name("tt", 25, vdd), "process": "tt", "voltage": vdd, "temperature": 25.0,
              "kit_prefix": "sky130_fd_sc_hd__", "comments": ["Made up for the unseen-point tests."]}
    header = json.loads((CASES / "liberty_header_hd.json").read_text())
    liberty.write_library(str(path), header, corner, [mux])
    return liberty.read_library(str(path))


CELLS = {"sky130_fd_sc_hd__mux2_1": {"inputs": ["A0", "A1", "S"], "outputs": {"X": "(A0&!S) | (A1&S)"}}}


def test_opensta_figures_against_bilinear_by_hand(tmp_path):
    """Off the grid in both axes, in the first and in the last interval, two groups of one pin pair told
    apart by their condition, and one negative_unate group."""
    library = made_library(tmp_path / "made.lib", 1.78)
    groups = unseen.library_groups(library)
    points = [[0.03, 0.003], [1.05, 0.06]]
    entry = {"cells": {"sky130_fd_sc_hd__mux2_1": {key: {"points": points}
                                                   for (_, key) in groups}}}
    figures = unseen.library_figures("hd", 1.78, tmp_path / "made.lib", groups, entry, CELLS, tmp_path / "run")
    assert len(figures) == 2 * len(groups)
    for (cell, key), (pin, arc) in groups.items():
        for k, (slew, load) in enumerate(points):
            for name in unseen.FIGURES:
                by_hand = interpolation.bilinear(SLEWS, LOADS, arc[name], slew, load)
                assert figures[(cell, key, k)][name] == pytest.approx(by_hand, abs=1e-6), (key, k, name)
    # the two A0 groups differ by 10 ps everywhere, so a swap could not pass
    first = figures[("sky130_fd_sc_hd__mux2_1", "A0->X positive_unate when (!A1&!S)", 1)]["cell_rise"]
    second = figures[("sky130_fd_sc_hd__mux2_1", "A0->X positive_unate when (A1&!S)", 1)]["cell_rise"]
    assert second - first == pytest.approx(0.01, abs=1e-6)


# THE GATE

@pytest.fixture
def project(tmp_path):
    """A made build: an --at library at 1.78 V between made libraries at 1.76 and 1.80 V, and its point list."""
    build = tmp_path / "build"
    for vdd in (1.76, 1.80):
        path = build / "lib" / "hd" / corners.corner_name("tt", 25, vdd) / "sky130_fd_sc_hd__mux2_1.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        made_library(path, vdd)
    cells = {"sky130_fd_sc_hd__mux2_1": {"base": "mux2_1", **CELLS["sky130_fd_sc_hd__mux2_1"]}}
    cells_path = tmp_path / "cells.json"
    cells_path.write_text(json.dumps({"models": {}, "kits": {"hd": {"vdd": 1.8, "liberty": str(CASES / "cells_tiny.lib"),
                                                                    "cells": cells}}}))
    assert cli.main(["scale", "--cells", str(cells_path), "--out", str(build), "--lib", "hd", "--supplies",
                     "1.76,1.80", "--at", "1.78"]) == 0
    library = liberty.read_library(str(build / "lib" / "hd" / "at" / "lojit_hd__tt_025C_1v78.lib"))
    groups = unseen.library_groups(library)
    document = {"generated": "made up", "temperature": 25.0,
                "kits": {"hd": {"characterised": [1.76, 1.80], "supplies": [1.78],
                                "cells": {"sky130_fd_sc_hd__mux2_1": {
                                    key: {"points": unseen.group_points(SLEWS, LOADS)} for (_, key) in groups}}}}}
    points = tmp_path / "points.json"
    points.write_text(json.dumps(document))
    grids = tmp_path / "grids"
    grids.mkdir()
    shutil.copy(Path(__file__).parent.parent / "grids" / "hd_driver.json", grids)
    return {"build": build, "points": points, "document": document, "cells": cells_path,
            "arguments": [str(points), "--cells", str(cells_path), "--build", str(build), "--grids", str(grids)]}


def run(arguments, capsys):
    status = cli.main(["unseen"] + arguments)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def rewrite(project, change):
    document = copy.deepcopy(project["document"])
    change(document)
    project["points"].write_text(json.dumps(document))


@pytest.mark.parametrize("change, message", [
    (lambda document: document["kits"]["hd"].update(supplies=[]), "leaves out the amplitude midpoint 1.78 V"),
    (lambda document: document["kits"]["hd"]["cells"]["sky130_fd_sc_hd__mux2_1"].pop("A1->X positive_unate"),
     "A1->X positive_unate: the point list leaves this timing group"),
    (lambda document: document["kits"]["hd"]["cells"]["sky130_fd_sc_hd__mux2_1"]["A1->X positive_unate"]
     .update(points=[[0.03, 0.003], [0.125, 0.0125]]), "no point in the last slew interval"),
    (lambda document: document["kits"]["hd"]["cells"]["sky130_fd_sc_hd__mux2_1"]["A1->X positive_unate"]["points"]
     [0].__setitem__(0, 0.010001), "the listed points are not those of the library's index grid"),
    (lambda document: document["kits"]["hd"].update(characterised=[1.76, 1.80, 1.84]),
     "leaves out the amplitude midpoint 1.82 V"),
])
def test_a_point_list_that_leaves_something_out_fails(project, capsys, change, message):
    rewrite(project, change)
    status, _, err = run(project["arguments"], capsys)
    assert status == 2
    assert message in err


@pytest.mark.parametrize("text, message", [("", "cannot be read as a point list"),
                                           ('{"kits": {}, "temperature": 25}', "names no kit")])
def test_a_garbled_point_list_fails(project, capsys, text, message):
    project["points"].write_text(text)
    status, _, err = run(project["arguments"], capsys)
    assert status == 2 and message in err


def test_a_missing_point_list_fails(project, capsys):
    project["points"].unlink()
    status, _, err = run(project["arguments"], capsys)
    assert status == 2 and "write it with lojit unseen --write-points" in err


def test_a_missing_garbled_or_characterised_library_fails(project, capsys):
    path = project["build"] / "lib" / "hd" / "at" / "lojit_hd__tt_025C_1v78.lib"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    status, _, err = run(project["arguments"], capsys)
    assert status == 2 and "lojit_hd__tt_025C_1v78.lib" in err
    path.write_text(text.replace("Interpolated in supply", "Characterised"))
    status, _, err = run(project["arguments"], capsys)
    assert status == 2 and "was not written by lojit scale --at" in err
    path.unlink()
    status, _, err = run(project["arguments"], capsys)
    assert status == 2 and "is missing; run make libs" in err


def test_a_failed_ngspice_point_fails_the_gate(project, capsys, monkeypatch):
    def failed(function, tasks, jobs, run_root, done=None):
        return [(name, {"ok": False, "error": "no convergence after 4 halvings of the timestep"})
                for name, _ in tasks]
    monkeypatch.setattr(unseen.pool, "run_all", failed)
    status, _, err = run(project["arguments"], capsys)
    assert status == 1
    assert "ngspice gave no figure for hd sky130_fd_sc_hd__mux2_1" in err and "no convergence" in err


def test_an_unread_opensta_line_fails_the_gate(project, capsys, monkeypatch):
    monkeypatch.setattr(unseen, "run_opensta", lambda folder, verilog, tcl: output() + ["Warning: x"])
    status, _, err = run(project["arguments"], capsys)
    assert status == 1 and "OpenSTA" in err


def test_a_stale_library_fails(project, capsys):
    neighbour = project["build"] / "lib" / "hd" / "tt_025C_1v80" / "sky130_fd_sc_hd__mux2_1.lib"
    neighbour.write_text(neighbour.read_text() + "\n")
    status, _, err = run(project["arguments"], capsys)
    assert status == 2 and f"is older than its neighbours ({neighbour} changed)" in err


def fake_ngspice(project, factor):
    """ngspice figures equal to the library's own at every point, but for A1 to X cell_rise at the last
    listed point, which reads the library's figure / factor."""
    library = liberty.read_library(str(project["build"] / "lib" / "hd" / "at" / "lojit_hd__tt_025C_1v78.lib"))
    groups = unseen.library_groups(library)

    def run_all(function, tasks, jobs, run_root, done=None):
        results = []
        for name, (data, kit, cell, key, temperature, supplies, points, *_) in tasks:
            _, arc = groups[(cell, key)]
            figures = {}
            for vdd in supplies:
                for k, (slew, load) in enumerate(points):
                    values = {figure: interpolation.bilinear(arc["index_1"], arc["index_2"], arc[figure], slew, load)
                              for figure in unseen.FIGURES}
                    if key == "A1->X positive_unate" and k == len(points) - 1:
                        values["cell_rise"] /= factor
                    figures[f"{vdd:.2f}/{k}"] = values
            results.append((name, {"ok": True, "value": {"figures": figures, "runs": 1, "hits": 0}}))
        return results
    return run_all


def test_a_figure_just_inside_the_bound_passes(project, capsys, monkeypatch):
    monkeypatch.setattr(unseen.pool, "run_all", fake_ngspice(project, 1.0499))
    status, out, err = run(project["arguments"], capsys)
    assert status == 0, err
    report = json.loads((project["build"] / "unseen" / "points.json").read_text())
    worst = max(report["rows"], key=lambda row: row["share"])
    assert (worst["group"], worst["figure"], worst["share"]) == ("A1->X positive_unate", "cell_rise",
                                                                  pytest.approx(0.998, abs=0.001))
    assert len(report["rows"]) == 4 * 5 * 5
    assert (project["build"] / "lib" / "hd" / "at" / "lojit_hd__tt_025C_1v78.lib").is_file()


def test_a_figure_just_past_the_bound_fails_and_leaves_the_cell_out(project, capsys, monkeypatch):
    monkeypatch.setattr(unseen.pool, "run_all", fake_ngspice(project, 1.0501))
    status, out, err = run(project["arguments"], capsys)
    assert status == 1
    assert "sky130_fd_sc_hd__mux2_1 at 1.78 V A1->X positive_unate cell_rise at 0.9 ns and 0.073333 pF" in out
    assert "+5.01% misses the bound" in out
    assert "hd sky130_fd_sc_hd__mux2_1 left out of" in out
    at = project["build"] / "lib" / "hd" / "at"
    assert not (at / "lojit_hd__tt_025C_1v78.lib").exists()
    assert not (at / "tt_025C_1v78" / "sky130_fd_sc_hd__mux2_1.lib").exists()
