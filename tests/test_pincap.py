import copy
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from lojit.library import corners, driver, liberty, pincap
from lojit.library.pincap import BOUND, PincapError, compare

CASES = Path(__file__).parent / "cases"
CELL = "lojit_test__leakbuf_1"
LEAKY = {"base": "leakbuf_1", "ports": ["A", "VGND", "VNB", "VPB", "VPWR", "X"], "inputs": ["A"],
         "outputs": {"X": "(A)"}, "netlists": {"extracted": str(CASES / "pincap_leakbuf.spice")}}
SIMULATED = {"rise": 0.0025, "fall": 0.0023}
# lopsided on purpose, so a falling edge that is not the mirror of the rising one shows
SHAPE_DATA = {"cell": "sky130_fd_sc_hd__clkinv_4", "points": [[-1.0, 0.0], [-0.5, 0.2], [0.0, 0.5], [0.5, 0.8], [2.0, 1.0]],
              "ratio_10_90_to_20_80": 2.0, "rise_fall_difference": 0.0, "deck_sha256": "0" * 64,
              "pulse_transitions": 3}
SHAPE = driver.check_shape(SHAPE_DATA, "the test shape")


# COMPARISON

@pytest.mark.parametrize("edge", pincap.EDGES)
@pytest.mark.parametrize("sign", (1, -1))
@pytest.mark.parametrize("offset, verdict", [(0.00499, "pass"), (0.00501, "miss")])
def test_each_edge_is_held_to_the_bound(edge, sign, offset, verdict):
    written = dict(SIMULATED)
    written[edge] *= 1 + sign * offset
    result = compare(written, SIMULATED)
    assert result["verdict"] == verdict
    assert result[edge]["passed"] == (verdict == "pass")
    assert result["fall" if edge == "rise" else "rise"]["passed"]


@pytest.mark.parametrize("factor", (2.0, 0.5))
def test_a_factor_of_two_fails(factor):
    written = {edge: value * factor for edge, value in SIMULATED.items()}
    assert compare(written, SIMULATED)["verdict"] == "miss"


def test_swapped_rise_and_fall_fail():
    written = {"rise": SIMULATED["fall"], "fall": SIMULATED["rise"]}
    result = compare(written, SIMULATED)
    assert result["spread"] >= 4 * BOUND
    assert result["verdict"] == "miss"


@pytest.mark.parametrize("rise, fall, verdict", [
    (0.002, 0.002 * 1.0199, "refused"),
    (0.002 * 1.0199, 0.002, "refused"),
    (0.002, 0.002 * 1.0201, "pass"),
    (0.002 * 1.0201, 0.002, "pass"),
])
def test_rise_and_fall_closer_than_four_bounds_are_refused(rise, fall, verdict):
    written = {"rise": rise, "fall": fall}
    result = compare(written, dict(written))
    assert result["verdict"] == verdict
    if verdict == "refused":
        assert "swap" in result["reasons"][0]


def test_a_simulated_value_that_is_not_a_number_fails():
    with pytest.raises(PincapError):
        compare(SIMULATED, {"rise": math.nan, "fall": 0.0023})


# INPUTS

