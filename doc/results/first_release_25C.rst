First release at 25 C
=====================

These figures were made with straight-ramp inputs and a clock source of fixed swing. The release with
the driver shape, which replaces them, is reported in ``doc/results/shaped_release_25C.rst``.

The first release holds the characterisation, the clock chains with their DC jitter budget, and the
transient jitter that checks the budget against ngspice, for the six twin cells of both kits at 25 C.
The figures come from one ``make release JOBS=6`` run on 2026-12-20 at commit 3387e99, restricted to six
cores of an 8-core machine of the project's kind by ``taskset -c 2-7``: characterisation from the warm
vector cache, ``lojit formats``, sign-off, the chains of ``make chains`` and the noise transients of
``make spice``. Both sign-off configurations ended ``SIGNOFF PASS`` with six cells a kit, and every merged
library passed ``lojit formats``. The release report of the characterisation is
``doc/results/release_25C.rst``, and the chain delays and DC gates at every amplitude are in
``doc/results/chain_25C.rst``.

Noise transients
----------------

Every chain ran with a 100 MHz sine on every stage supply at 0.02 and at 0.04 V. The 800 MHz chains took
two noise phases (0 and 22.5 degrees), the hd mux2_1 chain at 400 MHz four, and the hdll mux2_1 chain at
333 MHz two. The half-step check moved no figure by 0.2 ps or more.

Of the 48 gate rows (twelve chains, two amplitudes, two edges), 38 pass. The transient-against-DC gate
misses on the falling input edge of five chains at both amplitudes: hd clkinv_4 (TIE p-p 15.3% above the
prediction), hd nand2_2 (14.6%), hdll clkinv_4 (17.1%), hdll nand2_2 (11.1 to 11.2%) and hd clkbuf_2
(10.2%, 7.32 ps against a bound of 7.17 ps at 0.04 V). The four inverting chains also miss the DC jitter
gate (design review row B-6). All five are left out of the first release and stand on
``signoff/pending`` by name with these errors. The mean latency is 0.2 to 8.6% above the nominal STA delay
on every chain, inside its 10% gate.

The largest jitter budget that the release signs off, from ``chain_jitter.sdc`` at 0.04 V, is that of the
default chain (six clkbuf_8 stages, 20 fF a stage, 800 MHz, 60 ps edges): 67.61 ps in hd and 87.54 ps in
hdll, both set by the falling input edge. Each holds at 25 C only.

The table below is printed by ``tools/jitter_report.py`` from the ``jitter_0.02.json`` and
``jitter_0.04.json`` of each chain folder. The cost column is the largest of the runs at 1 ps.

