import os
from pathlib import Path

import numpy as np
import pytest

from lojit.engine import pool
from lojit.library import characterize, driver
from lojit.engine.cache import VectorCache, deck_for_key, point_key

SHAPE = driver.load_kit(Path(__file__).parent.parent / "grids", "hd", 25.0)


def deck_text(path):
    return f"* test deck\n.include \"{path}\"\nV1 a 0 dc 1\n.end\n"


def key_of(path, commands=("alter V1 dc = 1.0",), temperature=25.0, step=1e-12, version="ngspice-45"):
    return point_key(deck_for_key(deck_text(path)), list(commands), temperature, step, version)


def test_same_deck_hits(tmp_path):
    include = tmp_path / "cell.spice"
    include.write_text("R1 a 0 1k\n")
    cache = VectorCache(tmp_path / "cache")
    vectors = {"time": np.array([0.0, 1.0]), "output": np.array([0.0, 1.8])}
    cache.put(key_of(include), vectors)
    again = cache.get(key_of(include))
    assert cache.hits == 1 and cache.misses == 0
    assert np.array_equal(again["output"], vectors["output"])


def test_include_is_keyed_by_content_not_path(tmp_path):
    first = tmp_path / "a.spice"
    second = tmp_path / "b.spice"
    first.write_text("R1 a 0 1k\n")
    second.write_text("R1 a 0 1k\n")
    assert key_of(first) == key_of(second)


def test_changed_include_misses(tmp_path):
    include = tmp_path / "cell.spice"
    include.write_text("R1 a 0 1k\n")
    cache = VectorCache(tmp_path / "cache")
    cache.put(key_of(include), {"time": np.array([0.0, 1.0])})
    include.write_text("R1 a 0 2k\n")
    from lojit.engine import cache as cache_module
    cache_module._file_hashes.clear()
    assert cache.get(key_of(include)) is None


def test_nested_include_change_misses(tmp_path):
    inner = tmp_path / "inner.spice"
    outer = tmp_path / "outer.spice"
    inner.write_text("R1 a 0 1k\n")
    outer.write_text(".include inner.spice\n")
    before = key_of(outer)
    inner.write_text("R1 a 0 3k\n")
    from lojit.engine import cache as cache_module
    cache_module._file_hashes.clear()
    assert key_of(outer) != before


@pytest.mark.parametrize("change", [
    {"commands": ("alter V1 dc = 1.1",)},
    {"temperature": -40.0},
    {"step": 0.5e-12},
    {"version": "ngspice-44"},
])
def test_every_part_of_the_key_counts(tmp_path, change):
    include = tmp_path / "cell.spice"
    include.write_text("R1 a 0 1k\n")
    assert key_of(include, **change) != key_of(include)


def test_missing_include_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        deck_for_key(deck_text(tmp_path / "absent.spice"))


class CachedDeck:
    """Stands in for a CellDeck whose every point is already in the cache."""

    def __init__(self, header):
        self.header = header
        self.shape = SHAPE
        self.cell = "cached"
        self.reruns = 0
        self.runs = 0

        self.hits = 0
        self.doublings = 0
        self.points = 0
        self.progress = None

    def simulate(self, related_pin, vdd, t2080, window, load, pin, state, max_step, rising, finished=None):
        _, stop = characterize.edge_timing(self.shape, t2080, window)
        points = driver.stretched(self.shape, t2080, characterize.START)
        times = [t for t, _ in points]
        levels = [vdd * (s if rising else 1.0 - s) for _, s in points]
        time = np.linspace(0.0, stop, 20001)
        v_in = np.interp(time, times, levels)
        # output: the input 40 ps later, smoothed over three samples
        v_out = np.interp(time - 40e-12, times, levels)
        v_out = np.convolve(np.pad(v_out, 1, mode="edge"), np.ones(3) / 3, mode="valid")
        return {"time": time, "input": v_in, "output": v_out, "current": np.zeros_like(time)}, stop


def test_figures_are_measured_again_from_cached_vectors():
    header = {"slew_derate_from_library": 1.0}
    for sense in ("rise", "fall"):
        header.update({f"input_threshold_pct_{sense}": 50.0, f"output_threshold_pct_{sense}": 50.0,
                       f"slew_lower_threshold_pct_{sense}": 20.0, f"slew_upper_threshold_pct_{sense}": 80.0})
    deck = CachedDeck(header)
    first = characterize.measure_point(deck, "A", 1.8, 0.05, 0.001, "X", "(A)", {}, 1.0)
    assert first["edges"]["rise"]["delay"] == pytest.approx(40e-12, abs=0.5e-12)
    # a changed measurement (an output threshold of 40%) takes effect on the same vectors
    deck.header = dict(header, output_threshold_pct_rise=40.0)
    second = characterize.measure_point(deck, "A", 1.8, 0.05, 0.001, "X", "(A)", {}, 1.0)
    assert second["edges"]["rise"]["delay"] < first["edges"]["rise"]["delay"] - 5e-12
    assert second["edges"]["fall"]["delay"] == pytest.approx(first["edges"]["fall"]["delay"], abs=1e-15)


# ROUND TRIP THROUGH THE CACHE

CASES = os.path.join(os.path.dirname(__file__), "cases")
BUFFER = {"ports": ["A", "VGND", "VNB", "VPB", "VPWR", "X"], "inputs": ["A"], "outputs": {"X": "(A)"}}


