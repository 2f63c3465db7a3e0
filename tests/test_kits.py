import os

import pytest

from lojit.library import kits


@pytest.fixture
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must be set for the kit tests"
    return root


@pytest.mark.parametrize("key", ["hd", "hdll"])
def test_kit_paths_exist(pdk_root, key):
    kit = kits.get_kit(key)
    assert kit.prefix == f"sky130_fd_sc_{key}__"
    assert kit.vdd == 1.80
    assert kit.supply_pins == ("VPWR", "VPB")
    assert kit.ground_pins == ("VGND", "VNB")
    for view in ("liberty", "netlist", "gds", "lef", "models", "magicrc"):
        assert kit.refs[view].startswith("$PDK_ROOT/")
        assert os.path.isfile(getattr(kit, view))
        assert getattr(kit, view).startswith(pdk_root)


def test_netlist_formats(pdk_root):
    assert kits.get_kit("hd").netlist_format == "spice"
    assert kits.get_kit("hdll").netlist_format == "cdl"
    assert kits.get_kit("hdll").liberty.endswith(".lib.gz")


def test_unknown_kit_names_known_ones():
    with pytest.raises(kits.KitError, match="nokit.*hd, hdll"):
        kits.get_kit("nokit")
    assert issubclass(kits.KitError, ValueError)


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kits.PdkError, match="PDK_ROOT is not set"):
        kits.get_kit("hd")


def test_missing_kit_file(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kits.PdkError, match="kit file missing: \\$PDK_ROOT/"):
        kits.get_kit("hdll")


def test_shipped_liberty(pdk_root):
    assert kits.shipped_liberty("hd", "ss_n40C_1v44").endswith("sky130_fd_sc_hd__ss_n40C_1v44.lib")
    assert kits.shipped_liberty("hdll", "ff_100C_1v95").endswith("sky130_fd_sc_hdll__ff_100C_1v95.lib.gz")
    assert kits.shipped_liberty("hd", "tt_100C_1v80") is not None
    assert kits.shipped_liberty("hdll", "tt_100C_1v80") is None


@pytest.mark.parametrize("corner", ["../tt_025C_1v80", "tt 025C", "", "TT_025C_1V80"])
def test_shipped_liberty_garbled_corner(pdk_root, corner):
    with pytest.raises(kits.KitError, match="garbled corner"):
        kits.shipped_liberty("hd", corner)


def test_shipped_liberty_unknown_kit(pdk_root):
    with pytest.raises(kits.KitError, match="unknown kit"):
        kits.shipped_liberty("nokit", "tt_025C_1v80")
