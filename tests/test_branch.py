import re

import numpy as np
import pytest

from lojit.clock import branch, pathcheck
from lojit.library import driver, liberty, netlists, pincap

GRIDS = netlists.PROJECT_ROOT / "grids"
BUILD = netlists.PROJECT_ROOT / "build"
REAL_CELLS = BUILD / "cells.json"
built = pytest.mark.skipif(not REAL_CELLS.is_file(), reason="build/cells.json is not built yet")
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def small_spec(levels=2, fanout=3, inverts=False):
    return {"name": "hd_clkinv_4_test", "levels": levels, "fanout": fanout, "kit": "hd", "temperature": 25.0,
            "root_cell": "sky130_fd_sc_hd__clkbuf_8", "root_pins": ("A", "X"), "root_ports": PORTS[:5] + ["X"],
            "cell_name": "sky130_fd_sc_hd__clkinv_4", "cell_pins": ("A", "Y"), "cell_ports": PORTS,
            "root_netlist": "/kit/clkbuf_8.spice", "cell_netlist": "/kit/clkinv_4.spice", "models": "/kit/models.lib",
            "section": "tt", "period_ns": 4.0, "tr_ns": 0.06, "wire_pf": 0.02, "input_transition_ns": 0.036,
            "path_inverts": inverts, "shape_file": "grids/hd_driver.json", "title": "test branch",
            "supplies": [1.76, 1.8, 1.84], "pin_pf": {1.76: 0.0105, 1.8: 0.0106, 1.84: 0.0107},
            "supply_pins": ["VPWR", "VPB"], "ground_pins": ["VGND", "VNB"]}


# ARGUMENTS

def test_supplies_are_sorted_and_each_given_once():
    assert branch.parse_supplies("1.84,1.76,1.80") == [1.76, 1.8, 1.84]


@pytest.mark.parametrize("text", ["1.76,1.76", "1.76,x", "0,1.80", "1.80,-1.76"])
def test_a_garbled_supply_list_fails(text):
    with pytest.raises(branch.BranchError):
        branch.parse_supplies(text)


@pytest.mark.parametrize("text", ["hd,hd", ","])
def test_a_garbled_kit_list_fails(text):
    with pytest.raises(branch.BranchError):
        branch.parse_kits(text)


# NETLIST

def test_every_net_carries_the_fanout_and_the_path_runs_through_the_levels():
    spec = small_spec(levels=2, fanout=3)
    found = branch.instances(spec)
    # the root, two levels, two more inputs on n0 and n1 each, and three on n2
    assert len(found) == 1 + 2 + 2 * 2 + 3
    for level in range(3):
        assert sum(source == f"n{level}" for _, _, source, _ in found) == 3
    assert [(name, source, sink) for name, kind, source, sink in found if name.startswith("level_")] == \
        [("level_1", "n0", "n1"), ("level_2", "n1", "n2")]
    assert len(branch.driven_nets(spec)) == len(set(branch.driven_nets(spec))) == len(found)
    assert branch.path_pins(spec) == ("level_1/A", "level_2/Y")


def test_the_issue_branch_holds_ninety_seven_cells():
    assert len(branch.instances(small_spec(levels=branch.LEVELS, fanout=branch.FANOUT))) == 97


def test_verilog_and_sdc_load_every_driven_net():
    spec = small_spec()
    verilog, sdc = branch.verilog_text(spec), branch.sdc_text(spec)
    assert verilog.count("sky130_fd_sc_hd__clkinv_4 ") == 2 + 2 * 2 + 3
    assert "sky130_fd_sc_hd__clkbuf_8 root (.A(clk_in), .X(n0));" in verilog
    assert "assign clk_out = n2;" in verilog
    [loaded] = re.findall(r"set_load 0.02 \[get_nets \{([^}]*)\}\]", sdc)
    assert loaded.split() == branch.driven_nets(spec)
    assert "set_input_transition 0.036 [get_ports clk_in]" in sdc


