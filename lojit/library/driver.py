"""The driver waveform: a real inverter's output edge, measured for each kit and temperature, drives every
input we measure at that temperature."""

import hashlib
import json
import math
import os
import sys
from importlib import resources
from pathlib import Path

import numpy as np

from ..args import ArgumentParser, job_count, parse_or_status
from ..engine import measure, pool
from ..engine.cache import deck_for_key
from .corners import temperature_tag

# share of the swing at which the edge is sampled; the end levels are where the tails come
# within RAIL_TOLERANCE of the rails, and the shape meets the rail there
LEVELS = (0.005, 0.01, 0.02, 0.03, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.97,
          0.98, 0.99, 0.995)
RAIL_TOLERANCE = 0.005
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8
MONOTONIC_SLACK = 0.001     # of the swing, a measured edge may fall back this far
STAGES = 6
MEASURED_STAGE = 3          # its input edge is the shape
STAGE_LOAD_PF = 0.020
SOURCE_TR_NS = 0.060        # 0-100% ramp into stage 1
RISE_AT_NS = 0.2
FALL_AT_NS = 2.2
STOP_NS = 4.2
STEP_NS = 0.0002
PAD = 1000.0                # flat padding, in 20-80% times, before and after the shape in a B-source pwl
TEMPERATURES = (-40.0, 25.0, 100.0, 125.0)   # every temperature that lojit characterises
GENERATOR = "lojit driver (make refine), from the deck template lojit/decks/driver.sp"


class ShapeError(ValueError):
    pass


# NORMALISATION

def share_of_swing(values, low, high, rising):
    values = np.asarray(values, dtype=float)
    if not high > low:
        raise ShapeError(f"the rails {low} and {high} V give no swing")
    return (values - low) / (high - low) if rising else (high - values) / (high - low)


def normalised_times(time, share, after=None, before=None):
    """Times of LEVELS on one edge given as a rising share of the swing, in units of its own 20-80%
    time with zero at 50%."""
    time, share = measure.check_waveform(time, share)
    inside = np.ones(time.shape, dtype=bool)
    if after is not None:
        inside &= time >= after
    if before is not None:
        inside &= time <= before
    if not inside.any():
        raise ShapeError("the window holds no sample of the edge")
    if share[inside][0] >= LEVELS[0]:
        raise ShapeError(f"the edge starts at {share[inside][0]:.4f} of the swing, not within "
                         f"{RAIL_TOLERANCE:g} of its rail")
    if share[inside][-1] <= LEVELS[-1]:
        raise ShapeError(f"the edge ends at {share[inside][-1]:.4f} of the swing, not within "
                         f"{RAIL_TOLERANCE:g} of its rail")
    times = []
    start = after
    for level in LEVELS:
        try:
            found = measure.crossing(time, share, level, True, start, before)
        except measure.MeasureError:
            raise ShapeError(f"the edge never reaches {level:g} of the swing in its window") from None
        times.append(found)
        start = found
    first, last = times[0], times[-1]
    span = (time >= first) & (time <= last)
    drop = np.maximum.accumulate(share[span]) - share[span]
    if drop.size and drop.max() > MONOTONIC_SLACK:
        raise ShapeError(f"the edge falls back by {drop.max():.4f} of the swing between its tails, so it is "
                         "not monotonic")
    times = np.array(times)
    scale = times[LEVELS.index(UPPER)] - times[LEVELS.index(LOWER)]
    if not scale > 0:
        raise ShapeError("the edge has no 20-80% time")
    return (times - times[LEVELS.index(MIDDLE)]) / scale


def averaged(rise, fall):
    """One shape from a rising and a mirrored falling edge: (points, largest rise-fall difference)."""
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    if rise.shape != (len(LEVELS),) or fall.shape != (len(LEVELS),):
        raise ShapeError("each edge needs a time at every level")
    times = (rise + fall) / 2
    shares = [0.0] + list(LEVELS[1:-1]) + [1.0]
    return [[float(t), share] for t, share in zip(times, shares)], float(np.max(np.abs(rise - fall)))


