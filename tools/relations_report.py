"""Tables of the relation sweeps from a verdict file of lojit relations.

.venv/bin/python tools/relations_report.py grids/relations.json
Prints reStructuredText: the stage's own period p-p over the frequency sweep, TIE p-p and DC p-p over the
amplitude sweep with k, chain TIE p-p over the stage sweep with the step per stage, the stage without
its driver, its next input or both, and the verdicts.
"""

import json
import sys

from rst import csv_table

from lojit.model import verdicts as checked

EDGES = ("rise", "fall")


def frequency(kits):
    header = ["f/F"] + [f"{kit} {edge}" for kit in kits for edge in EDGES] + \
        [f"{kit} {edge} output" for kit in kits for edge in EDGES]
    rows = []
    for index, point in enumerate(next(iter(kits.values()))["frequency"]["points"]):
        points = [record["frequency"]["points"][index] for record in kits.values()]
        rows.append([f"{point['f_over_F']:.3f}"]
                    + [f"{each['kept'][edge]['period_pp_ps']:.2f}" for each in points for edge in EDGES]
                    + [f"{each['kept'][edge]['output_period_pp_ps']:.2f}" for each in points for edge in EDGES])
    csv_table(header, rows)


def amplitude(kits):
    header = ["a (V)"] + [f"{kit} {edge} {what}" for kit in kits for edge in EDGES for what in ("TIE", "DC")]
    rows = []
    for index, point in enumerate(next(iter(kits.values()))["amplitude"]["points"]):
        points = [record["amplitude"]["points"][index] for record in kits.values()]
        rows.append([f"{point['amplitude_v']:.2f}"]
                    + [f"{each['kept'][edge]['tie_pp_ps']:.2f}" if what == "TIE" else f"{each['dc_pp_ps'][edge]:.2f}"
                       for each in points for edge in EDGES for what in ("TIE", "DC")])
    rows.append(["k (mV/ps)"] + [f"{record['amplitude']['k_mv_per_ps'][edge]:.3f}" if what == "TIE" else ""
                                 for record in kits.values() for edge in EDGES for what in ("TIE", "DC")])
    csv_table(header, rows)


def stages(kits):
    header = ["stages"] + [f"{kit} {edge} {what}" for kit in kits for edge in EDGES for what in ("TIE", "step")]
    rows, previous = [], {}
    for index, point in enumerate(next(iter(kits.values()))["stages"]["points"]):
        cells = [str(point["stages"])]
        for kit, record in kits.items():
            for edge in EDGES:
                tie = record["stages"]["points"][index]["kept"][edge]["tie_pp_ps"]
                step = f"{tie - previous[(kit, edge)]:.2f}" if (kit, edge) in previous else ""
                previous[(kit, edge)] = tie
                cells += [f"{tie:.2f}", step]
        rows.append(cells)
    csv_table(header, rows)


def split(kits):
    header = ["stage", "behind", "load (fF)"] + [f"{kit} {edge} {what}" for kit in kits for edge in EDGES
                                                 for what in ("TIE", "less")]
    rows = []
    first = next(iter(kits.values()))
    for index, point in enumerate(first["split"]["points"]):
        cells = [point["label"], "driver" if point["driver"] else "source",
                 "/".join(f"{record['split']['points'][index]['load_pf'] * 1e3:.3f}" for record in kits.values())]
        for record in kits.values():
            shortfall = record["split"]["shortfall_ps"]
            for edge in EDGES:
                cells += [f"{record['split']['points'][index]['kept'][edge]['tie_pp_ps']:.2f}",
                          f"{shortfall[edge][point['label']]:.2f}" if point["label"] in shortfall[edge] else ""]
        rows.append(cells)
    rows.append(["chain of 1", "source", "20.000"]
                + [value for record in kits.values() for edge in EDGES
                   for value in (f"{record['stages']['points'][0]['kept'][edge]['tie_pp_ps']:.2f}",
                                 f"{record['split']['shortfall_ps'][edge]['chain_of_1']:.2f}")])
    csv_table(header, rows)


def verdicts(kits):
    rows = []
    for record in kits.values():
        for relation in ("frequency", "amplitude", "stages"):
            for edge in EDGES:
                for part in record[relation]["parts"][edge]:
                    rows.append([relation, record["cell"], edge, part["part"], part["text"],
                                 "holds" if part["holds"] else "fails"])
    csv_table(["relation", "cell", "edge", "criterion", "measured", "verdict"], rows)


def main(argv):
    checked.read(argv[0])
    data = json.loads(open(argv[0]).read())
    kits = data["kits"]
    for title, table in (("frequency", frequency), ("amplitude", amplitude), ("stages", stages), ("split", split),
                         ("verdicts", verdicts)):
        print(f".. {title}")
        print()
        table(kits)
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
