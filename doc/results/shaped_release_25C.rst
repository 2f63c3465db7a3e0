Release at 25 C with the driver shape
=====================================

Every input that lojit measures is now driven by the kit's driver shape (the note on characterisation,
section "Driver waveform"), and the chain's clock source swings with the first stage's supply. This
report gives the release of both kits at 25 C with that method, against the straight-ramp release of
2026-12-20 (``doc/results/release_25C.rst`` and ``doc/results/first_release_25C.rst``).

Runs
----

All runs were made on 2026-12-20 on an 8-core machine of the project's kind. The characterisation,
sign-off and formats ran with the code of commit 79bc51f, the chains and noise transients with that of
commit f378b84, which sets ``reltol`` to 1e-4 in every chain deck (design review row B-9) and changes
nothing that characterisation uses. Before the final chains, ``make -j8 scale SET=release`` found the
stamps older than ``lojit/clock/chain.py`` and measured all twelve targets again from the vector cache: 0
transients simulated, and the tt_025C_1v80 libraries equal to the committed samples byte for byte.

.. list-table::
   :header-rows: 1

   * - step
     - command
     - wall time
   * - driver shape and grids
     - ``make refine JOBS=7``
     - 15 min
   * - characterisation, twelve targets
     - ``make -j8 scale SET=release``
     - 33 min 30 s
   * - samples, merge, sign-off
     - ``make samples SET=release``, ``make libs SET=release``, ``make signoff SET=release``
     - 2 min
   * - formats
     - ``make formats SET=release``
     - under 1 min
   * - chains and DC gates
     - ``make chains SET=release JOBS=8``
     - 13 min
   * - noise transients
     - ``make spice SET=release JOBS=8``
     - 18 min 30 s

The chains and noise transients ran on six cores, while the CI of commit f378b84 ran on the other two.

The first ``make chains`` stopped at hdll nand2_2, which the pulse rule of three output transitions
refused at 800 MHz (a high phase of 0.5675 ns against 0.6879 ns), so its chain runs at 1.6 ns, and the
mux2_1 chains at 3 ns (hd) and 4 ns (hdll) instead of 400 and 333 MHz. With the default ``reltol``, four
of the 24 commands of ``make spice`` failed the half-step check, at a 1 ps step and again at 0.5 ps
(design review row B-9). The figures below come from the chains and noise transients at ``reltol``
1e-4.

Sign-off
--------

Both configurations ended ``SIGNOFF PASS`` with ``-D set=release``, six cells a kit at the eleven
supplies, and every merged library passed ``lojit formats``. The kit median compares every delay and
slew entry of our tt_025C_1v80 tables with the kit's own, as signoff measures it. The share divides the
largest arc error by signoff's bound of 5% or 2 ps, whichever is larger (``tools/arcs_summary.py``).

.. list-table::
   :header-rows: 1

   * - kit
     - kit median, ramp
     - kit median, driver shape
     - largest share of the arcs bound, ramp
     - largest share, driver shape
   * - hd
     - 4.88%
     - 5.99%
     - 0.82
     - 0.76 (nand2_2 B to Y fall delay between points at 1.90 V, 431.8 against 448.8 ps)
   * - hdll
     - 4.78%
     - 6.44%
     - 0.75
     - 0.71 (nand2_2 A to Y when B fall delay between points at 1.84 V, 203.1 against 210.6 ps)

Per cell, from signoff's ``reference.tt_025C_1v80.csv``. The ramp column comes from signoff's reference
check on the committed samples of commit cec1118 and reproduces the library medians above.

.. list-table::
   :header-rows: 1

   * - cell
     - hd, ramp
     - hd, shape
     - hdll, ramp
     - hdll, shape
   * - clkbuf_2
     - 2.81%
     - 3.41%
     - 2.40%
     - 3.37%
   * - clkbuf_8
     - 5.04%
     - 5.11%
     - 3.90%
     - 6.32%
   * - clkinv_4
     - 4.07%
     - 2.88%
     - 4.19%
     - 3.01%
   * - buf_4
     - 2.63%
     - 3.44%
     - 4.11%
     - 4.58%
   * - nand2_2
     - 4.19%
     - 5.74%
     - 3.77%
     - 5.17%
   * - mux2_1
     - 9.15%
     - 10.84%
     - 7.83%
     - 11.55%

