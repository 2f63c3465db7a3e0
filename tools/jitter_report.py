"""Table of the noise transients of each chain against its DC figures.

.venv/bin/python tools/jitter_report.py build/chain/hd_clkbuf_8 ...
Reads chain.json and every jitter_A.json and jitter_A_TC.json of each chain folder and prints
reStructuredText, a row per report and input edge, in order of temperature and amplitude.
"""

import json
import sys
from pathlib import Path

from rst import csv_table


def rows_of(folder):
    folder = Path(folder)
    chain = json.loads((folder / "chain.json").read_text())
    reports = [json.loads(path.read_text()) for path in sorted(folder.glob("jitter_*.json"))]
    if not reports:
        raise SystemExit(f"{folder} holds no jitter_A.json")
    lines = []
    for report in sorted(reports, key=lambda each: (each["temperature"], each["noise"]["amplitude_v"])):
        gates = {(gate["check"], gate["edge"]): gate for gate in report["gates"]}
        cost = max(run["seconds_per_ns_stage"] for run in report["runs"] if run["step_ps"] == 1)
        for edge in ("rise", "fall"):
            kept = report["kept"][edge]
            tie = gates[("transient against DC", edge)]
            latency = gates[("mean latency", edge)]
            verdict = "pass" if tie["passed"] and latency["passed"] else "miss"
            lines.append([f"{chain['kit']} {chain['base']}", f"{report['temperature']:g}",
                          f"{report['noise']['amplitude_v']:.2f}", edge,
                          f"{latency['sta_delay_ns']:.4f}", f"{latency['latency_mean_ns']:.4f}",
                          f"{tie['dc_ps']:.2f}", f"{tie['predicted_ps']:.2f}", f"{kept['tie_pp_ps']:.2f}",
                          f"{tie['error_ps']:+.2f} ({tie['limit_ps']:.2f})", f"{latency['error_pct']:+.2f}",
                          f"{kept['period_rms_ps']:.2f} / {kept['period_pp_ps']:.2f}",
                          f"{kept['period_pp_from_tie_ps']:.2f}",
                          f"{kept['cycle_rms_ps']:.2f} / {kept['cycle_max_ps']:.2f}",
                          ", ".join(f"{phase:g}" for phase in report["phases_deg"]), f"{cost:.3f}", verdict])
    return lines


def main():
    header = ["chain", "temperature (C)", "a (V)", "input edge", "STA delay (ns)", "mean latency (ns)", "DC (ps)", "predicted (ps)", "TIE p-p (ps)", "TIE error (bound)",
              "latency error (%)", "period RMS / p-p (ps)", "2 sin(pi f/F) TIE (ps)", "cycle RMS / max (ps)",
              "phases (deg)", "s per ns per stage", "gates"]
    csv_table(header, [cells for folder in sys.argv[1:] for cells in rows_of(folder)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
