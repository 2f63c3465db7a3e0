"""Supply and temperature corners, and their names in the kit's Liberty style."""

import math
import numbers
import re

MODEL_TEMPERATURE_MIN = -40.0
MODEL_TEMPERATURE_MAX = 125.0
MAX_AMPLITUDES = 100  # stops a mistyped step from creating a runaway sweep

_CORNER_PATTERN = re.compile(r"^([a-z]+)_(n\d{2}|\d{3})C_(\d+)v(\d{2})$")
_PROCESS_PATTERN = re.compile(r"^[a-z]+$")


class CornerError(ValueError):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CornerError(f"{what} {text.strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise CornerError(f"{what} {text.strip()!r} is not a finite number")
    return value


def _is_finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _check_amplitude(amplitude, vdd):
    if not _is_finite(amplitude):
        raise CornerError(f"amplitude {amplitude!r} is not a finite number")
    if amplitude <= 0:
        raise CornerError(f"amplitude {amplitude:g} V must be greater than zero")
    if amplitude >= vdd:
        raise CornerError(f"amplitude {amplitude:g} V must be below VDD ({vdd:g} V)")


def _check_vdd(vdd):
    if not _is_finite(vdd) or vdd <= 0:
        raise CornerError(f"VDD {vdd!r} must be a positive number of volts")


# AMPLITUDES

def parse_amplitudes(spec, vdd):
    _check_vdd(vdd)
    if not isinstance(spec, str) or not spec.strip():
        raise CornerError("amplitude list is empty, expected START:STOP:STEP or a single value in volts")
    fields = spec.split(":")
    if len(fields) not in (1, 3):
        raise CornerError(f"amplitude list {spec!r} must be START:STOP:STEP or a single value in volts")
    for field in fields:
        if not field.strip():
            raise CornerError(f"amplitude list {spec!r} has an empty field")

    if len(fields) == 1:
        amplitude = round(_number(fields[0], "amplitude"), 9)
        _check_amplitude(amplitude, vdd)
        return [amplitude]

    start, stop, step = (_number(field, name) for field, name in zip(fields, ("start", "stop", "step")))
    if step <= 0:
        raise CornerError(f"step {step:g} V in {spec!r} must be greater than zero")
    if start > stop:
        raise CornerError(f"start {start:g} V is above stop {stop:g} V in {spec!r}")

    # The tolerance keeps STOP in the list when float division lands just below an integer.
    count = math.floor((stop - start) / step + 1e-6) + 1
    if count > MAX_AMPLITUDES:
        raise CornerError(f"{spec!r} gives {count} amplitudes, more than the limit of {MAX_AMPLITUDES}")
    amplitudes = [round(start + index * step, 9) for index in range(count)]
    if len(set(amplitudes)) != len(amplitudes):
        raise CornerError(f"step {step:g} V in {spec!r} is below the 1 nV resolution")
    for amplitude in amplitudes:
        _check_amplitude(amplitude, vdd)
    return amplitudes


def supplies(vdd, amplitudes):
    _check_vdd(vdd)
    levels = {round(vdd, 6)}
    for amplitude in amplitudes:
        _check_amplitude(amplitude, vdd)
        levels.add(round(vdd - amplitude, 6))
        levels.add(round(vdd + amplitude, 6))
    return sorted(levels)


# CORNER NAMES

def temperature_tag(temp_c):
    """The temperature as a corner name writes it (n40C, 025C, 125C)."""
    if not _is_finite(temp_c):
        raise CornerError(f"temperature {temp_c!r} is not a finite number")
    if temp_c != round(temp_c):
        raise CornerError(f"temperature {temp_c:g} C is not a whole number of degrees, which a corner name needs")
    degrees = int(round(temp_c))
    if degrees < -99 or degrees > 999:
        raise CornerError(f"temperature {degrees} C cannot be named, corner names cover -99 C to 999 C")
    if degrees < 0:
        return f"n{-degrees:02d}C"
    return f"{degrees:03d}C"


def _voltage_field(vdd):
    _check_vdd(vdd)
    centivolts = round(vdd * 100)
    if abs(centivolts / 100 - vdd) > 1e-9:
        raise CornerError(f"supply {vdd!r} V is not on the 10 mV grid that corner names use")
    return f"{centivolts // 100}v{centivolts % 100:02d}"


def corner_name(process, temp_c, vdd):
    if not isinstance(process, str) or not _PROCESS_PATTERN.match(process):
        raise CornerError(f"process {process!r} must be lower-case letters such as 'tt'")
    return f"{process}_{temperature_tag(temp_c)}_{_voltage_field(vdd)}"


def parse_corner_name(name):
    match = _CORNER_PATTERN.match(name) if isinstance(name, str) else None
    if match is None:
        raise CornerError(f"corner name {name!r} does not read as PROCESS_TTTC_XvYY (e.g. tt_025C_1v80)")
    process, temperature_text, volts, centivolts = match.groups()
    if temperature_text.startswith("n"):
        temperature = -float(temperature_text[1:])
    else:
        temperature = float(temperature_text)
    vdd = round(int(volts) + int(centivolts) / 100, 2)

    # Round trip rejects spellings such as n00C or 01v80.
    if corner_name(process, temperature, vdd) != name:
        raise CornerError(f"corner name {name!r} is not in canonical form")
    return process, temperature, vdd


# TEMPERATURES

def parse_temperatures(spec):
    if not isinstance(spec, str) or not spec.strip():
        raise CornerError("temperature list is empty, expected e.g. -40,25,125")
    temperatures = []
    for item in spec.split(","):
        if not item.strip():
            raise CornerError(f"temperature list {spec!r} has an empty item")
        temperature = _number(item, "temperature")
        temperature_tag(temperature)
        if temperature in temperatures:
            raise CornerError(f"temperature {temperature:g} C appears twice in {spec!r}")
        temperatures.append(temperature)
    return temperatures


def is_extrapolated(temp_c):
    if not _is_finite(temp_c):
        raise CornerError(f"temperature {temp_c!r} is not a finite number")
    return temp_c < MODEL_TEMPERATURE_MIN or temp_c > MODEL_TEMPERATURE_MAX


def extrapolation_note(temp_c):
    if not is_extrapolated(temp_c):
        return None
    return (f"Temperature {temp_c:g} C is outside the {MODEL_TEMPERATURE_MIN:g} C to "
            f"{MODEL_TEMPERATURE_MAX:g} C range, so the device models are extrapolated.")
