Release set at 25 C
===================

These figures come from one ``make release JOBS=8`` run on 2026-12-19, on an 8-core machine of the
project's kind, with an empty vector cache. It built clkbuf_2, clkbuf_8, clkinv_4 and buf_4 of both
kits with extracted netlists at all eleven supplies from 1.70 to 1.90 V, merged the libraries and ran
``signoff run signoff/sky130hd.toml -D set=release`` and the same for hdll. The run started at commit
e27d324; the side-state change of commit ccea4dc landed while it ran. Every merged library was then
rebuilt at ccea4dc from the run's cached vectors and all 22 came out byte for byte the same.

Sign-off
--------

Both configurations ended ``SIGNOFF PASS``.

.. list-table::
   :header-rows: 1

   * - kit
     - kit median at tt_025C_1v80
     - arcs items
     - worst arc error
     - largest share of the arcs bound
   * - hd
     - 3.76% (bound 10%)
     - 396, all pass
     - 5.13% (1.15 ps), buf_4 fall slew between points at 1.90 V, inside 2 ps
     - 0.57, the same item
   * - hdll
     - 3.76% (bound 10%)
     - 396, all pass
     - 5.51% (0.92 ps), clkinv_4 rise slew between points at 1.78 V, inside 2 ps
     - 0.62, clkbuf_8 rise delay between points at 1.88 V (288.6 ps against 297.9 ps)

The kit median compares every delay and slew entry of our tt_025C_1v80 tables with the kit's own, as
signoff measures it; the kits ship no table at the other supplies, so that comparison is made at
1.80 V only. The arcs bound is 5% or 2 ps, whichever is larger, and its share is the error divided by
that bound. The hdll configuration also ran its planted fault (the input ramp without the slew derate),
which signoff's arcs check caught.

Point counts and time
---------------------

A transient is one run of ngspice for one point, both output edges. The counts include the half-step
convergence reruns on every table corner, longer settle windows, and reruns after ngspice's
"timestep too small" (the last column).

.. list-table::
   :header-rows: 1

   * - kit
     - cell
     - grid
     - transients
     - reruns
     - of them after "timestep too small"
     - seconds
   * - hd
     - clkbuf_2
     - 9 x 10
     - 1091
     - 57
     - 13
     - 198
   * - hd
     - clkbuf_8
     - 10 x 10
     - 1220
     - 76
     - 32
     - 817
   * - hd
     - clkinv_4
     - 9 x 10
     - 1080
     - 46
     - 2
     - 384
   * - hd
     - buf_4
     - 9 x 10
     - 1111
     - 77
     - 33
     - 325
   * - hdll
     - clkbuf_2
     - 8 x 10
     - 971
     - 47
     - 3
     - 162
   * - hdll
     - clkbuf_8
     - 9 x 10
     - 1090
     - 56
     - 12
     - 569
   * - hdll
     - clkinv_4
     - 10 x 10
     - 1202
     - 58
     - 14
     - 355
   * - hdll
     - buf_4
     - 9 x 10
     - 1085
     - 51
     - 7
     - 293

The eight targets ran side by side on eight workers. The whole run took 15 min 35 s of wall time and
54 CPU-minutes, of which the characterisation ended after about 14 min with hd clkbuf_8, the largest
loads and so the longest settle windows. Each target's seconds include the 12 s model load and the
time shared with the other seven.

Grids
-----

The grids come from the ``make refine`` run of the same day at commit e27d324 (1.80 and 1.70 V). The
worst midpoint error counts only figures whose error passes 1 ps.

.. list-table::
   :header-rows: 1

   * - kit
     - cell
     - kit grid
     - refined grid
     - worst midpoint error, kit grid
     - worst midpoint error, refined grid
   * - hd
     - clkbuf_2
     - 7 x 7
     - 9 x 10
     - 3.35%
     - 2.04%
   * - hd
     - clkbuf_8
     - 7 x 7
     - 10 x 10
     - 4.54%
     - 2.10%
   * - hd
     - clkinv_4
     - 7 x 7
     - 9 x 10
     - 7.16%
     - 3.81%
   * - hd
     - buf_4
     - 7 x 7
     - 9 x 10
     - 3.57%
     - 2.11%
   * - hdll
     - clkbuf_2
     - 7 x 7
     - 8 x 10
     - 3.06%
     - 2.30%
   * - hdll
     - clkbuf_8
     - 7 x 7
     - 9 x 10
     - 6.27%
     - 3.03%
   * - hdll
     - clkinv_4
     - 7 x 7
     - 10 x 10
     - 6.60%
     - 3.77%
   * - hdll
     - buf_4
     - 7 x 7
     - 9 x 10
     - 5.63%
     - 1.60%

hd clkinv_4, hdll clkbuf_8 and hdll clkinv_4 stay above the 2.5% refinement target where an axis
reached its 10-point limit; they are inside signoff's 5%, and signoff's between-point items on them all
pass.

What was not run
----------------

- Only 25 C. -40 C and 125 C are not characterised (``lojit:part:temperature-n40C`` and
  ``lojit:part:temperature-125C``).
- Only extracted netlists; the plain flavour is not characterised (``lojit:part:plain-netlists``).
- nand2_2 and mux2_1 are not characterised (``lojit:part:cell-nand2_2``, ``lojit:part:cell-mux2_1``).
- No leakage or internal power (``lojit:part:power``); signoff compared pin capacitance only roughly,
  within its factor of 1.35.
