"""One stage as the jitter model sees it: a driver of the same cell feeding the cell under test, both on one
noisy supply, and the figures of its latency sequence."""

import argparse
from importlib import resources

import numpy as np

from ..clock import chain, jitter, spice
from ..library import netlists

STEP_PS = spice.STEP_PS
FINE_STEP_PS = spice.FINE_STEP_PS
PROBES = ["n_in", "n_out", "vpwr"]
EDGES = jitter.EDGES
OWN_KEYS = ("tie_pp_ps", "period_rms_ps", "period_pp_ps", "period_shortening_ps", "cycle_rms_ps", "cycle_max_ps")
OUTPUT_KEYS = ("period_rms_ps", "period_pp_ps", "period_shortening_ps", "cycle_rms_ps", "cycle_max_ps")


class StageError(ValueError):
    pass


# DECK

def spec_for(kit, base, wire="0.02pF", clock="800MHz", tr="60ps", temperature="25", pin=None,
             cells=chain.CELLS_FILE, build="build", shapes=None):
    """The chain record of a driver and the cell under test, from the same cells file, nominal library and
    driver shape that lojit chain reads, with the next stage's input capacitance as the load."""
    args = argparse.Namespace(lib=kit, cell=base, stages="2", wire_c=wire, clk=clock, tr=tr, pin=pin,
                              temp=str(temperature), cells=cells, build=build,
                              shapes=shapes or str(netlists.PROJECT_ROOT / "grids"))
    spec, shape = chain.build_spec(args)
    spec["load_pf"] = spec["wire_c_pf"] + spec["pin_capacitance_pf"]
    return spec, shape


def supply_text(vdd, amplitude=None, frequency_hz=None, phase_deg=0.0):
    """A DC supply, or VDD + A sin(2 pi f t + phase)."""
    if amplitude is None:
        return f"{vdd!r}"
    return f"SIN({vdd!r} {amplitude!r} {frequency_hz!r} 0 0 {phase_deg!r})"


def deck(spec, shape, supply, driver=True, load_pf=None):
    """lojit/decks/stage.sp filled in for one supply: the source, the driver, and the cell under test
    into its load. Without the driver the source drives the cell under test, as it drives a chain's
    first stage; load_pf replaces the wire and next input."""
    template = resources.files("lojit").joinpath("decks/stage.sp").read_text()
    clock_line = chain.clock_line(spec, shape)
    if not clock_line.startswith(f"{spec['clock']['source']} clk_in 0 V = v(clk_swing)"):
        raise StageError(f"the clock source of {spec['name']} does not swing with clk_swing")
    load_pf = spec["load_pf"] if load_pf is None else load_pf
    behind = "a driver of the same cell" if driver else "the shaped source"
    title = (f"{spec['cell']} through {spec['pin']} behind {behind}, {load_pf * 1000:.4g} fF load, "
             f"{spec['frequency_mhz']:g} MHz clock, {spec['tr_ns'] * 1000:g} ps edges")
    if driver:
        driver_text = (f"Xdriver {' '.join(chain.instance_nets(spec, 'clk_in', 'n_in', 'vpwr'))} {spec['cell']}\n"
                       f"Cwire_driver n_in 0 {spec['wire_c_pf']:.9g}p")
    else:
        driver_text = "* none: the source drives the cell under test, as it drives a chain's first stage\nVdirect clk_in n_in 0"
    text = template.format(
        title=title, models=spec["spice"]["models"], section=spec["spice"]["section"],
        netlist=spec["spice"]["netlist"], temp=f"{spec['temperature']:g}", reltol=f"{chain.RELTOL:g}",
        supply=supply, clock_line=clock_line, cell=spec["cell"], driver=driver_text,
        dut_nets=" ".join(chain.instance_nets(spec, "n_in", "n_out", "vpwr")), load_pf=f"{load_pf:.9g}")
    return spice.saved(text, PROBES)


# FIGURES

def half_supply_crossings(vectors, net):
    """Rising and falling crossings of a net through half of the supply at that instant, in ns."""
    time = vectors["time"]
    values = vectors[net] - vectors["vpwr"] / 2
    return {"rise": spice.crossings(time, values, True), "fall": spice.crossings(time, values, False)}


def nominal_latency(vectors, spec, after_ns):
    """Latency of each input edge of the cell under test in a DC run, from the edges after after_ns."""
    vectors = spice.checked(vectors, PROBES)
    inputs, outputs = half_supply_crossings(vectors, "n_in"), half_supply_crossings(vectors, "n_out")
    found = {}
    for edge in EDGES:
        sinks = outputs[jitter.sink_sense(edge, spec["inverting"])]
        values = []
        for start in inputs[edge]:
            later = [time for time in sinks if time > start]
            if start >= after_ns and later:
                values.append(later[0] - start)
        if not values:
            raise StageError(f"the DC run holds no {edge} input edge of the cell under test after {after_ns:.3f} ns "
                             "with an output edge behind it")
        if max(values) - min(values) > 1e-4:
            raise StageError(f"the {edge} latency of the DC run moves by {1e3 * (max(values) - min(values)):.3f} ps")
        found[edge] = float(np.mean(values))
    return found


def own_figures(pairs, period_ns, noise_hz):
    """Figures of one input edge: TIE and latency as lojit spice gives them, the stage's own period
    figures from its latency sequence, and those of its output edges, which also carry the driver's
    jitter, under output_."""
    found = jitter.figures(pairs, period_ns, noise_hz)
    latency = np.array([sink - start for _, start, sink in pairs])
    own = jitter.period_figures(np.diff(latency) * 1e3)
    for key in OUTPUT_KEYS + ("period_mean_ps",):
        found[f"output_{key}"] = found[key]
    found.update(own)
    return found


def paired(vectors, spec, nominal, warmup_ns):
    """(index, input time, output time) in ns of each input edge of the cell under test after the warm-up,
    each crossing at half of the supply at that instant."""
    vectors = spice.checked(vectors, PROBES)
    inputs, outputs = half_supply_crossings(vectors, "n_in"), half_supply_crossings(vectors, "n_out")
    return jitter.paired_by_edge(inputs, outputs, spec["inverting"], spec["period_ns"], nominal, warmup_ns)


def run_figures(vectors, spec, noise_hz, nominal, warmup_ns):
    """Figures per input edge of the cell under test."""
    found = paired(vectors, spec, nominal, warmup_ns)
    return {edge: own_figures(found[edge], spec["period_ns"], noise_hz) for edge in EDGES}


def dc_stop_ns(spec):
    return 4 * spec["period_ns"]


def run_phases(noise_hz, spec, window_ns):
    """Noise phases of the gap rule; at a whole multiple of the clock every edge sees one phase, so one run."""
    step = jitter.phase_step(noise_hz, 1e9 / spec["period_ns"])
    if step == 0.0:
        return [0.0]
    return jitter.run_phases(step, int(window_ns // spec["period_ns"]))