.. csv-table::
   :header: "chain", "a (V)", "input edge", "STA delay (ns)", "mean latency (ns)", "DC (ps)", "predicted (ps)", "TIE p-p (ps)", "TIE error (bound)", "latency error (%)", "period RMS / p-p (ps)", "2 sin(pi f/F) TIE (ps)", "cycle RMS / max (ps)", "phases (deg)", "s per ns per stage", "gates"

   "hd clkbuf_2", "0.02", "rise", "1.1017", "1.1322", "43.62", "42.79", "44.88", "+2.08 (4.28)", "+2.76", "12.16 / 34.33", "34.35", "9.45 / 13.77", "0, 22.5", "0.047", "pass"
   "hd clkbuf_2", "0.02", "fall", "1.0377", "1.0793", "36.39", "35.77", "39.44", "+3.67 (3.58)", "+4.01", "10.55 / 30.17", "30.19", "8.36 / 12.03", "0, 22.5", "0.047", "miss"
   "hd clkbuf_2", "0.04", "rise", "1.1017", "1.1331", "87.45", "85.78", "89.92", "+4.14 (8.58)", "+2.85", "24.40 / 68.69", "68.82", "18.99 / 28.88", "0, 22.5", "0.040", "pass"
   "hd clkbuf_2", "0.04", "fall", "1.0377", "1.0800", "72.91", "71.67", "78.99", "+7.32 (7.17)", "+4.08", "21.15 / 60.37", "60.46", "16.78 / 25.07", "0, 22.5", "0.040", "miss"
   "hd clkbuf_8", "0.02", "rise", "0.7518", "0.7822", "27.31", "27.07", "25.64", "-1.43 (2.71)", "+4.04", "6.86 / 19.62", "19.63", "5.46 / 7.85", "0, 22.5", "0.167", "pass"
   "hd clkbuf_8", "0.02", "fall", "0.8773", "0.8898", "33.74", "33.33", "34.66", "+1.33 (3.33)", "+1.43", "9.31 / 26.51", "26.53", "7.36 / 10.63", "0, 22.5", "0.167", "pass"
   "hd clkbuf_8", "0.04", "rise", "0.7518", "0.7827", "54.71", "54.23", "51.38", "-2.85 (5.42)", "+4.11", "13.74 / 39.24", "39.33", "10.96 / 16.45", "0, 22.5", "0.172", "pass"
   "hd clkbuf_8", "0.04", "fall", "0.8773", "0.8905", "67.61", "66.79", "69.45", "+2.66 (6.68)", "+1.51", "18.68 / 53.04", "53.15", "14.79 / 22.29", "0, 22.5", "0.172", "pass"
   "hd clkinv_4", "0.02", "rise", "0.4404", "0.4662", "14.86", "14.82", "13.80", "-1.02 (2.00)", "+5.87", "3.81 / 10.55", "10.56", "2.93 / 4.23", "0, 22.5", "0.088", "pass"
   "hd clkinv_4", "0.02", "fall", "0.4392", "0.4671", "15.34", "15.29", "17.63", "+2.34 (2.00)", "+6.36", "4.82 / 13.49", "13.49", "3.79 / 5.37", "0, 22.5", "0.088", "miss"
   "hd clkinv_4", "0.04", "rise", "0.4404", "0.4665", "29.76", "29.67", "27.65", "-2.02 (2.97)", "+5.94", "7.65 / 21.11", "21.16", "5.90 / 8.86", "0, 22.5", "0.091", "pass"
   "hd clkinv_4", "0.04", "fall", "0.4392", "0.4674", "30.73", "30.63", "35.32", "+4.68 (3.06)", "+6.43", "9.68 / 26.99", "27.03", "7.61 / 11.19", "0, 22.5", "0.091", "miss"
   "hd buf_4", "0.02", "rise", "0.8214", "0.8597", "31.75", "31.42", "31.09", "-0.33 (3.14)", "+4.67", "8.31 / 23.78", "23.80", "6.61 / 9.54", "0, 22.5", "0.072", "pass"
   "hd buf_4", "0.02", "fall", "0.9877", "1.0038", "39.24", "38.64", "40.14", "+1.50 (3.86)", "+1.64", "10.75 / 30.70", "30.72", "8.51 / 12.29", "0, 22.5", "0.072", "pass"
   "hd buf_4", "0.04", "rise", "0.8214", "0.8603", "63.63", "62.96", "62.30", "-0.66 (6.30)", "+4.74", "16.64 / 47.57", "47.68", "13.28 / 20.02", "0, 22.5", "0.070", "pass"
   "hd buf_4", "0.04", "fall", "0.9877", "1.0047", "78.64", "77.43", "80.42", "+2.99 (7.74)", "+1.72", "21.57 / 61.43", "61.55", "17.10 / 25.77", "0, 22.5", "0.070", "pass"
   "hd nand2_2", "0.02", "rise", "0.8097", "0.8718", "31.57", "31.25", "31.35", "+0.10 (3.12)", "+7.66", "8.50 / 23.98", "23.99", "6.60 / 9.61", "0, 22.5", "0.063", "pass"
   "hd nand2_2", "0.02", "fall", "0.8230", "0.8806", "32.55", "32.21", "36.90", "+4.70 (3.22)", "+7.00", "9.92 / 28.23", "28.25", "7.84 / 11.31", "0, 22.5", "0.063", "miss"
   "hd nand2_2", "0.04", "rise", "0.8097", "0.8724", "63.27", "62.62", "62.80", "+0.17 (6.26)", "+7.74", "17.05 / 47.96", "48.06", "13.25 / 20.13", "0, 22.5", "0.067", "pass"
   "hd nand2_2", "0.04", "fall", "0.8230", "0.8813", "65.24", "64.54", "73.94", "+9.40 (6.45)", "+7.09", "19.90 / 56.47", "56.59", "15.75 / 23.70", "0, 22.5", "0.067", "miss"
   "hd mux2_1", "0.02", "rise", "1.9309", "1.9526", "86.46", "81.49", "78.25", "-3.24 (8.15)", "+1.12", "39.71 / 110.59", "110.66", "55.89 / 80.51", "0, 22.5, 45, 67.5", "0.107", "pass"
   "hd mux2_1", "0.02", "fall", "2.5592", "2.5753", "112.57", "101.07", "101.08", "+0.01 (10.11)", "+0.63", "50.56 / 143.04", "142.95", "72.06 / 102.71", "0, 22.5, 45, 67.5", "0.107", "pass"
   "hd mux2_1", "0.04", "rise", "1.9309", "1.9539", "173.30", "163.35", "156.61", "-6.74 (16.34)", "+1.19", "79.44 / 221.15", "221.49", "112.36 / 165.81", "0, 22.5, 45, 67.5", "0.106", "pass"
   "hd mux2_1", "0.04", "fall", "2.5592", "2.5770", "225.61", "202.56", "202.24", "-0.32 (20.26)", "+0.70", "101.15 / 286.25", "286.01", "144.80 / 208.89", "0, 22.5, 45, 67.5", "0.106", "pass"
   "hdll clkbuf_2", "0.02", "rise", "1.2062", "1.2477", "55.97", "54.71", "54.86", "+0.16 (5.47)", "+3.45", "14.85 / 41.98", "41.99", "11.57 / 16.83", "0, 22.5", "0.037", "pass"
   "hdll clkbuf_2", "0.02", "fall", "1.1362", "1.1883", "43.02", "42.14", "46.02", "+3.89 (4.21)", "+4.59", "12.31 / 35.21", "35.23", "9.77 / 14.03", "0, 22.5", "0.037", "pass"
   "hdll clkbuf_2", "0.04", "rise", "1.2062", "1.2489", "112.21", "109.67", "109.93", "+0.26 (10.97)", "+3.54", "29.81 / 84.00", "84.13", "23.25 / 35.25", "0, 22.5", "0.040", "pass"
   "hdll clkbuf_2", "0.04", "fall", "1.1362", "1.1892", "86.21", "84.45", "92.17", "+7.72 (8.44)", "+4.66", "24.68 / 70.45", "70.54", "19.60 / 29.21", "0, 22.5", "0.040", "pass"
   "hdll clkbuf_8", "0.02", "rise", "0.8386", "0.8754", "32.73", "32.37", "30.86", "-1.52 (3.24)", "+4.39", "8.24 / 23.60", "23.62", "6.55 / 9.46", "0, 22.5", "0.139", "pass"
   "hdll clkbuf_8", "0.02", "fall", "1.0015", "1.0210", "43.68", "42.99", "44.54", "+1.56 (4.30)", "+1.94", "11.93 / 34.07", "34.09", "9.45 / 13.67", "0, 22.5", "0.139", "pass"
   "hdll clkbuf_8", "0.04", "rise", "0.8386", "0.8760", "65.59", "64.87", "61.83", "-3.04 (6.49)", "+4.46", "16.50 / 47.22", "47.32", "13.16 / 19.82", "0, 22.5", "0.149", "pass"
   "hdll clkbuf_8", "0.04", "fall", "1.0015", "1.0219", "87.54", "86.16", "89.25", "+3.09 (8.62)", "+2.03", "23.93 / 68.17", "68.31", "18.98 / 28.66", "0, 22.5", "0.149", "pass"
   "hdll clkinv_4", "0.02", "rise", "0.4738", "0.5115", "16.94", "16.88", "16.63", "-0.25 (2.00)", "+7.96", "4.58 / 12.72", "12.73", "3.53 / 5.10", "0, 22.5", "0.067", "pass"
   "hdll clkinv_4", "0.02", "fall", "0.4757", "0.5131", "17.88", "17.82", "20.86", "+3.04 (2.00)", "+7.87", "5.72 / 15.96", "15.97", "4.50 / 6.38", "0, 22.5", "0.067", "miss"
   "hdll clkinv_4", "0.04", "rise", "0.4738", "0.5119", "33.94", "33.83", "33.33", "-0.50 (3.38)", "+8.03", "9.20 / 25.44", "25.51", "7.09 / 10.71", "0, 22.5", "0.067", "pass"
   "hdll clkinv_4", "0.04", "fall", "0.4757", "0.5136", "35.83", "35.70", "41.80", "+6.09 (3.57)", "+7.96", "11.48 / 31.94", "31.99", "9.04 / 13.36", "0, 22.5", "0.067", "miss"
   "hdll buf_4", "0.02", "rise", "0.9045", "0.9469", "38.47", "37.98", "37.49", "-0.48 (3.80)", "+4.69", "10.01 / 28.68", "28.70", "7.96 / 11.51", "0, 22.5", "0.061", "pass"
   "hdll buf_4", "0.02", "fall", "1.1180", "1.1388", "50.32", "49.32", "50.88", "+1.56 (4.93)", "+1.86", "13.61 / 38.93", "38.94", "10.79 / 15.59", "0, 22.5", "0.061", "pass"
   "hdll buf_4", "0.04", "rise", "0.9045", "0.9477", "77.09", "76.11", "75.12", "-0.99 (7.61)", "+4.77", "20.04 / 57.36", "57.49", "15.99 / 24.15", "0, 22.5", "0.067", "pass"
   "hdll buf_4", "0.04", "fall", "1.1180", "1.1398", "100.86", "98.87", "101.94", "+3.07 (9.89)", "+1.95", "27.31 / 77.89", "78.02", "21.68 / 32.64", "0, 22.5", "0.067", "pass"
   "hdll nand2_2", "0.02", "rise", "0.8658", "0.9398", "37.52", "37.09", "36.27", "-0.82 (3.71)", "+8.55", "9.82 / 27.75", "27.76", "7.64 / 11.10", "0, 22.5", "0.050", "pass"
   "hdll nand2_2", "0.02", "fall", "0.8815", "0.9500", "39.22", "38.73", "43.07", "+4.34 (3.87)", "+7.77", "11.55 / 32.95", "32.97", "9.14 / 13.20", "0, 22.5", "0.050", "miss"
   "hdll nand2_2", "0.04", "rise", "0.8658", "0.9405", "75.19", "74.32", "72.62", "-1.71 (7.43)", "+8.62", "19.69 / 55.47", "55.58", "15.33 / 23.22", "0, 22.5", "0.065", "pass"
   "hdll nand2_2", "0.04", "fall", "0.8815", "0.9508", "78.60", "77.63", "86.28", "+8.65 (7.76)", "+7.86", "23.18 / 65.91", "66.04", "18.36 / 27.65", "0, 22.5", "0.065", "miss"
   "hdll mux2_1", "0.02", "rise", "2.1167", "2.1474", "102.08", "94.98", "95.73", "+0.74 (9.50)", "+1.45", "55.86 / 154.97", "154.89", "89.01 / 127.22", "0, 18", "0.083", "pass"
   "hdll mux2_1", "0.02", "fall", "2.8509", "2.8558", "131.06", "114.53", "115.07", "+0.54 (11.45)", "+0.17", "66.18 / 186.12", "186.19", "106.57 / 152.47", "0, 18", "0.083", "pass"
   "hdll mux2_1", "0.04", "rise", "2.1167", "2.1491", "204.68", "190.45", "191.58", "+1.13 (19.04)", "+1.53", "111.90 / 309.99", "309.98", "178.22 / 258.45", "0, 18", "0.073", "pass"
   "hdll mux2_1", "0.04", "fall", "2.8509", "2.8561", "262.68", "229.56", "229.90", "+0.34 (22.96)", "+0.18", "132.35 / 372.34", "371.99", "213.20 / 308.35", "0, 18", "0.073", "pass"

