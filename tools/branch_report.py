"""The 16-input clock-tree branch per kit and temperature, from the reports of lojit branch.

.venv/bin/python tools/branch_report.py build/branch/*/branch.json
Prints reStructuredText: the worst timed-path error over supplies and edges with where it lies, and per
input edge the DC budget from Vmin to Vmax in OpenSTA and ngspice with its error and share of the bound.
A report without its rows stops the table with a message.
"""

import json
import sys

from rst import csv_table


def rows_of(path):
    report = json.load(open(path))
    spec, rows = report["spec"], report["rows"]
    paths = [row for row in rows if row["check"] == "timed path"]
    budgets = {row["edge"]: row for row in rows if row["check"] == "DC jitter"}
    if not paths:
        raise SystemExit(f"{path} holds no timed-path row")
    worst = max(paths, key=lambda row: abs(row["error_pct"]))
    cells = [spec["kit"], f"{spec['temperature']:g}", f"{worst['error_pct']:+.2f} ({worst['edge']}, {worst['supply']:.2f} V)"]
    for edge in ("rise", "fall"):
        row = budgets.get(edge)
        cells.append("-" if row is None else f"{row['sta_ps']:.2f} / {row['spice_ps']:.2f} "
                     f"({100 * row['error_ps'] / row['spice_ps']:+.2f}%, {abs(row['error_ps']) / row['bound_ps']:.2f})")
    cells.append("pass" if all(row["passed"] for row in rows) else "miss")
    return cells


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: branch_report.py BRANCH_JSON ...")
    lines = sorted((rows_of(path) for path in sys.argv[1:]), key=lambda cells: (cells[0], float(cells[1])))
    csv_table(["kit", "temperature (C)", "worst timed path error (%)",
               "rising input: DC budget OpenSTA / ngspice (ps, error, share)",
               "falling input: DC budget OpenSTA / ngspice (ps, error, share)", "gates"], lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