def write_liberty(path, vdd, rise, fall):
    header = json.loads((CASES / "liberty_header_hd.json").read_text())
    tables = {name: [[0.1, 0.2], [0.3, 0.4]] for name in liberty.TABLE_NAMES}
    arc = {"related_pin": "A", "timing_sense": "positive_unate", "timing_type": "combinational", "when": None,
           "index_1": [0.01, 0.1], "index_2": [0.0005, 0.01], **tables}
    cell = {"name": CELL, "area": 3.7536,
            "pg_pins": [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")],
            "pins": {"A": {"direction": "input", "rise_capacitance": rise, "fall_capacitance": fall},
                     "X": {"direction": "output", "function": "(A)", "max_capacitance": 0.01, "timing": [arc]}}}
    corner = {"name": corners.corner_name("tt", 25, vdd), "process": "tt", "voltage": vdd, "temperature": 25.0,
              "kit_prefix": "lojit_test__"}
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(str(path), header, corner, [cell])


def workspace(tmp_path, rise=0.00467, fall=0.00557, conditions=None, supplies=(1.76, 1.84), shape=SHAPE_DATA):
    """cells.json, conditions file, driver shape and our Liberty as lojit cells, driver and scale would
    leave them."""
    cells = {"generator": "lojit cells", "models": {"lib": str(CASES / "models_none.lib"), "section": "tt"},
             "kits": {"hd": {"liberty": str(CASES / "pincap_kit.lib"), "vdd": 1.8, "cells": {CELL: LEAKY}}}}
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "cells.json").write_text(json.dumps(cells))
    out = tmp_path / "build"
    results = out / "results" / "hd" / f"{CELL}__025C_pins.csv"
    results.parent.mkdir(parents=True)
    results.write_text(conditions or (CASES / "pincap_leakbuf__025C_pins.csv").read_text())
    for vdd in supplies:
        write_liberty(out / "lib" / "hd" / corners.corner_name("tt", 25, vdd) / f"{CELL}.lib", vdd, rise, fall)
    shapes = tmp_path / "shapes"
    shapes.mkdir()
    if shape is not None:
        # the kit's file holds the shape under the temperature that pincap runs at
        shared = {key: value for key, value in shape.items() if key == "cell"}
        entry = dict({key: value for key, value in shape.items() if key != "cell"}, temp=25.0)
        (shapes / "hd_driver.json").write_text(json.dumps(dict(shared, shapes={"025C": entry})))
    return ["--lib", "hd", "--cell", "leakbuf_1", "--pin", "A", "--supplies", ",".join(map(str, supplies)),
            "--cells", str(tmp_path / "cells.json"), "--out", str(out), "--shapes", str(shapes)]


@pytest.mark.parametrize("missing", ["results", "lib"])
def test_a_missing_input_fails(tmp_path, capsys, missing):
    argv = workspace(tmp_path)
    shutil.rmtree(tmp_path / "build" / missing)
    assert pincap.main(argv) == 2
    assert "missing" in capsys.readouterr().err


def test_a_supply_without_a_row_fails(tmp_path, capsys):
    argv = workspace(tmp_path)
    argv[argv.index("--supplies") + 1] = "1.80"
    assert pincap.main(argv) == 2
    assert "no row" in capsys.readouterr().err


@pytest.mark.parametrize("old, new", [
    (",0.00467,", ",0.0O467,"),
    (",0.23,", ",0.24,"),
    (",0.18,", ",0.19,"),
    (",-,", ",B=1,"),
])
def test_a_garbled_conditions_row_fails(tmp_path, old, new):
    text = (CASES / "pincap_leakbuf__025C_pins.csv").read_text().replace(old, new)
    assert pincap.main(workspace(tmp_path, conditions=text)) == 2


def test_a_liberty_that_disagrees_with_its_conditions_fails(tmp_path, capsys):
    assert pincap.main(workspace(tmp_path, rise=0.00468)) == 2
    assert "does not agree" in capsys.readouterr().err


@pytest.mark.parametrize("listed, rise, agrees", [
    ("0.00209046111", 0.0020904611111, True),
    ("0.00209046112", 0.0020904611111, False),
    ("0.00467", 0.00467, True),
    ("0.00467", 0.0046700001, False),
])
def test_liberty_and_conditions_agree_to_the_digits_printed(tmp_path, listed, rise, agrees):
    text = (CASES / "pincap_leakbuf__025C_pins.csv").read_text().replace(",0.00467,", f",{listed},")
    workspace(tmp_path, rise=rise, conditions=text)
    row = pincap.read_conditions(tmp_path / "build" / "results" / "hd" / f"{CELL}__025C_pins.csv", "A", 1.76, 25.0,
                                 LEAKY)
    library = tmp_path / "build" / "lib" / "hd" / "tt_025C_1v76" / f"{CELL}.lib"
    if agrees:
        assert pincap.written_capacitance(library, CELL, "A", 1.76, row)["rise"] == pytest.approx(rise, rel=1e-9)
    else:
        with pytest.raises(PincapError, match="does not agree"):
            pincap.written_capacitance(library, CELL, "A", 1.76, row)


