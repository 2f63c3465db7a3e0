"""Tables of the clock budget over temperature, per chain and input edge.

.venv/bin/python tools/budget_report.py dc build/chain/hd_clkbuf_8 ...
.venv/bin/python tools/budget_report.py tie build/chain/hd_clkbuf_8 ...

dc: from sta.json, OpenSTA's DC jitter, delay(VDD - a) - delay(VDD + a) of the same input edge, at
a = 0.04 and 0.10 V at -40, 25 and 125 C.
tie: from every jitter_A.json and jitter_A_TC.json, the peak-to-peak TIE of the noise transients
against the prediction from the DC figures, with the gate's error and bound, at each temperature and
amplitude that was run.
Prints reStructuredText. A chain without the figures asked for stops the report with a message.
"""

import json
import math
import sys
from pathlib import Path

from rst import csv_table

TEMPERATURES = (-40.0, 25.0, 125.0)
AMPLITUDES = (0.04, 0.1)
EDGES = ("rise", "fall")


def name_of(folder):
    chain = json.loads((Path(folder) / "chain.json").read_text())
    return f"{chain['kit']} {chain['base']}"


def dc_rows(folder):
    sta = json.loads((Path(folder) / "sta.json").read_text())
    lines = []
    for edge in EDGES:
        cells = [name_of(folder), edge]
        for amplitude in AMPLITUDES:
            for temperature in TEMPERATURES:
                found = [row["jitter_ps"] for row in sta["rows"] if row["edge"] == edge
                         and math.isclose(row["temp"], temperature) and math.isclose(row["amplitude"], amplitude)]
                if len(found) != 1:
                    raise SystemExit(f"{folder}/sta.json holds {len(found)} rows for the {edge} edge at "
                                     f"{amplitude:g} V and {temperature:g} C")
                cells.append(f"{found[0]:.2f}")
        lines.append(cells)
    return lines


def tie_rows(folder):
    reports = [json.loads(path.read_text()) for path in sorted(Path(folder).glob("jitter_*.json"))]
    if not reports:
        raise SystemExit(f"{folder} holds no jitter_A.json")
    lines = []
    for report in sorted(reports, key=lambda each: (each["temperature"], each["noise"]["amplitude_v"])):
        gates = {(gate["check"], gate["edge"]): gate for gate in report["gates"]}
        for edge in EDGES:
            tie = gates[("transient against DC", edge)]
            latency = gates[("mean latency", edge)]
            verdict = "pass" if tie["passed"] and latency["passed"] else "miss"
            lines.append([name_of(folder), f"{report['temperature']:g}", f"{report['noise']['amplitude_v']:.2f}",
                          edge, f"{tie['dc_ps']:.2f}", f"{tie['predicted_ps']:.2f}", f"{tie['tie_pp_ps']:.2f}",
                          f"{tie['error_ps']:+.2f} ({tie['limit_ps']:.2f})",
                          f"{abs(tie['error_ps']) / tie['limit_ps']:.2f}", f"{latency['error_pct']:+.2f}", verdict])
    return lines


def main():
    if len(sys.argv) < 3 or sys.argv[1] not in ("dc", "tie"):
        raise SystemExit("usage: budget_report.py dc|tie CHAIN_FOLDER ...")
    if sys.argv[1] == "dc":
        header = ["chain", "input edge"] + [f"{temperature:g} C, {amplitude:.2f} V (ps)"
                                            for amplitude in AMPLITUDES for temperature in TEMPERATURES]
        csv_table(header, [cells for folder in sys.argv[2:] for cells in dc_rows(folder)])
    else:
        header = ["chain", "temperature (C)", "a (V)", "input edge", "DC (ps)", "predicted (ps)", "TIE p-p (ps)",
                  "TIE error (bound)", "share of bound", "latency error (%)", "gates"]
        csv_table(header, [cells for folder in sys.argv[2:] for cells in tie_rows(folder)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
