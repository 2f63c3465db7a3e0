import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import busy  # noqa: E402

STAT = """cpu  400 0 100 1500 0 0 0 0 0 0
cpu0 200 0 50 700 50 0 0 0 0 0
cpu1 200 0 50 800 0 0 0 0 0 0
intr 12345
"""


def test_busy_and_total_jiffies_of_each_core():
    assert busy.read_counters(STAT, [0, 1]) == {0: (250, 1000), 1: (250, 1050)}


@pytest.mark.parametrize("text, message", [
    (STAT.replace("cpu1 200", "cpu1 2x0"), "cannot be read"),
    (STAT.replace("cpu1 200 0 50 800 0 0 0 0 0 0", "cpu1 200 0 50 800 0"), "not at least 8"),
    (STAT.replace("cpu1", "cpuX"), "cannot be read"),
    ("", "no line for core 0, 1"),
])
def test_a_garbled_or_missing_core_line_fails(text, message):
    with pytest.raises(busy.BusyError, match=message):
        busy.read_counters(text, [0, 1])


def test_busy_cores_between_two_readings():
    before = {0: (100, 1000), 1: (100, 1000)}
    after = {0: (190, 1100), 1: (125, 1100)}
    assert busy.busy_cores(before, after) == pytest.approx(0.9 + 0.25)


def test_counters_that_go_backwards_fail():
    with pytest.raises(busy.BusyError, match="went backwards"):
        busy.busy_cores({0: (100, 1000)}, {0: (90, 1100)})


@pytest.mark.parametrize("samples, last_full, first_short", [
    ([(5, 8.0), (10, 7.6), (15, 7.4), (20, 3.0)], 10, 15),
    ([(5, 7.4), (10, 7.9), (15, 8.0), (20, 3.0)], 15, 5),
])
def test_the_last_full_and_first_short_samples_in_both_orders(samples, last_full, first_short):
    figures = busy.summary(samples, 8)
    assert figures["last_full_s"] == last_full and figures["first_short_s"] == first_short
    assert figures["wall_s"] == 20 and figures["full_share"] == pytest.approx(0.5)
    assert figures["mean_busy"] == pytest.approx(sum(value for _, value in samples) / 4)


def test_a_run_without_a_sample_fails():
    with pytest.raises(busy.BusyError, match="before the first sample"):
        busy.summary([], 8)


def test_minutes_take_the_samples_that_end_in_them():
    assert busy.minute_rows([(30, 8.0), (60, 6.0), (90, 2.0)]) == [(0, 7.0), (1, 2.0)]
