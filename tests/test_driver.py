import hashlib
import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from lojit.library import corners, driver, liberty, scale
from lojit.engine.cache import deck_for_key

ROOT = Path(__file__).resolve().parents[1]
KITS = {"hd": 1.0, "hdll": 0.75}


def edge(time, middle=0.5, width=0.05):
    """A smooth monotonic edge from 0 to 1 with long tails."""
    return 0.5 * (1 + np.tanh((np.asarray(time) - middle) / width))


def ramp(time, start=0.3, length=0.4):
    return np.clip((np.asarray(time) - start) / length, 0.0, 1.0)


def shape_of(points, **extra):
    data = {"cell": "sky130_fd_sc_hd__clkinv_4", "points": points, "ratio_10_90_to_20_80": 1.4,
            "rise_fall_difference": 0.1, "deck_sha256": "0" * 64, "pulse_transitions": 3}
    data.update(extra)
    return data


def by_temperature(*shapes):
    """A shape file of one kit: the common keys and each shape under its temperature."""
    shared = ("cell",)
    data = {key: shapes[0][key] for key in shared if key in shapes[0]}
    data["shapes"] = {corners.temperature_tag(shape["temp"]): {key: value for key, value in shape.items()
                                                               if key not in shared} for shape in shapes}
    return data


def write(tmp_path, data, name="hd_driver.json"):
    path = tmp_path / name
    if isinstance(data, dict) and "shapes" not in data:
        data = by_temperature(dict({"temp": 25.0}, **data))
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


# NORMALISATION

def test_a_straight_ramp_gives_the_ramp_ratio():
    time = np.linspace(0.0, 1.0, 1001)
    times = driver.normalised_times(time, ramp(time))
    points, difference = driver.averaged(times, times)
    assert driver.ratio_10_90(points) == pytest.approx(0.8 / 0.6, abs=1e-4)
    assert difference == 0.0
    assert driver.pulse_transitions(points) == 2


def test_uneven_sampling_normalises_to_the_same_points():
    even = np.linspace(0.0, 1.0, 4001)
    rng = np.random.default_rng(7)
    uneven = np.sort(np.concatenate(([0.0, 1.0], rng.uniform(0.0, 1.0, 2500))))
    first = driver.normalised_times(even, edge(even))
    second = driver.normalised_times(uneven, edge(uneven))
    assert np.max(np.abs(first - second)) < 2e-3
    assert first[driver.LEVELS.index(0.5)] == 0.0 and second[driver.LEVELS.index(0.5)] == 0.0


def test_a_falling_edge_is_mirrored():
    time = np.linspace(0.0, 1.0, 2001)
    rising = driver.normalised_times(time, driver.share_of_swing(1.8 * edge(time), 0.0, 1.8, True))
    falling = driver.normalised_times(time, driver.share_of_swing(1.8 * (1 - edge(time)), 0.0, 1.8, False))
    assert np.max(np.abs(rising - falling)) < 1e-6


@pytest.mark.parametrize("dip, passes", [(0.0009, True), (0.0011, False)])
def test_an_edge_that_falls_back_is_refused(dip, passes):
    time = np.linspace(0.0, 1.0, 20001)
    share = edge(time)
    # a step back of the given depth early in the edge, where it rises slowly
    share = np.where(time > 0.375, share - dip * (time < 0.385), share)
    if passes:
        driver.normalised_times(time, share)
    else:
        with pytest.raises(driver.ShapeError, match="not monotonic"):
            driver.normalised_times(time, share)


@pytest.mark.parametrize("top, passes", [(0.9951, True), (0.9949, False)])
def test_an_edge_must_end_within_half_a_percent_of_its_rail(top, passes):
    time = np.linspace(0.0, 1.0, 2001)
    share = top * ramp(time)
    if passes:
        driver.normalised_times(time, share)
    else:
        with pytest.raises(driver.ShapeError, match="ends at"):
            driver.normalised_times(time, share)


