"""Criteria of the three relations, the committed verdict file and the relation table."""

import json
import math
from pathlib import Path

from ..library import netlists

EDGES = ("rise", "fall")
RELATIONS = ("frequency", "amplitude", "stages")
FLAT_SHARE = 0.10           # period p-p at f = F and 2F, of the sweep's largest
LINE_BOUND = 0.05           # every point of a line through the origin, of its measured TIE p-p
VERDICT_FILE = netlists.PROJECT_ROOT / "grids" / "relations.json"
RELEASE_KITS = ("hd", "hdll")
# multiples of F/8: the flat points, and each peak with its two neighbours
FLAT_POINTS = {8: "F", 16: "2F"}
PEAK_POINTS = {4: "F/2", 12: "3F/2"}
CRITERIA = {
    "frequency": f"period p-p at F and 2F at most {FLAT_SHARE:.0%} of the sweep's largest; at F/2 and 3F/2 above "
                 "both neighbours",
    "amplitude": f"a line through the origin gives every amplitude's TIE p-p within {LINE_BOUND:.0%}",
    "stages": f"a line through the origin gives every stage count's TIE p-p within {LINE_BOUND:.0%}",
}


class RelationsError(ValueError):
    pass


# CRITERIA

def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RelationsError(f"{what} is {value!r}, not a number")
    return float(value)


def frequency_parts(points, parts=("F", "2F", "F/2", "3F/2")):
    """The frequency criterion of one edge on {k: period p-p in ps} with f = k F/8. Each named part must
    find its points; the largest is taken over every point given."""
    if not points:
        raise RelationsError("the frequency sweep holds no point")
    values = {int(k): _number(value, f"the period p-p at k = {k}") for k, value in points.items()}
    largest_k = max(sorted(values), key=lambda k: values[k])
    largest = values[largest_k]
    if not largest > 0:
        raise RelationsError("every period p-p of the sweep is zero")
    found = []
    for k, name in list(FLAT_POINTS.items()) + list(PEAK_POINTS.items()):
        if name not in parts:
            continue
        if k in FLAT_POINTS:
            if k not in values:
                raise RelationsError(f"the frequency sweep has no point at f = {name}")
            share = values[k] / largest
            found.append({"part": f"at f = {name}", "measured": share, "limit": FLAT_SHARE,
                          "text": f"{values[k]:.2f} ps, {share:.3f} of {largest:.2f} ps at {largest_k}F/8",
                          "holds": share <= FLAT_SHARE})
            continue
        missing = [item for item in (k - 1, k, k + 1) if item not in values]
        if missing:
            raise RelationsError(f"the frequency sweep has no point at {', '.join(f'{item}F/8' for item in missing)} "
                                 f"around f = {name}")
        neighbour = max(values[k - 1], values[k + 1])
        found.append({"part": f"peak at f = {name}", "measured": values[k] - neighbour, "limit": 0.0,
                      "text": f"{values[k]:.2f} ps against {values[k - 1]:.2f} and {values[k + 1]:.2f} ps",
                      "holds": values[k] > neighbour})
    return found


def line_through_origin(points):
    """Least-squares slope of y = s x over {x: y}, and each point's deviation from the line as a share of y."""
    if len(points) < 2:
        raise RelationsError(f"a line needs two points or more, the sweep holds {len(points)}")
    xs = [_number(x, "a sweep value") for x in points]
    ys = [_number(points[x], f"the TIE p-p at {x:g}") for x in points]
    if min(xs) <= 0 or min(ys) <= 0:
        raise RelationsError("a line through the origin needs positive sweep values and TIE p-p")
    slope = sum(x * y for x, y in zip(xs, ys)) / sum(x * x for x in xs)
    return slope, {x: (slope * x - y) / y for x, y in zip(xs, ys)}


def line_parts(points, unit, plural=None):
    """The line criterion of one edge on {x: TIE p-p in ps}: the worst deviation against LINE_BOUND."""
    slope, deviations = line_through_origin(points)
    worst = max(sorted(deviations), key=lambda x: abs(deviations[x]))
    where = f"{worst:g} {unit if worst == 1 or plural is None else plural}"
    text = f"{slope:.4g} ps per {unit}, worst {deviations[worst]:+.2%} at {where}"
    return slope, [{"part": "line through the origin", "measured": abs(deviations[worst]), "limit": LINE_BOUND,
                    "text": text, "holds": abs(deviations[worst]) <= LINE_BOUND}]


