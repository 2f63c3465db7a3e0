import pytest

from lojit import pending


def test_rows_and_no_gate():
    rows = pending.read_rows("# unmet figures\nlojit:part:chain  not built yet\n\n"
                             "sky130hd:liberty:sky130_fd_sc_hd__buf_4/tt_025C_1v70/present  left out, 6.1%\n")
    assert [key for key, _ in rows] == ["lojit:part:chain", "sky130hd:liberty:sky130_fd_sc_hd__buf_4/tt_025C_1v70/present"]
    assert pending.gates(rows) == []


@pytest.mark.parametrize("key", ["sky130hd:arcs", "sky130hdll:arcs:sky130_fd_sc_hdll__buf_4/tt_025C_1v80/delay/A-X/rise",
                                 "sky130hd:reference", "lojit:gate:unseen-points", "lojit:unseen",
                                 "lojit:unseen:hd/sky130_fd_sc_hd__mux2_1/1.71", "lojit:pathcheck:hd_clkbuf_8",
                                 "lojit:branch:hd_clkinv_4_5x16_n40C"])
def test_gate_rows_are_found(key):
    assert pending.gates(pending.read_rows(f"{key}  6% over\n")) == [(key, "6% over")]


@pytest.mark.parametrize("text", ["lojit:part:chain\n", "no-colon-key  a reason\n"])
def test_garbled_rows_fail(text):
    with pytest.raises(pending.PendingError):
        pending.read_rows(text)


def test_main_fails_on_a_gate_and_on_a_missing_file(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_text("lojit:part:chain  not built yet\n")
    assert pending.main([str(path)]) == 0
    path.write_text("lojit:part:chain  not built yet\nsky130hd:reference  11%\n")
    assert pending.main([str(path)]) == 1
    assert pending.main([str(tmp_path / "absent")]) == 1


@pytest.mark.parametrize("key, gate", [
    ("sky130hd*:arcs:sky130_fd_sc_hd__clkinv_4/*/capacitance/A", False),
    ("sky130hdll:arcs:sky130_fd_sc_hdll__mux2_1/tt_025C_1v80/capacitance/A0", False),
    ("sky130hd:arcs:sky130_fd_sc_hd__clkinv_4/tt_025C_1v80/delay/A-Y/rise", True),
    ("sky130hd:arcs:sky130_fd_sc_hd__clkinv_4/*/capacitance", True),
    ("sky130hd:arcs:sky130_fd_sc_hd__clkinv_4/*/capacitance/A/extra", True),
    ("sky130hd:arcs", True),
])
def test_only_a_pin_capacitance_item_of_the_arcs_check_may_stand(key, gate):
    assert bool(pending.gates(pending.read_rows(f"{key}  tool: charge over swing\n"))) == gate
