The budget over temperature
===========================

``lojit driver`` now measures the driver shape at every characterised temperature, each transient,
pin capacitance run, ``--at`` library and chain deck at a temperature takes that temperature's shape,
and the release signs off one configuration a kit and temperature, each including its own shape (the
note on characterisation, section "Driver waveform"). This report gives the release of both kits at
-40, 25 and 125 C with those shapes: the sign-off, the twelve chains' timed-path and DC jitter gates,
and their noise transients at each temperature, all twelve chains with hdll mux2_1 among them. The
release before it, with the 25 C shape at every temperature, is the report "Cold and hot corners and
the plain netlists".

Runs
----

All runs were made on 2026-12-21 on an 8-core machine of the project's kind, from an empty ``build``
folder and an empty vector cache.

- ``make release JOBS=8``, started at 02:45:45 from the working tree that was committed as 7d51b12
  (its lojit sources; only tests, report tools, docs and the samples changed between the start and
  the commit). It ran, in
  order: ``make scale SET=release`` (the 54 targets of the release set, 28 min 51 s), ``make formats``,
  ``make signoff`` with the nine release configurations (about 3 min together), ``make unseen`` (2 min
  33 s), ``make chains`` (``lojit chain`` and ``lojit sta`` for the twelve chains, then ``lojit
  pathcheck`` at every amplitude at 25, -40 and 125 C, 14 min 14 s) and ``make spice`` (the twelve
  chains under 100 MHz sine noise at 0.02 and 0.04 V at -40, 25 and 125 C, 72 runs, 25 min 57 s). The release
  ended with status 2, because the noise transients of one chain missed their gate at two
  amplitudes (below); every other step passed.
- ``make samples SET=release`` copied the tt_025C_1v80 libraries of this run to ``libs/``; they differ
  from the committed ones only in the Liberty comment, which now names the shape's temperature.
- After the release, ``lojit sta`` ran again on the twelve chains with the code of the commit after
  7d51b12, which holds the phases to the pulse rule at every temperature it times (design review row
  T-4). It took 30 s for the twelve, found every phase inside the rule at every temperature, and
  wrote the same rows and uncertainty to ``sta.json`` as the release's run.
- Tables: ``tools/arcs_summary.py`` on each configuration's ``report.json``,
  ``tools/temperature_report.py`` and ``tools/budget_report.py dc`` and ``tie`` on the twelve chain
  folders.

The driver shapes
-----------------

Each shape is the input edge of stage 3 of a six-stage chain of the kit's clkinv_4 at 1.80 V, 20 fF a
stage, measured by ``lojit driver`` at each temperature (``grids/hd_driver.json`` and
``grids/hdll_driver.json``). The 25 C shapes are the same as before to the last digit, so every
library, sign-off figure and chain figure at 25 C in this release equals that of the release before.

.. list-table::
   :header-rows: 1

   * - kit
     - temperature
     - 1% to 99% (20-80% times)
     - 10-90% / 20-80%
     - rise-fall difference
     - whole shape (20-80% times)
   * - hd
     - -40 C
     - 2.834
     - 1.475
     - 0.453
     - 3.583
   * - hd
     - 25 C
     - 3.148
     - 1.487
     - 0.284
     - 3.594
   * - hd
     - 100 C
     - 3.168
     - 1.500
     - 0.086
     - 3.590
   * - hd
     - 125 C
     - 3.166
     - 1.504
     - 0.082
     - 3.588
   * - hdll
     - -40 C
     - 2.874
     - 1.477
     - 0.591
     - 3.677
   * - hdll
     - 25 C
     - 3.236
     - 1.490
     - 0.433
     - 3.691
   * - hdll
     - 125 C
     - 3.262
     - 1.507
     - 0.200
     - 3.688

hdll has a 100 C shape too (1% to 99% in 3.260), which no hdll corner uses. Every shape rounds to a
pulse rule of three output transitions, so no chain's clock changed.

Sign-off over temperature
-------------------------

All nine release configurations gave SIGNOFF PASS. The kit median is the median error of our delays
and slews against the kit's own tables, where the kit ships that corner; the share divides the largest
arc error of that temperature by signoff's bound of 5% or 2 ps, whichever is larger. "Before" is the
release with the 25 C shape everywhere.

.. list-table::
   :header-rows: 1

   * - configuration
     - kit median, before
     - kit median, now
     - worst arcs share, before
     - worst arcs share, now
   * - ``sky130hd_n40C``
     - no kit table
     - no kit table
     - 0.67 (nand2_2 A to Y fall, 1.76 V)
     - 0.68 (nand2_2 A to Y fall, 1.76 V)
   * - ``sky130hd``
     - 5.99%
     - 5.99%
     - 0.76 (nand2_2 B to Y fall, 1.90 V)
     - 0.76 (the same)
   * - ``sky130hd_100C``
     - 5.14%
     - 5.25%
     - 0.33 (clkbuf_2 A to X rise)
     - 0.33 (clkbuf_2 A to X rise)
   * - ``sky130hd_125C``
     - no kit table
     - no kit table
     - 0.53 (nand2_2 A to Y rise, 1.88 V)
     - 0.53 (nand2_2 A to Y rise, 1.88 V)
   * - ``sky130hdll_n40C``
     - no kit table
     - no kit table
     - 0.49 (mux2_1 S to X rise when !A0&A1, 1.86 V)
     - 0.49 (the same)
   * - ``sky130hdll``
     - 6.44%
     - 6.44%
     - 0.71 (nand2_2 A to Y fall when B, 1.84 V)
     - 0.71 (the same)
   * - ``sky130hdll_125C``
     - no kit table
     - no kit table
     - 0.52 (nand2_2 B to Y fall when A, 1.74 V)
     - 0.51 (nand2_2 B to Y fall when A, 1.74 V)
   * - ``sky130hd_plain``
     - 12.54%
     - 12.54%
     - 0.65
     - 0.65
   * - ``sky130hdll_plain``
     - 14.50%
     - 14.50%
     - 0.85
     - 0.85