@pytest.mark.parametrize("bottom, passes", [(0.0049, True), (0.0051, False)])
def test_an_edge_must_start_within_half_a_percent_of_its_rail(bottom, passes):
    time = np.linspace(0.0, 1.0, 2001)
    share = bottom + (1 - bottom) * ramp(time)
    if passes:
        driver.normalised_times(time, share)
    else:
        with pytest.raises(driver.ShapeError, match="starts at"):
            driver.normalised_times(time, share)


@pytest.mark.parametrize("where", [0, -1])
def test_the_rise_fall_difference_is_the_largest_at_any_level(where):
    rise = np.linspace(-1.0, 2.0, len(driver.LEVELS))
    fall = rise + 0.01
    fall[where] += 0.3
    fall[len(driver.LEVELS) // 3] += 0.2
    _, difference = driver.averaged(rise, fall)
    assert difference == pytest.approx(0.31)


# SHAPE FILE

def test_the_committed_shapes_load_at_every_temperature():
    for kit in KITS:
        shapes = driver.load_all(ROOT / "grids", kit)
        assert sorted(shapes) == sorted(driver.TEMPERATURES)
        for temperature, shape in shapes.items():
            assert shape["temp"] == temperature
            assert shape["first"] < -0.8 and shape["last"] > 2.2
            assert 1.46 <= shape["ratio_10_90_to_20_80"] <= 1.51
            assert shape["pulse_transitions"] == 3
            assert "Generated by lojit driver" in shape["generated"]
        # the cold edge has the shorter tails from 1% to 99%
        spans = {t: driver.time_at(shape["points"], 0.99) - driver.time_at(shape["points"], 0.01)
                 for t, shape in shapes.items()}
        assert spans[-40.0] < spans[25.0] < spans[125.0]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("temperature", driver.TEMPERATURES)
def test_the_committed_shape_comes_from_the_deck_of_today(kit, temperature):
    # a change to the deck template, the netlist or the models needs make refine again
    if not (ROOT / "build" / "cells.json").is_file():
        pytest.skip("build/cells.json is not built (make cells)")
    data = scale.load_cells(str(ROOT / "build" / "cells.json"))
    _, _, deck = driver.shape_of_kit(data, kit, "clkinv_4", temperature, root=str(ROOT))
    assert f".option temp={temperature:g}" in deck
    committed = driver.load_kit(ROOT / "grids", kit, temperature)
    assert hashlib.sha256(deck_for_key(deck).encode()).hexdigest() == committed["deck_sha256"]


def test_a_missing_shape_file_fails(tmp_path):
    with pytest.raises(driver.ShapeError, match="missing; make refine"):
        driver.load_kit(tmp_path, "hd", 25.0)


def test_a_garbled_shape_file_fails(tmp_path):
    with pytest.raises(driver.ShapeError, match="cannot be read"):
        driver.load(write(tmp_path, '{"points": [[0, 0], '), 25.0)


def test_a_file_of_one_shape_without_temperatures_fails(tmp_path):
    path = tmp_path / "hd_driver.json"
    path.write_text(json.dumps(shape_of(GOOD)))
    with pytest.raises(driver.ShapeError, match="holds no shapes by temperature"):
        driver.load(path, 25.0)


def test_each_temperature_loads_its_own_shape_and_a_missing_one_fails(tmp_path):
    cold = dict(shape_of(GOOD), temp=-40.0)
    warm = dict(shape_of([[-1.5, 0.0], [-0.5, 0.2], [0.0, 0.5], [0.5, 0.8], [2.5, 1.0]]), temp=25.0)
    path = write(tmp_path, by_temperature(warm, cold))
    assert driver.load(path, -40.0)["span"] == 3.0
    assert driver.load(path, 25.0)["span"] == 4.0
    assert sorted(driver.load_all(tmp_path, "hd")) == [-40.0, 25.0]
    with pytest.raises(driver.ShapeError, match="no shape at 125 C"):
        driver.load(path, 125.0)


def test_a_shape_under_another_temperature_fails(tmp_path):
    data = by_temperature(dict(shape_of(GOOD), temp=25.0))
    data["shapes"]["n40C"] = data["shapes"].pop("025C")
    with pytest.raises(driver.ShapeError, match="gives the temperature 25"):
        driver.load(write(tmp_path, data), -40.0)


GOOD = [[-1.0, 0.0], [-0.5, 0.2], [0.0, 0.5], [0.5, 0.8], [2.0, 1.0]]


@pytest.mark.parametrize("tag, entry, message", [
    ("n40C", None, "under n40C gives the temperature None"),
    ("n40C", [[-1.0, 0.0], [2.0, 1.0]], "under n40C gives the temperature None"),
    ("n40C", {"points": GOOD}, "under n40C gives the temperature None"),
    ("n40C", {"points": GOOD, "temp": "-40"}, "under n40C gives the temperature '-40'"),
    ("n40C", {"points": GOOD, "temp": 25.0}, "under n40C gives the temperature 25.0"),
    ("n40C", {"points": GOOD, "temp": float("nan")}, "under n40C gives the temperature nan"),
    ("m40C", {"points": GOOD, "temp": -40.0}, "under m40C gives the temperature -40.0"),
])
def test_an_entry_that_is_not_a_shape_at_its_temperature_fails(tmp_path, tag, entry, message):
    # the file is refused whole: its good 25 C shape does not load either
    data = by_temperature(dict(shape_of(GOOD), temp=25.0))
    data["shapes"][tag] = entry
    path = write(tmp_path, data)
    for temperature in (25.0, -40.0):
        with pytest.raises(driver.ShapeError, match=message):
            driver.load(path, temperature)


@pytest.mark.parametrize("points, message", [
    ([[-1.0, 0.0], [-0.5, 0.2], [0.0, 0.5], [0.5, 0.8], [0.4, 0.9], [2.0, 1.0]], "not monotonic"),
    ([[-1.0, 0.0], [-0.5, 0.2], [0.0, 0.5], [0.5, 0.8], [1.0, 0.75], [2.0, 1.0]], "not monotonic"),
    ([[-1.0, 0.0], [-0.5, 0.2], [0.0, 0.5], [0.5, 0.8], [2.0, 0.99]], "truncated"),
    ([[-1.0, 0.01], [-0.5, 0.2], [0.0, 0.5], [0.5, 0.8], [2.0, 1.0]], "truncated"),
    ([[-1.0, 0.0], [-0.5, 0.2], [0.1, 0.5], [0.5, 0.8], [2.0, 1.0]], "not normalised"),
    ([[-1.0, 0.0], [-0.6, 0.2], [0.0, 0.5], [0.5, 0.8], [2.0, 1.0]], "not normalised"),
    ([[-1.0, 0.0], [-0.5, 0.25], [0.0, 0.5], [0.5, 0.8], [2.0, 1.0]], "no point at 0.2"),
    ([[-1.0, 0.0], [-0.5, 0.2], [0.0, 0.5], [2.0, 1.0]], "at least five"),
    ([[-1.0, 0.0], [-0.5, 0.2], [0.0, "x"], [0.5, 0.8], [2.0, 1.0]], "at least five"),
])
def test_a_bad_shape_fails(tmp_path, points, message):
    with pytest.raises(driver.ShapeError, match=message):
        driver.load(write(tmp_path, shape_of(points)), 25.0)


def test_a_shape_without_a_field_fails(tmp_path):
    data = shape_of(GOOD)
    del data["deck_sha256"]
    with pytest.raises(driver.ShapeError, match="has no deck_sha256"):
        driver.load(write(tmp_path, data), 25.0)


def test_a_good_shape_loads_with_its_span(tmp_path):
    shape = driver.load(write(tmp_path, shape_of(GOOD)), 25.0)
    assert (shape["first"], shape["last"], shape["span"]) == (-1.0, 2.0, 3.0)


# STRETCH

@pytest.mark.parametrize("kit", KITS)
def test_the_stretch_follows_the_derate(kit):
    header = json.loads((ROOT / "tests" / "cases" / f"liberty_header_{kit}.json").read_text())
    assert header["slew_derate_from_library"] == KITS[kit]
    assert driver.edge_2080(0.282, header) == pytest.approx(0.282 * KITS[kit])
    shape = driver.check_shape(shape_of(GOOD), "case")
    points = driver.stretched(shape, driver.edge_2080(0.2, header), 0.05)
    assert points[0] == (0.05, 0.0)
    assert points[3][0] - points[1][0] == pytest.approx(0.2 * KITS[kit])


@pytest.mark.parametrize("slew", [0.0, -1e-12, float("nan")])
def test_the_stretch_refuses_a_slew_that_is_not_positive(slew):
    header = json.loads((ROOT / "tests" / "cases" / "liberty_header_hd.json").read_text())
    with pytest.raises(driver.ShapeError, match="positive"):
        driver.edge_2080(slew, header)


def test_the_stretch_refuses_other_slew_thresholds():
    header = {"slew_derate_from_library": 1.0, "slew_lower_threshold_pct_rise": 10.0,
              "slew_upper_threshold_pct_rise": 90.0, "slew_lower_threshold_pct_fall": 10.0,
              "slew_upper_threshold_pct_fall": 90.0}
    with pytest.raises(driver.ShapeError, match="normalised to"):
        driver.edge_2080(0.1, header)
    with pytest.raises(driver.ShapeError, match="positive"):
        driver.edge_2080(0.0, dict(header, slew_lower_threshold_pct_rise=20.0))


def test_the_pwl_is_flat_past_both_ends():
    shape = driver.check_shape(shape_of(GOOD), "case")
    values = [float(item) for item in driver.pwl_arguments(shape).split(",")]
    pairs = list(zip(values[0::2], values[1::2]))
    assert pairs[0] == (-1.0 - driver.PAD, 0.0) and pairs[1] == (-1.0, 0.0)
    assert pairs[-2] == (2.0, 1.0) and pairs[-1] == (2.0 + driver.PAD, 1.0)


def test_liberty_rows_are_the_shape_times_slew_and_derate():
    shape = driver.check_shape(shape_of(GOOD), "case")
    waveform = driver.liberty_waveform(shape, [0.1, 1.5], 0.75)
    assert waveform["index_2"] == [0.0, 0.2, 0.5, 0.8, 1.0]
    assert waveform["values"][1] == pytest.approx([0.0, 0.5 * 1.125, 1.125, 1.5 * 1.125, 3.0 * 1.125])


def measured_run(monkeypatch, temperature, vdd=1.8, points=GOOD):
    """driver.main with one hd shape measured at this temperature, no ngspice run."""
    monkeypatch.setattr(scale, "load_cells", lambda path: {"kits": {"hd": {}}})
    common = driver.common_record("hd", "sky130_fd_sc_hd__clkinv_4", vdd)
    shape = {key: value for key, value in shape_of(points).items() if key != "cell"}
    shape["temp"] = temperature
    asked = []

    def run_all(function, tasks, jobs, run_root, done=None):
        asked.extend(name for name, _ in tasks)
        return [(name, {"ok": True, "value": {"common": common, "shape": shape}}) for name, _ in tasks]

    monkeypatch.setattr(driver.pool, "run_all", run_all)
    return asked


def run_driver(tmp_path, temperature):
    return driver.main(["--lib=hd", f"--temp={temperature:g}", "--out", str(tmp_path / "grids"),
                        "--signoff", str(tmp_path / "signoff"), "--run", str(tmp_path / "run")])


def test_a_run_at_one_temperature_keeps_the_shapes_at_the_others(tmp_path, monkeypatch):
    (tmp_path / "grids").mkdir()
    (tmp_path / "signoff").mkdir()
    warm = [[-1.5, 0.0], [-0.5, 0.2], [0.0, 0.5], [0.5, 0.8], [2.5, 1.0]]
    asked = measured_run(monkeypatch, 25.0, points=warm)
    assert run_driver(tmp_path, 25.0) == 0
    assert asked == ["driver__hd__025C"]
    asked = measured_run(monkeypatch, -40.0)
    assert run_driver(tmp_path, -40.0) == 0
    assert asked == ["driver__hd__n40C"]
    shapes = driver.load_all(tmp_path / "grids", "hd")
    assert sorted(shapes) == [-40.0, 25.0]
    assert shapes[25.0]["span"] == 4.0 and shapes[-40.0]["span"] == 3.0
    for temperature in (25.0, -40.0):
        assert driver.signoff_path(tmp_path / "signoff", "hd", temperature).is_file()


def test_a_run_from_another_chain_leaves_the_file_as_it_was(tmp_path, monkeypatch, capsys):
    (tmp_path / "grids").mkdir()
    (tmp_path / "signoff").mkdir()
    measured_run(monkeypatch, 25.0)
    assert run_driver(tmp_path, 25.0) == 0
    before = driver.shape_path(tmp_path / "grids", "hd").read_text()
    measured_run(monkeypatch, -40.0, vdd=1.7)
    assert run_driver(tmp_path, -40.0) == 1
    assert "measured with other vdd" in capsys.readouterr().err
    assert driver.shape_path(tmp_path / "grids", "hd").read_text() == before
    assert not driver.signoff_path(tmp_path / "signoff", "hd", -40.0).exists()


# ONE SHAPE EVERYWHERE

def libraries():
    found = sorted((ROOT / "libs").glob("*/*/*.lib"))
    build = ROOT / "build" / "lib"
    if build.is_dir():
        # single-cell and merged libraries, those of scale --at and of the plain netlists among them
        found += sorted(build.glob("*/*/*.lib")) + sorted(build.glob("*/*/*/*.lib")) + \
            sorted(build.glob("*/lojit_*.lib"))
    return found


def configuration_corners(path):
    """(set, corner) of a sign-off configuration, its included corner files read under each set."""
    data = tomllib.loads(path.read_text())
    include = data["include"]
    include = [include] if isinstance(include, str) else include
    found = [("any", corner) for corner in data.get("corner", [])]
    for name in include:
        for value in ("ci", "release") if "$set" in name else ("any",):
            part = ROOT / name.replace("$set", value)
            if part.is_file():
                found += [(value, corner) for corner in tomllib.loads(part.read_text()).get("corner", [])]
    return include, found


def test_shape_libraries_and_configurations_agree():
    shapes = {kit: driver.load_all(ROOT / "grids", kit) for kit in KITS}

    # each temperature's sign-off include holds that temperature's shape
    for kit, by_temperature in shapes.items():
        for temperature, shape in by_temperature.items():
            included = tomllib.loads(driver.signoff_path(ROOT / "signoff", kit, temperature).read_text())
            assert included["models"]["waveform"] == driver.signoff_waveform(shape), (kit, temperature)

    # a configuration includes the shape of the one temperature that all its corners are at
    configurations = sorted((ROOT / "signoff").glob("sky130*.toml"))
    assert len(configurations) >= 9
    for path in configurations:
        include, found = configuration_corners(path)
        kit = "hdll" if "sky130hdll" in path.name else "hd"
        named = [name for name in include if name.startswith(f"signoff/{kit}_driver_")]
        assert len(named) == 1, path.name
        temperatures = {float(corner["temp"]) for _, corner in found}
        assert len(temperatures) == 1 and found, (path.name, temperatures)
        assert named[0] == f"signoff/{driver.signoff_path('', kit, temperatures.pop()).name}", path.name

    # every written library, committed samples and the build, carries its own temperature's shape
    paths = libraries()
    assert len(paths) >= 12
    temperatures = set()
    for path in paths:
        kit = "hdll" if "hdll" in path.parts else "hd"
        read = liberty.read_library(str(path))
        temperature = read["header"]["nom_temperature"]
        temperatures.add(temperature)
        waveform = read["header"]["driver_waveform"]
        derate = read["header"]["slew_derate_from_library"]
        expected = driver.liberty_waveform(shapes[kit][temperature], waveform["index_1"], derate)
        assert waveform["index_2"] == expected["index_2"], path
        assert np.allclose(waveform["values"], expected["values"], rtol=2e-9, atol=1e-12), path
        for cell in read["cells"].values():
            assert cell["driver_waveform_rise"] == cell["driver_waveform_fall"] == waveform["name"], path
    # the CI sample and the release are built at every temperature that has a shape
    if (ROOT / "build" / "lib").is_dir():
        assert temperatures == set(driver.TEMPERATURES)


@pytest.mark.parametrize("kit", KITS)
def test_one_waveform_row_by_hand(kit):
    # hd buf_4 at the index slew 0.282311 ns: the 80% point lies 0.5257 20-80% times after 50%
    path = ROOT / "libs" / kit / "tt_025C_1v80" / f"sky130_fd_sc_{kit}__buf_4.lib"
    waveform = liberty.read_library(str(path))["header"]["driver_waveform"]
    row = waveform["index_1"].index(0.282311)
    shape = json.loads((ROOT / "grids" / f"{kit}_driver.json").read_text())["shapes"]["025C"]["points"]
    first = shape[0][0]
    at_20, at_50, at_80 = (next(t for t, s in shape if s == share) for share in (0.2, 0.5, 0.8))
    values = dict(zip(waveform["index_2"], waveform["values"][row]))
    assert values[0.8] - values[0.2] == pytest.approx(0.282311 * KITS[kit] * (at_80 - at_20), rel=1e-6)
    assert values[0.5] == pytest.approx(0.282311 * KITS[kit] * (at_50 - first), rel=1e-6)
    # the late tail tells a rising shape from a mirrored one
    assert values[1.0] - values[0.5] > 2 * (values[0.5] - values[0.0])


# INPUT EDGE IN NGSPICE

EDGE_SCRIPT = """
import json, sys
from lojit.engine import measure
from lojit.library import characterize, driver, kitlib
from lojit.engine.cache import VectorCache
kit, slew = sys.argv[1], float(sys.argv[2])
data = json.load(open("build/cells.json"))
info = data["kits"][kit]
cell = info["cells"]["sky130_fd_sc_" + kit + "__buf_4"]
header = kitlib.read_header(info["liberty"].replace("$PDK_ROOT", __import__("os").environ["PDK_ROOT"]))
deck = characterize.CellDeck("sky130_fd_sc_" + kit + "__buf_4", cell, cell["netlists"]["extracted"],
                             data["models"]["lib"], data["models"]["section"], header, 25.0, None, info["vdd"],
                             driver.load_kit("grids", kit, 25.0))
t2080 = driver.edge_2080(slew * 1e-9, header)
found = {}
for rising in (True, False):
    vectors, stop = deck.simulate("A", 1.8, t2080, 0.5e-9, 0.005, "X", {}, 0.5e-12, rising)
    time, value = vectors["time"], vectors["input"]
    first, second = (0.36, 1.44) if rising else (1.44, 0.36)
    found["rise" if rising else "fall"] = {
        "start": float(value[0]), "end": float(value[-1]),
        "t2080": measure.crossing(time, value, second, rising) - measure.crossing(time, value, first, rising)}
print(json.dumps(found))
"""


@pytest.mark.spice
@pytest.mark.parametrize("kit", KITS)
def test_the_input_edge_by_hand(kit):
    # 20-80% time of the simulated input against index slew x derate, both edges
    if not (ROOT / "build" / "cells.json").is_file():
        pytest.skip("build/cells.json is not built (make cells)")
    done = subprocess.run([sys.executable, "-c", EDGE_SCRIPT, kit, "0.282311"], capture_output=True, text=True,
                          timeout=300, cwd=ROOT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stderr[-2000:]
    found = json.loads(done.stdout.strip().splitlines()[-1])
    for edge, (start, end) in (("rise", (0.0, 1.8)), ("fall", (1.8, 0.0))):
        assert found[edge]["start"] == pytest.approx(start, abs=1e-6)
        assert found[edge]["end"] == pytest.approx(end, abs=1e-6)
        assert found[edge]["t2080"] == pytest.approx(0.282311e-9 * KITS[kit], rel=2e-3)


# ENGINE

def test_commands_of_1024_bytes_are_refused():
    script = (
        "from lojit.engine.ngspice import NgSpice, SpiceError\n"
        "spice = NgSpice()\n"
        "lines = spice.command('echo ' + 'x' * 1018)\n"
        "assert any(len(line) == 1018 for line in lines), lines\n"
        "try:\n"
        "    spice.command('echo ' + 'x' * 1019)\n"
        "except SpiceError as error:\n"
        "    print('refused', error)\n"
        "else:\n"
        "    print('accepted')\n")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=120,
                          cwd=ROOT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stderr
    assert "refused command of 1024 bytes" in done.stdout
