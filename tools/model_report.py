"""Tables of the jitter model's release fit and gate.

.venv/bin/python tools/model_report.py build/model/release
Reads hd.json, hdll.json and gate.json of the release set and prints reStructuredText: each cell's axes, methods and
largest fit residual; each cell's worst gate row over 1 to 6 stages; each class's bound and worst error; and the
look-up time against the transient time of the same path.
"""

import json
import sys
from pathlib import Path

from rst import csv_table

EDGES = ("rise", "fall")


def flat(grid):
    return [value for plane in grid for row in plane for value in row]


def fits(documents):
    rows = []
    for document in documents:
        for cell, record in list(document["cells"].items()) + [(cell, item["record"]) for cell, item in
                                                                document.get("left_out", {}).items()]:
            axes = record["axes"]
            methods, shares = set(), []
            for kind in ("first", "stage"):
                for edge in EDGES:
                    entry = record["tables"][kind]["edges"][edge]
                    methods |= set(flat(entry["method"]))
                    shares += [r / s for r, s, m in zip(flat(entry["residual_ps"]), flat(entry["s_ps"]),
                                                         flat(entry["method"])) if m == "fit" and s]
            left = "; ".join(f"{item['clock_mhz']:.4g}" for item in record["clocks_left_out"])
            rows.append([cell, record["class"], ", ".join(f"{c:.4g}" for c in axes["clock_mhz"]), left or "-",
                         f"{axes['load_pf'][0] * 1e3:.1f} to {axes['load_pf'][-1] * 1e3:.1f}",
                         ", ".join(sorted(methods)), f"{100 * max(shares):.2f}" if shares else "-"])
    csv_table(["cell", "class", "clocks (MHz)", "left out (MHz)", "loads (fF)", "methods", "worst residual (% of S)"],
              rows)


def gate(report):
    """Each cell's worst row of its 12 (1 to 6 stages, both edges), and how many pass."""
    rows = []
    for cell in dict.fromkeys(row["cell"] for row in report["rows"]):
        mine = [row for row in report["rows"] if row["cell"] == cell]
        worst = max(mine, key=lambda row: abs(row["error_ps"]) / row["limit_ps"])
        rows.append([cell, f"{sum(row['passed'] for row in mine)} of {len(mine)}",
                     f"{worst['stages']} {worst['edge']}", f"{worst['model_ps']:.2f}", f"{worst['direct_ps']:.2f}",
                     f"{worst['error_ps']:+.2f}", f"{worst['limit_ps']:.2f}", worst["sum"]])
    csv_table(["cell", "rows within bound", "worst row", "model (ps)", "direct (ps)", "error (ps)", "bound (ps)",
               "sum"], rows)


def classes(report):
    rows = []
    for name in sorted({row["class"] for row in report["rows"]}):
        mine = [row for row in report["rows"] if row["class"] == name]
        worst = max(mine, key=lambda row: abs(row["error_ps"]) / row["limit_ps"])
        share = max(abs(row["error_ps"]) / abs(row["direct_ps"]) for row in mine)
        rows.append([name, "10% or 2 ps", f"{worst['cell']} {worst['stages']} stages {worst['edge']}",
                     f"{worst['error_ps']:+.2f} of {worst['limit_ps']:.2f}", f"{100 * share:.2f}"])
    csv_table(["class", "bound", "worst row", "error (ps)", "largest error (% of direct)"], rows)


def timing(report):
    rows = []
    for row in report["rows"]:
        if row["edge"] == "rise" and row["stages"] == 6 and row.get("direct_cpu_s"):
            rows.append([row["cell"], f"{row['look_up_s'] * 1e3:.2f}", f"{row['direct_cpu_s']:.1f}",
                         f"{row['direct_cpu_s'] / row['look_up_s']:.3g}"])
    csv_table(["cell, 6 stages", "model look-up (ms)", "direct transients (CPU s)", "ratio"], rows)


def main(argv):
    folder = Path(argv[0])
    documents = [json.loads((folder / f"{kit}.json").read_text()) for kit in ("hd", "hdll")]
    report = json.loads((folder / "gate.json").read_text())
    for title, table in (("fits", lambda: fits(documents)), ("gate", lambda: gate(report)),
                         ("classes", lambda: classes(report)), ("timing", lambda: timing(report))):
        print(f".. {title}")
        print()
        table()
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