clkinv_4, the cell whose output edge the shape is, moves closer to the kit, as the probe of the plan
found. Every other cell moves away from it: our delays are now longer than the kit's, most at middle
slews (mux2_1 by up to +3% rising and +7% falling against its ramp tables), and the kit's hd header names
a ramp driver. mux2_1 alone is past 10%; its output rise was already 16 to 21% slower than the kit's at
a 10 ps input slew, where the edge shape does not matter (design review row B-8). The arcs check, which
holds our tables to ngspice, is closer than with ramps in both kits.

Point counts and time
---------------------

The counts include the half-step convergence reruns on every table corner. No target doubled a settle
window or met "timestep too small". The cache held the ``make refine`` points at 1.80 and 1.70 V.

.. list-table::
   :header-rows: 1

   * - kit
     - cell
     - points
     - transients simulated
     - cache hits
     - reruns
     - seconds
   * - hd
     - clkbuf_2
     - 968
     - 1512
     - 424
     - 44
     - 205
   * - hd
     - clkbuf_8
     - 968
     - 1512
     - 424
     - 44
     - 743
   * - hd
     - clkinv_4
     - 1188
     - 1872
     - 504
     - 44
     - 492
   * - hd
     - buf_4
     - 968
     - 1512
     - 424
     - 44
     - 358
   * - hd
     - nand2_2
     - 2376
     - 3744
     - 1008
     - 88
     - 648
   * - hd
     - mux2_1
     - 5467
     - 8514
     - 2420
     - 264
     - 1957
   * - hdll
     - clkbuf_2
     - 968
     - 1512
     - 424
     - 44
     - 184
   * - hdll
     - clkbuf_8
     - 968
     - 1512
     - 424
     - 44
     - 634
   * - hdll
     - clkinv_4
     - 1188
     - 1872
     - 504
     - 44
     - 391
   * - hdll
     - buf_4
     - 968
     - 1512
     - 424
     - 44
     - 299
   * - hdll
     - nand2_2
     - 2376
     - 3744
     - 1008
     - 88
     - 585
   * - hdll
     - mux2_1
     - 4686
     - 7236
     - 2136
     - 264
     - 1661

The targets ran on eight workers, with the two mux2_1 targets last; other runs of this session shared
the machine for part of the time. The transient of a point runs past the shape's tail, so mux2_1 took
1957 s (hd) and 1661 s (hdll) against 1160 and 1067 s with ramps.

Chains
------

Every chain passes the timed-path and DC jitter gates at every amplitude from 0.02 to 0.10 V. With
ramps, OpenSTA's DC jitter read 11.6 to 17.5% below the transient on the chains of inverting cells; it
now reads between 3.5% below and 8.8% above it, and the largest path error is 5.07% (hdll clkinv_4,
rising input). The clean-source figure has no gate: the DC jitter with the source's swing held at
1.80 V, minus the OpenSTA budget. It is below the budget on every chain and edge. The table gives each
chain and input edge over the five amplitudes, from ``tools/chain_report.py`` on the chain folders.

