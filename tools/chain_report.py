"""Tables of the chain results: OpenSTA delays and DC jitter with both gates' errors.

.venv/bin/python tools/chain_report.py build/chain/hd_clkbuf_8 ...
Reads sta.json, chain.json and pathcheck.json of each chain folder and prints reStructuredText. The
clean-source columns carry no gate.
"""

import json
import sys
from pathlib import Path

from rst import csv_table


def rows_of(folder):
    folder = Path(folder)
    chain = json.loads((folder / "chain.json").read_text())
    sta = json.loads((folder / "sta.json").read_text())
    checks = json.loads((folder / "pathcheck.json").read_text())
    paths = {(round(item["supply"], 3), item["edge"]): item for item in checks if item["check"] == "timed path"}
    jitters = {(round(item["amplitude"], 3), item["edge"]): item for item in checks if item["check"] == "DC jitter"}
    cleans = {(round(item["amplitude"], 3), item["edge"]): item for item in checks if item["check"] == "clean source"}
    lines = []
    for row in sorted(sta["rows"], key=lambda item: (item["amplitude"], item["edge"] == "fall")):
        if row["temp"] != 25.0:
            continue
        low = paths[(round(row["vmin"], 3), row["edge"])]
        high = paths[(round(row["vmax"], 3), row["edge"])]
        jitter = jitters[(round(row["amplitude"], 3), row["edge"])]
        clean = cleans[(round(row["amplitude"], 3), row["edge"])]
        verdict = "pass" if low["passed"] and high["passed"] and jitter["passed"] else "miss"
        lines.append([f"{chain['kit']} {chain['base']}", f"{1e3 / chain['period_ns']:.0f}", f"{row['amplitude']:.2f}",
                      row["edge"], f"{row['delay_vmin_ns']:.4f}", f"{row['delay_vdd_ns']:.4f}",
                      f"{row['delay_vmax_ns']:.4f}", f"{row['jitter_ps']:.2f}", f"{jitter['spice_ps']:.2f}",
                      f"{jitter['error_ps']:+.2f}", f"{low['error_pct']:+.2f} / {high['error_pct']:+.2f}",
                      f"{clean['spice_ps']:.2f}", f"{clean['excess_ps']:+.2f}", verdict])
    return lines


def main():
    header = ["chain", "MHz", "a (V)", "input edge", "Vmin (ns)", "VDD (ns)", "Vmax (ns)", "DC jitter (ps)",
              "transient (ps)", "jitter error (ps)", "path error at Vmin / Vmax (%)", "clean source (ps)",
              "excess over budget (ps)", "gates"]
    csv_table(header, [cells for folder in sys.argv[1:] for cells in rows_of(folder)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
