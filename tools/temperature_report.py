"""Table of the chains' DC budget and gates at each temperature.

.venv/bin/python tools/temperature_report.py build/chain/hd_clkbuf_8 ...
Reads chain.json, sta.json and pathcheck.json or pathcheck_TAG.json of each chain folder and prints
reStructuredText: per chain and temperature, the budget (largest DC jitter over both edges) at 0.04 and
0.10 V, the worst timed-path error and the worst DC jitter error as a share of its bound.
"""

import json
import sys
from pathlib import Path

from rst import csv_table

TAGS = {-40.0: "_n40C", 25.0: "", 125.0: "_125C"}


def rows_of(folder):
    folder = Path(folder)
    chain = json.loads((folder / "chain.json").read_text())
    sta = json.loads((folder / "sta.json").read_text())
    lines = []
    for temperature, tag in TAGS.items():
        path = folder / f"pathcheck{tag}.json"
        rows = [row for row in sta["rows"] if row["temp"] == temperature]
        if not rows or not path.is_file():
            continue
        checks = [item for item in json.loads(path.read_text()) if item.get("temp", 25.0) == temperature]
        if not checks:
            continue
        budget = {amplitude: max(row["jitter_ps"] for row in rows if abs(row["amplitude"] - amplitude) < 1e-9)
                  for amplitude in (0.04, 0.1)}
        paths = [item for item in checks if item["check"] == "timed path"]
        jitters = [item for item in checks if item["check"] == "DC jitter"]
        worst_path = max(paths, key=lambda item: abs(item["error_pct"]))
        worst_jitter = max(jitters, key=lambda item: abs(item["error_ps"]) / max(0.1 * abs(item["spice_ps"]), 2.0))
        share = abs(worst_jitter["error_ps"]) / max(0.1 * abs(worst_jitter["spice_ps"]), 2.0)
        verdict = "pass" if all(item["passed"] for item in paths + jitters) else "miss"
        lines.append([f"{chain['kit']} {chain['base']}", f"{temperature:g}", f"{budget[0.04]:.2f}",
                      f"{budget[0.1]:.2f}", f"{worst_path['error_pct']:+.2f}",
                      f"{worst_jitter['error_ps']:+.2f} ({share:.2f})", verdict])
    return lines


def main():
    header = ["chain", "temperature (C)", "budget at 0.04 V (ps)", "budget at 0.10 V (ps)",
              "worst timed path error (%)", "worst DC jitter error (ps, share of bound)", "gates"]
    csv_table(header, [cells for folder in sys.argv[1:] for cells in rows_of(folder)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
