import os
import re
import stat
from pathlib import Path

import pytest

from lojit.library import kits, netlists

CASES = Path(__file__).parent / "cases"
CDL = CASES / "netlist_cdl_cells.cdl"
MAGIC_OUTPUT = CASES / "netlist_magic_buf.spice"
MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
KIT_ORDER = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]


@pytest.fixture
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set for the netlist tests"
    return root


def case_block(name):
    return netlists.parse_blocks(CDL.read_text(), "case")[name]


def cdl_line(device):
    """The case buffer with its first device line replaced."""
    block = case_block("tiny_buf_1")
    return [block[0], device, ".ENDS tiny_buf_1"]


# KIT FILE READING

def test_blocks_and_ports():
    blocks = netlists.parse_blocks(CDL.read_text(), "case")
    assert sorted(blocks) == ["tiny_buf_1", "tiny_conb_1", "tiny_inv_1"]
    assert netlists.subckt_ports(str(CDL), "tiny_buf_1") == KIT_ORDER
    assert blocks["tiny_buf_1"][-1] == ".ENDS tiny_buf_1"


def test_continuations_joined():
    lines = netlists.join_continuations(case_block("tiny_buf_1"))
    assert lines[2].startswith("MMIN0 ") and lines[2].endswith("perim=1.14")
    assert not any(line.startswith("+") for line in lines)


def test_block_errors(tmp_path):
    with pytest.raises(netlists.NetlistError, match="no .ends"):
        netlists.parse_blocks(".subckt a x y\nM1 x y x x n\n", "case")
    with pytest.raises(netlists.NetlistError, match="defined twice"):
        netlists.parse_blocks(".subckt a x\n.ends\n.SUBCKT a x\n.ENDS\n", "case")
    with pytest.raises(netlists.NetlistError, match="inside subcircuit"):
        netlists.parse_blocks(".subckt a x\n.subckt b y\n.ends\n", "case")
    with pytest.raises(netlists.NetlistError, match="repeats a port"):
        netlists.block_ports([".subckt a x y x"], "a", "case")
    with pytest.raises(netlists.NetlistError, match="tiny_nor2_1 is not in"):
        netlists.subckt_ports(str(CDL), "tiny_nor2_1")


# GDS

def record(kind, payload=b""):
    return (len(payload) + 4).to_bytes(2, "big") + bytes([kind, 0x06]) + payload


def test_gds_structures(tmp_path):
    path = tmp_path / "two.gds"
    path.write_bytes(record(0x00, b"\x02\x58") + record(0x06, b"tiny_buf_1\0\0")
                     + record(0x06, b"tiny_inv_1") + record(0x04))
    assert netlists.gds_structures(str(path)) == {"tiny_buf_1", "tiny_inv_1"}


def test_gds_without_endlib(tmp_path):
    path = tmp_path / "cut.gds"
    path.write_bytes(record(0x06, b"tiny_buf_1") + record(0x04)[:-1])
    with pytest.raises(netlists.NetlistError, match="without an ENDLIB"):
        netlists.gds_structures(str(path))


@pytest.mark.parametrize("data", [
    b"\x00\x02\x06\x06" + record(0x04),  # shorter than its own header
    record(0x06, b"tiny_buf_1") + b"\x00\x05\x04\x00",  # one byte past the end
])
def test_gds_broken_record(tmp_path, data):
    path = tmp_path / "broken.gds"
    path.write_bytes(data)
    with pytest.raises(netlists.NetlistError, match="broken GDS record"):
        netlists.gds_structures(str(path))


def test_gds_without_structures(tmp_path):
    path = tmp_path / "none.gds"
    path.write_bytes(record(0x00, b"\x02\x58") + record(0x04))
    with pytest.raises(netlists.NetlistError, match="no structures"):
        netlists.gds_structures(str(path))


@pytest.mark.parametrize("key", ["hd", "hdll"])
def test_kit_gds_holds_cell(pdk_root, key):
    kit = kits.get_kit(key)
    names = netlists.gds_structures(kit.gds)
    assert kit.cell_name("clkbuf_2") in names
    assert kit.cell_name("nothing_1") not in names


