import json

import pytest

from lojit.model import verdicts


def sweep(peak_low=10.0, peak_high=9.0):
    """Period p-p over k = 1 to 16 with peaks at F/2 and 3F/2 and near zero at F and 2F."""
    values = {1: 3.0, 2: 5.5, 3: 8.0, 4: peak_low, 5: 8.5, 6: 5.0, 7: 2.5, 8: 0.1,
              9: 2.6, 10: 5.2, 11: 8.1, 12: peak_high, 13: 7.9, 14: 4.8, 15: 2.2, 16: 0.2}
    return values


def holds(parts):
    return all(part["holds"] for part in parts)


# FREQUENCY

def test_a_sweep_with_its_peaks_at_half_multiples_holds():
    parts = verdicts.frequency_parts(sweep())
    assert [part["part"] for part in parts] == ["at f = F", "at f = 2F", "peak at f = F/2", "peak at f = 3F/2"]
    assert holds(parts)
    assert parts[0]["measured"] == pytest.approx(0.1 / 10.0)


def test_the_flat_points_just_inside_and_just_past_ten_percent():
    values = sweep()
    values[8] = 0.999
    assert holds(verdicts.frequency_parts(values))
    values[8] = 1.001
    parts = verdicts.frequency_parts(values)
    assert [part["part"] for part in parts if not part["holds"]] == ["at f = F"]
    values[8], values[16] = 0.1, 1.001
    assert [part["part"] for part in verdicts.frequency_parts(values) if not part["holds"]] == ["at f = 2F"]


@pytest.mark.parametrize("neighbour", [3, 5, 11, 13])
def test_a_peak_just_above_and_level_with_a_neighbour(neighbour):
    values = sweep()
    peak = 4 if neighbour < 8 else 12
    values[neighbour] = values[peak] - 1e-6
    assert holds(verdicts.frequency_parts(values))
    values[neighbour] = values[peak]
    failed = [part["part"] for part in verdicts.frequency_parts(values) if not part["holds"]]
    assert failed == [f"peak at f = {'F/2' if peak == 4 else '3F/2'}"]


@pytest.mark.parametrize("k", [1, 15])
@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_the_largest_of_the_sweep_first_or_last(k, order):
    values = sweep()
    values[k] = 40.0
    values = dict(sorted(values.items(), reverse=order == "descending"))
    parts = verdicts.frequency_parts(values)
    assert parts[0]["measured"] == pytest.approx(0.1 / 40.0)
    assert f"of 40.00 ps at {k}F/8" in parts[0]["text"]
    values[8] = 3.9
    assert holds(verdicts.frequency_parts(values))
    values[8] = 4.1
    assert not holds(verdicts.frequency_parts(values))


def test_the_ci_sample_takes_f_and_f_over_2_only():
    values = {k: sweep()[k] for k in (3, 4, 5, 8)}
    parts = verdicts.frequency_parts(values, ("F", "F/2"))
    assert [part["part"] for part in parts] == ["at f = F", "peak at f = F/2"]
    assert parts[0]["measured"] == pytest.approx(0.1 / 10.0)
    with pytest.raises(verdicts.RelationsError, match="no point at f = 2F"):
        verdicts.frequency_parts(values)


@pytest.mark.parametrize("missing", [3, 5, 8, 12])
def test_a_missing_point_fails(missing):
    values = sweep()
    del values[missing]
    with pytest.raises(verdicts.RelationsError, match="no point at"):
        verdicts.frequency_parts(values)


@pytest.mark.parametrize("bad", [None, "8.0", float("nan"), True])
def test_a_garbled_point_fails(bad):
    values = sweep()
    values[4] = bad
    with pytest.raises(verdicts.RelationsError, match="not a number"):
        verdicts.frequency_parts(values)


def test_an_empty_or_all_zero_sweep_fails():
    with pytest.raises(verdicts.RelationsError, match="no point"):
        verdicts.frequency_parts({})
    with pytest.raises(verdicts.RelationsError, match="zero"):
        verdicts.frequency_parts({k: 0.0 for k in range(1, 17)})


# LINES THROUGH THE ORIGIN

def test_slope_and_deviations_by_hand():
    slope, deviations = verdicts.line_through_origin({1.0: 10.0, 2.0: 21.0})
    assert slope == pytest.approx((10 + 42) / 5)
    assert deviations[1.0] == pytest.approx((10.4 - 10) / 10)
    assert deviations[2.0] == pytest.approx((20.8 - 21) / 21)


def line_with(first, deviation, order):
    """Points on y = 10 x with the first's y moved so that its deviation from the fitted line is exact."""
    xs = [first, 2.0, 3.0] if order == "first" else [2.0, 3.0, first]
    ys = {x: 10.0 * x for x in xs}
    # solve for y1 with (s x1 - y1) / y1 = deviation, s the least-squares slope
    rest = sum(10.0 * x * x for x in xs if x != first)
    squares = sum(x * x for x in xs)
    y1 = rest * first / (squares * (1 + deviation) - first * first)
    ys[first] = y1
    return ys


@pytest.mark.parametrize("order", ["first", "last"])
@pytest.mark.parametrize("deviation, expected", [(0.0499, True), (0.0501, False), (-0.0499, True), (-0.0501, False)])
def test_the_line_just_inside_and_just_past_five_percent(order, deviation, expected):
    points = line_with(1.0, deviation, order)
    slope, parts = verdicts.line_parts(points, "V")
    assert parts[0]["measured"] == pytest.approx(abs(deviation), rel=1e-6)
    assert parts[0]["holds"] is expected
    assert "at 1 V" in parts[0]["text"]


