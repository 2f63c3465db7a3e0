"""The lojit command with ngspice and Magic replaced by made-up figures and a sleep."""

import math
import os
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

from lojit import cli
from lojit.library import characterize, kitlib, netlists


def mark(cell, event, pid=None):
    """Note a start or end with the process id in the folder STUB_MARKS."""
    folder = os.environ.get("STUB_MARKS")
    if folder:
        Path(folder, f"{cell}.{event}").write_text(str(pid or os.getpid()))


class TargetDeck:
    def __init__(self, cell, info, kit, temperature):
        self.cell, self.info, self.kit, self.temperature = cell, info, kit, temperature
        self.runs = self.hits = self.points = 0

    def counts(self):
        return {"runs": self.runs, "hits": self.hits, "reruns": 0, "doublings": 0, "step_retries": 0,
                "points": self.points}


def open_deck(cells_json, kit, cell, temperature, flavour="extracted", out="build", cache_dir=None, root=".",
              shape=None):
    if shape is None or not shape["points"]:
        raise ValueError("the target was given no driver shape")
    info = cells_json["kits"][kit]["cells"][cell]
    mark(cell, "started")
    netlist = os.path.join(root, info["netlists"][flavour])
    if not os.path.isfile(netlist):
        raise FileNotFoundError(f"netlist {netlist} is missing")
    return TargetDeck(cell, info, kit, temperature)


def measure_part(deck, groups, part):
    print(f"{deck.kit} {deck.cell} {deck.temperature:g} C: 200 points done", flush=True)
    time.sleep(deck.info.get("stub_nap", 0))
    if "stub_error" in deck.info:
        raise characterize.PointError(deck.info["stub_error"])
    deck.runs += 7
    deck.hits += 98
    deck.points += 200
    mark(deck.cell, "finished")
    return {"tables": {}, "caps": None, "rows": [], "state": "-", "factor": 1.0}


def write_target(cells_json, kit, cell, temperature, supplies, groups, measured, out="build", flavour="extracted",
                 shape=None, root=".", log=print):
    return {"libraries": [f"{cell}_{vdd}.lib" for vdd in supplies], "results": f"{cell}.csv"}


class Deck:
    def __init__(self, cell, cell_info, netlist, models, section, header, temperature, cache, vdd_nominal, shape):
        mark(cell, "started")
        if not shape["points"]:
            raise ValueError("the deck was given no driver shape")
        if not os.path.isfile(netlist):
            raise FileNotFoundError(f"netlist {netlist} is missing")
        time.sleep(cell_info.get("stub_nap", 0))
        self.runs = 5
        self.cache = SimpleNamespace(hits=40)
        mark(cell, "finished")


def surface(x, y):
    return math.exp(2.0 * x) + y


def characterize_group(deck, arc, function, states, vdd, index_1, index_2, rows):
    table = [[surface(x, y) for y in index_2] for x in index_1]
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    return {name: table for name in names}, None, {}


def slowest_point(deck, arc, function, states, factors, vdd, x, y):
    return {name: surface(x, y) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def extract_cells(kit_key, cell_names, out_root="build"):
    sleeper = subprocess.Popen(["sleep", "60"])
    mark(kit_key, "magic", sleeper.pid)
    sleeper.wait()
    raise netlists.NetlistError(f"Magic stand-in ended with status {sleeper.returncode}")


# The workers are spawned and import this file again as __mp_main__, so the stand-ins are put in
# place at import for them too. A cell's "stub_nap" in the cells file is how long its target takes,
# and its "stub_error" makes the target fail.
characterize.open_deck = open_deck
characterize.measure_part = measure_part
characterize.write_target = write_target
characterize.CellDeck = Deck
characterize.characterize_group = characterize_group
characterize.slowest_point = slowest_point
kitlib.read_header = lambda path: {}
netlists.extract_cells = extract_cells

if __name__ == "__main__":
    sys.exit(cli.main(sys.argv[1:]))