@pytest.mark.parametrize("edge_ns, fits", [
    (0.18017, True), (0.18019, False), (0.17983, True), (0.17981, False)])
def test_the_row_must_describe_an_edge_of_the_shape(edge_ns, fits):
    # the shape spans three 20-80% times, so a 60 ps edge takes 180 ps
    row = {"edge_2080_ns": 0.06, "edge_ns": edge_ns, "where": "row"}
    if fits:
        pincap.check_shape(row, SHAPE)
    else:
        with pytest.raises(PincapError, match="driver shape"):
            pincap.check_shape(row, SHAPE)


def symmetric(data):
    data["points"][-1] = [1.0, 1.0]


def short_of_the_rail(data):
    data["points"][-1][1] = 0.99


@pytest.mark.parametrize("change, message", [
    (None, "hd_driver.json is missing"),
    (symmetric, "with the driver shape"),
    (short_of_the_rail, "truncated"),
])
def test_a_missing_or_other_shape_fails(tmp_path, capsys, change, message):
    data = None
    if change is not None:
        data = copy.deepcopy(SHAPE_DATA)
        change(data)
    assert pincap.main(workspace(tmp_path, shape=data)) == 2
    assert message in capsys.readouterr().err


def test_ngspice_missing_from_the_path_fails(tmp_path, monkeypatch):
    argv = workspace(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert pincap.main(argv) == 2


@pytest.mark.parametrize("status, log, message", [
    (1, "Error: unknown subckt: xdut", "status 1"),
    (0, "Error: unknown subckt: xdut\ncharge = -9e-15 from= 5e-11 to= 1.5e-10", "unknown subckt"),
    (0, None, "no log"),
])
def test_a_failed_ngspice_run_fails(tmp_path, monkeypatch, status, log, message):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    written = f"printf '%s\\n' '{log}' > \"$4\"\n" if log else ""
    fake.write_text(f"#!/bin/sh\n{written}exit {status}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(fake.parent))
    with pytest.raises(PincapError, match=message):
        pincap.run_ngspice(tmp_path / "run", "rise", "* deck\n.end\n")


@pytest.mark.parametrize("log", [
    "No. of Data Rows : 1214\n",
    "charge              =   failed\n",
    "charge              =   -9.0e-1O from=  5.00000e-11 to=  1.50000e-10\n",
    # ngspice clips a window that runs past the stop time
    "charge              =   -9.00000e-15 from=  5.00000e-11 to=  3.00000e-10\n",
    "charge = -9e-15 from= 5e-11 to= 1.5e-10\ncharge = -9e-15 from= 5e-11 to= 1.5e-10\n",
])
def test_a_missing_or_garbled_measurement_fails(log):
    with pytest.raises(PincapError):
        pincap.measured_charge(log, 50e-12, 150e-12)


def test_a_measurement_over_the_window_is_read():
    log = "  Measurements for Transient Analysis\n\ncharge = -8.99888e-15 from= 5.00000e-11 to= 1.50000e-10\n"
    assert pincap.measured_charge(log, 50e-12, 150e-12) == -8.99888e-15


# DECK

@pytest.mark.parametrize("rising", (True, False))
def test_deck_starts_at_the_dc_level_and_measures_over_the_row_window(tmp_path, rising):
    workspace(tmp_path)
    conditions = tmp_path / "build" / "results" / "hd" / f"{CELL}__025C_pins.csv"
    row = pincap.read_conditions(conditions, "A", 1.84, 25.0, LEAKY)
    text = pincap.deck_text(CELL, LEAKY, "cell.spice", "models.lib", "tt", row, rising, 25.0, SHAPE)
    assert text.startswith("* ")

    body = re.search(r"^VIN_A n_a vgnd pwl\(\n((?:\+ [^\n]*\n)*\+ [^\n]*)\)$", text, re.M).group(1)
    pairs = [tuple(float(value) for value in line[2:].split()) for line in body.splitlines()]
    assert all(len(pair) == 2 for pair in pairs)
    before, after = (0.0, 1.84) if rising else (1.84, 0.0)
    assert pairs[0] == (0.0, before)

    # the shape's points, 60 ps from 20 to 80%, from the window start to its end
    expected = [(0.05e-9 + (t + 1.0) * 0.06e-9, before + (after - before) * share) for t, share in SHAPE["points"]]
    assert len(pairs) == len(expected) + 2
    for pair, point in zip(pairs[1:-1], expected):
        assert pair == pytest.approx(point, rel=1e-11, abs=1e-15)
    assert pairs[-2][0] == pytest.approx(row["window_end_ns"] * 1e-9, rel=1e-12)
    assert pairs[-1][1] == after and pairs[-1][0] > pairs[-2][0]

    found = re.search(r"^\.meas tran charge integ i\(VIN_A\) from=(\S+) to=(\S+)$", text, re.M)
    assert float(found.group(1)) == pytest.approx(row["window_start_ns"] * 1e-9, rel=1e-12)
    assert float(found.group(2)) == pytest.approx(row["window_end_ns"] * 1e-9, rel=1e-12)
    tran = re.search(r"^\.tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    assert float(tran.group(3)) <= min(row["edge_2080_ns"] * 1e-9 / 120, 0.25e-12)
    assert float(tran.group(2)) > pairs[-2][0]


# NGSPICE

@pytest.mark.spice
def test_capacitor_charge_over_the_edge_is_c_times_v(tmp_path):
    info = {"ports": ["A", "VGND", "VNB", "VPB", "VPWR", "X"], "inputs": ["A"], "outputs": {"X": "(A)"}}
    row = {"pin": "A", "output": "X", "state": {}, "vdd": 1.8, "load_pf": 0.002, "edge_2080_ns": 0.05,
           "edge_ns": 0.15, "window_start_ns": 0.05, "window_end_ns": 0.2}
    simulated = pincap.simulate("lojit_test__capbuf_1", info, str(CASES / "cell_capacitor.spice"),
                                str(CASES / "models_none.lib"), "tt", row, 25.0, tmp_path, SHAPE)
    # 5 fF by hand: Q = C V = 9 fC whatever the shape, because the window holds the whole edge
    for edge in pincap.EDGES:
        assert simulated[edge] == pytest.approx(0.005, rel=BOUND)


@pytest.mark.spice
def test_leaky_pin_passes_and_its_swap_fails(tmp_path, capsys):
    # R to VPWR takes (VDD - v)/R off the source during the edge. With s the shape's share of the swing
    # and the 20-80% time T, by hand rise = C - T/R x integral of (1 - s) and fall = C + T/R x integral
    # of s, in units of T over the shape. The test shape gives 1.1 and 1.9, so 5 fF, 200 kohm and 60 ps
    # give 4.67 fF and 5.57 fF.
    assert pincap.main(workspace(tmp_path)) == 0
    table = capsys.readouterr().out
    assert table.count(" pass") == 2
    assert (tmp_path / "build" / "run" / "pincap" / f"hd__{CELL}__A__tt_025C_1v84" / "fall.log").is_file()

    swapped = (CASES / "pincap_leakbuf__025C_pins.csv").read_text().replace("0.00467,0.00557", "0.00557,0.00467")
    assert pincap.main(workspace(tmp_path / "swapped", rise=0.00557, fall=0.00467, conditions=swapped)) == 1
    assert capsys.readouterr().out.count(" miss") == 2
