"""Chain gates before and after a change, per chain and temperature.

.venv/bin/python tools/capacitance_report.py doc/results/temperature_release.rst build/chain/hd_clkbuf_8 ...
The figures before come from the csv-tables of a committed report written by temperature_report.py and
budget_report.py tie, or from the columns after the change of a report that this tool wrote; the figures
after from the chain folders, read by the same two tools. Prints
reStructuredText: the worst timed-path error, the worst DC jitter error with its share of the bound, and
the worst transient share over both amplitudes and edges with its TIE error. A chain or temperature
missing on either side stops the report with a message.
"""

import csv
import io
import sys

import budget_report
import temperature_report
from rst import csv_table

DC_HEADER = ["chain", "temperature (C)", "budget at 0.04 V (ps)", "budget at 0.10 V (ps)",
             "worst timed path error (%)", "worst DC jitter error (ps, share of bound)", "gates"]
TIE_HEADER = ["chain", "temperature (C)", "a (V)", "input edge", "DC (ps)", "predicted (ps)", "TIE p-p (ps)",
              "TIE error (bound)", "share of bound", "latency error (%)", "gates"]
COMBINED_HEADER = ["chain", "temperature (C)", "timed path error before (%)", "after (%)",
                   "DC jitter error before (ps, share)", "after (ps, share)", "transient share before", "after",
                   "TIE error before (ps, bound)", "after (ps, bound)", "gates after"]


def tables(path):
    """Every csv-table of a report as (header, rows)."""
    found = []
    lines = open(path).read().splitlines()
    for number, line in enumerate(lines):
        if line.strip() != ".. csv-table::":
            continue
        header = next(csv.reader(io.StringIO(lines[number + 1].split(":header:", 1)[1].strip()), skipinitialspace=True))
        rows = []
        for text in lines[number + 3:]:
            if not text.startswith("   "):
                break
            rows.append(next(csv.reader(io.StringIO(text.strip()), skipinitialspace=True)))
        found.append(([cell.strip() for cell in header], rows))
    return found


def one_table(path, header):
    matched = [rows for found, rows in tables(path) if found == header]
    if len(matched) != 1:
        raise SystemExit(f"{path} holds {len(matched)} tables headed {header[:3]}...")
    return matched[0]


def worst_transients(rows):
    """(chain, temperature): the row of the largest share of the bound over amplitudes and edges."""
    worst = {}
    for row in rows:
        key = (row[0], float(row[1]))
        if key not in worst or float(row[8]) > float(worst[key][8]):
            worst[key] = row
    return worst


def dc_figures(rows):
    return {(row[0], float(row[1])): row for row in rows}


def before_figures(report):
    """(chain, temperature): timed-path error, DC jitter error, transient share and TIE error before."""
    if any(header == COMBINED_HEADER for header, _ in tables(report)):
        return {(row[0], float(row[1])): (row[3], row[5], row[7], row[9]) for row in one_table(report, COMBINED_HEADER)}
    dc = dc_figures(one_table(report, DC_HEADER))
    tie = worst_transients(one_table(report, TIE_HEADER))
    return {key: (dc[key][4], dc[key][5], f"{tie[key][8]} ({tie[key][2]} V {tie[key][3]})", tie[key][7])
            for key in dc if key in tie}


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: capacitance_report.py REPORT.rst CHAIN_FOLDER ...")
    report, folders = sys.argv[1], sys.argv[2:]
    before = before_figures(report)
    after_dc = dc_figures([cells for folder in folders for cells in temperature_report.rows_of(folder)])
    after_rows = [cells for folder in folders for cells in budget_report.tie_rows(folder)]
    after_tie = worst_transients(after_rows)

    lines = []
    for key in sorted(after_dc):
        for name, table in (("before", before), ("after", after_tie)):
            if key not in table:
                raise SystemExit(f"{key[0]} at {key[1]:g} C has no figures {name} the change")
        old, new, new_tie = before[key], after_dc[key], after_tie[key]
        transients = [row[10] for row in after_rows if (row[0], float(row[1])) == key]
        verdict = "pass" if new[6] == "pass" and all(gate == "pass" for gate in transients) else "miss"
        lines.append([key[0], f"{key[1]:g}", old[0], new[4], old[1], new[5], old[2],
                      f"{new_tie[8]} ({new_tie[2]} V {new_tie[3]})", old[3], new_tie[7], verdict])
    missing = sorted(set(before) - set(after_dc))
    if missing:
        raise SystemExit(f"no figures after the change for {', '.join(f'{name} at {t:g} C' for name, t in missing)}")
    csv_table(COMBINED_HEADER, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