.. list-table::
   :header-rows: 1

   * - chain
     - MHz
     - input edge
     - DC jitter, OpenSTA against transient
     - largest path error
     - largest clean-source excess
     - gates
   * - hd buf_4
     - 800
     - fall
     - +4.1 to +4.1%
     - +2.70%
     - -1.16 ps
     - pass
   * - hd buf_4
     - 800
     - rise
     - -0.9 to -0.8%
     - -0.99%
     - -2.36 ps
     - pass
   * - hd clkbuf_2
     - 800
     - fall
     - +3.0 to +3.1%
     - +1.18%
     - -0.73 ps
     - pass
   * - hd clkbuf_2
     - 800
     - rise
     - -3.5 to -2.7%
     - -1.12%
     - -0.60 ps
     - pass
   * - hd clkbuf_8
     - 800
     - fall
     - +4.2 to +4.2%
     - +2.85%
     - -0.98 ps
     - pass
   * - hd clkbuf_8
     - 800
     - rise
     - +0.7 to +1.2%
     - +0.15%
     - -3.58 ps
     - pass
   * - hd clkinv_4
     - 800
     - fall
     - +4.6 to +5.0%
     - +2.93%
     - -0.33 ps
     - pass
   * - hd clkinv_4
     - 800
     - rise
     - +5.5 to +5.8%
     - +3.99%
     - -4.55 ps
     - pass
   * - hd mux2_1
     - 333
     - fall
     - +5.2 to +5.2%
     - +3.61%
     - -4.97 ps
     - pass
   * - hd mux2_1
     - 333
     - rise
     - +0.4 to +0.5%
     - -0.88%
     - -3.05 ps
     - pass
   * - hd nand2_2
     - 800
     - fall
     - +5.4 to +5.7%
     - +1.90%
     - -1.46 ps
     - pass
   * - hd nand2_2
     - 800
     - rise
     - +5.2 to +5.7%
     - +2.03%
     - -6.71 ps
     - pass
   * - hdll buf_4
     - 800
     - fall
     - +4.1 to +4.1%
     - +2.80%
     - -1.60 ps
     - pass
   * - hdll buf_4
     - 800
     - rise
     - +1.2 to +1.3%
     - -1.03%
     - -3.37 ps
     - pass
   * - hdll clkbuf_2
     - 800
     - fall
     - +4.5 to +4.8%
     - +1.79%
     - -1.73 ps
     - pass
   * - hdll clkbuf_2
     - 800
     - rise
     - -0.7 to -0.6%
     - -1.28%
     - -2.03 ps
     - pass
   * - hdll clkbuf_8
     - 800
     - fall
     - +3.6 to +3.6%
     - +2.90%
     - -1.10 ps
     - pass
   * - hdll clkbuf_8
     - 800
     - rise
     - +0.3 to +0.4%
     - -0.35%
     - -3.67 ps
     - pass
   * - hdll clkinv_4
     - 800
     - fall
     - +8.1 to +8.1%
     - +3.96%
     - -1.23 ps
     - pass
   * - hdll clkinv_4
     - 800
     - rise
     - +8.7 to +8.8%
     - +5.06%
     - -5.61 ps
     - pass
   * - hdll mux2_1
     - 250
     - fall
     - +6.4 to +6.4%
     - +4.26%
     - -7.46 ps
     - pass
   * - hdll mux2_1
     - 250
     - rise
     - -2.4 to -2.3%
     - -1.11%
     - -0.38 ps
     - pass
   * - hdll nand2_2
     - 625
     - fall
     - +5.6 to +5.9%
     - +2.78%
     - -1.85 ps
     - pass
   * - hdll nand2_2
     - 625
     - rise
     - +6.2 to +6.2%
     - +3.09%
     - -7.45 ps
     - pass