def test_the_deck_ties_the_rails_and_puts_the_wire_on_every_driven_net():
    spec = small_spec()
    text = branch.deck_text(spec, driver.load_kit(GRIDS, "hd", 25.0), 1.76)
    lines = text.splitlines()
    assert lines[0] == "* lojit branch deck: test branch"
    assert "VVPWR vpwr 0 dc 1.76" in lines and ".temp 25" in lines and lines[-1] == ".end"
    assert "Xroot clk_in vgnd vgnd vpwr vpwr n0 sky130_fd_sc_hd__clkbuf_8" in lines
    assert "Xlevel_2 n1 vgnd vgnd vpwr vpwr n2 sky130_fd_sc_hd__clkinv_4" in lines
    for net in branch.driven_nets(spec):
        assert f"Cwire_{net} {net} vgnd 0.02p" in lines
    assert sum(line.startswith("X") for line in lines) == len(branch.instances(spec))
    assert sum(line.startswith("BCLK clk_in 0 V = v(clk_swing)") for line in lines) == 1


def test_the_rails_follow_the_kit_table():
    spec = dict(small_spec(), supply_pins=["VDD"], ground_pins=["VSS"], cell_ports=["A", "VSS", "VDD", "Y"],
                root_ports=["A", "VSS", "VDD", "X"])
    lines = branch.deck_text(spec, driver.load_kit(GRIDS, "hd", 25.0), 1.8).splitlines()
    assert "Xlevel_1 n0 vgnd vpwr n1 sky130_fd_sc_hd__clkinv_4" in lines


def test_a_port_without_a_net_fails():
    spec = dict(small_spec(), cell_ports=PORTS + ["B"])
    with pytest.raises(branch.BranchError, match="port B"):
        branch.deck_text(spec, driver.load_kit(GRIDS, "hd", 25.0), 1.8)


# OPENSTA OUTPUT

def sta_lines(spec, **change):
    values = {"start_rise": "1e-10", "start_fall": "2.1e-09", "end_rise": "9e-10", "end_fall": "2.85e-09",
              "launch": "0"}
    values.update(change)
    start, end = branch.path_pins(spec)
    lines = [f"LOJIT arrival {start} rise {values['start_rise']} {values['launch']} 2e-11",
             f"LOJIT arrival {start} fall {values['start_fall']} 2e-09 2e-11",
             f"LOJIT arrival {end} rise {values['end_rise']} 0 3e-10",
             f"LOJIT arrival {end} fall {values['end_fall']} 2e-09 3e-10"]
    lines += [f"LOJIT net n{level} 5.2e-14 3.2e-14 2e-14" for level in range(spec["levels"] + 1)]
    return lines + ["LOJIT done"]


@pytest.mark.parametrize("inverts", [False, True])
def test_path_delays_follow_the_inversion(inverts):
    spec = small_spec(inverts=inverts)
    if inverts:
        # the rising input would pair with the falling output, which the falling clock edge launched
        with pytest.raises(branch.BranchError, match="different clock edges"):
            branch.read_sta(sta_lines(spec), spec, "test")
        return
    found = branch.read_sta(sta_lines(spec), spec, "test")
    assert found["paths"]["rise"]["delay_ns"] == pytest.approx(0.8)
    assert found["paths"]["fall"]["delay_ns"] == pytest.approx(0.75)
    assert found["arrival_ns"] == {"rise": pytest.approx(0.1), "fall": pytest.approx(0.1)}
    assert found["nets"]["n1"] == {"load_pf": pytest.approx(0.052), "pin_pf": pytest.approx(0.032),
                                   "wire_pf": pytest.approx(0.02)}


