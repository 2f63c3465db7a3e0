from .liberty import TABLE_NAMES


def bilinear(index_1, index_2, table, x, y):
    """Bilinear interpolation inside the grid; a point outside it is refused."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise ValueError("a table needs at least two points on each axis")
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise ValueError(f"point ({x}, {y}) lies outside the table")
    i = min(max(_interval(index_1, x), 0), len(index_1) - 2)
    j = min(max(_interval(index_2, y), 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def _interval(axis, value):
    for k in range(len(axis) - 1):
        if axis[k] <= value <= axis[k + 1]:
            return k
    return len(axis) - 2


# SUPPLY

def linear(low, high, share):
    """low + share * (high - low), element by element through nested lists."""
    if isinstance(low, list):
        if not isinstance(high, list) or len(low) != len(high):
            raise ValueError("the two tables differ in shape")
        return [linear(a, b, share) for a, b in zip(low, high)]
    return low + share * (high - low)


def neighbours(supplies, vdd):
    """The characterised supply at vdd, or the two around it; a supply outside their range is refused."""
    ordered = sorted(supplies)
    for supply in ordered:
        if abs(supply - vdd) < 1e-9:
            return supply, supply
    if not ordered or not ordered[0] < vdd < ordered[-1]:
        span = f"{ordered[0]:.2f} to {ordered[-1]:.2f} V" if ordered else "nothing"
        raise ValueError(f"{vdd:.2f} V lies outside the characterised supplies ({span})")
    low = max(supply for supply in ordered if supply < vdd)
    high = min(supply for supply in ordered if supply > vdd)
    return low, high


def interpolate_cell(low, high, share, max_capacitance, where):
    """One cell of two libraries read by liberty.read_library, at share of the way from low to high.
    Every table is interpolated point by point; max_capacitance(timings) derives that limit again."""
    for key in ("area", "pg_pins"):
        if low[key] != high[key]:
            raise ValueError(f"{where}: {key} differs between the two libraries")
    if list(low["pins"]) != list(high["pins"]):
        raise ValueError(f"{where}: the two libraries hold other pins")
    pins = {}
    for name, pin in low["pins"].items():
        other = high["pins"][name]
        if pin["direction"] != other["direction"] or pin.get("function") != other.get("function"):
            raise ValueError(f"{where} pin {name}: direction or function differs between the two libraries")
        if pin["direction"] == "input":
            pins[name] = {"direction": "input",
                          **{key: linear(pin[key], other[key], share) for key in ("rise_capacitance",
                                                                                  "fall_capacitance")}}
            continue
        if len(pin["timing"]) != len(other["timing"]):
            raise ValueError(f"{where} pin {name}: the two libraries hold other timing groups")
        timings = []
        for arc, arc_other in zip(pin["timing"], other["timing"]):
            label = f"{where} pin {name} arc from {arc['related_pin']}"
            for key in ("related_pin", "timing_sense", "timing_type", "when", "sdf_cond"):
                if arc[key] != arc_other[key]:
                    raise ValueError(f"{label}: {key} differs between the two libraries")
            for key in ("index_1", "index_2"):
                if arc[key] != arc_other[key]:
                    raise ValueError(f"{label}: {key} differs between the two libraries, so their grids "
                                     "cannot be interpolated point by point")
            tables = [key for key in TABLE_NAMES if key in arc]
            if tables != [key for key in TABLE_NAMES if key in arc_other]:
                raise ValueError(f"{label}: the two libraries hold other tables")
            timings.append({**{key: arc[key] for key in ("related_pin", "timing_sense", "timing_type", "when",
                                                         "sdf_cond", "index_1", "index_2")},
                            **{key: linear(arc[key], arc_other[key], share) for key in tables}})
        entry = {"direction": "output", "timing": timings, "max_capacitance": max_capacitance(timings)}
        for key in ("function", "max_transition"):
            if key in pin:
                entry[key] = pin[key]
        pins[name] = entry
    return {"name": low["name"], "area": low["area"], "pg_pins": low["pg_pins"], "comments": low["comments"],
            "pins": pins}
