"""Chain gates before and after a change, per chain and temperature.

.venv/bin/python tools/capacitance_report.py doc/results/temperature_release.rst build/chain/hd_clkbuf_8 ...
The figures before come from the csv-tables of a committed report written by temperature_report.py and
budget_report.py tie; the figures after from the chain folders, read by the same two tools. Prints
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


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: capacitance_report.py REPORT.rst CHAIN_FOLDER ...")
    report, folders = sys.argv[1], sys.argv[2:]
    before_dc = dc_figures(one_table(report, DC_HEADER))
    before_tie = worst_transients(one_table(report, TIE_HEADER))
    after_dc = dc_figures([cells for folder in folders for cells in temperature_report.rows_of(folder)])
    after_rows = [cells for folder in folders for cells in budget_report.tie_rows(folder)]
    after_tie = worst_transients(after_rows)

    lines = []
    for key in sorted(after_dc):
        for name, table in (("before", before_dc), ("before", before_tie), ("after", after_tie)):
            if key not in table:
                raise SystemExit(f"{key[0]} at {key[1]:g} C has no figures {name} the change")
        old, new = before_dc[key], after_dc[key]
        old_tie, new_tie = before_tie[key], after_tie[key]
        transients = [row[10] for row in after_rows if (row[0], float(row[1])) == key]
        verdict = "pass" if new[6] == "pass" and all(gate == "pass" for gate in transients) else "miss"
        lines.append([key[0], f"{key[1]:g}", old[4], new[4], old[5], new[5],
                      f"{old_tie[8]} ({old_tie[2]} V {old_tie[3]})", f"{new_tie[8]} ({new_tie[2]} V {new_tie[3]})",
                      old_tie[7], new_tie[7], verdict])
    missing = sorted(set(before_dc) - set(after_dc))
    if missing:
        raise SystemExit(f"no figures after the change for {', '.join(f'{name} at {t:g} C' for name, t in missing)}")
    csv_table(["chain", "temperature (C)", "timed path error before (%)", "after (%)",
               "DC jitter error before (ps, share)", "after (ps, share)", "transient share before", "after",
               "TIE error before (ps, bound)", "after (ps, bound)", "gates after"], lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