Before, hd and hdll were each signed off over all their temperatures in one configuration, and the
worst share of each temperature is read here from that run's report; now each temperature has its own
configuration. The only kit median that the new shapes can move is hd's at tt_100C_1v80, which rose
from 5.14% to 5.25% (mux2_1 furthest, at 10.6%). The plain configurations run at 25 C, whose shape did
not change.

Chains: DC gates
----------------

``lojit pathcheck`` passed the timed-path and DC jitter gates of all twelve chains at every amplitude
at -40, 25 and 125 C, hdll mux2_1 among them (three runs of ``lojit pathcheck: 12 chains pass the
timed path and DC jitter gates``). The budget is the largest DC jitter of the chain over both input
edges at that amplitude; the errors are OpenSTA's less ngspice's, at the worst supply for the timed path
and as a share of the 10% or 2 ps bound for the DC jitter.

.. csv-table::
   :header: "chain", "temperature (C)", "budget at 0.04 V (ps)", "budget at 0.10 V (ps)", "worst timed path error (%)", "worst DC jitter error (ps, share of bound)", "gates"

   "hd buf_4", "-40", "100.08", "255.09", "+2.85", "+2.05 (0.43)", "pass"
   "hd buf_4", "25", "84.80", "215.17", "+2.70", "+8.51 (0.41)", "pass"
   "hd buf_4", "125", "68.73", "173.47", "+2.19", "+1.17 (0.35)", "pass"
   "hd clkbuf_2", "-40", "113.37", "289.35", "+1.90", "+10.30 (0.46)", "pass"
   "hd clkbuf_2", "25", "92.76", "237.16", "+1.18", "-1.66 (0.35)", "pass"
   "hd clkbuf_2", "125", "74.74", "186.94", "-0.92", "+3.43 (0.20)", "pass"
   "hd clkbuf_8", "-40", "86.31", "220.05", "+2.96", "+9.09 (0.43)", "pass"
   "hd clkbuf_8", "25", "73.16", "185.50", "+2.85", "+1.47 (0.42)", "pass"
   "hd clkbuf_8", "125", "59.18", "149.53", "+2.55", "+4.44 (0.39)", "pass"
   "hd clkinv_4", "-40", "43.60", "111.16", "+4.57", "+6.93 (0.69)", "pass"
   "hd clkinv_4", "25", "37.51", "95.39", "+3.99", "+5.17 (0.58)", "pass"
   "hd clkinv_4", "125", "31.34", "79.17", "+3.46", "+3.58 (0.47)", "pass"
   "hd mux2_1", "-40", "270.69", "689.76", "+3.91", "+34.75 (0.53)", "pass"
   "hd mux2_1", "25", "237.39", "602.34", "+3.61", "+29.85 (0.52)", "pass"
   "hd mux2_1", "125", "193.45", "488.96", "+2.75", "+20.51 (0.44)", "pass"
   "hd nand2_2", "-40", "90.78", "231.56", "+2.58", "+13.88 (0.64)", "pass"
   "hd nand2_2", "25", "78.49", "198.67", "+2.03", "+2.12 (0.57)", "pass"
   "hd nand2_2", "125", "65.23", "165.03", "+1.42", "+6.70 (0.43)", "pass"
   "hdll buf_4", "-40", "119.95", "306.20", "+2.86", "+12.07 (0.41)", "pass"
   "hdll buf_4", "25", "108.08", "274.59", "+2.80", "+10.86 (0.41)", "pass"
   "hdll buf_4", "125", "90.61", "229.14", "+2.41", "+8.62 (0.39)", "pass"
   "hdll clkbuf_2", "-40", "132.71", "339.19", "+2.36", "+14.90 (0.59)", "pass"
   "hdll clkbuf_2", "25", "116.55", "296.46", "+1.79", "+4.55 (0.48)", "pass"
   "hdll clkbuf_2", "125", "94.12", "238.35", "-1.35", "+3.58 (0.17)", "pass"
   "hdll clkbuf_8", "-40", "104.41", "266.71", "+2.90", "+9.67 (0.38)", "pass"
   "hdll clkbuf_8", "25", "93.77", "238.21", "+2.90", "+8.32 (0.36)", "pass"
   "hdll clkbuf_8", "125", "78.25", "197.89", "+2.67", "+6.95 (0.36)", "pass"
   "hdll clkinv_4", "-40", "50.69", "129.12", "+5.45", "+8.31 (0.92)", "pass"
   "hdll clkinv_4", "25", "46.15", "117.08", "+5.06", "+3.62 (0.88)", "pass"
   "hdll clkinv_4", "125", "39.25", "98.98", "+4.77", "+2.97 (0.83)", "pass"
   "hdll mux2_1", "-40", "300.58", "766.17", "+4.31", "+17.10 (0.60)", "pass"
   "hdll mux2_1", "25", "279.31", "709.19", "+4.26", "+42.80 (0.64)", "pass"
   "hdll mux2_1", "125", "245.63", "621.16", "+3.75", "+35.25 (0.60)", "pass"
   "hdll nand2_2", "-40", "101.49", "259.67", "+3.41", "+14.91 (0.64)", "pass"
   "hdll nand2_2", "25", "92.96", "236.38", "+3.09", "+13.50 (0.62)", "pass"
   "hdll nand2_2", "125", "79.73", "201.74", "+2.55", "+10.28 (0.54)", "pass"