def test_an_inverting_path_pairs_the_other_output_edge():
    spec = small_spec(inverts=True)
    lines = sta_lines(spec, end_rise="2.9e-09", end_fall="8.5e-10")
    lines = [line.replace(" 2.9e-09 0 ", " 2.9e-09 2e-09 ").replace(" 8.5e-10 2e-09 ", " 8.5e-10 0 ")
             for line in lines]
    found = branch.read_sta(lines, spec, "test")
    assert found["paths"]["rise"]["delay_ns"] == pytest.approx(0.75)
    assert found["paths"]["fall"]["delay_ns"] == pytest.approx(0.8)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], "stopped before"),
    (lambda lines: lines + ["Warning: x"], "after its last result"),
    (lambda lines: ["Warning: liberty.lib line 3, unknown attribute"] + lines, "does not read"),
    (lambda lines: [line for line in lines if " fall " not in line or "level_2" not in line], "no arrival"),
    (lambda lines: ["LOJIT noarrival level_1/A rise"] + lines, "no rise arrival"),
    (lambda lines: ["LOJIT nopath"] + lines, "no path"),
    (lambda lines: [line for line in lines if "net n1 " not in line], "loads of 2 nets"),
    (lambda lines: [line.replace("9e-10", "9e-1O") for line in lines], "does not read"),
    (lambda lines: lines[:1] + lines, "two rise arrivals"),
    (lambda lines: [line for line in lines if "net n0 " in line] + lines, "net n0 twice"),
])
def test_a_missing_or_garbled_sta_line_fails(edit, message):
    spec = small_spec()
    with pytest.raises(branch.BranchError, match=message):
        branch.read_sta(edit(sta_lines(spec)), spec, "test")


@pytest.mark.parametrize("change, passed", [({}, True), ({"wire_pf": 0.0}, False), ({"wire_pf": 0.0201}, False),
                                            ({"pin_pf": 3 * 0.0106 * 1.0001}, False)])
def test_each_trunk_net_carries_the_wire_and_the_fanout(change, passed):
    spec = small_spec()
    nets = {f"n{level}": dict({"load_pf": 0.0518, "pin_pf": 3 * 0.0106, "wire_pf": 0.02}, **change)
            for level in range(3)}
    if passed:
        branch.check_loads(spec, 1.8, nets, "test")
    else:
        with pytest.raises(branch.BranchError, match="carries"):
            branch.check_loads(spec, 1.8, nets, "test")


def edge_wave(time, edges, vdd=1.8, width=0.2e-9):
    """A waveform that starts low and ramps at each (time, rising) in edges."""
    values = np.zeros_like(time)
    level = 0.0
    for at, rising in edges:
        target = vdd if rising else 0.0
        values = np.where(time >= at, level + (target - level) * np.clip((time - at) / width, 0, 1), values)
        level = target
    return values


@pytest.mark.parametrize("inverts", [False, True])
def test_the_second_period_is_measured_where_it_differs_from_the_first(inverts):
    """A path of 0.6 periods that reads 2.3 ns in the first period and 2.4 ns in the second."""
    spec = small_spec(inverts=inverts)
    time = np.linspace(0, 12e-9, 120001)
    starts = [(0.1e-9, True), (2.1e-9, False), (4.1e-9, True), (6.1e-9, False), (8.1e-9, True), (10.1e-9, False)]
    source = edge_wave(time, starts)
    delays = [2.3e-9, 2.3e-9, 2.4e-9, 2.4e-9, 2.4e-9, 2.4e-9]
    sink = edge_wave(time, [(at + delay, rising != inverts) for (at, rising), delay in zip(starts, delays)])
    if inverts:
        sink = np.where(time < 2.4e-9, 1.8, sink)
    found = branch.second_period_delays(spec, 1.8, {"time": time, "n0": source, "n2": sink},
                                        {"rise": 2.35, "fall": 2.35})
    assert found == {"rise": pytest.approx(2.4, abs=1e-6), "fall": pytest.approx(2.4, abs=1e-6)}