Cost
----

A noise transient at the 1 ps step costs 0.036 to 0.172 CPU-seconds per simulated ns per stage in this
run, six runs sharing six cores, plus 6 to 8 s to read the deck. The 24 chain runs took 55 CPU-minutes
in all, 64 to 337 CPU-seconds each; the hd mux2_1 chains at 400 MHz were the costliest. The two CI chains
took 204 s (hd) and 169 s (hdll) of CPU each at 0.04 V.

Comparison with the paper
-------------------------

"Power Supply Noise Induced Jitter Estimation in High Speed Clock Tree for Full Chip Timing Analysis"
(section "Correlation of Proposed Jitter Estimation and SPICE Simulation") times a six-stage clock tree
of its own 32 nm design in one noise domain of 40 mV, at 800 MHz with 60 ps edges. It reports an RMS and
peak-to-peak jitter of 18.8 and 68.4 ps from its model, against 22.7 and 67.5 ps from SPICE. Our nearest
chain is six sky130 clkbuf_8 stages with 20 fF a stage at 0.04 V, at the same clock and edges:

.. list-table::
   :header-rows: 1

   * - chain
     - DC jitter (rise / fall)
     - TIE p-p (rise / fall)
     - period RMS (rise / fall)
   * - hd clkbuf_8
     - 54.71 / 67.61 ps
     - 51.38 / 69.45 ps
     - 13.74 / 18.68 ps
   * - hdll clkbuf_8
     - 65.59 / 87.54 ps
     - 61.83 / 89.25 ps
     - 16.50 / 23.93 ps

The kits, cells and loads differ, and the paper does not say which RMS figure it reports, so these
numbers stand beside each other for comparison only and are no gate.

CI
--

``.ci/run`` on a clean clone of commit 6bc2501, with an empty HOME and restricted to two cores by
``taskset -c 0,1``, ended green in 28 min 18 s on 2026-12-20, under the 45-minute target. Besides the
characterisation, tests and sign-off of the release report's CI run, it built, timed and checked the
default chain of both kits, ran their noise transients at 0.04 V, and ran the four planted faults in the
sign-off copies (325 s for the two of the hd set, 297 s for the two of the hdll set).