# MODELS

def test_kit_models(pdk_root):
    models = netlists.kit_models(kits.get_kit("hd"))
    assert MODELS <= models
    assert "sky130_fd_pr__nshort" not in models


def test_the_kit_section_refuses_a_made_up_device(pdk_root):
    """The section that the decks load defines the two devices of the kits' cells and not a made-up
    one, in an extracted netlist and in a converted CDL block alike."""
    models = netlists.kit_models(kits.get_kit("hd"))
    assert kits.MODELS_REF.endswith("/combined/continuous/sky130.lib.spice")
    text = MAGIC_OUTPUT.read_text()
    assert len(netlists.reorder_extracted(text, "tiny_buf_1", KIT_ORDER, models)) > 4
    made_up = text.replace("X2 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt",
                           "X2 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_madeup")
    assert made_up != text
    with pytest.raises(netlists.NetlistError, match="X2 uses model sky130_fd_pr__pfet_01v8_madeup"):
        netlists.reorder_extracted(made_up, "tiny_buf_1", KIT_ORDER, models)
    block = [line.replace(" pfet_01v8_hvt ", " pfet_01v8_madeup ") for line in case_block("tiny_buf_1")]
    assert block != case_block("tiny_buf_1")
    with pytest.raises(netlists.NetlistError, match="has no sky130_fd_pr__pfet_01v8_madeup"):
        netlists.convert_cdl_block(block, "tiny_buf_1", models)


def test_models_section_missing(pdk_root):
    with pytest.raises(netlists.NetlistError, match="no .lib nosection"):
        netlists.model_subckts(kits.get_kit("hd").models, "nosection")


def test_models_include_missing(tmp_path):
    path = tmp_path / "models.lib.spice"
    path.write_text(".lib tt\n.include absent.spice\n.endl tt\n")
    with pytest.raises(netlists.NetlistError, match="which is missing"):
        netlists.model_subckts(str(path), "tt")


# CDL CONVERSION

def test_cdl_conversion():
    lines = netlists.convert_cdl_block(case_block("tiny_buf_1"), "tiny_buf_1", MODELS)
    assert lines[0].startswith("* tiny_buf_1 converted by lojit")
    assert lines[1] == ".subckt tiny_buf_1 A VGND VNB VPB VPWR X"
    assert lines[2:] == [
        "XMIN0 Ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1",
        "XMIN1 X Ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2",
        "XMIP0 Ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 m=1",
        "XMIP1 X Ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 m=2",
        ".ends",
    ]


def test_cdl_unknown_device():
    with pytest.raises(netlists.NetlistError, match="unknown device line"):
        netlists.convert_cdl_block(case_block("tiny_conb_1"), "tiny_conb_1", MODELS)


def test_cdl_unknown_model():
    with pytest.raises(netlists.NetlistError, match="nshort has no sky130_fd_pr__nshort"):
        netlists.convert_cdl_block(case_block("tiny_inv_1"), "tiny_inv_1", MODELS)


@pytest.mark.parametrize("width, expected", [("0.1", "w=0.1"), ("100", "w=100"), ("100000n", "w=100"),
                                             ("0.36u", "w=0.36")])
def test_cdl_width_inside_range(width, expected):
    lines = netlists.convert_cdl_block(
        cdl_line(f"MM1 X A VGND VNB nfet_01v8 m=1 w={width} l=0.15"), "tiny_buf_1", MODELS)
    assert expected in lines[2]


@pytest.mark.parametrize("width", ["0.099", "100.1", "4.2e-7", "0.42meg", "wide", "0.42m"])
def test_cdl_width_refused(width):
    with pytest.raises(netlists.NetlistError, match="tiny_buf_1 MM1"):
        netlists.convert_cdl_block(
            cdl_line(f"MM1 X A VGND VNB nfet_01v8 m=1 w={width} l=0.15"), "tiny_buf_1", MODELS)


