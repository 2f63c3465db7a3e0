import json
import math
import shutil
from pathlib import Path

import pytest

from lojit import cli
from lojit.library import characterize, corners, interpolation, liberty, scale

CASES = Path(__file__).parent / "cases"
PG_PINS = [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]
SLEWS = [0.01, 0.05, 0.2, 1.0]
LOADS = [0.001, 0.01, 0.1]
SUPPLIES = [1.70, 1.72, 1.74, 1.76, 1.78, 1.80, 1.82, 1.84, 1.86, 1.88, 1.90]


# SUPPLY NEIGHBOURS

@pytest.mark.parametrize("vdd, expected", [
    (1.71, (1.70, 1.72)),     # first interval
    (1.77, (1.76, 1.78)),
    (1.89, (1.88, 1.90)),     # last interval
    (1.80, (1.80, 1.80)),     # characterised: that library
])
def test_neighbours(vdd, expected):
    assert interpolation.neighbours(SUPPLIES, vdd) == expected
    assert interpolation.neighbours(list(reversed(SUPPLIES)), vdd) == expected


@pytest.mark.parametrize("vdd", [1.699999, 1.900001, 1.5])
def test_a_supply_just_outside_is_refused(vdd):
    with pytest.raises(ValueError, match="outside the characterised supplies"):
        interpolation.neighbours(SUPPLIES, vdd)


def test_unequal_spacing_takes_the_nearest_on_each_side():
    assert interpolation.neighbours([1.76, 1.80, 1.84], 1.83) == (1.80, 1.84)
    assert interpolation.neighbours([1.70, 1.76, 1.90], 1.80) == (1.76, 1.90)


# LINEAR IN SUPPLY

# delays fall and slews of some tables rise with supply, so both orders of the neighbours are met
def test_linear_in_both_orders():
    low = [[0.30, 0.31], [0.52, 0.75]]
    high = [[0.20, 0.33], [0.50, 0.95]]
    forward, backward = interpolation.linear(low, high, 0.25), interpolation.linear(high, low, 0.25)
    assert forward[0] + forward[1] == pytest.approx([0.275, 0.315, 0.515, 0.80], rel=1e-12)
    assert backward[0] + backward[1] == pytest.approx([0.225, 0.325, 0.505, 0.90], rel=1e-12)


def test_linear_refuses_tables_of_other_shape():
    with pytest.raises(ValueError, match="shape"):
        interpolation.linear([[1.0, 2.0]], [[1.0, 2.0, 3.0]], 0.5)


# LIBRARIES

def surface(offset, slew_gain, load_gain, bend):
    """Corners all differ and the surface is not bilinear."""
    return [[offset + slew_gain * slew + load_gain * load + bend * slew * load + 0.01 * slew * slew
             for load in LOADS] for slew in SLEWS]


def cell(scale_factor, slews=SLEWS):
    # cell_rise falls with supply and rise_transition rises with it, so the two orders meet
    arc = {"related_pin": "A", "timing_sense": "positive_unate", "timing_type": "combinational", "when": None,
           "sdf_cond": None, "index_1": list(slews), "index_2": list(LOADS),
           "cell_rise": surface(0.05 * scale_factor, 0.3, 4.0 * scale_factor, 2.0),
           "cell_fall": surface(0.04 * scale_factor, 0.2, 3.0 * scale_factor, 1.5),
           "rise_transition": surface(0.02 / scale_factor, 0.1, 15.0 / scale_factor, 1.0),
           "fall_transition": surface(0.015 * scale_factor, 0.1, 14.0 * scale_factor, 1.2)}
    return {"name": "sky130_fd_sc_hd__clkbuf_1", "area": 3.7536, "pg_pins": list(PG_PINS),
            "pins": {"A": {"direction": "input", "rise_capacitance": 0.0023 * scale_factor,
                           "fall_capacitance": 0.0022 * scale_factor},
                     "X": {"direction": "output", "function": "(A)", "max_capacitance": 0.1, "timing": [arc]}},
            "comments": ["Made up for the supply interpolation tests."]}


