import json
import os
from pathlib import Path

import pytest

from lojit.library import cells, kits, netlists

LEF = Path(__file__).parent / "cases" / "cells_lef_macros.lef"


@pytest.fixture
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set for the cells tests"
    return root


@pytest.fixture(scope="module")
def full_run(tmp_path_factory):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set for the cells tests"
    out = tmp_path_factory.mktemp("cells") / "out"
    status = cells.main(["--lib", "hd,hdll", "--out", str(out), "--flavour", "both",
                         "clkbuf_2", "mux2_1", "clkbuf_6", "fill_1"])
    return status, out


# ARGUMENTS

@pytest.mark.parametrize("name", ["clk buf", "../x", "CLKBUF_2", "", "clkbuf", "2clk_2", "clkbuf_2x"])
def test_garbled_name(tmp_path, capsys, name):
    out = tmp_path / "out"
    assert cells.main(["--out", str(out), "clkbuf_2", name]) == 2
    assert "garbled cell name" in capsys.readouterr().err
    assert not out.exists()


def test_unknown_kit(tmp_path, capsys):
    out = tmp_path / "out"
    assert cells.main(["--lib", "hd,nokit", "--out", str(out), "clkbuf_2"]) == 2
    assert "unknown kit 'nokit'; known kits: hd, hdll" in capsys.readouterr().err
    assert not out.exists()