@pytest.mark.parametrize("device, message", [
    ("MM1 X A VGND VNB nfet_01v8 m=0 w=0.42 l=0.15", "positive whole number"),
    ("MM1 X A VGND VNB nfet_01v8 m=1.5 w=0.42 l=0.15", "positive whole number"),
    ("MM1 X A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=2", "mult=2"),
    ("MM1 X A VGND VNB nfet_01v8 m=1 l=0.15", "lacks w or l"),
    ("MM1 X A VGND nfet_01v8 m=1 w=0.42 l=0.15", "drain gate source body"),
    ("MM1 X A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 0.28", "not name=value"),
])
def test_cdl_garbled_device(device, message):
    with pytest.raises(netlists.NetlistError, match=re.escape(message)):
        netlists.convert_cdl_block(cdl_line(device), "tiny_buf_1", MODELS)


def test_plain_hdll_clkbuf(pdk_root, tmp_path):
    path = netlists.plain_netlist("hdll", "sky130_fd_sc_hdll__clkbuf_2", str(tmp_path))
    assert path == str(tmp_path / "netlists" / "hdll" / "plain" / "sky130_fd_sc_hdll__clkbuf_2.spice")
    lines = Path(path).read_text().splitlines()
    assert lines[1] == ".subckt sky130_fd_sc_hdll__clkbuf_2 A VGND VNB VPB VPWR X"
    devices = lines[2:-1]
    assert devices and lines[-1] == ".ends"
    for line in devices:
        fields = line.split()
        assert fields[0].startswith("X")
        assert fields[5] in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
        assert [field.split("=")[0] for field in fields[6:]] == ["w", "l", "m"]


def test_plain_hd_is_kit_block(pdk_root, tmp_path):
    kit = kits.get_kit("hd")
    path = netlists.plain_netlist("hd", "sky130_fd_sc_hd__clkbuf_2", str(tmp_path))
    lines = Path(path).read_text().splitlines()
    assert lines[1:] == netlists.netlist_blocks(kit.netlist)["sky130_fd_sc_hd__clkbuf_2"]


def test_plain_cell_errors(pdk_root, tmp_path):
    with pytest.raises(netlists.NetlistError, match="is not in"):
        netlists.plain_netlist("hd", "sky130_fd_sc_hd__nothing_1", str(tmp_path))
    with pytest.raises(netlists.NetlistError, match="garbled cell name"):
        netlists.plain_netlist("hd", "sky130_fd_sc_hdll__clkbuf_2", str(tmp_path))


# EXTRACTED FLAVOUR, OFFLINE

def test_reorder_extracted():
    lines = netlists.reorder_extracted(MAGIC_OUTPUT.read_text(), "tiny_buf_1", KIT_ORDER, MODELS)
    assert "by Magic" in lines[0]
    assert lines[1] == ".subckt tiny_buf_1 A VGND VNB VPB VPWR X"
    assert lines[-4:] == ["C0 VGND X 0.1201f", "C1 VNB VPB 0.51617f", "C2 X a_27_47# 0.17289f", ".ends"]


def test_capacitor_order_does_not_change_the_netlist():
    text = MAGIC_OUTPUT.read_text()
    shuffled = text.replace("C0 VGND X 0.1201f\nC1 X a_27_47# 0.17289f\nC2 VPB VNB 0.51617f",
                            "C0 VPB VNB 0.51617f\nC1 a_27_47# X 0.17289f\nC2 X VGND 0.1201f")
    assert shuffled != text
    assert (netlists.reorder_extracted(shuffled, "tiny_buf_1", KIT_ORDER, MODELS)
            == netlists.reorder_extracted(text, "tiny_buf_1", KIT_ORDER, MODELS))


def test_garbled_capacitor_line_fails():
    text = MAGIC_OUTPUT.read_text().replace("C1 X a_27_47# 0.17289f", "C1 X 0.17289f")
    with pytest.raises(netlists.NetlistError, match="capacitor line"):
        netlists.reorder_extracted(text, "tiny_buf_1", KIT_ORDER, MODELS)


def test_reorder_missing_kit_port():
    with pytest.raises(netlists.NetlistError, match="lacks kit port\\(s\\) Q"):
        netlists.reorder_extracted(MAGIC_OUTPUT.read_text(), "tiny_buf_1", KIT_ORDER + ["Q"], MODELS)


