Jitter relations
================

The jitter model will lean on three relations that the paper states ("Power Supply Noise Induced Jitter
Estimation in High Speed Clock Tree for Full Chip Timing Analysis", section "Jitter Calculation and
Jitter Model Generation"): jitter is smallest where the noise frequency is a whole multiple of the clock
frequency and largest half-way between, it grows linearly with noise amplitude (Δt = ΔV/k), and it
grows linearly with the number of stages. ``lojit relations`` measures each on clkbuf_8 of both kits
before the model uses any of them. The frequency and amplitude relations hold on both kits. The
stage-count relation fails on both, because a chain's first stage reads about 20% less than each stage
behind it on the rising input. Most of that gap comes from the ideal shaped source that drives the first
stage and the rest from the lighter load of a one-stage chain.

The stage deck
--------------

``lojit/decks/stage.sp`` holds one stage as the model will see it. A source of the kit's driver shape
drives a driver of the same cell, which drives the cell under test into its load: 20 fF of wire and
the next stage's input capacitance from our nominal Liberty (3.996 fF in hd, 4.228 fF in hdll). The
source's swing, the driver and the cell under test share one supply, VDD + a·sin(2πft + φ). The clock
is 800 MHz with 60 ps edges, as on the release chains, at 25 C.

Latency runs from the cell under test's input crossing to its output crossing, each at half of the
supply at that instant. The TIE p-p, latency and cycle-to-cycle figures are those of ``lojit spice``,
per input edge. The stage's own period figures come from its latency sequence, P_k = L_k+1 − L_k,
because the periods of its output edges carry the driver's jitter too (design review row 33). Those
output-edge figures are kept beside them. Each point runs at the noise phases of the gap rule of
``lojit spice`` and keeps the largest figure, and at f = n·F, where every edge sees one phase, it runs
once. Every transient goes through the vector cache. The deck can also leave out the driver, so that the
source drives the cell under test as it drives a chain's first stage, and can load the cell under test
with the wire alone, as a chain's last stage is loaded.

Three runs of each kit are repeated at half the step: the first phase at F/8 and at 15F/8 (the fastest
noise that moves the latency) and the first phase of the 6-stage chain. Their figures moved by 0.009 ps
at most (hd's chain) against a bound of 0.2 ps.

The stage-count relation uses chains of 1 to 6 stages written by ``lojit chain`` (800 MHz, 20 fF,
60 ps) and run as ``lojit spice`` runs them, under 100 MHz noise of 0.04 V.

Run
---

- ``make relations`` (``lojit relations --set release --grids grids --jobs 8``) on 2026-12-21 on an
  8-core machine, on the nominal libraries of the release of that day (report "The budget over
  temperature"), with the code of the commit that added this report. It took 309 s wall for 192
  transients, 38 of which were read back from the vector cache of an earlier pass over the same decks.
  The 192 took 3074 CPU seconds in ngspice, the cached ones counted at the time of their first run,
  about 51 CPU-minutes for the two kits.
- The tables below are ``tools/relations_report.py grids/relations.json``. The plots are in
  ``build/relations/`` (``release_frequency.png``, ``release_amplitude.png``, ``release_stages.png``),
  written by the same run, and ``lojit relations --show grids/relations.json`` prints the verdict table.

Frequency
---------

The noise amplitude is 0.04 V and f = k·F/8 for k = 1 to 16, F = 800 MHz. The relation holds when, for
each edge, the stage's period p-p at f = F and f = 2F is at most 10% of the largest over the sweep, and
its value at f = F/2 and 3F/2 is larger than at both neighbours. Stage period p-p in ps, from the
latency sequence, and of the output edges:

.. csv-table::
   :header: "f/F", "hd rise", "hd fall", "hdll rise", "hdll fall", "hd rise output", "hd fall output", "hdll rise output", "hdll fall output"

   "0.125", "7.65", "8.98", "9.11", "11.58", "13.96", "17.24", "16.57", "22.16"
   "0.250", "14.21", "16.93", "17.00", "21.82", "25.57", "32.05", "30.48", "41.41"
   "0.375", "18.70", "21.88", "22.25", "28.34", "33.81", "42.04", "40.19", "53.94"
   "0.500", "19.95", "24.15", "23.86", "31.15", "36.52", "44.64", "43.18", "58.03"
   "0.625", "18.68", "22.15", "22.33", "28.79", "33.22", "41.89", "39.22", "53.86"
   "0.750", "14.30", "17.22", "16.90", "22.26", "25.46", "31.88", "30.25", "40.34"
   "0.875", "7.61", "9.31", "9.19", "12.07", "13.80", "17.00", "16.26", "22.00"
   "1.000", "0.00", "0.00", "0.00", "0.00", "0.00", "0.00", "0.00", "0.00"
   "1.125", "7.73", "9.47", "9.07", "12.29", "13.37", "16.93", "15.88", "21.34"
   "1.250", "14.20", "17.67", "17.07", "22.98", "24.88", "30.85", "29.14", "39.25"
   "1.375", "18.82", "23.41", "22.14", "30.48", "32.27", "40.23", "37.20", "49.65"
   "1.500", "20.23", "25.43", "24.04", "33.23", "34.21", "42.53", "39.51", "52.84"
   "1.625", "18.68", "23.86", "22.27", "31.02", "31.11", "38.56", "36.18", "47.62"
   "1.750", "14.39", "18.05", "16.71", "23.78", "23.71", "29.19", "27.06", "34.75"
   "1.875", "7.70", "9.97", "9.14", "13.11", "12.63", "15.33", "14.10", "18.37"
   "2.000", "0.00", "0.00", "0.00", "0.00", "0.00", "0.00", "0.00", "0.00"

The relation holds on both edges of both kits. At f = F and 2F every edge sees one noise phase, so the
latency does not move and the period p-p reads 0.00 ps. The curve follows 2·|sin(πf/F)|·TIE p-p: at
F/8, hd's rising TIE p-p of 10.02 ps gives 7.67 ps against 7.65 ps measured, and at F/2 the period p-p
is twice the TIE p-p (19.95 against 9.97 ps). The stage's TIE p-p barely moves with f on the rising
input (hd 9.97 to 10.20 ps), while the falling input's grows by about 12% from F/8 to 15F/8 (hd 11.75 to
13.15 ps, hdll 15.17 to 17.07 ps), so the peak at 3F/2 stands above the one at F/2. The output edges'
period p-p is 1.40 to 1.92 times the stage's own (1.83 at F/2 in hd on the rising input), as row 33
expects.

Amplitude
---------

The noise is 100 MHz and a = 0.02 to 0.10 V. A line through the origin is fitted to TIE p-p against a per
edge, and the relation holds when it gives every amplitude's TIE p-p within 5%. k is 2a over TIE p-p on
the line, in mV/ps. DC is the latency of the same stage deck at VDD − a less its latency at VDD + a,
from two DC runs.

.. csv-table::
   :header: "a (V)", "hd rise TIE", "hd rise DC", "hd fall TIE", "hd fall DC", "hdll rise TIE", "hdll rise DC", "hdll fall TIE", "hdll fall DC"

   "0.02", "5.00", "5.05", "5.86", "5.97", "5.95", "6.02", "7.57", "7.69"
   "0.04", "10.02", "10.12", "11.75", "11.96", "11.93", "12.07", "15.17", "15.41"
   "0.06", "15.07", "15.23", "17.68", "18.00", "17.94", "18.17", "22.85", "23.20"
   "0.08", "20.18", "20.39", "23.68", "24.12", "24.03", "24.34", "30.63", "31.10"
   "0.10", "25.36", "25.64", "29.77", "30.34", "30.20", "30.60", "38.55", "39.13"
   "k (mV/ps)", "7.921", "", "6.749", "", "6.652", "", "5.217", ""

The relation holds with a worst deviation of 1.00% (hd rise), 1.06% (hd fall), 1.03% (hdll rise) and
1.29% (hdll fall), each at 0.02 V. The transient TIE p-p lies 1.0 to 1.9% below the DC p-p at every
amplitude.

Stage count
-----------

Chains of 1 to 6 stages under 100 MHz noise of 0.04 V. A line through the origin is fitted to TIE p-p
against the stage count per edge, and the relation holds when it gives every count's TIE p-p within 5%.
Step is the TIE p-p less that of one stage fewer.

.. csv-table::
   :header: "stages", "hd rise TIE", "hd rise step", "hd fall TIE", "hd fall step", "hdll rise TIE", "hdll rise step", "hdll fall TIE", "hdll fall step"

   "1", "8.00", "", "10.69", "", "9.39", "", "13.79", ""
   "2", "17.97", "9.97", "22.38", "11.69", "21.28", "11.89", "28.79", "15.00"
   "3", "27.79", "9.82", "33.81", "11.43", "32.95", "11.67", "43.72", "14.93"
   "4", "37.39", "9.60", "45.67", "11.86", "44.58", "11.63", "59.06", "15.34"
   "5", "47.43", "10.04", "57.54", "11.87", "56.60", "12.02", "74.25", "15.19"
   "6", "57.47", "10.04", "69.26", "11.72", "68.51", "11.91", "89.11", "14.86"

The relation fails on both kits. The line misses the one-stage chain by +18.00% (hd) and +19.76% (hdll)
on the rising input and by +7.17% and +7.15% on the falling one, and passes within 5% at 2 to 6 stages.
The steps are flat from the second stage on: each stage behind a real edge adds 9.60 to 10.04 ps in hd
on the rising input, where the stage deck reads 10.02 ps, while the one-stage chain reads 8.00 ps. TIE
p-p is therefore close to a line with an offset, not one through the origin. This is a finding, not a
pass mark, and it stands on ``signoff/pending`` as ``lojit:relation:stages``.

A one-stage chain differs from a stage of the deck twice over: the shaped source drives it in place of a
driver of the same cell, and it drives only its 20 fF of wire, with no next input. The split runs take
each away from the stage deck in turn, at 100 MHz and 0.04 V (TIE p-p, and how much less than the stage,
in ps; the load is hd's and hdll's):

.. csv-table::
   :header: "stage", "behind", "load (fF)", "hd rise TIE", "hd rise less", "hd fall TIE", "hd fall less", "hdll rise TIE", "hdll rise less", "hdll fall TIE", "hdll fall less"

   "stage", "driver", "23.996/24.228", "10.02", "", "11.75", "", "11.93", "", "15.17", ""
   "source", "source", "23.996/24.228", "8.30", "1.72", "10.88", "0.87", "9.80", "2.12", "14.01", "1.16"
   "wire", "driver", "20.000/20.000", "9.72", "0.30", "11.57", "0.18", "11.52", "0.41", "14.94", "0.23"
   "source_wire", "source", "20.000/20.000", "8.00", "2.02", "10.69", "1.06", "9.39", "2.54", "13.79", "1.38"
   "chain of 1", "source", "20.000", "8.00", "2.02", "10.69", "1.06", "9.39", "2.54", "13.79", "1.38"

Without its driver the stage reads 1.72 ps less in hd on the rising input, without its next input
0.30 ps less, and without both 2.02 ps less, which is the one-stage chain's own figure to the hundredth
of a picosecond, from a deck of its own. The source therefore accounts for 85% of the gap on the
rising input in hd (83% in hdll) and the load for the rest, and the two parts add up to the whole within
0.01 ps in both kits. The model takes a first-stage table measured behind the path's own source (design
review row 31) and must look up the chain's last stage at its own load, the wire alone.

Verdicts
--------

.. csv-table::
   :header: "relation", "cell", "edge", "criterion", "measured", "verdict"

   "frequency", "sky130_fd_sc_hd__clkbuf_8", "rise", "at f = F", "0.00 ps, 0.000 of 20.23 ps at 12F/8", "holds"
   "frequency", "sky130_fd_sc_hd__clkbuf_8", "rise", "at f = 2F", "0.00 ps, 0.000 of 20.23 ps at 12F/8", "holds"
   "frequency", "sky130_fd_sc_hd__clkbuf_8", "rise", "peak at f = F/2", "19.95 ps against 18.70 and 18.68 ps", "holds"
   "frequency", "sky130_fd_sc_hd__clkbuf_8", "rise", "peak at f = 3F/2", "20.23 ps against 18.82 and 18.68 ps", "holds"
   "frequency", "sky130_fd_sc_hd__clkbuf_8", "fall", "at f = F", "0.00 ps, 0.000 of 25.43 ps at 12F/8", "holds"
   "frequency", "sky130_fd_sc_hd__clkbuf_8", "fall", "at f = 2F", "0.00 ps, 0.000 of 25.43 ps at 12F/8", "holds"
   "frequency", "sky130_fd_sc_hd__clkbuf_8", "fall", "peak at f = F/2", "24.15 ps against 21.88 and 22.15 ps", "holds"
   "frequency", "sky130_fd_sc_hd__clkbuf_8", "fall", "peak at f = 3F/2", "25.43 ps against 23.41 and 23.86 ps", "holds"
   "amplitude", "sky130_fd_sc_hd__clkbuf_8", "rise", "line through the origin", "252.5 ps per V, worst +1.00% at 0.02 V", "holds"
   "amplitude", "sky130_fd_sc_hd__clkbuf_8", "fall", "line through the origin", "296.3 ps per V, worst +1.06% at 0.02 V", "holds"
   "stages", "sky130_fd_sc_hd__clkbuf_8", "rise", "line through the origin", "9.437 ps per stage, worst +18.00% at 1 stage", "fails"
   "stages", "sky130_fd_sc_hd__clkbuf_8", "fall", "line through the origin", "11.46 ps per stage, worst +7.17% at 1 stage", "fails"
   "frequency", "sky130_fd_sc_hdll__clkbuf_8", "rise", "at f = F", "0.00 ps, 0.000 of 24.04 ps at 12F/8", "holds"
   "frequency", "sky130_fd_sc_hdll__clkbuf_8", "rise", "at f = 2F", "0.00 ps, 0.000 of 24.04 ps at 12F/8", "holds"
   "frequency", "sky130_fd_sc_hdll__clkbuf_8", "rise", "peak at f = F/2", "23.86 ps against 22.25 and 22.33 ps", "holds"
   "frequency", "sky130_fd_sc_hdll__clkbuf_8", "rise", "peak at f = 3F/2", "24.04 ps against 22.14 and 22.27 ps", "holds"
   "frequency", "sky130_fd_sc_hdll__clkbuf_8", "fall", "at f = F", "0.00 ps, 0.000 of 33.23 ps at 12F/8", "holds"
   "frequency", "sky130_fd_sc_hdll__clkbuf_8", "fall", "at f = 2F", "0.00 ps, 0.000 of 33.23 ps at 12F/8", "holds"
   "frequency", "sky130_fd_sc_hdll__clkbuf_8", "fall", "peak at f = F/2", "31.15 ps against 28.34 and 28.79 ps", "holds"
   "frequency", "sky130_fd_sc_hdll__clkbuf_8", "fall", "peak at f = 3F/2", "33.23 ps against 30.48 and 31.02 ps", "holds"
   "amplitude", "sky130_fd_sc_hdll__clkbuf_8", "rise", "line through the origin", "300.7 ps per V, worst +1.03% at 0.02 V", "holds"
   "amplitude", "sky130_fd_sc_hdll__clkbuf_8", "fall", "line through the origin", "383.4 ps per V, worst +1.29% at 0.02 V", "holds"
   "stages", "sky130_fd_sc_hdll__clkbuf_8", "rise", "line through the origin", "11.24 ps per stage, worst +19.76% at 1 stage", "fails"
   "stages", "sky130_fd_sc_hdll__clkbuf_8", "fall", "line through the origin", "14.78 ps per stage, worst +7.15% at 1 stage", "fails"

CI
--

CI runs the plan's sample in pytest (``tests/test_relations.py``): hd clkbuf_8's stage at 3F/8, F/2 and
5F/8 at the gap rule's phases (two, eight and two runs) and at F once, at a = 0.02 and 0.06 V under
100 MHz noise, chains of 1 and 3 stages, and the four split runs, 39 transients and about 590 CPU
seconds with the half-step runs at 3F/8, 5F/8 and on the 3-stage chain. The frequency criterion's parts
at F and F/2 and the amplitude criterion are tests. The stage-count relation, which fails in the
release, is an expected failure that prints its figures. The sample's figures must equal the committed
ones at the same points within 0.05 ps, and the split deck with neither driver nor next input must
equal the one-stage chain within the same. Two hand checks run on it: the stage's period p-p at F/2 read
again from its latency sequence with straight-line crossings, and k against two DC runs of the stage at
VDD ± 0.06 V.