The full table at every amplitude is printed by ``tools/chain_report.py build/chain/*``; at 0.04 V:

.. csv-table::
   :header: "chain", "MHz", "a (V)", "input edge", "Vmin (ns)", "VDD (ns)", "Vmax (ns)", "DC jitter (ps)", "transient (ps)", "jitter error (ps)", "path error at Vmin / Vmax (%)", "clean source (ps)", "excess over budget (ps)", "gates"

   "hd buf_4", "800", "0.04", "rise", "0.8909", "0.8551", "0.8231", "67.82", "68.39", "-0.58", "-0.98 / -0.99", "63.08", "-4.74", "pass"
   "hd buf_4", "800", "0.04", "fall", "1.0800", "1.0353", "0.9952", "84.80", "81.46", "+3.34", "+2.60 / +2.48", "82.47", "-2.33", "pass"
   "hd clkbuf_2", "800", "0.04", "rise", "1.1750", "1.1259", "1.0822", "92.76", "96.07", "-3.31", "-0.97 / -0.76", "91.55", "-1.21", "pass"
   "hd clkbuf_2", "800", "0.04", "fall", "1.1385", "1.0951", "1.0558", "82.69", "80.24", "+2.45", "+1.03 / +0.88", "81.23", "-1.46", "pass"
   "hd clkbuf_8", "800", "0.04", "rise", "0.8182", "0.7871", "0.7591", "59.09", "58.40", "+0.69", "+0.12 / +0.04", "51.93", "-7.16", "pass"
   "hd clkbuf_8", "800", "0.04", "fall", "0.9583", "0.9197", "0.8852", "73.16", "70.21", "+2.94", "+2.76 / +2.64", "71.20", "-1.96", "pass"
   "hd clkinv_4", "800", "0.04", "rise", "0.5079", "0.4883", "0.4707", "37.17", "35.23", "+1.94", "+3.82 / +3.69", "28.06", "-9.11", "pass"
   "hd clkinv_4", "800", "0.04", "fall", "0.5050", "0.4852", "0.4675", "37.51", "35.87", "+1.63", "+2.74 / +2.59", "36.84", "-0.66", "pass"
   "hd mux2_1", "333", "0.04", "rise", "2.0501", "1.9564", "1.8730", "177.07", "176.33", "+0.74", "-0.72 / -0.82", "170.93", "-6.14", "pass"
   "hd mux2_1", "333", "0.04", "fall", "2.7929", "2.6675", "2.5555", "237.39", "225.71", "+11.68", "+3.48 / +3.33", "227.43", "-9.96", "pass"
   "hd nand2_2", "800", "0.04", "rise", "0.9327", "0.8919", "0.8552", "77.51", "73.57", "+3.95", "+1.80 / +1.49", "64.29", "-13.22", "pass"
   "hd nand2_2", "800", "0.04", "fall", "0.9402", "0.8988", "0.8617", "78.49", "74.36", "+4.13", "+1.59 / +1.24", "75.70", "-2.79", "pass"
   "hdll buf_4", "800", "0.04", "rise", "0.9873", "0.9433", "0.9041", "83.25", "82.24", "+1.01", "-0.75 / -0.93", "76.49", "-6.76", "pass"
   "hdll buf_4", "800", "0.04", "fall", "1.2327", "1.1756", "1.1247", "108.08", "103.86", "+4.22", "+2.68 / +2.55", "104.89", "-3.19", "pass"
   "hdll clkbuf_2", "800", "0.04", "rise", "1.2974", "1.2357", "1.1809", "116.55", "117.39", "-0.84", "-1.23 / -1.28", "112.47", "-4.08", "pass"
   "hdll clkbuf_2", "800", "0.04", "fall", "1.2646", "1.2126", "1.1659", "98.67", "94.12", "+4.55", "+1.61 / +1.35", "95.16", "-3.51", "pass"
   "hdll clkbuf_8", "800", "0.04", "rise", "0.9140", "0.8772", "0.8441", "69.86", "69.62", "+0.24", "-0.28 / -0.33", "62.52", "-7.34", "pass"
   "hdll clkbuf_8", "800", "0.04", "fall", "1.1060", "1.0564", "1.0123", "93.77", "90.55", "+3.22", "+2.83 / +2.76", "91.55", "-2.22", "pass"
   "hdll clkinv_4", "800", "0.04", "rise", "0.5635", "0.5397", "0.5185", "45.00", "41.38", "+3.62", "+4.76 / +4.43", "33.76", "-11.24", "pass"
   "hdll clkinv_4", "800", "0.04", "fall", "0.5620", "0.5376", "0.5159", "46.15", "42.70", "+3.45", "+3.62 / +3.23", "43.68", "-2.47", "pass"
   "hdll mux2_1", "250", "0.04", "rise", "2.2546", "2.1435", "2.0451", "209.50", "214.55", "-5.05", "-1.04 / -0.91", "208.70", "-0.80", "pass"
   "hdll mux2_1", "250", "0.04", "fall", "3.1230", "2.9753", "2.8437", "279.31", "262.52", "+16.79", "+4.07 / +3.85", "264.35", "-14.96", "pass"
   "hdll nand2_2", "625", "0.04", "rise", "1.0207", "0.9727", "0.9298", "90.90", "85.62", "+5.28", "+2.79 / +2.47", "75.97", "-14.93", "pass"
   "hdll nand2_2", "625", "0.04", "fall", "1.0298", "0.9807", "0.9369", "92.96", "87.98", "+4.98", "+2.47 / +2.17", "89.23", "-3.73", "pass"

Noise transients
----------------

Every chain ran with a 100 MHz sine on every stage supply at 0.02 and at 0.04 V, its clock source
swinging with VPWR_1. The 800 MHz chains took two noise phases, hdll nand2_2 at 625 MHz one, hd mux2_1
at 333 MHz two and hdll mux2_1 at 250 MHz four. The half-step check moved no figure by more than
0.166 ps (hdll mux2_1, 0.04 V).

All 48 gate rows pass. The TIE p-p now lies between 9.6% below and 3.6% above the prediction. With
ramps and a fixed-swing source, the falling input of the four inverting chains and of hd clkbuf_2 read
10.2 to 17.1% above it. The inverting chains now read the furthest below it (hdll clkinv_4 9.6% at both
amplitudes, 4.28 ps against a bound of 4.48 ps at 0.04 V), which is the safe side for a budget. The mean
latency lies between 4.4% below (hdll clkinv_4) and 1.4% above (hdll clkbuf_2) the nominal STA delay.

The budgets in ``chain_jitter.sdc`` at 0.10 V, each set at 25 C, run from 95.4 ps (hd clkinv_4) to
709.2 ps (hdll mux2_1); the default clkbuf_8 chain gets 185.5 ps in hd and 238.2 ps in hdll.

The table is printed by ``tools/jitter_report.py`` from the ``jitter_0.02.json`` and ``jitter_0.04.json``
of each chain folder.

.. csv-table::
   :header: "chain", "a (V)", "input edge", "STA delay (ns)", "mean latency (ns)", "DC (ps)", "predicted (ps)", "TIE p-p (ps)", "TIE error (bound)", "latency error (%)", "period RMS / p-p (ps)", "2 sin(pi f/F) TIE (ps)", "cycle RMS / max (ps)", "phases (deg)", "s per ns per stage", "gates"

   "hd buf_4", "0.02", "rise", "0.8551", "0.8639", "33.83", "33.45", "33.58", "+0.13 (3.35)", "+1.02", "8.99 / 25.68", "25.70", "7.15 / 10.29", "0, 22.5", "0.099", "pass"
   "hd buf_4", "0.02", "fall", "1.0353", "1.0099", "42.31", "41.60", "40.02", "-1.58 (4.16)", "-2.45", "10.72 / 30.61", "30.63", "8.49 / 12.27", "0, 22.5", "0.099", "pass"
   "hd buf_4", "0.04", "rise", "0.8551", "0.8645", "67.82", "67.04", "67.28", "+0.24 (6.70)", "+1.10", "18.00 / 51.38", "51.49", "14.36 / 21.58", "0, 22.5", "0.101", "pass"
   "hd buf_4", "0.04", "fall", "1.0353", "1.0107", "84.80", "83.37", "80.19", "-3.18 (8.34)", "-2.37", "21.50 / 61.25", "61.37", "17.05 / 25.70", "0, 22.5", "0.101", "pass"
   "hd clkbuf_2", "0.02", "rise", "1.1259", "1.1361", "46.27", "45.36", "46.99", "+1.63 (4.54)", "+0.90", "12.74 / 35.95", "35.96", "9.89 / 14.41", "0, 22.5", "0.062", "pass"
   "hd clkbuf_2", "0.02", "fall", "1.0951", "1.0850", "41.27", "40.50", "39.39", "-1.11 (4.05)", "-0.92", "10.53 / 30.13", "30.15", "8.35 / 12.01", "0, 22.5", "0.062", "pass"
   "hd clkbuf_2", "0.04", "rise", "1.1259", "1.1371", "92.76", "90.92", "94.14", "+3.22 (9.09)", "+0.99", "25.56 / 71.92", "72.06", "19.87 / 30.19", "0, 22.5", "0.058", "pass"
   "hd clkbuf_2", "0.04", "fall", "1.0951", "1.0857", "82.69", "81.14", "78.89", "-2.25 (8.11)", "-0.85", "21.12 / 60.29", "60.38", "16.76 / 25.04", "0, 22.5", "0.058", "pass"
   "hd clkbuf_8", "0.02", "rise", "0.7871", "0.7866", "29.49", "29.21", "28.68", "-0.53 (2.92)", "-0.06", "7.69 / 21.94", "21.95", "6.12 / 8.77", "0, 22.5", "0.286", "pass"
   "hd clkbuf_8", "0.02", "fall", "0.9197", "0.8958", "36.51", "36.02", "34.56", "-1.46 (3.60)", "-2.60", "9.28 / 26.44", "26.45", "7.34 / 10.60", "0, 22.5", "0.286", "pass"
   "hd clkbuf_8", "0.04", "rise", "0.7871", "0.7872", "59.09", "58.52", "57.47", "-1.05 (5.85)", "+0.01", "15.41 / 43.89", "43.98", "12.28 / 18.35", "0, 22.5", "0.289", "pass"
   "hd clkbuf_8", "0.04", "fall", "0.9197", "0.8965", "73.16", "72.19", "69.26", "-2.93 (7.22)", "-2.52", "18.62 / 52.89", "53.01", "14.75 / 22.24", "0, 22.5", "0.289", "pass"
   "hd clkinv_4", "0.02", "rise", "0.4883", "0.4708", "18.55", "18.49", "17.23", "-1.26 (2.00)", "-3.59", "4.78 / 13.18", "13.19", "3.67 / 5.25", "0, 22.5", "0.093", "pass"
   "hd clkinv_4", "0.02", "fall", "0.4852", "0.4728", "18.72", "18.65", "17.54", "-1.10 (2.00)", "-2.56", "4.80 / 13.42", "13.43", "3.78 / 5.35", "0, 22.5", "0.093", "pass"
   "hd clkinv_4", "0.04", "rise", "0.4883", "0.4711", "37.17", "37.04", "34.51", "-2.52 (3.70)", "-3.52", "9.59 / 26.38", "26.42", "7.37 / 10.97", "0, 22.5", "0.097", "pass"
   "hd clkinv_4", "0.04", "fall", "0.4852", "0.4732", "37.51", "37.37", "35.15", "-2.22 (3.74)", "-2.49", "9.64 / 26.86", "26.90", "7.59 / 11.17", "0, 22.5", "0.097", "pass"
   "hd mux2_1", "0.02", "rise", "1.9564", "1.9614", "88.33", "83.14", "82.31", "-0.83 (8.31)", "+0.26", "47.82 / 133.17", "133.18", "76.20 / 109.53", "0, 18", "0.150", "pass"
   "hd mux2_1", "0.02", "fall", "2.6675", "2.5790", "118.45", "105.34", "101.12", "-4.23 (10.53)", "-3.32", "58.06 / 163.62", "163.61", "93.73 / 134.29", "0, 18", "0.150", "pass"
   "hd mux2_1", "0.04", "rise", "1.9564", "1.9627", "177.07", "166.67", "164.77", "-1.90 (16.67)", "+0.32", "95.79 / 266.54", "266.61", "152.60 / 222.80", "0, 18", "0.166", "pass"
   "hd mux2_1", "0.04", "fall", "2.6675", "2.5793", "237.39", "211.12", "202.31", "-8.81 (21.11)", "-3.31", "116.15 / 327.38", "327.34", "187.62 / 272.51", "0, 18", "0.166", "pass"
   "hd nand2_2", "0.02", "rise", "0.8919", "0.8759", "38.79", "38.31", "35.77", "-2.53 (3.83)", "-1.80", "9.73 / 27.37", "27.38", "7.53 / 10.95", "0, 22.5", "0.099", "pass"
   "hd nand2_2", "0.02", "fall", "0.8988", "0.8866", "39.23", "38.74", "36.66", "-2.08 (3.87)", "-1.36", "9.85 / 28.04", "28.06", "7.79 / 11.24", "0, 22.5", "0.099", "pass"
   "hd nand2_2", "0.04", "rise", "0.8919", "0.8766", "77.51", "76.56", "71.66", "-4.90 (7.66)", "-1.72", "19.27 / 54.73", "54.85", "15.25 / 22.93", "0, 22.5", "0.093", "pass"
   "hd nand2_2", "0.04", "fall", "0.8988", "0.8873", "78.49", "77.51", "73.45", "-4.06 (7.75)", "-1.28", "19.75 / 56.10", "56.22", "15.64 / 23.55", "0, 22.5", "0.093", "pass"
   "hdll buf_4", "0.02", "rise", "0.9433", "0.9513", "41.53", "40.96", "40.19", "-0.77 (4.10)", "+0.84", "10.74 / 30.74", "30.76", "8.54 / 12.33", "0, 22.5", "0.134", "pass"
   "hdll buf_4", "0.02", "fall", "1.1756", "1.1460", "53.93", "52.76", "50.79", "-1.97 (5.28)", "-2.52", "13.58 / 38.85", "38.87", "10.77 / 15.56", "0, 22.5", "0.134", "pass"
   "hdll buf_4", "0.04", "rise", "0.9433", "0.9521", "83.25", "82.10", "80.52", "-1.58 (8.21)", "+0.92", "21.49 / 61.49", "61.63", "17.15 / 25.84", "0, 22.5", "0.103", "pass"
   "hdll buf_4", "0.04", "fall", "1.1756", "1.1470", "108.08", "105.73", "101.75", "-3.99 (10.57)", "-2.43", "27.25 / 77.75", "77.87", "21.64 / 32.57", "0, 22.5", "0.103", "pass"
   "hdll clkbuf_2", "0.02", "rise", "1.2357", "1.2518", "58.13", "56.76", "57.15", "+0.40 (5.68)", "+1.31", "15.47 / 43.73", "43.74", "12.05 / 17.52", "0, 22.5", "0.075", "pass"
   "hdll clkbuf_2", "0.02", "fall", "1.2126", "1.1953", "49.23", "48.10", "45.99", "-2.10 (4.81)", "-1.42", "12.30 / 35.19", "35.20", "9.76 / 14.02", "0, 22.5", "0.075", "pass"
   "hdll clkbuf_2", "0.04", "rise", "1.2357", "1.2530", "116.55", "113.79", "114.50", "+0.71 (11.38)", "+1.40", "31.06 / 87.50", "87.63", "24.19 / 36.67", "0, 22.5", "0.052", "pass"
   "hdll clkbuf_2", "0.04", "fall", "1.2126", "1.1962", "98.67", "96.40", "92.10", "-4.29 (9.64)", "-1.36", "24.67 / 70.41", "70.49", "19.59 / 29.18", "0, 22.5", "0.052", "pass"
   "hdll clkbuf_8", "0.02", "rise", "0.8772", "0.8800", "34.86", "34.45", "34.19", "-0.25 (3.44)", "+0.32", "9.15 / 26.16", "26.17", "7.27 / 10.47", "0, 22.5", "0.275", "pass"
   "hdll clkbuf_8", "0.02", "fall", "1.0564", "1.0281", "46.78", "45.96", "44.47", "-1.49 (4.60)", "-2.68", "11.90 / 34.02", "34.04", "9.43 / 13.64", "0, 22.5", "0.275", "pass"
   "hdll clkbuf_8", "0.04", "rise", "0.8772", "0.8807", "69.86", "69.02", "68.51", "-0.52 (6.90)", "+0.40", "18.31 / 52.32", "52.43", "14.60 / 21.90", "0, 22.5", "0.274", "pass"
   "hdll clkbuf_8", "0.04", "fall", "1.0564", "1.0290", "93.77", "92.12", "89.11", "-3.02 (9.21)", "-2.60", "23.89 / 68.07", "68.20", "18.95 / 28.62", "0, 22.5", "0.274", "pass"
   "hdll clkinv_4", "0.02", "rise", "0.5397", "0.5162", "22.46", "22.36", "20.22", "-2.14 (2.24)", "-4.35", "5.61 / 15.47", "15.48", "4.31 / 6.19", "0, 22.5", "0.125", "pass"
   "hdll clkinv_4", "0.02", "fall", "0.5376", "0.5201", "23.03", "22.92", "20.83", "-2.10 (2.29)", "-3.27", "5.71 / 15.93", "15.94", "4.49 / 6.38", "0, 22.5", "0.125", "pass"
   "hdll clkinv_4", "0.04", "rise", "0.5397", "0.5166", "45.00", "44.81", "40.53", "-4.28 (4.48)", "-4.28", "11.12 / 30.95", "31.02", "8.75 / 12.96", "0, 22.5", "0.140", "pass"
   "hdll clkinv_4", "0.04", "fall", "0.5376", "0.5205", "46.15", "45.95", "41.74", "-4.20 (4.59)", "-3.19", "11.47 / 31.87", "31.95", "9.03 / 13.37", "0, 22.5", "0.140", "pass"
   "hdll mux2_1", "0.02", "rise", "2.1435", "2.1553", "104.48", "97.07", "94.63", "-2.44 (9.71)", "+0.55", "67.65 / 179.71", "180.00", "126.83 / 179.71", "0, 18, 36, 54", "0.159", "pass"
   "hdll mux2_1", "0.02", "fall", "2.9753", "2.8635", "139.35", "120.31", "109.68", "-10.63 (12.03)", "-3.75", "77.62 / 208.06", "208.63", "146.80 / 208.06", "0, 18, 36, 54", "0.159", "pass"
   "hdll mux2_1", "0.04", "rise", "2.1435", "2.1572", "209.50", "194.63", "190.46", "-4.17 (19.46)", "+0.64", "135.36 / 361.08", "362.27", "253.87 / 361.08", "0, 18, 36, 54", "0.156", "pass"
   "hdll mux2_1", "0.04", "fall", "2.9753", "2.8662", "279.31", "241.16", "220.64", "-20.52 (24.12)", "-3.66", "155.31 / 417.40", "419.68", "293.68 / 417.40", "0, 18, 36, 54", "0.156", "pass"
   "hdll nand2_2", "0.02", "rise", "0.9727", "0.9477", "45.35", "44.69", "42.02", "-2.67 (4.47)", "-2.57", "14.27 / 40.42", "40.48", "14.08 / 20.29", "0", "0.098", "pass"
   "hdll nand2_2", "0.02", "fall", "0.9807", "0.9591", "46.37", "45.67", "43.23", "-2.44 (4.57)", "-2.20", "14.73 / 41.58", "41.65", "14.33 / 20.89", "0", "0.098", "pass"
   "hdll nand2_2", "0.04", "rise", "0.9727", "0.9486", "90.90", "89.58", "84.21", "-5.37 (8.96)", "-2.48", "28.60 / 81.10", "81.14", "28.28 / 42.36", "0", "0.095", "pass"
   "hdll nand2_2", "0.04", "fall", "0.9807", "0.9603", "92.96", "91.56", "86.65", "-4.92 (9.16)", "-2.08", "29.51 / 83.44", "83.48", "28.77 / 43.64", "0", "0.095", "pass"

Hand checks
-----------

These ran in the test suite on the release build.

- ``tests/test_driver.py::test_the_input_edge_by_hand``: the simulated input edge of hd and hdll buf_4 at
  the index slew 0.282311 ns has a 20-80% time of 0.282311 ns × 1.0 and × 0.75 within 0.2%, rising and
  falling, from 0 to 1.80 V and back.
- ``tests/test_driver.py::test_one_waveform_row_by_hand``: the ``normalized_driver_waveform`` row of the
  committed hd and hdll buf_4 samples at 0.282311 ns against the shape's times × slew × derate, and its
  late tail against a mirrored shape.
- ``tests/test_pathcheck.py::test_clean_source_jitter_against_a_deck_of_our_own``: the clean-source DC
  jitter against an ``ngspice -b`` deck of our own with an explicit PWL source, within 0.2 ps.

CI
--

``.ci/run`` on a clean clone of commit 451b0f1 with an empty HOME, restricted to two cores by
``taskset -c 0,1``, ended green in 2948 s (49.1 min) on 2026-12-20: 70 s of set-up, 18.0 min for the CI
sample's characterisation (cells and netlists included), 4.2 min of pytest (873 tests), 2.3 min for the
pin capacitance, formats and chain checks, 6 min for the two noise transients and 17 min for sign-off,
whose four planted faults ran two configurations at a time. That is past the 45-minute target and
inside the 60-minute limit, and it stands on ``signoff/pending`` as ``lojit:ci:time``. A run of commit
f378b84, with the other six cores busy with the release for its first half, took 2868 s.