def test_unset_pdk_root(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "out"
    assert cells.main(["--out", str(out), "clkbuf_2"]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not out.exists()


def test_no_base_and_bad_flavour(tmp_path):
    assert cells.main(["--out", str(tmp_path / "out")]) == 2
    assert cells.main(["--flavour", "sketchy", "clkbuf_2"]) == 2
    assert not (tmp_path / "out").exists()


# LEF AND AREA

def test_lef_sizes():
    assert cells.lef_sizes(str(LEF)) == {"tiny_buf_1": (1.38, 2.72), "tiny_nand2_1": (1.38, 2.72),
                                         "tiny_inv_1": (0.92, 2.72)}


def test_lef_macro_without_size(tmp_path):
    path = tmp_path / "cut.lef"
    path.write_text(LEF.read_text().replace("  SIZE 0.920 BY 2.720 ;\n", ""))
    with pytest.raises(cells.CellsError, match="tiny_inv_1 has no SIZE"):
        cells.lef_sizes(str(path))


def test_lef_missing_or_empty(tmp_path):
    with pytest.raises(cells.CellsError, match="cannot read LEF"):
        cells.lef_sizes(str(tmp_path / "absent.lef"))
    path = tmp_path / "empty.lef"
    path.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(cells.CellsError, match="no MACRO"):
        cells.lef_sizes(str(path))


@pytest.mark.parametrize("liberty_area", [3.7536 - 0.00099, 3.7536 + 0.00099])
def test_area_within_tolerance(liberty_area):
    assert cells.check_area("tiny_buf_1", (1.38, 2.72), liberty_area) == 3.7536


@pytest.mark.parametrize("liberty_area", [3.7536 - 0.00101, 3.7536 + 0.00101])
def test_area_past_tolerance(liberty_area):
    with pytest.raises(cells.CellsError, match="differs from Liberty area"):
        cells.check_area("tiny_buf_1", (1.38, 2.72), liberty_area)


def test_pins_against_ports(pdk_root):
    kit = kits.get_kit("hd")
    cell = {"pins": [{"name": "A"}, {"name": "X"}], "pg_pins": ["VGND", "VNB", "VPB", "VPWR"]}
    cells.check_pins(kit, "c", cell, ["A", "VGND", "VNB", "VPB", "VPWR", "X"])
    with pytest.raises(cells.CellsError, match="differ from Liberty pins"):
        cells.check_pins(kit, "c", cell, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
    short = {"pins": [{"name": "A"}, {"name": "X"}], "pg_pins": ["VGND", "VPWR"]}
    with pytest.raises(cells.CellsError, match="supply pin\\(s\\) VPB VNB missing"):
        cells.check_pins(kit, "c", short, ["A", "VGND", "VPWR", "X"])


def test_relative_paths(tmp_path):
    assert cells.relative(netlists.PROJECT_ROOT / "build" / "x.spice") == os.path.join("build", "x.spice")
    assert cells.relative(tmp_path / "x.spice") == str(tmp_path / "x.spice")


# FULL RUN

def test_run_status_and_files(full_run):
    status, out = full_run
    assert status == 0
    assert (out / "cells.json").is_file()
    assert (out / "misses.txt").is_file()


def test_run_json(full_run):
    _, out = full_run
    report = json.loads((out / "cells.json").read_text())
    assert report["generator"] == "lojit cells"
    assert report["models"] == {"lib": "$PDK_ROOT/sky130A/libs.tech/combined/continuous/sky130.lib.spice", "section": "tt"}
    assert sorted(report["kits"]) == ["hd", "hdll"]
    hd = report["kits"]["hd"]
    assert hd["liberty"] == "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert hd["vdd"] == 1.8 and hd["supply_pins"] == ["VPWR", "VPB"] and hd["ground_pins"] == ["VGND", "VNB"]
    for key, kit in report["kits"].items():
        for view in ("liberty", "netlist", "gds", "lef"):
            assert os.path.isfile(os.path.expandvars(kit[view]))
        assert sorted(kit["cells"]) == [f"sky130_fd_sc_{key}__clkbuf_2", f"sky130_fd_sc_{key}__mux2_1"]

    clkbuf = hd["cells"]["sky130_fd_sc_hd__clkbuf_2"]
    assert clkbuf["base"] == "clkbuf_2"
    assert clkbuf["ports"] == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert clkbuf["area"] == pytest.approx(5.0048)
    assert clkbuf["inputs"] == ["A"] and clkbuf["outputs"] == {"X": "(A)"}
    arc = clkbuf["arcs"][0]
    assert {key: arc[key] for key in ("pin", "related_pin", "timing_sense", "timing_type", "when")} == {
        "pin": "X", "related_pin": "A", "timing_sense": "positive_unate", "timing_type": "combinational",
        "when": None}
    assert len(arc["index_1"]) == 7 and len(arc["index_2"]) == 7
    for flavour in ("extracted", "plain"):
        path = clkbuf["netlists"][flavour]
        assert os.path.isfile(path)
        assert f"/{flavour}/sky130_fd_sc_hd__clkbuf_2.spice" in path

    mux = report["kits"]["hdll"]["cells"]["sky130_fd_sc_hdll__mux2_1"]
    assert len(mux["arcs"]) == 6 and all(arc["when"] for arc in mux["arcs"])


def test_run_misses(full_run):
    _, out = full_run
    report = json.loads((out / "cells.json").read_text())
    lines = (out / "misses.txt").read_text().splitlines()
    assert "hd sky130_fd_sc_hd__clkbuf_6 not in the shipped Liberty" in lines
    assert "hd sky130_fd_sc_hd__clkbuf_6 not in the kit SPICE" in lines
    assert "hd sky130_fd_sc_hd__fill_1 not in the shipped Liberty" in lines
    assert "hdll sky130_fd_sc_hdll__fill_1 not in the shipped Liberty" in lines
    assert not any("fill_1 not in the kit" in line for line in lines)
    assert not any(line.startswith("hdll sky130_fd_sc_hdll__clkbuf_6") for line in lines)
    assert len(report["misses"]) == len(lines)
    assert {"kit": "hd", "cell": "sky130_fd_sc_hd__clkbuf_6", "reason": "not in the kit GDS"} in report["misses"]


def test_run_table(pdk_root, tmp_path, capsys):
    assert cells.main(["--lib", "hdll", "--out", str(tmp_path), "--flavour", "plain", "clkinv_4"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].split()[:7] == ["base", "kit", "liberty", "netlist", "gds", "lef", "arcs"]
    assert printed[1].split()[:7] == ["clkinv_4", "hdll", "yes", "yes", "yes", "yes", "1"]
    assert printed[1].endswith("plain/sky130_fd_sc_hdll__clkinv_4.spice")
    assert (tmp_path / "misses.txt").read_text() == ""


def test_run_with_nothing_complete_keeps_the_last_good_files(pdk_root, tmp_path, capsys):
    (tmp_path / "cells.json").write_text('{"kits": "from the last good run"}\n')
    (tmp_path / "misses.txt").write_text("hd sky130_fd_sc_hd__clkbuf_6 not in the shipped Liberty\n")
    before = {path.name: path.read_text() for path in tmp_path.iterdir() if path.is_file()}
    assert cells.main(["--lib", "hd", "--out", str(tmp_path), "--flavour", "plain", "clkbuf_99"]) == 1
    captured = capsys.readouterr()
    assert "no base is complete" in captured.err
    assert "miss: hd sky130_fd_sc_hd__clkbuf_99 not in the kit SPICE" in captured.out
    assert {path.name: path.read_text() for path in tmp_path.iterdir() if path.is_file()} == before


def test_run_writes_through_temporary_files(pdk_root, tmp_path, monkeypatch):
    written = []
    real_replace = os.replace

    def replace(source, destination):
        written.append((os.path.basename(source), os.path.basename(destination)))
        real_replace(source, destination)

    monkeypatch.setattr(os, "replace", replace)
    assert cells.main(["--lib", "hdll", "--out", str(tmp_path), "--flavour", "plain", "clkinv_4"]) == 0
    assert [pair for pair in written if pair[1] in ("cells.json", "misses.txt")] == [
        ("misses.txt.tmp", "misses.txt"), ("cells.json.tmp", "cells.json")]
    assert sorted(path.name for path in tmp_path.iterdir() if path.is_file()) == ["cells.json", "misses.txt"]


def test_plain_failure_stops_run(pdk_root, tmp_path, capsys, monkeypatch):
    def refuse(block, cell_name, models):
        raise netlists.NetlistError(f"{cell_name}: unknown device line")

    def no_magic(*args):
        raise AssertionError("Magic must not start after a plain netlist failed")

    monkeypatch.setattr(netlists, "convert_cdl_block", refuse)
    monkeypatch.setattr(netlists, "extract_cells", no_magic)
    assert cells.main(["--lib", "hdll", "--out", str(tmp_path), "clkbuf_2"]) == 1
    assert "sky130_fd_sc_hdll__clkbuf_2: unknown device line" in capsys.readouterr().err
    assert not (tmp_path / "cells.json").exists()
