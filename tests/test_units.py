import math

import pytest

from lojit.engine import units
from lojit.engine.units import UnitError


def close(a, b):
    return math.isclose(a, b, rel_tol=1e-12)


# EACH UNIT

@pytest.mark.parametrize("text, picofarads", [
    ("0.02pF", 0.02), ("20fF", 0.02), ("1nF", 1000.0), ("0.5uF", 5e5), ("1e-3pF", 0.001), ("2 fF", 0.002),
])
def test_capacitance(text, picofarads):
    assert close(units.capacitance_pf(text), picofarads)


@pytest.mark.parametrize("text, nanoseconds", [
    ("60ps", 0.06), ("1.25ns", 1.25), ("500fs", 0.0005), ("2us", 2000.0), (".5ns", 0.5),
])
def test_time(text, nanoseconds):
    assert close(units.time_ns(text), nanoseconds)


@pytest.mark.parametrize("text, period_ns, megahertz", [
    ("800MHz", 1.25, 800.0), ("1GHz", 1.0, 1000.0), ("400000kHz", 2.5, 400.0), ("1.25ns", 1.25, 800.0),
    ("2500ps", 2.5, 400.0),
])
def test_clock_as_frequency_or_period(text, period_ns, megahertz):
    period, frequency = units.clock(text)
    assert close(period, period_ns) and close(frequency, megahertz)


def test_split_names_the_quantity():
    assert units.split("20fF") == (pytest.approx(20e-15), "capacitance")
    assert units.split("800MHz") == (pytest.approx(800e6), "frequency")
    assert units.split("60ps") == (pytest.approx(60e-12), "time")


# ZERO, NEGATIVE AND GARBLED

@pytest.mark.parametrize("text", ["0pF", "0fF", "-20fF", "-0.02pF"])
def test_zero_and_negative_capacitance_fail(text):
    with pytest.raises(UnitError):
        units.capacitance_pf(text)


def test_zero_wire_is_allowed_only_when_asked():
    assert units.capacitance_pf("0fF", allow_zero=True) == 0.0
    with pytest.raises(UnitError, match="zero or more"):
        units.capacitance_pf("-1fF", allow_zero=True)
    assert units.capacitance_pf("1e-6fF", allow_zero=True) > 0


@pytest.mark.parametrize("text", ["0ps", "-60ps", "0ns"])
def test_zero_and_negative_time_fail(text):
    with pytest.raises(UnitError, match="greater than zero"):
        units.time_ns(text)


@pytest.mark.parametrize("text", ["0MHz", "-800MHz", "0ns", "-1.25ns"])
def test_zero_and_negative_clock_fail(text):
    with pytest.raises(UnitError):
        units.clock(text)


@pytest.mark.parametrize("text", [
    "", "   ", "pF", "20", "20f", "20 ff", "20FF", "20mhz", "800MHZ", "1.2.3ns", "60 p s", "0x10ps", "twentyfF",
    "nanpF", "infps", "20fFx", "1e999ps",
])
def test_garbled_values_fail(text):
    with pytest.raises(UnitError):
        units.split(text)


def test_not_a_string_fails():
    with pytest.raises(UnitError):
        units.split(20)


@pytest.mark.parametrize("call, text", [
    (units.capacitance_pf, "60ps"), (units.time_ns, "20fF"), (units.time_ns, "800MHz"), (units.clock, "20fF"),
])
def test_wrong_quantity_fails(call, text):
    with pytest.raises(UnitError):
        call(text)


# NAMES

def test_tags_for_folder_names():
    assert units.tag(20, "fF") == "20fF"
    assert units.tag(20.5, "fF") == "20p5fF"
    assert units.tag(800.0, "MHz") == "800MHz"
    with pytest.raises(UnitError):
        units.tag(1e12, "ps")