def time_at(points, share):
    times = [t for t, _ in points]
    shares = [s for _, s in points]
    return float(np.interp(share, shares, times))


def ratio_10_90(points):
    return (time_at(points, 0.9) - time_at(points, 0.1)) / (time_at(points, UPPER) - time_at(points, LOWER))


def pulse_transitions(points):
    """Least phase, in output transitions, that lets an edge of this shape run from 1% to 99%."""
    return max(2, round(time_at(points, 0.99) - time_at(points, 0.01)))


# SHAPE FILE

def shape_path(folder, kit):
    return Path(folder) / f"{kit}_driver.json"


def signoff_path(folder, kit, temperature):
    return Path(folder) / f"{kit}_driver_{temperature_tag(temperature)}.toml"


def signoff_waveform(shape):
    """The shape as signoff's [models] waveform: time from the edge's start, share of the swing."""
    return [[round(t - shape["first"], 7), s] for t, s in shape["points"]]


def signoff_text(shape, kit):
    rows = ",\n".join(f"    [{t!r}, {s!r}]" for t, s in signoff_waveform(shape))
    return (f"# Generated by {GENERATOR}, from the {shape['temp']:g} C shape of grids/{kit}_driver.json; "
            "do not edit.\n"
            "# Time in units of the edge's 20-80% time from its start, share of the swing.\n"
            f"[models]\nwaveform = [\n{rows},\n]\n")


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_shape(data, where):
    """The shape file's content, checked; raises ShapeError with the reason."""
    if not isinstance(data, dict):
        raise ShapeError(f"{where} does not hold a shape")
    for key in ("cell", "points", "ratio_10_90_to_20_80", "rise_fall_difference", "deck_sha256", "pulse_transitions"):
        if key not in data:
            raise ShapeError(f"{where} has no {key}")
    points = data["points"]
    if not isinstance(points, list) or len(points) < 5 or not all(
            isinstance(point, list) and len(point) == 2 and all(_finite(value) for value in point) for point in points):
        raise ShapeError(f"{where}: points must be at least five [time, share] pairs of numbers")
    times = [t for t, _ in points]
    shares = [s for _, s in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])) or \
            any(later <= earlier for earlier, later in zip(shares, shares[1:])):
        raise ShapeError(f"{where}: the shape is not monotonic")
    if shares[0] != 0.0 or shares[-1] != 1.0:
        raise ShapeError(f"{where}: the shape runs from {shares[0]:g} to {shares[-1]:g} of the swing, so it is "
                         "truncated (it must run from 0 to 1)")
    for share in (LOWER, MIDDLE, UPPER):
        if share not in shares:
            raise ShapeError(f"{where}: the shape has no point at {share:g} of the swing")
    if abs(time_at(points, MIDDLE)) > 1e-9 or abs(time_at(points, UPPER) - time_at(points, LOWER) - 1) > 1e-6:
        raise ShapeError(f"{where}: the shape is not normalised (50% at 0, a 20-80% time of 1)")
    if not _finite(data["pulse_transitions"]) or data["pulse_transitions"] < 2:
        raise ShapeError(f"{where}: pulse_transitions must be a number of 2 or more")
    return dict(data, first=times[0], last=times[-1], span=times[-1] - times[0])


