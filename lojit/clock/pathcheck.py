"""Own checks of a timed chain: OpenSTA path delay and DC jitter against DC transients of chain.sp."""

import json
import math
import os
import re
import sys
from pathlib import Path

from ..args import ArgumentParser, job_count, parse_or_status
from ..engine import measure, pool
from ..library import corners

PATH_BOUND = 0.10          # timed path, of the transient delay
JITTER_BOUND = 0.10        # DC jitter, of the transient figure
JITTER_FLOOR_PS = 2.0
STEP = 1e-12               # maximum timestep of the DC transients
TEMPERATURE = 25.0


class CheckError(RuntimeError):
    pass


# GATES

def path_error(sta_ns, spice_ns):
    """Relative error of the OpenSTA path delay against the transient."""
    if not spice_ns > 0:
        raise CheckError(f"transient path delay {spice_ns} ns is not positive")
    return (sta_ns - spice_ns) / spice_ns


def path_passes(sta_ns, spice_ns):
    return bool(abs(path_error(sta_ns, spice_ns)) <= PATH_BOUND)


def jitter_limit_ps(spice_ps):
    return max(JITTER_BOUND * abs(spice_ps), JITTER_FLOOR_PS)


def jitter_passes(sta_ps, spice_ps):
    return bool(abs(sta_ps - spice_ps) <= jitter_limit_ps(spice_ps))


# DECK

def clock_at(chain, temperature):
    """The clock source line of chain.json for another temperature, driven by that temperature's shape."""
    tag = corners.temperature_tag(temperature)
    clocks = chain.get("clocks")
    if not isinstance(clocks, dict) or not isinstance(clocks.get(tag), dict) or "line" not in clocks[tag]:
        raise CheckError(f"chain.json has no clock source at {temperature:g} C; run lojit chain again with the "
                         "driver shapes of make refine")
    return clocks[tag]


def chain_deck_at(text, chain, supply, temperature=None):
    """deck_at with the chain's own parameters and, at another temperature, its clock source there."""
    return deck_at(text, chain["spice_parameters"], supply, temperature,
                   None if temperature is None else clock_at(chain, temperature))