def write(folder, voltage, scale_factor, slews=SLEWS):
    corner_name = corners.corner_name("tt", 25, voltage)
    path = folder / "lib" / "hd" / corner_name / "sky130_fd_sc_hd__clkbuf_1.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    corner = {"name": corner_name, "process": "tt", "voltage": voltage, "temperature": 25.0,
              "kit_prefix": "sky130_fd_sc_hd__", "comments": [f"Made up at {voltage:.2f} V."]}
    header = json.loads((CASES / "liberty_header_hd.json").read_text())
    liberty.write_library(str(path), header, corner, [cell(scale_factor, slews)])
    return path


@pytest.fixture
def project(tmp_path):
    cells = {"sky130_fd_sc_hd__clkbuf_1": {"base": "clkbuf_1"}}
    path = tmp_path / "cells.json"
    path.write_text(json.dumps({"models": {}, "kits": {"hd": {"vdd": 1.8, "liberty": str(CASES / "cells_tiny.lib"),
                                                              "cells": cells}}}))
    out = tmp_path / "build"
    write(out, 1.76, 1.10)
    write(out, 1.80, 1.00)
    write(out, 1.84, 0.92)
    arguments = ["--cells", str(path), "--out", str(out), "--lib", "hd", "--supplies", "1.76,1.80,1.84"]
    return arguments, out / "lib" / "hd"