def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise ShapeError(f"{path} is missing; make refine measures the driver shape")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ShapeError(f"{path} cannot be read: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("shapes"), dict) or not data["shapes"]:
        raise ShapeError(f"{path} holds no shapes by temperature; make refine measures them")
    for tag, shape in data["shapes"].items():
        temperature = shape.get("temp") if isinstance(shape, dict) else None
        try:
            matches = _finite(temperature) and temperature_tag(temperature) == tag
        except ValueError:
            matches = False
        if not matches:
            raise ShapeError(f"{path}: the shape under {tag} gives the temperature {temperature!r}")
    return data


def load(path, temperature):
    """The shape measured at this temperature, with the kit's common keys."""
    return _shape_at(read_file(path), path, temperature)


def _shape_at(data, path, temperature):
    tag = temperature_tag(temperature)
    if tag not in data["shapes"]:
        measured = ", ".join(f"{shape.get('temp', tag)!s}" for tag, shape in sorted(data["shapes"].items()))
        raise ShapeError(f"{path} has no shape at {temperature:g} C (only at {measured}); make refine measures "
                         "one at every characterised temperature")
    common = {key: value for key, value in data.items() if key != "shapes"}
    return check_shape(dict(common, **data["shapes"][tag]), f"{path} at {temperature:g} C")


def load_kit(folder, kit, temperature):
    return load(shape_path(folder, kit), temperature)


def load_all(folder, kit):
    """Every shape of the kit, by temperature."""
    path = shape_path(folder, kit)
    data = read_file(path)
    temperatures = [float(shape["temp"]) for shape in data["shapes"].values()]
    return {temperature: _shape_at(data, path, temperature) for temperature in temperatures}


# USE IN DECKS AND LIBRARIES

def edge_2080(index_slew, header):
    """20-80% time of the input edge for an index slew, in the index slew's unit."""
    if not index_slew > 0:
        raise ShapeError(f"index slew must be positive, got {index_slew}")
    for edge in ("rise", "fall"):
        lower = header[f"slew_lower_threshold_pct_{edge}"] / 100.0
        upper = header[f"slew_upper_threshold_pct_{edge}"] / 100.0
        if (lower, upper) != (LOWER, UPPER):
            raise ShapeError(f"the library measures slews from {lower:g} to {upper:g}; the shape is normalised to "
                             f"{LOWER:g} to {UPPER:g}")
    return index_slew * header["slew_derate_from_library"]


def pwl_arguments(shape):
    """The shape as pwl pairs, flat far past both ends, because a B-source pwl extrapolates."""
    points = [[shape["first"] - PAD, 0.0]] + shape["points"] + [[shape["last"] + PAD, 1.0]]
    return ", ".join(f"{t!r},{s!r}" for t, s in points)


def stretched(shape, t2080, start):
    """Absolute (time, share) points of one edge whose shape begins at start."""
    return [(start + (t - shape["first"]) * t2080, s) for t, s in shape["points"]]


def liberty_waveform(shape, slews, derate):
    """index_1, index_2 and values of normalized_driver_waveform: time from the edge's start at each level."""
    levels = [s for _, s in shape["points"]]
    values = [[(t - shape["first"]) * slew * derate for t, _ in shape["points"]] for slew in slews]
    return {"index_1": list(slews), "index_2": levels, "values": values}


# MEASUREMENT

def deck_template():
    return resources.files("lojit").joinpath("decks/driver.sp").read_text()


def chain_deck(cell, info, netlist, models, section, vdd, temperature):
    nets = [f"n{index}" for index in range(STAGES + 1)]
    lines = []
    for index in range(1, STAGES + 1):
        ports = []
        for port in info["ports"]:
            if port in ("VPWR", "VPB"):
                ports.append("vpwr")
            elif port in ("VGND", "VNB"):
                ports.append("vgnd")
            elif port in info["inputs"]:
                ports.append(nets[index - 1])
            elif port in info["outputs"]:
                ports.append(nets[index])
            else:
                raise ShapeError(f"{cell}: port {port} is neither a rail nor a pin")
        lines.append(f"X{index} {' '.join(ports)} {cell}")
        lines.append(f"C{index} {nets[index]} vgnd {STAGE_LOAD_PF}p")
    return deck_template().format(
        cell=cell, stages=STAGES, load_ff=f"{STAGE_LOAD_PF * 1000:g}", vdd=f"{vdd:g}", temp=f"{temperature:g}",
        models=models, section=section, netlist=netlist, stages_text="\n".join(lines),
        rise_start=f"{RISE_AT_NS}n", rise_end=f"{RISE_AT_NS + SOURCE_TR_NS:g}n", fall_start=f"{FALL_AT_NS}n",
        fall_end=f"{FALL_AT_NS + SOURCE_TR_NS:g}n")


def measure_edges(deck_text, vdd):
    """Normalised times of the rising and the mirrored falling input edge of the measured stage."""
    from ..engine.ngspice import NgSpice
    spice = NgSpice()
    spice.circuit(deck_text)
    spice.run_tran(STEP_NS * 1e-9, STOP_NS * 1e-9, STEP_NS * 1e-9)
    time = spice.vector("time")
    node = spice.vector(f"n{MEASURED_STAGE - 1}")
    rises = (MEASURED_STAGE - 1) % 2 == 0
    first = (RISE_AT_NS * 1e-9, FALL_AT_NS * 1e-9)
    second = (FALL_AT_NS * 1e-9, STOP_NS * 1e-9)
    rising_window, falling_window = (first, second) if rises else (second, first)
    rise = normalised_times(time, share_of_swing(node, 0.0, vdd, True), *rising_window)
    fall = normalised_times(time, share_of_swing(node, 0.0, vdd, False), *falling_window)

    def absolute(window, rising):
        share = share_of_swing(node, 0.0, vdd, rising)
        return (measure.crossing(time, share, UPPER, True, *window)
                - measure.crossing(time, share, LOWER, True, *window)) * 1e9

    return {"rise": [float(t) for t in rise], "fall": [float(t) for t in fall],
            "edge_2080_ns": {"rise": absolute(rising_window, True), "fall": absolute(falling_window, False)}}


def shape_of_kit(data, kit, cell_base, temperature, root="."):
    kit_info = data["kits"][kit]
    found = [(name, info) for name, info in kit_info["cells"].items() if info["base"] == cell_base]
    if not found:
        raise ShapeError(f"{kit} has no {cell_base} in the cells file; run lojit cells with it")
    cell, info = found[0]
    netlist = os.path.abspath(os.path.join(root, os.path.expandvars(info["netlists"]["extracted"])))
    if not os.path.isfile(netlist):
        raise ShapeError(f"netlist {netlist} is missing; run lojit cells again")
    models = os.path.expandvars(data["models"]["lib"])
    vdd = float(kit_info["vdd"])
    deck = chain_deck(cell, info, netlist, models, data["models"]["section"], vdd, temperature)
    return cell, vdd, deck


def common_record(kit, cell, vdd):
    """The keys that every temperature's shape of a kit shares."""
    return {
        "generated": f"Generated by {GENERATOR}; do not edit.",
        "kit": kit, "cell": cell, "stages": STAGES, "measured_stage": MEASURED_STAGE,
        "stage_load_pf": STAGE_LOAD_PF, "vdd": vdd, "source_ramp_ns": SOURCE_TR_NS,
        "time_unit": "20-80% time of the edge, zero at 50%", "rail_tolerance": RAIL_TOLERANCE,
    }


def shape_record(kit, cell, vdd, deck, edges, temperature):
    points, difference = averaged(edges["rise"], edges["fall"])
    record = {
        "temp": temperature,
        "points": [[round(t, 7), s] for t, s in points],
        "ratio_10_90_to_20_80": round(ratio_10_90(points), 4),
        "rise_fall_difference": round(difference, 4),
        "edge_2080_ns": {edge: round(value, 6) for edge, value in edges["edge_2080_ns"].items()},
        "pulse_transitions": pulse_transitions(points),
        "deck_sha256": hashlib.sha256(deck_for_key(deck).encode()).hexdigest(),
    }
    # rounding must leave the shape normalised
    check_shape(dict(common_record(kit, cell, vdd), **record), f"the {kit} shape at {temperature:g} C")
    return record


def _measure_kit(data, kit, cell_base, temperature, root):
    cell, vdd, deck = shape_of_kit(data, kit, cell_base, temperature, root)
    return {"common": common_record(kit, cell, vdd),
            "shape": shape_record(kit, cell, vdd, deck, measure_edges(deck, vdd), temperature)}


# COMMAND

def kept_shapes(path, common, temperatures):
    """The kit's record with the shapes of the file at other temperatures than those measured now, which
    a run of some temperatures leaves as they are. They must come from the same chain."""
    record = dict(common, shapes={})
    if not Path(path).is_file():
        return record
    data = read_file(path)
    changed = [key for key in common if key != "generated" and data.get(key) != common[key]]
    if changed:
        raise ShapeError(f"{path} was measured with other {', '.join(changed)}; measure every temperature "
                         "again (make refine)")
    measured = {temperature_tag(temperature) for temperature in temperatures}
    record["shapes"] = {tag: shape for tag, shape in data["shapes"].items() if tag not in measured}
    return record


def main(argv):
    from . import corners, kits, scale
    parser = ArgumentParser(prog="lojit driver",
                            description="Measure the driver shape of each kit at each temperature: the input "
                                        "edge of stage 3 of a 6-stage chain of the kit's inverter of drive 4, "
                                        "20 fF a stage.")
    parser.add_argument("--lib", default="hd,hdll", help="comma list of kit keys (default hd,hdll)")
    parser.add_argument("--temp", default=",".join(f"{t:g}" for t in TEMPERATURES),
                        help="comma list of temperatures in C, written --temp=-40,25 (default every "
                             "characterised one, " + ",".join(f"{t:g}" for t in TEMPERATURES) + ")")
    parser.add_argument("--cells", default="build/cells.json", help="written by lojit cells")
    parser.add_argument("--out", default="grids", help="folder of KIT_driver.json (default grids)")
    parser.add_argument("--signoff", default="signoff", help="folder of the sign-off includes KIT_driver_TEMP.toml "
                                                             "(default signoff)")
    parser.add_argument("--run", default="build/run", help="folder of the run folders (default build/run)")
    parser.add_argument("--jobs", type=job_count, help="shapes at a time (default one per core)")
    args, status = parse_or_status(parser, argv)
    if args is None:
        return status
    try:
        temperatures = corners.parse_temperatures(args.temp)
        data = scale.load_cells(args.cells)
        tasks = []
        for kit in [item.strip() for item in args.lib.split(",") if item.strip()]:
            if kit not in data["kits"]:
                raise ShapeError(f"kit {kit!r} is not in {args.cells}")
            for temperature in temperatures:
                tasks.append((f"driver__{kit}__{temperature_tag(temperature)}",
                              (data, kit, kits.KIT_TABLE[kit]["shape_cell"], temperature, os.getcwd())))
    except (ShapeError, ValueError, OSError, KeyError) as error:
        print(f"lojit driver: {error}", file=sys.stderr)
        return 2
    results = pool.run_all(_measure_kit, tasks, args.jobs or pool.default_jobs(), args.run)
    failed = [name for name, result in results if not result["ok"]]
    for name, result in results:
        if not result["ok"]:
            print(f"lojit driver: {name}: {result['error']}", file=sys.stderr)
    if failed:
        # a kit is written whole or not at all, so no file mixes old and new shapes
        print(f"lojit driver: {len(failed)} of {len(results)} shapes failed; no file was written", file=sys.stderr)
        return 1

    kits_done = {}
    try:
        for _, result in results:
            value = result["value"]
            kit = value["common"]["kit"]
            if kit not in kits_done:
                kits_done[kit] = kept_shapes(shape_path(args.out, kit), value["common"], temperatures)
            kits_done[kit]["shapes"][temperature_tag(value["shape"]["temp"])] = value["shape"]
    except ShapeError as error:
        print(f"lojit driver: {error}; no file was written", file=sys.stderr)
        return 1
    for kit, record in kits_done.items():
        path = shape_path(args.out, kit)
        pool.write_text(path, json.dumps(record, indent=1) + "\n")
        for tag, measured in record["shapes"].items():
            shape = load(path, measured["temp"])
            included = signoff_path(args.signoff, kit, shape["temp"])
            pool.write_text(included, signoff_text(shape, kit))
            print(f"lojit driver: {kit} {shape['cell']} at {shape['temp']:g} C: 10-90/20-80 "
                  f"{shape['ratio_10_90_to_20_80']:.3f}, 1% to 99% in "
                  f"{time_at(shape['points'], 0.99) - time_at(shape['points'], 0.01):.3f} 20-80% times, "
                  f"rise-fall difference {shape['rise_fall_difference']:.4f}, wrote {path} and {included}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
