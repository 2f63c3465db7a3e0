import pytest

from lojit.library.corners import (
    CornerError,
    corner_name,
    extrapolation_note,
    is_extrapolated,
    parse_amplitudes,
    parse_corner_name,
    parse_temperatures,
    supplies,
)

# AMPLITUDES

def test_amplitude_range_includes_stop():
    assert parse_amplitudes("0.02:0.1:0.02", 1.8) == [0.02, 0.04, 0.06, 0.08, 0.1]


def test_amplitude_range_without_float_drift():
    assert parse_amplitudes("0.1:0.3:0.1", 1.8) == [0.1, 0.2, 0.3]
    assert parse_amplitudes(" 0.01 : 0.07 : 0.03 ", 1.8) == [0.01, 0.04, 0.07]


def test_amplitude_range_stops_below_an_off_grid_stop():
    assert parse_amplitudes("0.02:0.1:0.03", 1.8) == [0.02, 0.05, 0.08]


def test_single_amplitude():
    assert parse_amplitudes("0.04", 1.8) == [0.04]
    assert parse_amplitudes("0.05:0.05:0.01", 1.8) == [0.05]


@pytest.mark.parametrize("spec, message", [
    ("0.02:0.1:0", "step"),
    ("0.02:0.1:-0.02", "step"),
    ("0.1:0.02:0.02", "above stop"),
    ("0:0.1:0.02", "greater than zero"),
    ("-0.02", "greater than zero"),
    ("0", "greater than zero"),
    ("1.8", "below VDD"),
    ("1.7:1.8:0.1", "below VDD"),
    ("0.02:abc", "START:STOP:STEP"),
    ("0.02:abc:0.02", "not a number"),
    ("0.02::0.1", "empty field"),
    ("", "empty"),
    ("   ", "empty"),
    ("0.02:0.1:0.02:1", "START:STOP:STEP"),
    ("0.02:0.1", "START:STOP:STEP"),
    ("nan", "finite"),
    ("0.02:inf:0.02", "finite"),
    ("0.001:0.101:0.001", "limit"),
])
def test_bad_amplitudes(spec, message):
    with pytest.raises(CornerError, match=message):
        parse_amplitudes(spec, 1.8)


def test_amplitude_limits_just_inside():
    assert parse_amplitudes("1.79", 1.8) == [1.79]
    assert len(parse_amplitudes("0.001:0.1:0.001", 1.8)) == 100


def test_amplitudes_need_a_valid_vdd():
    with pytest.raises(CornerError, match="VDD"):
        parse_amplitudes("0.02", 0.0)
    with pytest.raises(CornerError, match="VDD"):
        parse_amplitudes("0.02", float("nan"))


def test_corner_error_is_a_value_error():
    assert issubclass(CornerError, ValueError)


# SUPPLIES

def test_supplies_for_five_amplitudes():
    levels = supplies(1.8, parse_amplitudes("0.02:0.1:0.02", 1.8))
    assert levels == [1.7, 1.72, 1.74, 1.76, 1.78, 1.8, 1.82, 1.84, 1.86, 1.88, 1.9]


def test_supplies_sorted_whatever_the_amplitude_order():
    assert supplies(1.8, [0.1, 0.02]) == [1.7, 1.78, 1.8, 1.82, 1.9]
    assert supplies(1.8, [0.02, 0.1]) == [1.7, 1.78, 1.8, 1.82, 1.9]


def test_supplies_with_no_amplitude():
    assert supplies(1.8, []) == [1.8]


def test_supplies_reject_amplitude_at_vdd():
    with pytest.raises(CornerError, match="below VDD"):
        supplies(1.8, [1.8])
    with pytest.raises(CornerError, match="greater than zero"):
        supplies(1.8, [-0.02])


# CORNER NAMES

@pytest.mark.parametrize("process, temperature, vdd, name", [
    ("tt", 25, 1.76, "tt_025C_1v76"),
    ("tt", -40, 1.84, "tt_n40C_1v84"),
    ("tt", 125, 1.70, "tt_125C_1v70"),
    ("tt", 100.0, 1.8, "tt_100C_1v80"),
    ("tt", -5, 1.8, "tt_n05C_1v80"),
    ("tt", 0, 1.8, "tt_000C_1v80"),
    ("ss", 999, 1.6, "ss_999C_1v60"),
    ("ff", -99, 1.95, "ff_n99C_1v95"),
    ("tt", 25, 0.9, "tt_025C_0v90"),
    ("tt", 25, 1.76 + 1e-10, "tt_025C_1v76"),
])
def test_corner_names(process, temperature, vdd, name):
    assert corner_name(process, temperature, vdd) == name
    assert parse_corner_name(name) == (process, float(temperature), round(vdd, 2))


@pytest.mark.parametrize("process, temperature, vdd, message", [
    ("tt", 25, 1.765, "10 mV"),
    ("tt", 25, 1.76 + 1e-8, "10 mV"),
    ("tt", 25.5, 1.8, "whole number"),
    ("tt", 1000, 1.8, "cannot be named"),
    ("tt", -100, 1.8, "cannot be named"),
    ("tt", float("nan"), 1.8, "finite"),
    ("TT", 25, 1.8, "process"),
    ("", 25, 1.8, "process"),
    ("tt", 25, 0.0, "VDD"),
    ("tt", 25, -1.8, "VDD"),
])
def test_bad_corner_names(process, temperature, vdd, message):
    with pytest.raises(CornerError, match=message):
        corner_name(process, temperature, vdd)


@pytest.mark.parametrize("name", [
    "tt_25C_1v80",
    "tt_0025C_1v80",
    "tt_n40C_1v8",
    "tt_025C_1v800",
    "tt_n00C_1v80",
    "tt_n4C_1v80",
    "tt_025C_01v80",
    "tt_025_1v80",
    "tt_025C_1.80",
    "tt__025C_1v80",
    "sky130_fd_sc_hd__tt_025C_1v80",
    "tt_n40C_1v95_ccsnoise",
    "",
    None,
])
def test_garbled_corner_names(name):
    with pytest.raises(CornerError):
        parse_corner_name(name)


# TEMPERATURES

def test_temperature_list():
    assert parse_temperatures("-40,25,125") == [-40.0, 25.0, 125.0]
    assert parse_temperatures(" 125 , -40 ") == [125.0, -40.0]
    assert parse_temperatures("25") == [25.0]


@pytest.mark.parametrize("spec, message", [
    ("", "empty"),
    ("-40,,125", "empty item"),
    ("-40,25,", "empty item"),
    ("-40,abc", "not a number"),
    ("25,25", "twice"),
    ("25.5", "whole number"),
    ("1000", "cannot be named"),
    ("inf", "finite"),
])
def test_bad_temperature_lists(spec, message):
    with pytest.raises(CornerError, match=message):
        parse_temperatures(spec)


@pytest.mark.parametrize("temperature, extrapolated", [
    (-41, True), (-40.5, True), (-40, False), (25, False), (125, False), (125.5, True), (126, True),
])
def test_extrapolation_limits(temperature, extrapolated):
    assert is_extrapolated(temperature) is extrapolated
    note = extrapolation_note(temperature)
    if extrapolated:
        assert f"{temperature:g} C" in note and "extrapolated" in note
        assert "*/" not in note and "\n" not in note
    else:
        assert note is None


def test_extrapolation_needs_a_number():
    with pytest.raises(CornerError, match="finite"):
        is_extrapolated(float("nan"))
    with pytest.raises(CornerError, match="finite"):
        extrapolation_note(None)