def run(arguments, capsys):
    status = cli.main(["scale"] + arguments)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def files(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


def test_a_library_between_two_supplies(project, capsys):
    arguments, folder = project
    status, out, err = run(arguments + ["--at", "1.77,1.83"], capsys)
    assert status == 0, err
    low = liberty.read_library(folder / "tt_025C_1v76" / "sky130_fd_sc_hd__clkbuf_1.lib")
    high = liberty.read_library(folder / "tt_025C_1v80" / "sky130_fd_sc_hd__clkbuf_1.lib")
    for path in (folder / "at" / "tt_025C_1v77" / "sky130_fd_sc_hd__clkbuf_1.lib",
                 folder / "at" / "lojit_hd__tt_025C_1v77.lib"):
        written = liberty.read_library(path)
        assert written["name"] == "lojit_sky130_fd_sc_hd__tt_025C_1v77"
        assert written["header"]["nom_voltage"] == 1.77
        assert written["header"]["operating_conditions"]["tt_025C_1v77"]["voltage"] == 1.77
        assert written["header"]["voltage_map"]["VPWR"] == 1.77
        assert "Interpolated in supply by lojit scale --at between tt_025C_1v76 and tt_025C_1v80; do not edit." \
            in written["comments"]
        assert scale.interpolated_from(path) == ("tt_025C_1v76", "tt_025C_1v80")
        pin = written["cells"]["sky130_fd_sc_hd__clkbuf_1"]["pins"]["X"]
        arc = pin["timing"][0]
        below = low["cells"]["sky130_fd_sc_hd__clkbuf_1"]["pins"]["X"]["timing"][0]
        above = high["cells"]["sky130_fd_sc_hd__clkbuf_1"]["pins"]["X"]["timing"][0]
        # off the grid in supply, a quarter of the way, in the last slew and load row
        for name in ("cell_rise", "rise_transition"):
            assert arc[name][3][2] == pytest.approx(0.75 * below[name][3][2] + 0.25 * above[name][3][2], rel=1e-8)
        assert pin["max_capacitance"] == pytest.approx(characterize.max_capacitance(pin["timing"], 1.5), rel=1e-8)
        assert 0.01 < pin["max_capacitance"] < 0.1
        capacitance = written["cells"]["sky130_fd_sc_hd__clkbuf_1"]["pins"]["A"]["rise_capacitance"]
        assert capacitance == pytest.approx(0.0023 * (0.75 * 1.10 + 0.25 * 1.00), rel=1e-8)
    # the last interval, three quarters of the way from 1.80 to 1.84 V
    top = liberty.read_library(folder / "tt_025C_1v84" / "sky130_fd_sc_hd__clkbuf_1.lib")
    last = liberty.read_library(folder / "at" / "lojit_hd__tt_025C_1v83.lib")
    arc = last["cells"]["sky130_fd_sc_hd__clkbuf_1"]["pins"]["X"]["timing"][0]
    below = high["cells"]["sky130_fd_sc_hd__clkbuf_1"]["pins"]["X"]["timing"][0]
    above = top["cells"]["sky130_fd_sc_hd__clkbuf_1"]["pins"]["X"]["timing"][0]
    for name in ("cell_fall", "rise_transition"):
        assert arc[name][1][2] == pytest.approx(0.25 * below[name][1][2] + 0.75 * above[name][1][2], rel=1e-8)
        assert arc[name][1][2] != pytest.approx(below[name][1][2], rel=1e-3)
    assert "lojit_hd__tt_025C_1v77.lib (1 cells), interpolated between 1.76 and 1.80 V" in out
    assert "lojit_hd__tt_025C_1v83.lib (1 cells), interpolated between 1.80 and 1.84 V" in out
    assert scale.interpolated_from(folder / "tt_025C_1v80" / "sky130_fd_sc_hd__clkbuf_1.lib") is None


def test_each_cell_names_its_neighbours_by_hash(project, capsys):
    arguments, folder = project
    assert run(arguments + ["--at", "1.78"], capsys)[0] == 0
    path = folder / "at" / "lojit_hd__tt_025C_1v78.lib"
    assert scale.stale_neighbours(path) == []
    comments = liberty.read_library(path)["cells"]["sky130_fd_sc_hd__clkbuf_1"]["comments"]
    assert [line.split(" sha256 ")[0] for line in comments if line.startswith("Neighbour")] == [
        "Neighbour tt_025C_1v76/sky130_fd_sc_hd__clkbuf_1.lib", "Neighbour tt_025C_1v80/sky130_fd_sc_hd__clkbuf_1.lib"]
    neighbour = folder / "tt_025C_1v80" / "sky130_fd_sc_hd__clkbuf_1.lib"
    neighbour.write_text(neighbour.read_text().replace("Made up at 1.80 V.", "Made up again at 1.80 V."))
    assert scale.stale_neighbours(path) == [f"{neighbour} changed"]
    neighbour.unlink()
    assert scale.stale_neighbours(path) == [f"{neighbour} is missing"]


def test_a_characterised_library_at_that_supply_is_left_as_it_is(project, capsys):
    arguments, folder = project
    characterised = write(folder.parent.parent, 1.78, 1.05)
    before = characterised.read_text()
    status, out, err = run(arguments + ["--at", "1.78"], capsys)
    assert status == 0, err
    assert characterised.read_text() == before
    assert (folder / "at" / "tt_025C_1v78" / "sky130_fd_sc_hd__clkbuf_1.lib").is_file()
    assert f"{characterised} is characterised" in out


def test_an_interpolated_neighbour_is_refused(project, capsys):
    arguments, folder = project
    assert run(arguments + ["--at", "1.82"], capsys)[0] == 0
    shutil.copy(folder / "at" / "tt_025C_1v82" / "sky130_fd_sc_hd__clkbuf_1.lib",
                folder / "tt_025C_1v80" / "sky130_fd_sc_hd__clkbuf_1.lib")
    before = files(folder)
    status, _, err = run(arguments + ["--at", "1.78"], capsys)
    assert status == 2 and "is itself interpolated" in err
    assert files(folder) == before


def test_a_characterised_supply_keeps_its_library(project, capsys):
    arguments, folder = project
    before = files(folder)
    status, out, err = run(arguments + ["--at", "1.80"], capsys)
    assert status == 0, err
    assert "1.80 V is characterised, so hd keeps its own library" in out
    assert files(folder) == before


@pytest.mark.parametrize("supplies, message", [
    ("1.75", "1.75 V lies outside the characterised supplies (1.76 to 1.84 V)"),
    ("1.78,1.85", "1.85 V lies outside the characterised supplies (1.76 to 1.84 V)"),
    ("1.78,x", "'x' is not a supply in volts"),
    ("1.775", "not on the 10 mV grid"),
])
def test_a_supply_that_cannot_be_written_writes_nothing(project, capsys, supplies, message):
    arguments, folder = project
    before = files(folder)
    status, _, err = run(arguments + ["--at", supplies], capsys)
    assert status == 2
    assert message in err and len(err.splitlines()) == 1
    assert files(folder) == before


def test_a_missing_neighbour_writes_nothing(project, capsys):
    arguments, folder = project
    (folder / "tt_025C_1v84" / "sky130_fd_sc_hd__clkbuf_1.lib").unlink()
    before = files(folder)
    status, _, err = run(arguments + ["--at", "1.78,1.82"], capsys)
    assert status == 2
    assert "hd clkbuf_1 has no library at 1.84 V and 25 C" in err and "a neighbour of 1.82 V" in err
    assert "run lojit scale --lib hd --cell clkbuf_1 --supplies 1.84" in err
    assert files(folder) == before


def test_neighbours_on_other_grids_write_nothing(project, capsys):
    arguments, folder = project
    write(folder.parent.parent, 1.84, 0.92, slews=[0.01, 0.06, 0.2, 1.0])
    before = files(folder)
    status, _, err = run(arguments + ["--at", "1.78,1.82"], capsys)
    assert status == 2
    assert "index_1 differs between the two libraries" in err
    assert files(folder) == before


def test_a_garbled_neighbour_writes_nothing(project, capsys):
    arguments, folder = project
    (folder / "tt_025C_1v80" / "sky130_fd_sc_hd__clkbuf_1.lib").write_text("library (x) {\n")
    before = files(folder)
    status, _, err = run(arguments + ["--at", "1.78"], capsys)
    assert status == 2
    assert "sky130_fd_sc_hd__clkbuf_1.lib" in err
    assert files(folder) == before


# HAND CHECK ON THE CI SAMPLE

REAL = Path(__file__).parent.parent / "build" / "lib" / "hd"


def test_an_at_table_value_against_a_hand_interpolation():
    """hd buf_4 cell_fall at 1.77 V, third slew and second load, from the --at library of the last make libs,
    against a hand interpolation. Its upper neighbour is 1.80 V in the CI sample and 1.78 V in the release,
    where 1.78 V is characterised. A neighbour returned as it is, or swapped neighbours in CI, lie 0.1% or
    more away at this point."""
    paths = {vdd: REAL / f"tt_025C_1v{vdd}" / "sky130_fd_sc_hd__buf_4.lib" for vdd in (76, 78, 80)}
    paths[77] = REAL / "at" / "tt_025C_1v77" / "sky130_fd_sc_hd__buf_4.lib"
    assert paths[77].is_file(), f"run make libs first: {paths[77]}"
    low_corner, high_corner = scale.interpolated_from(paths[77])
    assert low_corner == "tt_025C_1v76" and high_corner in ("tt_025C_1v78", "tt_025C_1v80")
    upper = int(high_corner[-2:])
    missing = [str(paths[vdd]) for vdd in (76, upper) if not paths[vdd].is_file()]
    assert not missing, f"run make libs first: {missing}"
    tables = {vdd: liberty.read_library(paths[vdd])["cells"]["sky130_fd_sc_hd__buf_4"]["pins"]["X"]["timing"][0]
              ["cell_fall"] for vdd in (76, 77, upper)}
    low, high = tables[76][2][1], tables[upper][2][1]
    share = (1.77 - 1.76) / (upper / 100 + 1 - 1.76)
    assert share == pytest.approx(0.25 if upper == 80 else 0.5)
    value = tables[77][2][1]
    assert value == pytest.approx(low + share * (high - low), rel=1e-8)
    assert abs(high - low) > 0.005 * low
    assert not math.isclose(value, low, rel_tol=1e-3) and not math.isclose(value, high, rel_tol=1e-3)
    if share != 0.5:
        assert not math.isclose(value, high + share * (low - high), rel_tol=1e-3)
