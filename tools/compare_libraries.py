"""Largest change of each timing table between two Liberty files of the same cells and grids.

.venv/bin/python tools/compare_libraries.py OLD.lib NEW.lib
Figures under 1 ps count as their share of 1 ps, so tiny delays do not read as large changes.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from lojit.library import liberty  # noqa: E402

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def groups(library):
    found = {}
    for cell_name, cell in library["cells"].items():
        for pin_name, pin in cell["pins"].items():
            for timing in pin.get("timing", []):
                key = (cell_name.split("__")[-1], f"{timing['related_pin']}->{pin_name}",
                       timing.get("timing_sense"), timing.get("when") or "")
                found[key] = timing
    return found


def main():
    old, new = (groups(liberty.read_library(path)) for path in sys.argv[1:3])
    failed = 0
    for key in sorted(set(old) | set(new)):
        if key not in old or key not in new:
            print(f"{' '.join(key)}: only in {'the new' if key in new else 'the old'} library")
            failed += 1
            continue
        before, after = old[key], new[key]
        if before["index_1"] != after["index_1"] or before["index_2"] != after["index_2"]:
            print(f"{' '.join(key)}: grids differ, not compared")
            failed += 1
            continue
        worst = {}
        for name in TABLES:
            for row_before, row_after in zip(before[name], after[name]):
                for a, b in zip(row_before, row_after):
                    change = (b - a) / max(abs(a), 0.001)
                    if abs(change) > abs(worst.get(name, 0.0)):
                        worst[name] = change
        print(f"{' '.join(part for part in key if part):45s} "
              + " ".join(f"{name} {100 * worst.get(name, 0.0):+6.2f}%" for name in TABLES))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