def test_reorder_extra_port():
    with pytest.raises(netlists.NetlistError, match="port\\(s\\) X that the kit netlist lacks"):
        netlists.reorder_extracted(MAGIC_OUTPUT.read_text(), "tiny_buf_1", KIT_ORDER[:-1], MODELS)


def test_reorder_without_capacitors():
    text = "\n".join(line for line in MAGIC_OUTPUT.read_text().splitlines() if not line.startswith("C"))
    with pytest.raises(netlists.NetlistError, match="no capacitors"):
        netlists.reorder_extracted(text, "tiny_buf_1", KIT_ORDER, MODELS)


def test_reorder_unknown_model():
    with pytest.raises(netlists.NetlistError, match="which the model library does not define"):
        netlists.reorder_extracted(MAGIC_OUTPUT.read_text(), "tiny_buf_1", KIT_ORDER,
                                   {"sky130_fd_pr__nfet_01v8"})


def test_reorder_wrong_cell():
    with pytest.raises(netlists.NetlistError, match="no subcircuit tiny_inv_1"):
        netlists.reorder_extracted(MAGIC_OUTPUT.read_text(), "tiny_inv_1", KIT_ORDER, MODELS)


def fake_magic(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "magic"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", str(folder))


def test_magic_missing(pdk_root, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(netlists.NetlistError, match="magic is not on PATH"):
        netlists.extract_cells("hd", ["sky130_fd_sc_hd__clkbuf_2"], str(tmp_path / "out"))


def test_magic_fails(pdk_root, tmp_path, monkeypatch):
    fake_magic(tmp_path, monkeypatch, "echo cannot read GDS; exit 1")
    with pytest.raises(netlists.NetlistError, match="(?s)status 1.*cannot read GDS"):
        netlists.extract_cells("hd", ["sky130_fd_sc_hd__clkbuf_2"], str(tmp_path / "out"))


def test_magic_writes_nothing(pdk_root, tmp_path, monkeypatch):
    fake_magic(tmp_path, monkeypatch, "exit 0")
    with pytest.raises(netlists.NetlistError, match="wrote no netlist for sky130_fd_sc_hd__clkbuf_2"):
        netlists.extract_cells("hd", ["sky130_fd_sc_hd__clkbuf_2"], str(tmp_path / "out"))


def test_extract_refuses_cell_outside_kit(pdk_root, tmp_path):
    with pytest.raises(netlists.NetlistError, match="sky130_fd_sc_hd__nothing_1 is not in"):
        netlists.extract_cells("hd", ["sky130_fd_sc_hd__nothing_1"], str(tmp_path))
    with pytest.raises(netlists.NetlistError, match="garbled cell name"):
        netlists.extract_cells("hd", ["../clkbuf_2"], str(tmp_path))
    with pytest.raises(netlists.NetlistError, match="no cells named"):
        netlists.extract_cells("hd", [], str(tmp_path))


# EXTRACTED FLAVOUR, WITH MAGIC

@pytest.mark.parametrize("key", ["hd", "hdll"])
def test_extract_clkbuf(pdk_root, tmp_path, key):
    kit = kits.get_kit(key)
    cell = kit.cell_name("clkbuf_2")
    paths = netlists.extract_cells(key, [cell], str(tmp_path))
    assert paths == {cell: str(tmp_path / "netlists" / key / "extracted" / f"{cell}.spice")}
    assert netlists.subckt_ports(paths[cell], cell) == KIT_ORDER == netlists.subckt_ports(kit.netlist, cell)
    text = Path(paths[cell]).read_text()
    assert "extracted by lojit from the kit GDS by Magic" in text.splitlines()[0]
    assert re.search(r"^C\d+ \S+ \S+ [0-9.]+f$", text, re.M)
    assert re.search(r"^X\d+ .* sky130_fd_pr__nfet_01v8 ", text, re.M)
    assert os.listdir(tmp_path / "scratch") == []


def test_plain_kit_cell_with_resistor(pdk_root):
    with pytest.raises(netlists.NetlistError, match="rI112: unknown device line"):
        netlists.plain_lines("hdll", "sky130_fd_sc_hdll__probe_p_8")