Against the release with the 25 C shape everywhere (report "Cold and hot corners and the plain
netlists"):

- At -40 C every chain's worst DC jitter share fell: hdll clkinv_4 from 1.12 (a miss) to 0.92, hd
  clkinv_4 from 0.85 to 0.69, hdll nand2_2 from 0.83 to 0.64, hd nand2_2 from 0.77 to 0.64, and the
  others by 0.04 to 0.11. The -40 C budgets at 0.04 V fell by 0.2 to 1.8% (hd clkbuf_8: 87.07 to
  86.31 ps), and every error is still positive, the budget erring long.
- At 125 C every share rose, by 0.02 (hdll clkbuf_2) to 0.23 (hdll clkinv_4, 0.60 to 0.83), and the
  budgets at 0.04 V rose by 0.3 to 2.2% (hdll clkinv_4: 38.41 to 39.25 ps). The 125 C shapes differ from the 25 C one most in their
  rise-fall difference (hd 0.082 against 0.284); with them OpenSTA reads further above ngspice at
  125 C than before. Every 125 C error but hd and
  hdll clkbuf_2's timed paths (-0.92 and -1.35%) is positive.
- hdll mux2_1, not run at -40 and 125 C before, passes at both (0.60 of the DC bound).

OpenSTA's DC jitter per input edge, which ``chain_jitter.sdc`` takes its largest from. Every chain's
``chain_jitter.sdc`` names -40 C, the largest amplitude (0.10 V) and the edge of the largest figure:

.. csv-table::
   :header: "chain", "input edge", "-40 C, 0.04 V (ps)", "25 C, 0.04 V (ps)", "125 C, 0.04 V (ps)", "-40 C, 0.10 V (ps)", "25 C, 0.10 V (ps)", "125 C, 0.10 V (ps)"

   "hd buf_4", "rise", "78.79", "67.82", "56.57", "200.84", "172.08", "142.94"
   "hd buf_4", "fall", "100.08", "84.80", "68.73", "255.09", "215.17", "173.47"
   "hd clkbuf_2", "rise", "113.37", "92.76", "74.74", "289.35", "237.16", "186.94"
   "hd clkbuf_2", "fall", "92.14", "82.69", "70.58", "234.21", "209.36", "178.19"
   "hd clkbuf_8", "rise", "65.92", "59.09", "50.81", "166.49", "148.96", "127.67"
   "hd clkbuf_8", "fall", "86.31", "73.16", "59.18", "220.05", "185.50", "149.53"
   "hd clkinv_4", "rise", "42.23", "37.17", "31.34", "107.57", "94.38", "79.17"
   "hd clkinv_4", "fall", "43.60", "37.51", "30.97", "111.16", "95.39", "78.30"
   "hd mux2_1", "rise", "217.14", "177.07", "135.91", "544.48", "449.82", "344.30"
   "hd mux2_1", "fall", "270.69", "237.39", "193.45", "689.76", "602.34", "488.96"
   "hd nand2_2", "rise", "87.53", "77.51", "65.23", "223.08", "196.14", "165.03"
   "hd nand2_2", "fall", "90.78", "78.49", "64.81", "231.56", "198.67", "163.82"
   "hdll buf_4", "rise", "91.32", "83.25", "71.39", "233.07", "211.47", "180.50"
   "hdll buf_4", "fall", "119.95", "108.08", "90.61", "306.20", "274.59", "229.14"
   "hdll clkbuf_2", "rise", "132.71", "116.55", "94.12", "339.19", "296.46", "238.35"
   "hdll clkbuf_2", "fall", "105.80", "98.67", "84.21", "269.09", "248.69", "212.75"
   "hdll clkbuf_8", "rise", "74.82", "69.86", "61.38", "190.45", "177.12", "155.12"
   "hdll clkbuf_8", "fall", "104.41", "93.77", "78.25", "266.71", "238.21", "197.89"
   "hdll clkinv_4", "rise", "48.73", "45.00", "38.98", "123.97", "114.04", "98.30"
   "hdll clkinv_4", "fall", "50.69", "46.15", "39.25", "129.12", "117.08", "98.98"
   "hdll mux2_1", "rise", "238.76", "209.50", "169.47", "610.30", "532.75", "428.98"
   "hdll mux2_1", "fall", "300.58", "279.31", "245.63", "766.17", "709.19", "621.16"
   "hdll nand2_2", "rise", "97.55", "90.90", "79.52", "249.03", "230.66", "200.77"
   "hdll nand2_2", "fall", "101.49", "92.96", "79.73", "259.67", "236.38", "201.74"

Cold raises the budget at every chain and edge: at 0.04 V the -40 C figure lies 7.1 to 22.6% above the
25 C one, and the 125 C figure 12.1 to 23.2% below it.

Chains: noise transients
------------------------

``lojit spice`` ran each chain under a 100 MHz sine on every stage supply at 0.02 and 0.04 V at each
temperature. The prediction is the DC figure of ``sta.json`` for that temperature and amplitude times
|Σ k·exp(j2πf·a)| / Σ k over the stages, k a stage's own DC
jitter and a its arrival, so it
allows for the noise phase moving along the path; the gate holds the TIE p-p to 10% of it (2 ps at
least), and the mean
latency to 10% of OpenSTA's delay at VDD.

142 of the 144 figures pass. **hdll clkinv_4 misses at -40 C on the rising input at both
amplitudes**: the TIE p-p lies 10.1% below its prediction (21.77 against 24.21 ps at 0.02 V, an error of
-2.44 ps against a bound of 2.42 ps; 43.64 against 48.54 ps at 0.04 V, -4.90 against 4.85 ps), 1.01 of
the bound. The budget errs long, not short. The same chain reads 0.96 of the bound at 25 C and 0.89 at
125 C on the same edge, and its mean latency lies 3.1 to 4.7% below OpenSTA's delay at every
temperature and edge, so OpenSTA reads hdll clkinv_4's stages slow by about 5% everywhere, and the jitter,
a difference of such delays, by about 10%. The cold shape moved this chain's DC share at -40 C from 1.12 to
0.92; its transient share at -40 C was not measured before. The cause is not found. The first suspect
is the input pin capacitance that our Liberty gives, the charge drawn over the whole input edge:
for an inverter load, the charge through its gate-drain capacitance comes mostly after the driving
stage's output has crossed 50%, so a lumped capacitance of that size would make the driving stage
read slow, and clkinv_4 has the largest input capacitance of the chain cells. This was not measured
in the runs of this report.

The issue asks that a chain gate that still misses leave that cell's corner out of the written library
and out of the SDC. That is not built: the -40 C libraries of this run still hold hdll clkinv_4, and its
``chain_jitter.sdc`` names -40 C. ``signoff/pending`` carries the miss as
``lojit:chain:hdll_clkinv_4:n40C`` with these figures, and the leaving-out as a part not built.

In every chain but hd and hdll clkbuf_2 (rising input), hd buf_4 (rising input, 25 and 125 C) and hd
mux2_1 (rising input at 125 C), the TIE p-p lies below its prediction; the largest positive error is
+3.28 ps against a bound of 11.09 ps (hd clkbuf_2 at -40 C, 0.04 V).

.. csv-table::
   :header: "chain", "temperature (C)", "a (V)", "input edge", "DC (ps)", "predicted (ps)", "TIE p-p (ps)", "TIE error (bound)", "share of bound", "latency error (%)", "gates"

   "hd buf_4", "-40", "0.02", "rise", "39.28", "38.83", "38.81", "-0.02 (3.88)", "0.01", "+1.09", "pass"
   "hd buf_4", "-40", "0.02", "fall", "49.90", "49.00", "47.07", "-1.94 (4.90)", "0.40", "-2.55", "pass"
   "hd buf_4", "-40", "0.04", "rise", "78.79", "77.88", "77.80", "-0.08 (7.79)", "0.01", "+1.19", "pass"
   "hd buf_4", "-40", "0.04", "fall", "100.08", "98.28", "94.36", "-3.92 (9.83)", "0.40", "-2.45", "pass"
   "hd buf_4", "25", "0.02", "rise", "33.83", "33.45", "33.58", "+0.13 (3.35)", "0.04", "+1.02", "pass"
   "hd buf_4", "25", "0.02", "fall", "42.31", "41.60", "40.02", "-1.58 (4.16)", "0.38", "-2.45", "pass"
   "hd buf_4", "25", "0.04", "rise", "67.82", "67.04", "67.28", "+0.24 (6.70)", "0.04", "+1.10", "pass"
   "hd buf_4", "25", "0.04", "fall", "84.80", "83.37", "80.19", "-3.18 (8.34)", "0.38", "-2.37", "pass"
   "hd buf_4", "125", "0.02", "rise", "28.24", "27.92", "28.12", "+0.21 (2.79)", "0.07", "+0.84", "pass"
   "hd buf_4", "125", "0.02", "fall", "34.36", "33.82", "32.72", "-1.10 (3.38)", "0.33", "-2.06", "pass"
   "hd buf_4", "125", "0.04", "rise", "56.57", "55.92", "56.33", "+0.41 (5.59)", "0.07", "+0.90", "pass"
   "hd buf_4", "125", "0.04", "fall", "68.73", "67.65", "65.52", "-2.13 (6.77)", "0.32", "-2.00", "pass"
   "hd clkbuf_2", "-40", "0.02", "rise", "56.52", "55.30", "56.98", "+1.68 (5.53)", "0.30", "+1.07", "pass"
   "hd clkbuf_2", "-40", "0.02", "fall", "45.96", "45.10", "43.38", "-1.72 (4.51)", "0.38", "-1.47", "pass"
   "hd clkbuf_2", "-40", "0.04", "rise", "113.37", "110.93", "114.21", "+3.28 (11.09)", "0.30", "+1.18", "pass"
   "hd clkbuf_2", "-40", "0.04", "fall", "92.14", "90.41", "86.91", "-3.50 (9.04)", "0.39", "-1.40", "pass"
   "hd clkbuf_2", "25", "0.02", "rise", "46.27", "45.36", "46.99", "+1.63 (4.54)", "0.36", "+0.90", "pass"
   "hd clkbuf_2", "25", "0.02", "fall", "41.27", "40.50", "39.39", "-1.11 (4.05)", "0.27", "-0.92", "pass"
   "hd clkbuf_2", "25", "0.04", "rise", "92.76", "90.92", "94.14", "+3.22 (9.09)", "0.35", "+0.99", "pass"
   "hd clkbuf_2", "25", "0.04", "fall", "82.69", "81.14", "78.89", "-2.25 (8.11)", "0.28", "-0.85", "pass"
   "hd clkbuf_2", "125", "0.02", "rise", "37.68", "37.01", "36.75", "-0.26 (3.70)", "0.07", "+0.76", "pass"
   "hd clkbuf_2", "125", "0.02", "fall", "35.24", "34.58", "34.01", "-0.57 (3.46)", "0.17", "-0.44", "pass"
   "hd clkbuf_2", "125", "0.04", "rise", "74.74", "73.39", "73.59", "+0.20 (7.34)", "0.03", "+0.82", "pass"
   "hd clkbuf_2", "125", "0.04", "fall", "70.58", "69.25", "68.09", "-1.16 (6.93)", "0.17", "-0.39", "pass"
   "hd clkbuf_8", "-40", "0.02", "rise", "32.95", "32.64", "32.01", "-0.63 (3.26)", "0.19", "+0.15", "pass"
   "hd clkbuf_8", "-40", "0.02", "fall", "43.04", "42.43", "40.69", "-1.74 (4.24)", "0.41", "-2.66", "pass"
   "hd clkbuf_8", "-40", "0.04", "rise", "65.92", "65.31", "64.16", "-1.15 (6.53)", "0.18", "+0.23", "pass"
   "hd clkbuf_8", "-40", "0.04", "fall", "86.31", "85.10", "81.59", "-3.51 (8.51)", "0.41", "-2.56", "pass"
   "hd clkbuf_8", "25", "0.02", "rise", "29.49", "29.21", "28.68", "-0.53 (2.92)", "0.18", "-0.06", "pass"
   "hd clkbuf_8", "25", "0.02", "fall", "36.51", "36.02", "34.56", "-1.46 (3.60)", "0.40", "-2.60", "pass"
   "hd clkbuf_8", "25", "0.04", "rise", "59.09", "58.52", "57.47", "-1.05 (5.85)", "0.18", "+0.01", "pass"
   "hd clkbuf_8", "25", "0.04", "fall", "73.16", "72.19", "69.26", "-2.93 (7.22)", "0.41", "-2.52", "pass"
   "hd clkbuf_8", "125", "0.02", "rise", "25.37", "25.12", "24.67", "-0.45 (2.51)", "0.18", "-0.38", "pass"
   "hd clkbuf_8", "125", "0.02", "fall", "29.55", "29.19", "28.09", "-1.10 (2.92)", "0.38", "-2.34", "pass"
   "hd clkbuf_8", "125", "0.04", "rise", "50.81", "50.30", "49.40", "-0.90 (5.03)", "0.18", "-0.33", "pass"
   "hd clkbuf_8", "125", "0.04", "fall", "59.18", "58.45", "56.26", "-2.19 (5.85)", "0.38", "-2.29", "pass"
   "hd clkinv_4", "-40", "0.02", "rise", "21.05", "20.98", "19.36", "-1.61 (2.10)", "0.77", "-4.04", "pass"
   "hd clkinv_4", "-40", "0.02", "fall", "21.73", "21.65", "20.14", "-1.50 (2.16)", "0.69", "-2.91", "pass"
   "hd clkinv_4", "-40", "0.04", "rise", "42.23", "42.08", "38.80", "-3.28 (4.21)", "0.78", "-3.95", "pass"
   "hd clkinv_4", "-40", "0.04", "fall", "43.60", "43.43", "40.37", "-3.06 (4.34)", "0.70", "-2.82", "pass"
   "hd clkinv_4", "25", "0.02", "rise", "18.55", "18.49", "17.23", "-1.26 (2.00)", "0.63", "-3.59", "pass"
   "hd clkinv_4", "25", "0.02", "fall", "18.72", "18.65", "17.54", "-1.10 (2.00)", "0.55", "-2.56", "pass"
   "hd clkinv_4", "25", "0.04", "rise", "37.17", "37.04", "34.51", "-2.52 (3.70)", "0.68", "-3.52", "pass"
   "hd clkinv_4", "25", "0.04", "fall", "37.51", "37.37", "35.15", "-2.22 (3.74)", "0.59", "-2.49", "pass"
   "hd clkinv_4", "125", "0.02", "rise", "15.65", "15.59", "14.64", "-0.95 (2.00)", "0.47", "-3.20", "pass"
   "hd clkinv_4", "125", "0.02", "fall", "15.46", "15.40", "14.63", "-0.78 (2.00)", "0.39", "-2.30", "pass"
   "hd clkinv_4", "125", "0.04", "rise", "31.34", "31.23", "29.32", "-1.91 (3.12)", "0.61", "-3.15", "pass"
   "hd clkinv_4", "125", "0.04", "fall", "30.97", "30.86", "29.29", "-1.58 (3.09)", "0.51", "-2.24", "pass"
   "hd mux2_1", "-40", "0.02", "rise", "108.25", "101.23", "99.80", "-1.43 (10.12)", "0.14", "+0.19", "pass"
   "hd mux2_1", "-40", "0.02", "fall", "134.98", "119.83", "114.92", "-4.91 (11.98)", "0.41", "-3.59", "pass"
   "hd mux2_1", "-40", "0.04", "rise", "217.14", "203.06", "199.80", "-3.26 (20.31)", "0.16", "+0.28", "pass"
   "hd mux2_1", "-40", "0.04", "fall", "270.69", "240.31", "229.94", "-10.37 (24.03)", "0.43", "-3.57", "pass"
   "hd mux2_1", "25", "0.02", "rise", "88.33", "83.14", "82.31", "-0.83 (8.31)", "0.10", "+0.26", "pass"
   "hd mux2_1", "25", "0.02", "fall", "118.45", "105.34", "101.12", "-4.23 (10.53)", "0.40", "-3.32", "pass"
   "hd mux2_1", "25", "0.04", "rise", "177.07", "166.67", "164.77", "-1.90 (16.67)", "0.11", "+0.32", "pass"
   "hd mux2_1", "25", "0.04", "fall", "237.39", "211.12", "202.31", "-8.81 (21.11)", "0.42", "-3.31", "pass"
   "hd mux2_1", "125", "0.02", "rise", "67.74", "64.13", "64.33", "+0.21 (6.41)", "0.03", "+0.27", "pass"
   "hd mux2_1", "125", "0.02", "fall", "96.57", "86.33", "83.48", "-2.84 (8.63)", "0.33", "-2.54", "pass"
   "hd mux2_1", "125", "0.04", "rise", "135.91", "128.67", "128.78", "+0.10 (12.87)", "0.01", "+0.32", "pass"
   "hd mux2_1", "125", "0.04", "fall", "193.45", "172.93", "167.02", "-5.91 (17.29)", "0.34", "-2.54", "pass"
   "hd nand2_2", "-40", "0.02", "rise", "43.64", "43.11", "39.87", "-3.24 (4.31)", "0.75", "-2.21", "pass"
   "hd nand2_2", "-40", "0.02", "fall", "45.26", "44.67", "42.17", "-2.51 (4.47)", "0.56", "-1.63", "pass"
   "hd nand2_2", "-40", "0.04", "rise", "87.53", "86.46", "79.89", "-6.57 (8.65)", "0.76", "-2.11", "pass"
   "hd nand2_2", "-40", "0.04", "fall", "90.78", "89.61", "84.53", "-5.07 (8.96)", "0.57", "-1.53", "pass"
   "hd nand2_2", "25", "0.02", "rise", "38.79", "38.31", "35.77", "-2.53 (3.83)", "0.66", "-1.80", "pass"
   "hd nand2_2", "25", "0.02", "fall", "39.23", "38.74", "36.66", "-2.08 (3.87)", "0.54", "-1.36", "pass"
   "hd nand2_2", "25", "0.04", "rise", "77.51", "76.56", "71.66", "-4.90 (7.66)", "0.64", "-1.72", "pass"
   "hd nand2_2", "25", "0.04", "fall", "78.49", "77.51", "73.45", "-4.06 (7.75)", "0.52", "-1.28", "pass"
   "hd nand2_2", "125", "0.02", "rise", "32.55", "32.14", "30.95", "-1.19 (3.21)", "0.37", "-1.29", "pass"
   "hd nand2_2", "125", "0.02", "fall", "32.36", "31.96", "30.79", "-1.17 (3.20)", "0.36", "-1.02", "pass"
   "hd nand2_2", "125", "0.04", "rise", "65.23", "64.42", "61.97", "-2.45 (6.44)", "0.38", "-1.24", "pass"
   "hd nand2_2", "125", "0.04", "fall", "64.81", "64.01", "61.66", "-2.34 (6.40)", "0.37", "-0.96", "pass"
   "hdll buf_4", "-40", "0.02", "rise", "45.53", "44.95", "44.06", "-0.89 (4.50)", "0.20", "+0.83", "pass"
   "hdll buf_4", "-40", "0.02", "fall", "59.79", "58.57", "56.40", "-2.18 (5.86)", "0.37", "-2.54", "pass"
   "hdll buf_4", "-40", "0.04", "rise", "91.32", "90.17", "88.33", "-1.84 (9.02)", "0.20", "+0.94", "pass"
   "hdll buf_4", "-40", "0.04", "fall", "119.95", "117.50", "113.06", "-4.45 (11.75)", "0.38", "-2.43", "pass"
   "hdll buf_4", "25", "0.02", "rise", "41.53", "40.96", "40.19", "-0.77 (4.10)", "0.19", "+0.84", "pass"
   "hdll buf_4", "25", "0.02", "fall", "53.93", "52.76", "50.79", "-1.97 (5.28)", "0.37", "-2.52", "pass"
   "hdll buf_4", "25", "0.04", "rise", "83.25", "82.10", "80.52", "-1.58 (8.21)", "0.19", "+0.92", "pass"
   "hdll buf_4", "25", "0.04", "fall", "108.08", "105.73", "101.75", "-3.99 (10.57)", "0.38", "-2.43", "pass"
   "hdll buf_4", "125", "0.02", "rise", "35.63", "35.10", "34.58", "-0.52 (3.51)", "0.15", "+0.86", "pass"
   "hdll buf_4", "125", "0.02", "fall", "45.23", "44.23", "42.66", "-1.57 (4.42)", "0.35", "-2.17", "pass"
   "hdll buf_4", "125", "0.04", "rise", "71.39", "70.33", "69.25", "-1.07 (7.03)", "0.15", "+0.92", "pass"
   "hdll buf_4", "125", "0.04", "fall", "90.61", "88.61", "85.43", "-3.18 (8.86)", "0.36", "-2.11", "pass"
   "hdll clkbuf_2", "-40", "0.02", "rise", "66.15", "64.63", "65.05", "+0.42 (6.46)", "0.06", "+1.23", "pass"
   "hdll clkbuf_2", "-40", "0.02", "fall", "52.77", "51.65", "49.10", "-2.55 (5.16)", "0.49", "-1.76", "pass"
   "hdll clkbuf_2", "-40", "0.04", "rise", "132.71", "129.68", "130.39", "+0.71 (12.97)", "0.05", "+1.36", "pass"
   "hdll clkbuf_2", "-40", "0.04", "fall", "105.80", "103.55", "98.37", "-5.18 (10.36)", "0.50", "-1.67", "pass"
   "hdll clkbuf_2", "25", "0.02", "rise", "58.13", "56.76", "57.15", "+0.40 (5.68)", "0.07", "+1.31", "pass"
   "hdll clkbuf_2", "25", "0.02", "fall", "49.23", "48.10", "45.99", "-2.10 (4.81)", "0.44", "-1.42", "pass"
   "hdll clkbuf_2", "25", "0.04", "rise", "116.55", "113.79", "114.50", "+0.71 (11.38)", "0.06", "+1.40", "pass"
   "hdll clkbuf_2", "25", "0.04", "fall", "98.67", "96.40", "92.10", "-4.29 (9.64)", "0.45", "-1.36", "pass"
   "hdll clkbuf_2", "125", "0.02", "rise", "46.96", "45.85", "46.37", "+0.52 (4.59)", "0.11", "+1.38", "pass"
   "hdll clkbuf_2", "125", "0.02", "fall", "42.04", "41.00", "40.43", "-0.57 (4.10)", "0.14", "-0.80", "pass"
   "hdll clkbuf_2", "125", "0.04", "rise", "94.12", "91.90", "92.85", "+0.95 (9.19)", "0.10", "+1.45", "pass"
   "hdll clkbuf_2", "125", "0.04", "fall", "84.21", "82.13", "80.94", "-1.19 (8.21)", "0.15", "-0.75", "pass"
   "hdll clkbuf_8", "-40", "0.02", "rise", "37.31", "36.91", "36.59", "-0.33 (3.69)", "0.09", "+0.40", "pass"
   "hdll clkbuf_8", "-40", "0.02", "fall", "52.05", "51.20", "49.47", "-1.73 (5.12)", "0.34", "-2.64", "pass"
   "hdll clkbuf_8", "-40", "0.04", "rise", "74.82", "74.02", "73.35", "-0.67 (7.40)", "0.09", "+0.50", "pass"
   "hdll clkbuf_8", "-40", "0.04", "fall", "104.41", "102.70", "99.19", "-3.51 (10.27)", "0.34", "-2.53", "pass"
   "hdll clkbuf_8", "25", "0.02", "rise", "34.86", "34.45", "34.19", "-0.25 (3.44)", "0.07", "+0.32", "pass"
   "hdll clkbuf_8", "25", "0.02", "fall", "46.78", "45.96", "44.47", "-1.49 (4.60)", "0.32", "-2.68", "pass"
   "hdll clkbuf_8", "25", "0.04", "rise", "69.86", "69.02", "68.51", "-0.52 (6.90)", "0.08", "+0.40", "pass"
   "hdll clkbuf_8", "25", "0.04", "fall", "93.77", "92.12", "89.11", "-3.02 (9.21)", "0.33", "-2.60", "pass"
   "hdll clkbuf_8", "125", "0.02", "rise", "30.64", "30.24", "30.08", "-0.16 (3.02)", "0.05", "+0.22", "pass"
   "hdll clkbuf_8", "125", "0.02", "fall", "39.06", "38.37", "37.13", "-1.24 (3.84)", "0.32", "-2.48", "pass"
   "hdll clkbuf_8", "125", "0.04", "rise", "61.38", "60.57", "60.24", "-0.32 (6.06)", "0.05", "+0.27", "pass"
   "hdll clkbuf_8", "125", "0.04", "fall", "78.25", "76.86", "74.35", "-2.51 (7.69)", "0.33", "-2.42", "pass"
   "hdll clkinv_4", "-40", "0.02", "rise", "24.30", "24.21", "21.77", "-2.44 (2.42)", "1.01", "-4.65", "miss"
   "hdll clkinv_4", "-40", "0.02", "fall", "25.28", "25.17", "22.81", "-2.36 (2.52)", "0.94", "-3.51", "pass"
   "hdll clkinv_4", "-40", "0.04", "rise", "48.73", "48.54", "43.64", "-4.90 (4.85)", "1.01", "-4.55", "miss"
   "hdll clkinv_4", "-40", "0.04", "fall", "50.69", "50.47", "45.72", "-4.75 (5.05)", "0.94", "-3.41", "pass"
   "hdll clkinv_4", "25", "0.02", "rise", "22.46", "22.36", "20.22", "-2.14 (2.24)", "0.96", "-4.35", "pass"
   "hdll clkinv_4", "25", "0.02", "fall", "23.03", "22.92", "20.83", "-2.10 (2.29)", "0.91", "-3.27", "pass"
   "hdll clkinv_4", "25", "0.04", "rise", "45.00", "44.81", "40.53", "-4.28 (4.48)", "0.96", "-4.28", "pass"
   "hdll clkinv_4", "25", "0.04", "fall", "46.15", "45.95", "41.74", "-4.20 (4.59)", "0.92", "-3.19", "pass"
   "hdll clkinv_4", "125", "0.02", "rise", "19.49", "19.40", "17.64", "-1.76 (2.00)", "0.88", "-4.24", "pass"
   "hdll clkinv_4", "125", "0.02", "fall", "19.63", "19.53", "17.84", "-1.69 (2.00)", "0.84", "-3.16", "pass"
   "hdll clkinv_4", "125", "0.04", "rise", "38.98", "38.80", "35.33", "-3.47 (3.88)", "0.89", "-4.18", "pass"
   "hdll clkinv_4", "125", "0.04", "fall", "39.25", "39.07", "35.74", "-3.33 (3.91)", "0.85", "-3.10", "pass"
   "hdll mux2_1", "-40", "0.02", "rise", "119.00", "110.83", "108.27", "-2.55 (11.08)", "0.23", "+0.59", "pass"
   "hdll mux2_1", "-40", "0.02", "fall", "149.87", "130.66", "119.44", "-11.22 (13.07)", "0.86", "-3.83", "pass"
   "hdll mux2_1", "-40", "0.04", "rise", "238.76", "222.35", "218.09", "-4.25 (22.23)", "0.19", "+0.72", "pass"
   "hdll mux2_1", "-40", "0.04", "fall", "300.58", "262.04", "240.35", "-21.70 (26.20)", "0.83", "-3.71", "pass"
   "hdll mux2_1", "25", "0.02", "rise", "104.48", "97.07", "94.63", "-2.44 (9.71)", "0.25", "+0.55", "pass"
   "hdll mux2_1", "25", "0.02", "fall", "139.35", "120.31", "109.68", "-10.63 (12.03)", "0.88", "-3.75", "pass"
   "hdll mux2_1", "25", "0.04", "rise", "209.50", "194.63", "190.46", "-4.17 (19.46)", "0.21", "+0.64", "pass"
   "hdll mux2_1", "25", "0.04", "fall", "279.31", "241.16", "220.64", "-20.52 (24.12)", "0.85", "-3.66", "pass"
   "hdll mux2_1", "125", "0.02", "rise", "84.59", "78.63", "76.67", "-1.96 (7.86)", "0.25", "+0.54", "pass"
   "hdll mux2_1", "125", "0.02", "fall", "122.61", "104.85", "95.73", "-9.12 (10.48)", "0.87", "-3.33", "pass"
   "hdll mux2_1", "125", "0.04", "rise", "169.47", "157.53", "154.12", "-3.41 (15.75)", "0.22", "+0.60", "pass"
   "hdll mux2_1", "125", "0.04", "fall", "245.63", "210.04", "192.49", "-17.55 (21.00)", "0.84", "-3.26", "pass"
   "hdll nand2_2", "-40", "0.02", "rise", "48.64", "48.01", "45.15", "-2.86 (4.80)", "0.60", "-2.83", "pass"
   "hdll nand2_2", "-40", "0.02", "fall", "50.55", "49.84", "47.25", "-2.60 (4.98)", "0.52", "-2.42", "pass"
   "hdll nand2_2", "-40", "0.04", "rise", "97.55", "96.28", "90.53", "-5.74 (9.63)", "0.60", "-2.73", "pass"
   "hdll nand2_2", "-40", "0.04", "fall", "101.49", "100.08", "94.76", "-5.33 (10.01)", "0.53", "-2.27", "pass"
   "hdll nand2_2", "25", "0.02", "rise", "45.35", "44.69", "42.02", "-2.67 (4.47)", "0.60", "-2.57", "pass"
   "hdll nand2_2", "25", "0.02", "fall", "46.37", "45.67", "43.23", "-2.44 (4.57)", "0.53", "-2.20", "pass"
   "hdll nand2_2", "25", "0.04", "rise", "90.90", "89.58", "84.21", "-5.37 (8.96)", "0.60", "-2.48", "pass"
   "hdll nand2_2", "25", "0.04", "fall", "92.96", "91.56", "86.65", "-4.92 (9.16)", "0.54", "-2.08", "pass"
   "hdll nand2_2", "125", "0.02", "rise", "39.69", "39.06", "37.02", "-2.04 (3.91)", "0.52", "-2.25", "pass"
   "hdll nand2_2", "125", "0.02", "fall", "39.79", "39.15", "37.28", "-1.88 (3.92)", "0.48", "-1.93", "pass"
   "hdll nand2_2", "125", "0.04", "rise", "79.52", "78.25", "74.16", "-4.09 (7.83)", "0.52", "-2.18", "pass"
   "hdll nand2_2", "125", "0.04", "fall", "79.73", "78.45", "74.68", "-3.78 (7.85)", "0.48", "-1.84", "pass"

Not run
-------

- The cause of hdll clkinv_4's reading about 5% slow in OpenSTA was not measured in these runs; the
  suspect above is untested here.
- No chain was timed or run at 100 C, where only hd has a corner, at 1.80 V.
- The kit median at -40 and 125 C cannot be given: the kits ship no tables at those corners.
