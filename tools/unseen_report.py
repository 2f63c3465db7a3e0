"""Tables of an unseen-point report: the worst figure per kit and cell, and per kit and supply.

.venv/bin/python tools/unseen_report.py build/unseen/unseen_release.json
Prints reStructuredText.
"""

import json
import sys

from rst import csv_table


def worst(rows, key):
    chosen = {}
    for row in rows:
        group = key(row)
        if group not in chosen or row["share"] > chosen[group]["share"]:
            chosen[group] = row
    return [chosen[group] for group in sorted(chosen)]


def error_text(row):
    return f"{row['error_pct']:+.2f}% ({row['error_ps']:+.2f} ps)"


def table(header, lines):
    csv_table(header, lines)
    print()


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: tools/unseen_report.py build/unseen/NAME.json")
    report = json.loads(open(sys.argv[1]).read())
    rows = report["rows"]
    if not rows:
        raise SystemExit(f"{sys.argv[1]} holds no row")

    by_cell = worst(rows, lambda row: (row["kit"], row["cell"]))
    table(["kit", "cell", "points", "worst figure", "at (V, ns, pF)", "library (ps)", "ngspice (ps)", "error",
           "share of bound"],
          [[row["kit"], row["cell"].split("__")[-1],
            str(sum(1 for item in rows if (item["kit"], item["cell"]) == (row["kit"], row["cell"])) // 4),
            f"{row['group']} {row['figure']}", f"{row['vdd']:.2f}, {row['slew_ns']:g}, {row['load_pf']:g}",
            f"{row['library_ps']:.2f}", f"{row['spice_ps']:.2f}", error_text(row), f"{row['share']:.2f}"]
           for row in by_cell])

    by_supply = worst(rows, lambda row: (row["kit"], row["vdd"]))
    table(["kit", "supply (V)", "worst cell and figure", "error", "share of bound"],
          [[row["kit"], f"{row['vdd']:.2f}", f"{row['cell'].split('__')[-1]} {row['figure']}", error_text(row),
            f"{row['share']:.2f}"] for row in by_supply])

    misses = sum(1 for row in rows if not row["passed"])
    print(f"{len(rows)} figures at {len(rows) // 4} points, {misses} misses, worst share "
          f"{max(row['share'] for row in rows):.2f}, {report['transients']} transients, "
          f"{report['seconds']:.0f} s.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