def verdict(parts_by_edge):
    """A relation holds for a cell when every part holds on both edges."""
    return all(part["holds"] for edge in EDGES for part in parts_by_edge[edge])


# VERDICT FILE

def read(path=VERDICT_FILE):
    """{kit: {relation: holds}} from the committed verdict file. A missing or garbled file, another set
    than the release's, a verdict that its own parts do not give, or a half-step check that moved is an
    error."""
    path = Path(path)
    command = "make relations"
    if not path.is_file():
        raise RelationsError(f"{path} is missing; {command} writes it")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise RelationsError(f"{path} cannot be read as JSON ({error}); run {command} again") from None
    if not isinstance(data, dict) or not str(data.get("generator", "")).startswith("lojit relations"):
        raise RelationsError(f"{path} was not written by lojit relations; run {command} again")
    if data.get("set") != "release":
        raise RelationsError(f"{path} holds the {data.get('set')!r} set, not the release's; run {command} again")
    kits = data.get("kits")
    if not isinstance(kits, dict) or sorted(kits) != sorted(RELEASE_KITS):
        found = sorted(kits) if isinstance(kits, dict) else kits
        raise RelationsError(f"{path} holds the kits {found}, not {', '.join(RELEASE_KITS)}; run {command} again")
    return {kit: _kit_verdicts(kit, record, path, command) for kit, record in kits.items()}


def _kit_verdicts(kit, record, path, command):
    where = f"{path}, {kit}"
    if not isinstance(record, dict) or not isinstance(record.get("cell"), str):
        raise RelationsError(f"{where}: no cell; run {command} again")
    convergence = record.get("convergence")
    if not isinstance(convergence, dict) or not convergence.get("checks") or convergence.get("moved") != []:
        raise RelationsError(f"{where}: no half-step check, or one whose figures moved; run {command} again")
    found = {}
    for relation in RELATIONS:
        entry = record.get(relation)
        holds = entry.get("holds") if isinstance(entry, dict) else None
        if not isinstance(holds, bool):
            raise RelationsError(f"{where}: no verdict of the {relation} relation; run {command} again")
        parts = entry.get("parts")
        good = isinstance(parts, dict) and all(
            isinstance(parts.get(edge), list) and parts[edge] and all(
                isinstance(part, dict) and isinstance(part.get("holds"), bool) and isinstance(part.get("part"), str)
                and isinstance(part.get("text"), str) for part in parts[edge]) for edge in EDGES)
        if not good:
            raise RelationsError(f"{where}: the {relation} relation has no parts for both edges; run {command} again")
        if verdict(parts) != holds:
            raise RelationsError(f"{where}: the {relation} verdict {holds} is not what its parts give; run {command} "
                                 "again")
        found[relation] = holds
    return found


# TABLE

def table_rows(result):
    """Rows of relation, cell, edge, criterion part, measured figure and verdict."""
    rows = []
    for kit, record in result["kits"].items():
        for relation in RELATIONS:
            if relation not in record:
                continue
            for edge in EDGES:
                for part in record[relation]["parts"][edge]:
                    rows.append([relation, record["cell"], edge, part["part"], part["text"],
                                 "holds" if part["holds"] else "FAILS"])
    return rows


def table_lines(result):
    header = ["relation", "cell", "edge", "criterion", "measured", "verdict"]
    rows = table_rows(result)
    widths = [max(len(line[column]) for line in [header] + rows) for column in range(len(header))]
    return ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in [header] + rows]


def findings(result):
    """One line for each relation that fails, with its figures."""
    lines = []
    for kit, record in result["kits"].items():
        for relation in RELATIONS:
            if relation in record and not record[relation]["holds"]:
                failed = [f"{edge} {part['part']}: {part['text']}" for edge in EDGES
                          for part in record[relation]["parts"][edge] if not part["holds"]]
                lines.append(f"finding: the {relation} relation fails on {record['cell']} ({'; '.join(failed)})")
    return lines
