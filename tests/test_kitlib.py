import gzip
import os
from pathlib import Path

import pytest

from lojit.library import kitlib, kits

TINY = Path(__file__).parent / "cases" / "cells_tiny.lib"


@pytest.fixture
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set for the kit Liberty tests"
    return root


def variant(tmp_path, old, new, count=1):
    text = TINY.read_text()
    assert text.count(old) >= count
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new, count))
    return str(path)


# HEADER

def test_header_of_case():
    header = kitlib.read_header(str(TINY))
    assert header["time_unit"] == "1ns"
    assert header["capacitive_load_unit"] == [1.0, "pf"]
    assert header["nom_voltage"] == 1.8
    assert header["slew_upper_threshold_pct_rise"] == 80.0
    assert header["delay_model"] == "table_lookup"
    assert header["define_lines"] == ["define(driver_model,library,string);", "define(sim_opt,timing,string);"]
    # the kit's driver is not ours, so none of it is carried over
    assert not any(key.startswith("driver") for key in header)


def test_header_from_gzip(tmp_path):
    path = tmp_path / "tiny.lib.gz"
    path.write_bytes(gzip.compress(TINY.read_bytes()))
    assert kitlib.read_header(str(path)) == kitlib.read_header(str(TINY))


def test_header_missing_attribute(tmp_path):
    path = variant(tmp_path, "    nom_voltage : 1.8000000000;\n", "")
    with pytest.raises(kitlib.KitLibError, match="no nom_voltage"):
        kitlib.read_header(path)


def test_header_repeated_attribute(tmp_path):
    path = variant(tmp_path, "    nom_voltage : 1.8000000000;\n",
                   "    nom_voltage : 1.8000000000;\n    nom_voltage : 1.6000000000;\n")
    with pytest.raises(kitlib.KitLibError, match="nom_voltage 2 times"):
        kitlib.read_header(path)


