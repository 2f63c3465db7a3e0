"""Table of the written pin capacitance, the measure each edge was matched on, the whole-edge figure and the
kit's own, at one supply.

.venv/bin/python tools/pincap_table.py --temp 25 --vdd 1.80
Reads build/cells.json, each cell's pins file build/results/KIT/CELL__TEMP_pins.csv and the kit's Liberty,
and prints reStructuredText: kit, cell, pin, the written rise and fall figures, the measure each was matched
on (delay or slew), the whole-edge figures and the written figure over the kit's, by edge. A cell without its pins file stops the table with a message.
"""

import argparse
import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lojit.library import corners, pincap  # noqa: E402
from lojit.library.characterize import load_cells  # noqa: E402
from rst import csv_table  # noqa: E402

ORDER = ("clkbuf_2", "clkbuf_8", "clkinv_4", "buf_4", "nand2_2", "mux2_1")


def rows(data, temperature, vdd, out):
    tag = corners.temperature_tag(temperature)
    lines = []
    for kit in ("hd", "hdll"):
        cells = {info["base"]: (name, info) for name, info in data["kits"][kit]["cells"].items()}
        for base in ORDER:
            name, info = cells[base]
            path = Path(out) / "results" / kit / f"{name}__{tag}_pins.csv"
            if not path.is_file():
                raise SystemExit(f"{path} is missing; run lojit scale for {kit} {base} at {temperature:g} C")
            with open(path, newline="") as handle:
                found = [row for row in csv.DictReader(handle) if abs(float(row["vdd"]) - vdd) < 1e-9]
            kit_liberty = os.path.expandvars(data["kits"][kit]["liberty"])
            for pin in info["inputs"]:
                [row] = [row for row in found if row["pin"] == pin]
                kit_caps = pincap.kit_capacitance(kit_liberty, name, pin)
                cells_of_row = [kit, base, pin]
                cells_of_row += [f"{float(row[key]) * 1e3:.3f}" for key in ("cap_rise_pf", "cap_fall_pf")]
                cells_of_row += [row["rise_by"], row["fall_by"]]
                cells_of_row += [f"{float(row[key]) * 1e3:.3f}" for key in ("whole_rise_pf", "whole_fall_pf")]
                for edge in pincap.EDGES:
                    cells_of_row.append(f"{float(row[f'cap_{edge}_pf']) / kit_caps[edge]:.2f}")
                lines.append(cells_of_row)
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--temp", type=float, default=25.0)
    parser.add_argument("--vdd", type=float, default=1.80)
    parser.add_argument("--cells", default="build/cells.json")
    parser.add_argument("--out", default="build")
    args = parser.parse_args()
    data = load_cells(args.cells)
    csv_table(["kit", "cell", "pin", "rise (fF)", "fall (fF)", "rise by", "fall by", "whole-edge rise (fF)",
               "whole-edge fall (fF)", "rise / kit", "fall / kit"], rows(data, args.temp, args.vdd, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
