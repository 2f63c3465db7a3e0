"""lojit: supply-droop jitter budgets from our own ngspice characterisation."""

__version__ = "0.1.0"
