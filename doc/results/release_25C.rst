Release set at 25 C
===================

These figures were made with straight-ramp inputs and a clock source of fixed swing. The release with
the driver shape, which replaces them, is reported in ``doc/results/shaped_release_25C.rst``.

These figures come from one ``make release JOBS=8`` run on 2026-12-20 on an 8-core machine of the
project's kind, with the code of commit e343397 and the grids of commit e2ff041, and from the sign-off
that followed it. The run built all six twin cells of both kits (clkbuf_2, clkbuf_8, clkinv_4, buf_4,
nand2_2 and mux2_1) with extracted netlists at the eleven supplies from 1.70 to 1.90 V. Its first
sign-off failed only on ``rebuilt``, because the per-cell samples under ``libs/`` did not exist yet;
``make samples SET=release`` copied them, and ``make release JOBS=8`` then found every library up to
date and ran sign-off again. The figures below are from that second sign-off.

Sign-off
--------

Both configurations ended ``SIGNOFF PASS`` with ``-D set=release``, six cells a kit.

.. list-table::
   :header-rows: 1

   * - kit
     - kit median at tt_025C_1v80
     - arcs items
     - worst arc error
     - largest share of the arcs bound
   * - hd
     - 4.88% (bound 10%)
     - 979, all pass
     - 5.13% (1.15 ps), buf_4 fall slew between points at 1.90 V, inside 2 ps
     - 0.82, nand2_2 B to Y fall delay between points at 1.90 V (432.9 ps against 451.5 ps)
   * - hdll
     - 4.78% (bound 10%)
     - 1155, all pass
     - 5.51% (0.92 ps), clkinv_4 rise slew between points at 1.78 V, inside 2 ps
     - 0.75, nand2_2 A to Y fall delay between points at 1.84 V (203.5 ps against 211.4 ps)

The kit median compares every delay and slew entry of our tt_025C_1v80 tables with the kit's own, as
signoff measures it; the kits ship no table at the other supplies, so that comparison is made at
1.80 V only. The arcs bound is 5% or 2 ps, whichever is larger, and its share is the error divided by
that bound (``tools/arcs_summary.py sky130hd sky130hdll`` on the sign-off reports). mux2_1's largest
share is 0.37 in hd (S to X negative_unate fall delay at 1.90 V) and 0.39 in hdll (A0 to X when
``A1&!S`` rise delay at 1.88 V). The kit medians moved from 3.92% and 3.79% in the five-cell release of
2026-12-19; mux2_1 joined them, and every edge now starts from the DC state.

The planted fault of the hdll configuration (the input ramp without the slew derate) runs with the CI
set, where its build rebuilds clkbuf_2 at three supplies, so the release sign-off lists no fault.

Point counts and time
---------------------

A point is one index slew and load in one side state; it takes two transients, one for each input
edge. The counts include the half-step convergence reruns on every table corner and reruns after
ngspice's "timestep too small". No target doubled a settle window. The cache held the points of the
``make refine`` run at 1.80 and 1.70 V on the same grids, which the hits count.

.. list-table::
   :header-rows: 1

   * - kit
     - cell
     - points
     - transients simulated
     - cache hits
     - reruns
     - of them after "timestep too small"
     - seconds
   * - hd
     - clkbuf_2
     - 1078
     - 1692
     - 464
     - 44
     - 0
     - 133
   * - hd
     - clkbuf_8
     - 1188
     - 1872
     - 504
     - 44
     - 0
     - 533
   * - hd
     - clkinv_4
     - 1188
     - 1883
     - 504
     - 55
     - 11
     - 285
   * - hd
     - buf_4
     - 1078
     - 1711
     - 464
     - 63
     - 19
     - 246
   * - hd
     - nand2_2
     - 2376
     - 3744
     - 1008
     - 88
     - 0
     - 322
   * - hd
     - mux2_1
     - 6017
     - 9414
     - 2620
     - 264
     - 0
     - 1160
   * - hdll
     - clkbuf_2
     - 968
     - 1512
     - 424
     - 44
     - 0
     - 118
   * - hdll
     - clkbuf_8
     - 1188
     - 1872
     - 504
     - 44
     - 0
     - 429
   * - hdll
     - clkinv_4
     - 1188
     - 1872
     - 504
     - 44
     - 0
     - 245
   * - hdll
     - buf_4
     - 1078
     - 1692
     - 464
     - 44
     - 0
     - 202
   * - hdll
     - nand2_2
     - 2376
     - 3744
     - 1008
     - 88
     - 0
     - 300
   * - hdll
     - mux2_1
     - 5731
     - 8946
     - 2516
     - 264
     - 0
     - 1067