def test_the_worst_point_is_kept_in_either_order():
    for points in ({1.0: 9.0, 2.0: 20.0, 3.0: 30.0}, {3.0: 30.0, 2.0: 20.0, 1.0: 9.0}):
        _, parts = verdicts.line_parts(points, "stage", "stages")
        assert "ps per stage, worst" in parts[0]["text"] and parts[0]["text"].endswith("at 1 stage")
    for points in ({1.0: 10.0, 2.0: 22.0, 3.0: 28.0}, {3.0: 28.0, 2.0: 22.0, 1.0: 10.0}):
        _, parts = verdicts.line_parts(points, "stage", "stages")
        assert parts[0]["text"].endswith("at 2 stages")


@pytest.mark.parametrize("points, message", [
    ({1.0: 10.0}, "two points"),
    ({1.0: 10.0, 2.0: 0.0}, "positive"),
    ({0.0: 1.0, 2.0: 20.0}, "positive"),
    ({1.0: 10.0, 2.0: None}, "not a number"),
    ({1.0: 10.0, 2.0: float("inf")}, "not a number"),
])
def test_a_line_of_bad_points_fails(points, message):
    with pytest.raises(verdicts.RelationsError, match=message):
        verdicts.line_parts(points, "V")


def test_a_relation_holds_only_when_both_edges_hold():
    good, bad = {"holds": True}, {"holds": False}
    assert verdicts.verdict({"rise": [good], "fall": [good, good]})
    assert not verdicts.verdict({"rise": [good], "fall": [good, bad]})
    assert not verdicts.verdict({"rise": [bad], "fall": [good]})


# VERDICT FILE

def kit_record(stages_hold=False):
    def relation(holds):
        part = {"part": "line through the origin", "measured": 0.0, "limit": 0.05, "text": "-", "holds": holds}
        return {"holds": holds, "parts": {"rise": [dict(part)], "fall": [dict(part, holds=True)]}}
    return {"cell": "sky130_fd_sc_hd__clkbuf_8", "convergence": {"checks": [{"run": "stage k1"}], "moved": []},
            "frequency": relation(True), "amplitude": relation(True), "stages": relation(stages_hold)}


def good_data():
    return {"generator": "lojit relations (make relations)", "set": "release",
            "kits": {"hd": kit_record(), "hdll": kit_record()}}


def verdict_file(tmp_path, data):
    path = tmp_path / "relations.json"
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


def test_the_verdicts_are_read():
    assert verdicts.read() == verdicts.read(verdicts.VERDICT_FILE)


def test_a_written_file_reads_back(tmp_path):
    found = verdicts.read(verdict_file(tmp_path, good_data()))
    assert found["hd"] == {"frequency": True, "amplitude": True, "stages": False} == found["hdll"]


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(verdicts.RelationsError, match="missing; make relations writes it"):
        verdicts.read(tmp_path / "relations.json")


def mutated(change):
    data = good_data()
    change(data)
    return data


@pytest.mark.parametrize("data, message", [
    ("{", "cannot be read as JSON"),
    ("[]", "not written by lojit relations"),
    (mutated(lambda d: d.update(generator="someone")), "not written by lojit relations"),
    (mutated(lambda d: d.update(set="ci")), "'ci' set, not the release"),
    (mutated(lambda d: d.pop("set")), "None set, not the release"),
    (mutated(lambda d: d["kits"].pop("hdll")), "kits \\['hd'\\], not hd, hdll"),
    (mutated(lambda d: d.update(kits=[])), "kits \\[\\], not"),
    (mutated(lambda d: d["kits"].update(hd=[])), "hd: no cell"),
    (mutated(lambda d: d["kits"]["hd"].pop("convergence")), "hd: no half-step check"),
    (mutated(lambda d: d["kits"]["hd"]["convergence"].update(checks=[])), "hd: no half-step check"),
    (mutated(lambda d: d["kits"]["hdll"]["convergence"].update(moved=[["rise tie_pp_ps", 8.0, 8.3]])),
     "hdll: no half-step check, or one whose figures moved"),
    (mutated(lambda d: d["kits"]["hd"].pop("amplitude")), "no verdict of the amplitude relation"),
    (mutated(lambda d: d["kits"]["hd"]["frequency"].update(holds="yes")), "no verdict of the frequency relation"),
    (mutated(lambda d: d["kits"]["hd"]["frequency"].pop("parts")), "frequency relation has no parts"),
    (mutated(lambda d: d["kits"]["hd"]["frequency"]["parts"].update(fall=[])), "frequency relation has no parts"),
    (mutated(lambda d: d["kits"]["hd"]["frequency"]["parts"]["rise"][0].pop("text")), "has no parts"),
    (mutated(lambda d: d["kits"]["hd"]["stages"].update(holds=True)), "stages verdict True is not what its parts"),
    (mutated(lambda d: d["kits"]["hd"]["amplitude"].update(holds=False)), "amplitude verdict False is not"),
])
def test_a_garbled_file_fails(tmp_path, data, message):
    with pytest.raises(verdicts.RelationsError, match=message):
        verdicts.read(verdict_file(tmp_path, data))


def test_a_failing_relation_is_a_finding_and_never_a_pass():
    part = {"part": "line through the origin", "measured": 0.2, "limit": 0.05, "text": "8.1 ps per stage",
            "holds": False}
    result = {"kits": {"hd": {"cell": "sky130_fd_sc_hd__clkbuf_8",
                              "stages": {"holds": False, "parts": {"rise": [part], "fall": [dict(part, holds=True)]}}}}}
    lines = verdicts.table_lines(result)
    assert lines[1].split()[-1] == "FAILS" and lines[2].split()[-1] == "holds"
    assert verdicts.findings(result) == ["finding: the stages relation fails on sky130_fd_sc_hd__clkbuf_8 "
                                         "(rise line through the origin: 8.1 ps per stage)"]