def test_not_a_liberty(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (x) {\n}\n")
    with pytest.raises(kitlib.KitLibError, match="no cell groups"):
        kitlib.read_header(str(path))
    with pytest.raises(kitlib.KitLibError, match="cannot read"):
        kitlib.read_header(str(tmp_path / "absent.lib"))


# CELLS

def test_cell_of_case():
    cell = kitlib.read_cell(str(TINY), "tiny_buf_1")
    assert cell["area"] == 3.7536
    assert cell["pg_pins"] == ["VGND", "VPWR"]
    assert cell["inputs"] == ["A"]
    assert cell["outputs"] == {"X": "(A)"}
    assert cell["arcs"] == [{
        "pin": "X", "related_pin": "A", "timing_sense": "positive_unate", "timing_type": "combinational",
        "when": None, "index_1": [0.01, 1.5], "index_2": [0.0005, 0.2],
    }]
    assert cell["when_split"] is False


def test_when_split_cell():
    cell = kitlib.read_cell(str(TINY), "tiny_nand2_1")
    assert [(arc["related_pin"], arc["when"]) for arc in cell["arcs"]] == [("A", "B"), ("B", None)]
    assert cell["when_split"] is True


def test_values_never_parsed():
    text = kitlib.cell_text(str(TINY), "tiny_buf_1")
    assert text.count("values(") == 4
    assert "values" not in kitlib.VALUES.sub("", text)


def test_cell_not_in_file():
    with pytest.raises(kitlib.KitLibError, match="tiny_nor2_1 is not in"):
        kitlib.read_cell(str(TINY), "tiny_nor2_1")


@pytest.mark.parametrize("table", ["cell_fall", "rise_transition", "fall_transition"])
def test_index_mismatch(tmp_path, table):
    old = f'{table} ("del_1_2_2") {{\n                    index_1("0.0100000000, 1.5000000000");\n' \
          '                    index_2("0.0005000000, 0.2000000000");'
    new = old.replace("0.2000000000", "0.3000000000")
    path = variant(tmp_path, old, new)
    with pytest.raises(kitlib.KitLibError, match=f"{table} indices differ"):
        kitlib.read_cell(path, "tiny_buf_1")


def test_index_mismatch_on_cell_rise(tmp_path):
    old = 'cell_rise ("del_1_2_2") {\n                    index_1("0.0100000000, 1.5000000000");'
    path = variant(tmp_path, old, old.replace("1.5000000000", "1.4000000000"))
    with pytest.raises(kitlib.KitLibError, match="indices differ from cell_rise"):
        kitlib.read_cell(path, "tiny_buf_1")


def test_index_not_rising(tmp_path):
    path = variant(tmp_path, '"0.0005000000, 0.2000000000"', '"0.2000000000, 0.0005000000"', count=4)
    with pytest.raises(kitlib.KitLibError, match="does not rise strictly"):
        kitlib.read_cell(path, "tiny_buf_1")


def test_index_repeated_value(tmp_path):
    path = variant(tmp_path, '"0.0005000000, 0.2000000000"', '"0.2000000000, 0.2000000000"', count=4)
    with pytest.raises(kitlib.KitLibError, match="does not rise strictly"):
        kitlib.read_cell(path, "tiny_buf_1")


def test_index_garbled(tmp_path):
    path = variant(tmp_path, '"0.0005000000, 0.2000000000"', '"0.0005000000, 0.2x"', count=4)
    with pytest.raises(kitlib.KitLibError, match="not a list of numbers"):
        kitlib.read_cell(path, "tiny_buf_1")


def test_missing_table(tmp_path):
    text = TINY.read_text()
    start = text.index('                rise_transition ("del_1_2_2")')
    end = text.index("}\n", start) + 2
    path = tmp_path / "variant.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(kitlib.KitLibError, match="0 rise_transition tables"):
        kitlib.read_cell(str(path), "tiny_buf_1")


def test_missing_timing_sense(tmp_path):
    path = variant(tmp_path, '                timing_sense : "positive_unate";\n', "")
    with pytest.raises(kitlib.KitLibError, match="no timing_sense"):
        kitlib.read_cell(path, "tiny_buf_1")


def test_related_pin_not_an_input(tmp_path):
    path = variant(tmp_path, 'related_pin : "A";', 'related_pin : "Q";')
    with pytest.raises(kitlib.KitLibError, match="related_pin Q is not an input"):
        kitlib.read_cell(path, "tiny_buf_1")


def test_unbalanced_braces(tmp_path):
    text = TINY.read_text()
    cut = text.rindex('    cell ("tiny_nand2_1")')
    path = tmp_path / "variant.lib"
    path.write_text(text[:cut].rstrip().rstrip("}").rstrip().rstrip("}").rstrip() + "\n")
    with pytest.raises(kitlib.KitLibError, match="unbalanced braces"):
        kitlib.read_cell(str(path), "tiny_buf_1")


def test_group_end_skips_strings_and_comments():
    text = 'a { b : "}"; /* } */ c { } } tail'
    assert text[kitlib.group_end(text, 2):] == " tail"


# KIT LIBERTY

def test_kit_headers(pdk_root):
    hd = kitlib.read_header(kits.get_kit("hd").liberty)
    hdll = kitlib.read_header(kits.get_kit("hdll").liberty)
    assert hd["slew_derate_from_library"] == 1.0
    assert hdll["slew_derate_from_library"] == 0.75
    assert hd["default_max_transition"] == 1.5
    # neither the hd ramp nor the hdll predriver describes our input edge
    assert not any(key.startswith("driver") for key in list(hd) + list(hdll))
    assert any("snps_predriver_ratio" in line for line in hdll["define_lines"])


def test_kit_cells(pdk_root):
    hd = kits.get_kit("hd")
    hdll = kits.get_kit("hdll")
    clkbuf = kitlib.read_cell(hd.liberty, "sky130_fd_sc_hd__clkbuf_2")
    assert clkbuf["area"] == pytest.approx(5.0048)
    assert clkbuf["pg_pins"] == ["VGND", "VNB", "VPB", "VPWR"]
    assert len(clkbuf["arcs"]) == 1 and len(clkbuf["arcs"][0]["index_2"]) == 7
    assert clkbuf["arcs"][0]["index_1"][-1] == 1.5
    mux = kitlib.read_cell(hdll.liberty, "sky130_fd_sc_hdll__mux2_1")
    assert mux["when_split"] and len(mux["arcs"]) == 6
    assert not kitlib.read_cell(hd.liberty, "sky130_fd_sc_hd__mux2_1")["when_split"]
    with pytest.raises(kitlib.KitLibError, match="is not in"):
        kitlib.read_cell(hd.liberty, "sky130_fd_sc_hd__nothing_1")