The twelve targets ran on eight workers and took 19 min 19 s of wall time for the characterisation
(84 CPU-minutes), ending with the two mux2_1 targets; each target's seconds include its model load.
The second sign-off took about 36 s of checks a kit. In the five-cell release of 2026-12-19, mux2_1
had taken 2192 s (hd) and 2465 s (hdll), a quarter of its transients being reruns for longer settle
windows; with every edge from its DC state and the present window rule it needs none.

Grids
-----

The committed grids come from ``make refine`` on 2026-12-20 at commit e343397, at 1.80 and 1.70 V. The
worst midpoint error counts only figures whose error passes 1 ps. Six groups stay above the 2.5%
refinement target; every one of them has reached the 10-point limit on both axes, as the run's log
says of each.

.. list-table::
   :header-rows: 1

   * - kit
     - cell and group
     - refined grid
     - worst midpoint error, kit grid
     - worst midpoint error, refined grid
   * - hd
     - clkbuf_2
     - 9 x 10
     - 3.35%
     - 2.04%
   * - hd
     - clkbuf_8
     - 10 x 10
     - 4.54%
     - 2.10%
   * - hd
     - clkinv_4
     - 10 x 10
     - 7.16%
     - 3.81%
   * - hd
     - buf_4
     - 9 x 10
     - 3.57%
     - 2.11%
   * - hd
     - nand2_2 A to Y
     - 10 x 10
     - 10.83%
     - 4.60%
   * - hd
     - nand2_2 B to Y
     - 10 x 10
     - 7.84%
     - 4.20%
   * - hd
     - mux2_1 A0 to X
     - 9 x 10
     - 5.23%
     - 1.80%
   * - hd
     - mux2_1 A1 to X
     - 9 x 10
     - 5.45%
     - 2.21%
   * - hd
     - mux2_1 S to X positive_unate
     - 9 x 10
     - 3.03%
     - 1.13%
   * - hd
     - mux2_1 S to X negative_unate
     - 7 x 7 (the kit's)
     - 1.80%
     - 1.80%
   * - hdll
     - clkbuf_2
     - 8 x 10
     - 3.06%
     - 2.30%
   * - hdll
     - clkbuf_8
     - 10 x 10
     - 6.27%
     - 1.49%
   * - hdll
     - clkinv_4
     - 10 x 10
     - 6.60%
     - 3.94%
   * - hdll
     - buf_4
     - 9 x 10
     - 5.63%
     - 1.60%
   * - hdll
     - nand2_2 A to Y when B
     - 10 x 10
     - 7.96%
     - 3.98%
   * - hdll
     - nand2_2 B to Y when A
     - 10 x 10
     - 6.46%
     - 3.50%
   * - hdll
     - mux2_1 A0 to X when !A1&!S
     - 9 x 10
     - 3.37%
     - 2.00%
   * - hdll
     - mux2_1 A0 to X when A1&!S
     - 9 x 10
     - 5.73%
     - 2.00%
   * - hdll
     - mux2_1 A1 to X when !A0&S
     - 9 x 10
     - 3.47%
     - 1.97%
   * - hdll
     - mux2_1 A1 to X when A0&S
     - 9 x 10
     - 5.89%
     - 1.95%
   * - hdll
     - mux2_1 S to X positive_unate when !A0&A1
     - 8 x 8
     - 2.54%
     - 1.65%
   * - hdll
     - mux2_1 S to X negative_unate when A0&!A1
     - 7 x 7 (the kit's)
     - 1.53%
     - 1.53%

CI
--

``.ci/run`` on a clean clone of commit 260f05e, with an empty HOME and restricted to two cores by
``taskset -c 0,1``, ended green in 12 min 56 s on 2026-12-20: 41 s of set-up, then ``make check`` with
pytest, the CI sample (five cells at 1.76, 1.80 and 1.84 V and mux2_1 at 1.80 V, both kits), the pin
capacitance check and sign-off of the four configurations, the hdll planted fault included. Other jobs
ran on the machine's remaining cores at the time. The five-cell CI of 2026-12-19 took 14 min 59 s, so
mux2_1 at 1.80 V fits with room for the chain and jitter work, which design review row 18 estimates at
15 to 20 minutes.