def test_the_stop_time_passes_the_second_falling_output_edge():
    spec = small_spec()
    timed = branch.read_sta(sta_lines(spec), spec, "test")
    # 1.5 periods and 1.25 times the latest arrival, 0.1 + 0.8 ns
    assert branch.stop_time(spec, timed) == pytest.approx((6.0 + 1.25 * 0.9) * 1e-9)


# GATES

def timed_of(spec, delays_ns):
    return {vdd: {"paths": {edge: {"delay_ns": value} for edge, value in delays_ns[vdd].items()}}
            for vdd in spec["supplies"]}


@pytest.mark.parametrize("share, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_the_timed_path_holds_ten_percent_on_both_sides(share, passed):
    spec = dict(small_spec(), supplies=[1.8])
    rows = branch.compare(spec, timed_of(spec, {1.8: {"rise": 2.0 * share, "fall": 2.0}}),
                          {1.8: {"rise": 2.0, "fall": 2.0}})
    assert [row["check"] for row in rows] == ["timed path", "timed path"]
    assert rows[0]["passed"] is passed and rows[1]["passed"]
    assert rows[0]["error_pct"] == pytest.approx((share - 1) * 100)


@pytest.mark.parametrize("budget_ps, passed", [(164.99, True), (165.01, False), (135.01, True), (134.99, False)])
def test_the_budget_from_vmin_to_vmax_holds_the_dc_jitter_bound(budget_ps, passed):
    spec = small_spec()
    spice = {1.76: {"rise": 2.15, "fall": 2.2}, 1.8: {"rise": 2.08, "fall": 2.13}, 1.84: {"rise": 2.0, "fall": 2.05}}
    timed = {vdd: dict(edges) for vdd, edges in spice.items()}
    timed[1.76] = {"rise": 2.0 + budget_ps / 1e3, "fall": 2.2}
    rows = [row for row in branch.compare(spec, timed_of(spec, timed), spice) if row["check"] == "DC jitter"]
    assert [(row["edge"], row["vmin"], row["vmax"]) for row in rows] == [("rise", 1.76, 1.84), ("fall", 1.76, 1.84)]
    assert rows[0]["spice_ps"] == pytest.approx(150.0) and rows[0]["bound_ps"] == pytest.approx(15.0)
    assert rows[0]["passed"] is passed and rows[1]["passed"]


@pytest.mark.parametrize("budget_ps, passed", [(6.99, True), (7.01, False), (3.01, True), (2.99, False)])
def test_a_small_budget_holds_the_two_picosecond_floor(budget_ps, passed):
    spec = dict(small_spec(), supplies=[1.76, 1.84])
    spice = {1.76: {"rise": 2.005, "fall": 2.005}, 1.84: {"rise": 2.0, "fall": 2.0}}
    timed = {1.76: {"rise": 2.0 + budget_ps / 1e3, "fall": 2.005}, 1.84: {"rise": 2.0, "fall": 2.0}}
    rows = [row for row in branch.compare(spec, timed_of(spec, timed), spice) if row["check"] == "DC jitter"]
    assert rows[0]["bound_ps"] == pytest.approx(2.0)
    assert rows[0]["passed"] is passed and rows[1]["passed"]


def test_one_supply_gives_no_budget():
    spec = dict(small_spec(), supplies=[1.8])
    rows = branch.compare(spec, timed_of(spec, {1.8: {"rise": 2.0, "fall": 2.0}}), {1.8: {"rise": 2.0, "fall": 2.0}})
    assert all(row["check"] == "timed path" for row in rows)


# OPENSTA AND NGSPICE ON THE BUILT LIBRARIES

def small_args(tmp_path, supplies="1.80", levels="2", fanout="3"):
    args, status = branch.parse(["--lib", "hd", "--supplies", supplies, "--levels", levels, "--fanout", fanout,
                                 "--build", str(BUILD), "--cells", str(REAL_CELLS), "--out", str(tmp_path)])
    assert status is None
    return args


@built
def test_a_corner_without_a_merged_library_fails(tmp_path):
    with pytest.raises(branch.BranchError, match="no merged library"):
        branch.build_spec(small_args(tmp_path, supplies="1.80,1.31"), "hd")


@built
def test_opensta_loads_each_net_with_the_wire_and_the_written_pins(tmp_path):
    """A hand sum: each trunk net's load is the wire and three times the larger written capacitance of
    clkinv_4's A in the same library."""
    spec, _ = branch.build_spec(small_args(tmp_path), "hd")
    (tmp_path / "branch.v").write_text(branch.verilog_text(spec))
    (tmp_path / "branch.sdc").write_text(branch.sdc_text(spec))
    timed = branch.time_branch(spec, tmp_path, tmp_path / "run")[1.8]
    pin = liberty.read_library(spec["libraries"][1.8])["cells"][spec["cell_name"]]["pins"]["A"]
    for level in range(3):
        net = timed["nets"][f"n{level}"]
        assert net["wire_pf"] == pytest.approx(0.02, rel=1e-6)
        assert net["pin_pf"] == pytest.approx(3 * max(pin["rise_capacitance"], pin["fall_capacitance"]), rel=1e-5)
    assert all(0.05 < path["delay_ns"] < 1.0 for path in timed["paths"].values())


def batch_delays(spec, shape, vdd, stop, folder):
    """Delays of the second period's edges, from ngspice -b and .meas on the same deck."""
    period = spec["period_ns"]
    last = f"n{spec['levels']}"
    out_rise, out_fall = ("fall", "rise") if spec["path_inverts"] else ("rise", "fall")
    lines = [f".tran 1p {stop!r}",
             f".meas tran delay_rise trig v(n0) val={vdd / 2!r} td={period}n rise=1 "
             f"targ v({last}) val={vdd / 2!r} td={period}n {out_rise}=1",
             f".meas tran delay_fall trig v(n0) val={vdd / 2!r} td={period}n fall=1 "
             f"targ v({last}) val={vdd / 2!r} td={period}n {out_fall}=1",
             ".control", "set num_threads=1", ".endc"]
    text = branch.deck_text(spec, shape, vdd).replace("\n.end\n", "\n" + "\n".join(lines) + "\n.end\n")
    log = pincap.run_ngspice(folder, "batch", text)
    found = dict(re.findall(r"^\s*delay_(rise|fall)\s*=\s*(\S+)", log, re.M))
    return {edge: float(found[edge]) * 1e9 for edge in ("rise", "fall")}


@built
@pytest.mark.spice
def test_the_branch_delay_matches_a_batch_run_of_its_deck(tmp_path):
    """levels 1 (an inverting path) and fanout 2 at 1.80 V: the delays that lojit reads from the vectors
    agree with ngspice's own .meas on the same deck within 0.05 ps."""
    spec, shape = branch.build_spec(small_args(tmp_path, levels="1", fanout="2"), "hd")
    assert spec["path_inverts"]
    (tmp_path / "branch.v").write_text(branch.verilog_text(spec))
    (tmp_path / "branch.sdc").write_text(branch.sdc_text(spec))
    timed = branch.time_branch(spec, tmp_path, tmp_path / "run")
    delays = branch.simulate([(spec, shape, timed)], str(tmp_path / "run"), jobs=1)[spec["name"]][1.8]
    batch = batch_delays(spec, shape, 1.8, branch.stop_time(spec, timed[1.8]), tmp_path / "batch")
    for edge in ("rise", "fall"):
        assert delays[edge] == pytest.approx(batch[edge], abs=5e-5)
        assert pathcheck.path_error(timed[1.8]["paths"][edge]["delay_ns"], delays[edge]) == \
            branch.compare(spec, timed, {1.8: delays})[0 if edge == "rise" else 1]["error_pct"] / 100