def _cached_point(cache_dir, output_threshold):
    header = {"slew_derate_from_library": 1.0}
    for sense in ("rise", "fall"):
        header.update({f"input_threshold_pct_{sense}": 50.0, f"output_threshold_pct_{sense}": 50.0,
                       f"slew_lower_threshold_pct_{sense}": 20.0, f"slew_upper_threshold_pct_{sense}": 80.0})
    header["output_threshold_pct_rise"] = output_threshold
    deck = characterize.CellDeck("lojit_test__rcbuf_1", BUFFER, os.path.join(CASES, "cell_rc.spice"),
                                 os.path.join(CASES, "models_none.lib"), "tt", header, 25.0,
                                 VectorCache(cache_dir), 1.8, SHAPE)
    point = characterize.measure_point(deck, "A", 1.8, 0.1, 0.01, "X", "(A)", {}, 1.0)
    return {"runs": deck.runs, "hits": deck.hits, "rise": point["edges"]["rise"]["delay"],
            "fall": point["edges"]["fall"]["delay"], "files": len(list(Path(cache_dir).rglob("*.npz")))}


@pytest.mark.spice
def test_a_warm_cache_serves_vectors_and_the_figures_are_measured_again(tmp_path):
    cache_dir = str(tmp_path / "cache")
    results = []
    # each session in its own process, as libngspice keeps global state
    for threshold in (50.0, 40.0):
        [(_, result)] = pool.run_all(_cached_point, [(f"t{int(threshold)}", (cache_dir, threshold))], 1,
                                     str(tmp_path / "run"))
        assert result["ok"], result.get("error")
        results.append(result["value"])
    cold, warm = results
    assert (cold["runs"], cold["hits"], cold["files"]) == (2, 0, 2)
    assert (warm["runs"], warm["hits"], warm["files"]) == (0, 2, 2)
    # only vectors were cached: the 40% threshold moves the rising delay and leaves the falling one
    assert warm["rise"] < cold["rise"] - 5e-12
    assert warm["fall"] == pytest.approx(cold["fall"], abs=1e-15)


# WHOLE-DECK TRANSIENTS (lojit spice and lojit pathcheck)

RC_DECK = "* rc\nV1 in 0 PWL(0 0 0.1n 1)\nR1 in out {resistance}\nC1 out 0 1p\n.end\n"


def _whole_deck(cache_dir, resistance, probes, refuse_simulation):
    from lojit.engine import ngspice
    if refuse_simulation:
        def refused(self, text):
            raise AssertionError("the deck was simulated, not read back")
        ngspice.NgSpice.circuit = refused
    result = ngspice.transient(RC_DECK.format(resistance=resistance), 1e-11, 4e-9, probes, cache_dir)
    return {"cached": result["cached"], "cpu_s": result["cpu_s"], "names": sorted(result["vectors"]),
            "out_end": float(result["vectors"]["out"][-1]), "length": len(result["vectors"]["time"]),
            "files": len(list(Path(cache_dir).rglob("*.npz")))}


def whole_deck(tmp_path, resistance="1k", probes=("in", "out"), refuse_simulation=False):
    task = ("rc", (str(tmp_path / "cache"), resistance, list(probes), refuse_simulation))
    [(_, result)] = pool.run_all(_whole_deck, [task], 1, str(tmp_path / "run"))
    assert result["ok"], result.get("error")
    return result["value"]


@pytest.mark.spice
def test_a_whole_deck_transient_is_read_back_from_the_cache(tmp_path):
    cold = whole_deck(tmp_path)
    warm = whole_deck(tmp_path, refuse_simulation=True)
    assert (cold["cached"], warm["cached"]) == (False, True)
    assert cold["files"] == warm["files"] == 1
    assert warm["cpu_s"] == cold["cpu_s"] and warm["length"] == cold["length"]
    assert warm["names"] == ["in", "out", "time"]
    # four time constants of 1 ns: the output is within 2% of the step
    assert warm["out_end"] == pytest.approx(cold["out_end"]) == pytest.approx(1 - np.exp(-3.9), abs=0.01)


@pytest.mark.spice
@pytest.mark.parametrize("change", [{"resistance": "2k"}, {"probes": ("out",)}])
def test_another_deck_or_probe_list_is_simulated_again(tmp_path, change):
    whole_deck(tmp_path)
    again = whole_deck(tmp_path, **change)
    assert again["cached"] is False and again["files"] == 2


def test_a_relative_cache_folder_is_refused(tmp_path):
    from lojit.engine import ngspice
    with pytest.raises(ValueError, match="absolute path"):
        ngspice.transient(RC_DECK.format(resistance="1k"), 1e-11, 4e-9, ["out"], "build/cache")


@pytest.mark.parametrize("command", ["spice", "pathcheck"])
def test_the_commands_give_workers_an_absolute_cache_folder(tmp_path, monkeypatch, command):
    from lojit.clock import pathcheck, spice
    seen = []

    def record(function, tasks, jobs, run_root, done=None):
        seen.extend(arguments[-1] for _, arguments in tasks)
        raise KeyboardInterrupt
    monkeypatch.setattr(pool, "run_all", record)
    monkeypatch.chdir(tmp_path)
    args = type("Args", (), {"out": "build", "jobs": 1})()
    with pytest.raises(KeyboardInterrupt):
        if command == "spice":
            spice.simulate({"period_ns": 1.25, "spice": {"stage_supply_nets": ["vpwr_1"]}}, "c",
                           {"frequency_hz": 1e8, "amplitude_v": 0.04}, {0.0: "deck"}, "dc",
                           {"stop_ns": 10.0}, {"rise": {"sta_delay_ns": 0.5}, "fall": {"sta_delay_ns": 0.5}}, args)
        else:
            def check(folder, amplitudes, run_root, jobs=None, cache_root=None, temperature=None):
                seen.append(cache_root)
                raise KeyboardInterrupt
            monkeypatch.setattr(pathcheck, "check_chain", check)
            pathcheck.main(["build/chain/none"])
    assert seen and all(Path(path).is_absolute() and Path(path) == tmp_path / "build" / "cache" for path in seen)