def deck_at(text, parameters, supply, temperature=None, clock=None):
    """chain.sp with every stage supply, and so the clock swing, set to one DC value, and at another
    temperature when one is given, whose clock record then replaces the clock source line."""
    lines = text.splitlines()
    if temperature is not None:
        found = [k for k, line in enumerate(lines) if re.match(r"^\s*\.temp\s+\S+\s*$", line, re.I)]
        if len(found) != 1:
            raise CheckError(f"chain.sp holds {len(found)} .temp lines, not one")
        lines[found[0]] = f".temp {temperature:g}"
        if clock is None:
            raise CheckError(f"no clock source was given for {temperature:g} C")
        found = [k for k, line in enumerate(lines) if line.split(None, 1)[:1] == [clock["source"]]]
        if len(found) != 1:
            raise CheckError(f"chain.sp holds {len(found)} lines of the clock source {clock['source']}, not one")
        lines[found[0]] = clock["line"]
    for name in parameters:
        pattern = re.compile(rf"^(\s*\.param\s+){re.escape(name)}\s*=\s*\S+\s*$", re.I)
        found = [k for k, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise CheckError(f"chain.sp holds {len(found)} .param lines for {name}, not one")
        lines[found[0]] = pattern.sub(rf"\g<1>{name}={supply!r}", lines[found[0]])
    body = [line for line in lines if line.strip().lower() != ".end"]
    if len(body) != len(lines) - 1:
        raise CheckError("chain.sp does not end with one .end line")
    return "\n".join(body) + "\n.end\n"


def clean_source(text, chain, swing):
    """The deck with the clock swing held at a DC value in place of the copy of VPWR_1."""
    line = chain["clock"]["swing_source"]
    lines = text.splitlines()
    found = [k for k, item in enumerate(lines) if item.strip() == line]
    if len(found) != 1:
        raise CheckError(f"chain.sp holds {len(found)} lines {line!r}, not one")
    lines[found[0]] = f"VSWING {chain['clock']['swing_net']} 0 {swing!r}"
    return "\n".join(lines) + "\n"


def edge_delays(time, v_in, v_out, input_level, output_level, first_rise, first_fall, inverting, nominal_ns):
    """Delay of the first rising and the first falling input edge to the output edge it causes, each
    taken where clk_in crosses input_level and clk_out crosses output_level.

    Each output crossing is the one nearest the input crossing plus the nominal STA delay, so a path
    longer than a clock period still pairs the right edges."""
    delays = {}
    for edge, start in (("rise", first_rise), ("fall", first_fall)):
        t_in = measure.crossing(time, v_in, input_level, edge == "rise", start, None)
        output_rising = (edge == "rise") != inverting
        expected = t_in + nominal_ns[edge] * 1e-9
        candidates = []
        after = t_in
        while True:
            try:
                t_out = measure.crossing(time, v_out, output_level, output_rising, after, None)
            except measure.MeasureError:
                break
            candidates.append(t_out)
            after = t_out + 1e-15
        if not candidates:
            raise CheckError(f"clk_out has no {'rising' if output_rising else 'falling'} crossing of "
                             f"{output_level:g} V after the {edge} input edge")
        t_out = min(candidates, key=lambda value: abs(value - expected))
        delays[edge] = float(t_out - t_in) * 1e9
    return delays


# ONE CHAIN AT ONE SUPPLY

def _transient(deck_text, run_dir, stop, probes, cache_root=None):
    from ..engine.ngspice import transient
    vectors = transient(deck_text, STEP, stop, probes, cache_root)["vectors"]
    return {name: [float(value) for value in vector] for name, vector in vectors.items()}


def simulate(chain, chain_dir, supplies, run_root, jobs=None, cache_root=None, temperature=None):
    """Vectors of clk_in and clk_out at each supply, every stage on the same DC value; under "chain" with
    the clock swinging to that supply, under "clean" with it swinging to the nominal VDD."""
    path = Path(chain_dir) / chain["files"]["spice"]
    if not path.is_file():
        raise CheckError(f"{path} is missing; run {chain_command(chain_dir)} again")
    text = path.read_text()
    period = chain["period_ns"] * 1e-9
    stop = 2.5 * period + 3 * chain.get("nominal_delay_ns", 0.0) * 1e-9
    tag = "" if temperature is None else f"__{temperature:g}C"
    plans, tasks = [], []
    for supply in supplies:
        deck = chain_deck_at(text, chain, supply, temperature)
        for kind, suffix, body in (("chain", "", deck), ("clean", "_clean", clean_source(deck, chain, chain["vdd"]))):
            plans.append((kind, supply))
            tasks.append((f"pathcheck__{Path(chain_dir).name}{tag}__{supply:.2f}{suffix}",
                          (body, None, stop, ["clk_in", "clk_out"], cache_root)))
    results = pool.run_all(_transient, tasks, min(len(tasks), jobs or pool.default_jobs()), run_root)
    vectors = {}
    for (name, result), plan in zip(results, plans):
        if not result["ok"]:
            raise CheckError(f"{name}: {result['error']}")
        vectors[plan] = result["value"]
    return vectors


# CHECK

def check_chain(chain_dir, amplitudes=None, run_root="build/run", log=print, jobs=None, cache_root=None,
                temperature=None):
    """Both gates at every amplitude of sta.json at the chain's temperature or the one given, and the
    clean-source figure beside them; returns the rows and the count of misses."""
    chain_dir = Path(chain_dir)
    chain = read_report(chain_dir / "chain.json", chain_command(chain_dir))
    if not isinstance(chain, dict):
        raise CheckError(f"{chain_dir / 'chain.json'} holds no chain record; run {chain_command(chain_dir)} again")
    files = chain.get("files") or {}
    sta = read_report(chain_dir / "sta.json", f"lojit sta {chain_dir / files.get('verilog', 'chain.v')}")
    at = float(chain.get("temperature", TEMPERATURE)) if temperature is None else float(temperature)
    rows = [row for row in sta["rows"] if math.isclose(row["temp"], at)]
    if amplitudes is not None:
        rows = [row for row in rows if any(math.isclose(row["amplitude"], a) for a in amplitudes)]
        missing = [a for a in amplitudes if not any(math.isclose(row["amplitude"], a) for row in rows)]
        if missing:
            raise CheckError(f"{chain_dir}/sta.json has no row at amplitude {missing[0]} V and {at:g} C")
    if not rows:
        raise CheckError(f"{chain_dir}/sta.json has no row at {at:g} C to check; run lojit sta with --temp "
                         f"including {at:g}")
    for row in rows:
        for key in ("amplitude", "edge", "vmin", "vmax", "delay_vmin_ns", "delay_vmax_ns", "jitter_ps"):
            if key not in row:
                raise CheckError(f"{chain_dir}/sta.json row lacks {key}")

    supplies = sorted({row["vmin"] for row in rows} | {row["vmax"] for row in rows})
    nominal = {row["edge"]: row["delay_vdd_ns"] for row in rows}
    if set(nominal) != {"rise", "fall"}:
        raise CheckError(f"{chain_dir}/sta.json does not hold both input edges")
    chain = dict(chain, nominal_delay_ns=max(nominal.values()))
    starts = edge_starts(chain)
    moved = None if math.isclose(at, float(chain.get("temperature", TEMPERATURE))) else at
    vectors = simulate(chain, chain_dir, supplies, run_root, jobs, cache_root, moved)
    name = chain_dir.name + ("" if moved is None else f" at {at:g} C")
    if corners.is_extrapolated(at):
        name += " (models extrapolated)"

    # input edges at half the source's own swing, output edges at half the last stage's supply
    delays = {}
    for (kind, supply), vector in vectors.items():
        swing = supply if kind == "chain" else chain["vdd"]
        delays[kind, supply] = edge_delays(vector["time"], vector["clk_in"], vector["clk_out"], swing / 2,
                                           supply / 2, *starts, path_inverts(chain), nominal)

    results = []
    misses = 0
    for row in sorted(rows, key=lambda item: (item["amplitude"], item["edge"])):
        edge = row["edge"]
        low, high = delays["chain", row["vmin"]][edge], delays["chain", row["vmax"]][edge]
        spice_jitter = (low - high) * 1e3
        checks = [("path", row["vmin"], row["delay_vmin_ns"], low, path_passes(row["delay_vmin_ns"], low)),
                  ("path", row["vmax"], row["delay_vmax_ns"], high, path_passes(row["delay_vmax_ns"], high))]
        jitter_ok = jitter_passes(row["jitter_ps"], spice_jitter)
        for _, supply, sta_ns, spice_ns, passed in checks:
            error = 100 * path_error(sta_ns, spice_ns)
            log(f"{name} {edge} input at {supply:.2f} V: OpenSTA {sta_ns * 1e3:.2f} ps, ngspice "
                f"{spice_ns * 1e3:.2f} ps, {error:+.2f}% (bound 10%) {'pass' if passed else 'MISS'}")
            misses += not passed
            results.append({"check": "timed path", "edge": edge, "supply": supply, "sta_ns": sta_ns,
                            "spice_ns": spice_ns, "error_pct": error, "passed": passed})
        between = row.get("interpolated") or []
        source = f" on the --at libraries of {', '.join(f'{value:.2f}' for value in between)} V" if between else ""
        log(f"{name} {edge} input at a = {row['amplitude']:.2f} V: DC jitter OpenSTA{source} "
            f"{row['jitter_ps']:.2f} ps, ngspice {spice_jitter:.2f} ps, difference "
            f"{row['jitter_ps'] - spice_jitter:+.2f} ps (bound {jitter_limit_ps(spice_jitter):.2f} ps) "
            f"{'pass' if jitter_ok else 'MISS'}")
        misses += not jitter_ok
        results.append({"check": "DC jitter", "edge": edge, "amplitude": row["amplitude"],
                        "sta_ps": row["jitter_ps"], "spice_ps": spice_jitter, "interpolated": between,
                        "error_ps": row["jitter_ps"] - spice_jitter, "passed": jitter_ok})

        # A library at Vmin assumes an input swinging to Vmin. A source held at VDD drives the first
        # stage harder on the rising input only, so this figure may sit about 1 ps over the budget.
        clean_low, clean_high = delays["clean", row["vmin"]][edge], delays["clean", row["vmax"]][edge]
        clean = (clean_low - clean_high) * 1e3
        log(f"{name} {edge} input at a = {row['amplitude']:.2f} V: DC jitter with a clean "
            f"{chain['vdd']:.2f} V source {clean:.2f} ps, {clean - row['jitter_ps']:+.2f} ps over the OpenSTA "
            f"budget (information, no gate)")
        results.append({"check": "clean source", "edge": edge, "amplitude": row["amplitude"],
                        "swing_v": chain["vdd"], "vmin": row["vmin"], "vmax": row["vmax"],
                        "delay_vmin_ns": clean_low, "delay_vmax_ns": clean_high, "spice_ps": clean,
                        "budget_ps": row["jitter_ps"], "excess_ps": clean - row["jitter_ps"],
                        "informational": True})
    for result in results:
        result["temp"] = at
    return results, misses


def chain_command(chain_dir):
    return f"lojit chain --lib KIT --cell CELL ... --out {chain_dir} (make chains)"


def read_report(path, command):
    if not path.is_file():
        raise CheckError(f"{path} is missing; run {command}")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise CheckError(f"{path} cannot be read as JSON ({error}); run {command} again") from None


def path_inverts(chain):
    """chain.json marks an inverting cell; the path inverts only through an odd count of them."""
    return bool(chain["inverting"]) and chain["stages"] % 2 == 1


def edge_starts(chain):
    """Where the source's first rising and first falling edge begin, in s. Each crossing search starts
    there, before the edge's 50% point."""
    clock = chain.get("clock")
    if not isinstance(clock, dict):
        raise CheckError("chain.json has no clock record; run lojit chain again")
    for key in ("rise_start_ns", "fall_start_ns", "rise_50_ns", "fall_50_ns", "swing_source", "swing_net"):
        if key not in clock:
            raise CheckError(f"chain.json has no clock {key}; run lojit chain again")
    if not clock["rise_start_ns"] < clock["rise_50_ns"] < clock["fall_start_ns"] < clock["fall_50_ns"]:
        raise CheckError("chain.json gives clock edges out of order; run lojit chain again")
    return clock["rise_start_ns"] * 1e-9, clock["fall_start_ns"] * 1e-9


def left_out(entries, folder, temperature):
    """The record's entry for the chain's cell at the temperature checked; a chain.json that cannot be read
    is left to check_chain, which names it."""
    from . import leaveout
    try:
        chain = json.loads((Path(folder) / "chain.json").read_text())
        at = float(chain["temperature"] if temperature is None else temperature)
        return leaveout.find(entries, chain["kit"], chain["cell"], at)
    except (OSError, ValueError, KeyError, TypeError):
        return None


def main(argv=None):
    parser = ArgumentParser(prog="lojit pathcheck",
                            description="Hold the OpenSTA path delay and DC jitter of timed chains to DC "
                                        "transients of their own decks.")
    parser.add_argument("chains", nargs="+", help="chain folders written by lojit chain and timed by lojit sta")
    parser.add_argument("--amplitude", action="append", type=float, help="check only this amplitude (repeatable)")
    parser.add_argument("--out", default="build", help="folder that holds run/ and the vector cache cache/ (default build)")
    parser.add_argument("--jobs", type=job_count, help="transients at a time (default one per core)")
    parser.add_argument("--temp", help="temperature in C of the transients and of the sta.json rows they are "
                                       "held to (default the chain's)")
    args, status = parse_or_status(parser, argv)
    if args is None:
        return status
    temperature = None
    if args.temp is not None:
        try:
            temperatures = corners.parse_temperatures(args.temp)
        except corners.CornerError as error:
            print(f"lojit pathcheck: --temp: {error}", file=sys.stderr)
            return 2
        if len(temperatures) != 1:
            print("lojit pathcheck: --temp takes one temperature", file=sys.stderr)
            return 2
        temperature = temperatures[0]
    from . import leaveout
    try:
        entries = leaveout.read_record(args.out)
    except leaveout.ReportError as error:
        print(f"lojit pathcheck: {error}", file=sys.stderr)
        return 2
    chains, gone = [], []
    for folder in args.chains:
        entry = left_out(entries, folder, temperature)
        if entry is None:
            chains.append(folder)
        else:
            gone.append((folder, entry))
    for folder, entry in gone:
        if chains:
            print(f"lojit pathcheck: {leaveout.line(entry)}, so {Path(folder).name} is not checked there")
        else:
            print(f"lojit pathcheck: {leaveout.line(entry)}, and nothing else was asked for", file=sys.stderr)
    if not chains:
        return 2
    total = 0
    failed = []
    for folder in chains:
        try:
            results, misses = check_chain(folder, args.amplitude, os.path.join(args.out, "run"), jobs=args.jobs,
                                           cache_root=os.path.abspath(os.path.join(args.out, "cache")),
                                           temperature=temperature)
            tag = "" if temperature is None else "_" + corners.temperature_tag(temperature)
            report = Path(folder) / f"pathcheck{tag}.json"
            pool.write_text(report, json.dumps(results, indent=1) + "\n")
        except (CheckError, OSError, ValueError, KeyError, measure.MeasureError) as error:
            print(f"lojit pathcheck: {folder}: {error}", file=sys.stderr)
            return 2
        total += misses
        for check in ("timed path", "DC jitter"):
            if any(result["check"] == check and not result["passed"] for result in results):
                failed.append(f"{check} misses its bound on {Path(folder).name}"
                              + ("" if temperature is None else f" at {temperature:g} C"))
    if total:
        for line in failed:
            print(f"lojit pathcheck: {line}")
        return 1
    print(f"lojit pathcheck: {len(chains)} chains pass the timed path and DC jitter gates")
    return 0


if __name__ == "__main__":
    sys.exit(main())
