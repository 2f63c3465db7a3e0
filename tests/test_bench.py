import sys
import time
from pathlib import Path

import pytest

from lojit.engine import pool

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench  # noqa: E402

LABEL = bench.TRANSIENT[1]
RC_DECK = "* rc\nV1 in 0 PWL(0 0 0.1n 1)\nR1 in out 1k\nC1 out 0 1p\n.end\n"


# RUSAGE LINES

@pytest.mark.parametrize("line, seconds", [("Transient analysis time = 0.215142", 0.215142),
                                           ("Transient analysis time = 0", 0.0),
                                           ("Transient analysis time= 9.5795E-05 ", 9.5795e-05)])
def test_a_good_line_is_read(line, seconds):
    assert bench.rusage_seconds([line], LABEL) == seconds


@pytest.mark.parametrize("lines", [
    [],
    ["Total analysis time (seconds) = 0.215402"],
    ["Transient analysis time = 0.21x5"],
    ["Transient analysis time = "],
    ["Transient analysis time = nan"],
    ["Transient analysis time = 0.215142", "Transient analysis time = 0.215142"],
    ["Transient analysis time = 0.215142", "Total analysis time (seconds) = 0.215402"],
], ids=["missing", "other figure", "garbled", "no number", "not a number", "repeated", "extra line"])
def test_anything_but_one_good_line_is_refused(lines):
    with pytest.raises(bench.BenchError):
        bench.rusage_seconds(lines, LABEL)


# A REAL RC DECK

def _rc_transients(count):
    from lojit.engine.ngspice import NgSpice
    record = bench.new_record()
    bench.install(record)
    spice = NgSpice()
    spice.circuit(RC_DECK)
    wall = []
    for _ in range(count):
        started = time.perf_counter()
        spice.run_tran(1e-12, 4e-9, 1e-12)
        wall.append(time.perf_counter() - started)
        spice.destroy_plots()

    def half_run():
        return len(spice.vector("time")) >= 2000

    spice.run_tran(1e-12, 4e-9, 1e-12, every=500, finished=half_run)
    spice.destroy_plots()
    return {"analysis": record["analysis"], "wall": wall, "loads": len(record["loads"]),
            "accepted": record["accepted"], "rejected": record["rejected"], "iterations": record["iterations"],
            "bound": record["bound_points"]}


@pytest.mark.spice
def test_each_transient_gets_its_own_analysis_time(tmp_path):
    [(_, result)] = pool.run_all(_rc_transients, [("rc", (3,))], 1, str(tmp_path / "run"))
    assert result["ok"], result.get("error")
    value = result["value"]
    assert value["loads"] == 1 and len(value["analysis"]) == 4 and len(value["wall"]) == 3
    # ngspice 45 times its analysis by the clock on the wall, so the bound is the run's wall time
    # (its CPU time falls short of it whenever the worker waits for a core). The figure adds up
    # over the session, so a later run read whole would exceed that bound.
    for analysis, wall in zip(value["analysis"], value["wall"]):
        assert 0 < analysis < wall
    # By hand: 4 ns at a 1 ps step bound is 4000 points, and the first steps start smaller. A run
    # that ends at the check of its 2000th point is counted to there, its pauses included.
    assert value["bound"] == [pytest.approx(4000)] * 4
    assert all(4000 <= accepted <= 4050 for accepted in value["accepted"][:3])
    assert value["accepted"][3] == 2000
    assert value["rejected"] == [0] * 4
    assert all(accepted <= iterations <= 4 * accepted
               for accepted, iterations in zip(value["accepted"], value["iterations"]))
