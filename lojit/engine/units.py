"""Values with SI units on the command line (0.02pF, 20fF, 800MHz, 1.25ns, 60ps)."""

import math
import re

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}
SYMBOLS = {"F": "capacitance", "Hz": "frequency", "s": "time"}
EXAMPLES = {"capacitance": "0.02pF or 20fF", "frequency": "800MHz", "time": "60ps or 1.25ns"}

_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnumkMG]?)(F|Hz|s)$")


class UnitError(ValueError):
    pass


def split(text):
    """(value in SI base units, quantity) of a text such as 20fF."""
    if not isinstance(text, str):
        raise UnitError(f"{text!r} is not a value with a unit")
    found = _VALUE.match(text.strip())
    if not found:
        raise UnitError(f"{text!r} is not a number with a unit (for example 20fF, 800MHz or 60ps)")
    number, prefix, symbol = found.groups()
    value = float(number) * PREFIXES[prefix]
    if not math.isfinite(value):
        raise UnitError(f"{text!r} is not a finite value")
    return value, SYMBOLS[symbol]


def parse(text, quantity, allow_zero=False):
    """A value of one quantity in SI base units; zero only with allow_zero, never below zero."""
    value, found = split(text)
    if found != quantity:
        raise UnitError(f"{text!r} is a {found}, a {quantity} is needed (for example {EXAMPLES[quantity]})")
    if value < 0 or (value == 0 and not allow_zero):
        bound = "zero or more" if allow_zero else "greater than zero"
        raise UnitError(f"{text!r} must be {bound}")
    return value


def capacitance_pf(text, allow_zero=False):
    return parse(text, "capacitance", allow_zero) * 1e12


def time_ns(text):
    return parse(text, "time") * 1e9


def clock(text):
    """(period in ns, frequency in MHz) of a clock given either way (800MHz or 1.25ns)."""
    value, quantity = split(text)
    if quantity not in ("frequency", "time"):
        raise UnitError(f"clock {text!r} must be a frequency or a period (for example 800MHz or 1.25ns)")
    value = parse(text, quantity)
    if quantity == "frequency":
        return 1e9 / value, value * 1e-6
    return value * 1e9, 1e-6 / value


def tag(value, unit):
    """A value for a file name: 20 -> 20, 20.5 -> 20p5 (no dots in folder names)."""
    text = f"{value:.6g}"
    if "e" in text:
        raise UnitError(f"{value} {unit} is too large or too small to name")
    return text.replace(".", "p") + unit
