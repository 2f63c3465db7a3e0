Release at 25 C with the driver shape
=====================================

Every input that lojit measures is now driven by the kit's driver shape (the note on characterisation,
section "Driver waveform"), and the chain's clock source swings with the first stage's supply. This
report gives the release of both kits at 25 C with that method, against the straight-ramp release of
2026-12-20 (``doc/results/release_25C.rst`` and ``doc/results/first_release_25C.rst``).

Runs
----

All runs were made on 2026-12-20 on an 8-core machine of the project's kind with the code of commit
79bc51f. The step that each figure comes from is named with it.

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
     - 12 min
   * - noise transients
     - ``make spice SET=release JOBS=8``
     - NOISE_WALL

The first ``make chains`` stopped at hdll nand2_2, which the pulse rule of three output transitions
refused at 800 MHz (a high phase of 0.5675 ns against 0.6879 ns), so its chain runs at 1.6 ns, and the
mux2_1 chains at 3 ns (hd) and 4 ns (hdll) instead of 400 and 333 MHz. The first ``make spice`` ran at a
1 ps step and four of its 24 commands failed the half-step check (design review row B-9); the figures
below come from the second run, at 0.5 ps, with the change to ``lojit/spice.py`` that followed commit
79bc51f.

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
     - path error, largest
     - clean-source excess, largest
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
     - +5.1 to +5.2%
     - +3.59%
     - -4.83 ps
     - pass
   * - hd mux2_1
     - 333
     - rise
     - +0.4 to +0.5%
     - -0.87%
     - -3.04 ps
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
     - +2.04%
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
     - -3.38 ps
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
     - +5.07%
     - -5.61 ps
     - pass
   * - hdll mux2_1
     - 250
     - fall
     - +6.4 to +6.4%
     - +4.24%
     - -7.49 ps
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
   "hd buf_4", "800", "0.04", "fall", "1.0800", "1.0353", "0.9952", "84.80", "81.46", "+3.33", "+2.60 / +2.48", "82.48", "-2.32", "pass"
   "hd clkbuf_2", "800", "0.04", "rise", "1.1750", "1.1259", "1.0822", "92.76", "96.07", "-3.31", "-0.97 / -0.76", "91.54", "-1.21", "pass"
   "hd clkbuf_2", "800", "0.04", "fall", "1.1385", "1.0951", "1.0558", "82.69", "80.24", "+2.45", "+1.03 / +0.88", "81.23", "-1.46", "pass"
   "hd clkbuf_8", "800", "0.04", "rise", "0.8182", "0.7871", "0.7591", "59.09", "58.40", "+0.69", "+0.12 / +0.04", "51.93", "-7.16", "pass"
   "hd clkbuf_8", "800", "0.04", "fall", "0.9583", "0.9197", "0.8852", "73.16", "70.21", "+2.94", "+2.76 / +2.64", "71.20", "-1.96", "pass"
   "hd clkinv_4", "800", "0.04", "rise", "0.5079", "0.4883", "0.4707", "37.17", "35.23", "+1.94", "+3.82 / +3.69", "28.06", "-9.11", "pass"
   "hd clkinv_4", "800", "0.04", "fall", "0.5050", "0.4852", "0.4675", "37.51", "35.87", "+1.63", "+2.74 / +2.59", "36.84", "-0.66", "pass"
   "hd mux2_1", "333", "0.04", "rise", "2.0501", "1.9564", "1.8730", "177.07", "176.35", "+0.72", "-0.72 / -0.82", "170.95", "-6.12", "pass"
   "hd mux2_1", "333", "0.04", "fall", "2.7929", "2.6675", "2.5555", "237.39", "225.95", "+11.44", "+3.46 / +3.31", "227.69", "-9.70", "pass"
   "hd nand2_2", "800", "0.04", "rise", "0.9327", "0.8919", "0.8552", "77.51", "73.57", "+3.95", "+1.80 / +1.49", "64.29", "-13.22", "pass"
   "hd nand2_2", "800", "0.04", "fall", "0.9402", "0.8988", "0.8617", "78.49", "74.36", "+4.13", "+1.59 / +1.24", "75.70", "-2.79", "pass"
   "hdll buf_4", "800", "0.04", "rise", "0.9873", "0.9433", "0.9041", "83.25", "82.24", "+1.01", "-0.75 / -0.93", "76.49", "-6.76", "pass"
   "hdll buf_4", "800", "0.04", "fall", "1.2327", "1.1756", "1.1247", "108.08", "103.86", "+4.22", "+2.68 / +2.55", "104.89", "-3.19", "pass"
   "hdll clkbuf_2", "800", "0.04", "rise", "1.2974", "1.2357", "1.1809", "116.55", "117.39", "-0.84", "-1.23 / -1.28", "112.47", "-4.08", "pass"
   "hdll clkbuf_2", "800", "0.04", "fall", "1.2646", "1.2126", "1.1659", "98.67", "94.12", "+4.55", "+1.61 / +1.35", "95.16", "-3.51", "pass"
   "hdll clkbuf_8", "800", "0.04", "rise", "0.9140", "0.8772", "0.8441", "69.86", "69.62", "+0.24", "-0.27 / -0.33", "62.52", "-7.34", "pass"
   "hdll clkbuf_8", "800", "0.04", "fall", "1.1060", "1.0564", "1.0123", "93.77", "90.55", "+3.22", "+2.83 / +2.76", "91.55", "-2.22", "pass"
   "hdll clkinv_4", "800", "0.04", "rise", "0.5635", "0.5397", "0.5185", "45.00", "41.38", "+3.62", "+4.76 / +4.43", "33.76", "-11.24", "pass"
   "hdll clkinv_4", "800", "0.04", "fall", "0.5620", "0.5376", "0.5159", "46.15", "42.71", "+3.45", "+3.62 / +3.23", "43.68", "-2.47", "pass"
   "hdll mux2_1", "250", "0.04", "rise", "2.2546", "2.1435", "2.0451", "209.50", "214.55", "-5.05", "-1.04 / -0.91", "208.70", "-0.79", "pass"
   "hdll mux2_1", "250", "0.04", "fall", "3.1230", "2.9753", "2.8437", "279.31", "262.48", "+16.83", "+4.05 / +3.82", "264.32", "-14.99", "pass"
   "hdll nand2_2", "625", "0.04", "rise", "1.0207", "0.9727", "0.9298", "90.90", "85.62", "+5.28", "+2.79 / +2.47", "75.97", "-14.93", "pass"
   "hdll nand2_2", "625", "0.04", "fall", "1.0298", "0.9807", "0.9369", "92.96", "87.98", "+4.98", "+2.47 / +2.17", "89.23", "-3.73", "pass"

Noise transients
----------------

NOISE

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
