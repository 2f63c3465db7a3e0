"""Worst arc errors of a signoff run, from build/signoff/NAME/report.json.

.venv/bin/python tools/arcs_summary.py sky130hd-release
The error of a table entry is its distance from the ngspice range; the share divides it by the arcs
bound of 5% or 2 ps, whichever is larger.
"""

import json
import sys


def summary(name):
    with open(f"build/signoff/{name}/report.json") as handle:
        report = json.load(handle)
    items = [item for item in report["checks"]["arcs"]["items"] if "table_ps" in item]
    rows = []
    for item in items:
        low, high = min(item["ngspice_ps"]), max(item["ngspice_ps"])
        table = item["table_ps"]
        error = max(low - table, table - high, 0.0)
        nearest = low if table < low else high
        bound = max(0.05 * abs(nearest), 2.0)
        rows.append((error / bound, error / abs(nearest), error, item["name"], table, nearest))
    print(f"{name}: {report['verdict']}, {len(report['checks']['arcs']['items'])} arcs items, "
          f"{len(items)} with tables, figures {report['figures']}")
    worst_share = max(rows)
    worst_pct = max(rows, key=lambda row: row[1])
    for label, row in (("largest share of the bound", worst_share), ("largest error", worst_pct)):
        print(f"  {label}: {row[3]} table {row[4]:.1f} ps ngspice {row[5]:.1f} ps, "
              f"{100 * row[1]:.2f}% ({row[2]:.2f} ps), share {row[0]:.2f}")
    temperatures = {}
    for row in rows:
        corner = row[3].split("/")[1]
        tag = corner.split("_")[1]
        if tag not in temperatures or row > temperatures[tag]:
            temperatures[tag] = row
    for tag, row in sorted(temperatures.items()):
        print(f"  at {tag}: largest share {row[0]:.2f} ({100 * row[1]:.2f}%, {row[3]})")
    cells = sorted({row[3].split("/")[0] for row in rows})
    for cell in cells:
        mine = [row for row in rows if row[3].startswith(cell + "/")]
        top = max(mine)
        print(f"  {cell}: {len(mine)} table items, largest share {top[0]:.2f} ({100 * top[1]:.2f}%, {top[3]})")


if __name__ == "__main__":
    for argument in sys.argv[1:]:
        summary(argument)
