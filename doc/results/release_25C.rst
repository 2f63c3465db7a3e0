Release set at 25 C
===================

These figures come from two ``make release`` runs on 2026-12-19 on an 8-core machine of the project's
kind, and from the sign-off run that followed them.

- Run A, ``make release JOBS=8`` with an empty vector cache, built clkbuf_2, clkbuf_8, clkinv_4 and
  buf_4 of both kits with extracted netlists at all eleven supplies from 1.70 to 1.90 V. It started at
  commit e27d324; the side-state change of commit ccea4dc landed while it ran, and every merged library
  was then rebuilt at ccea4dc from the run's cached vectors, all 22 byte for byte the same.
- Run B, ``make release JOBS=6`` at commit 0965bb8, added nand2_2 and mux2_1. Its cache held the points
  of run A, of the CI sample and of ``make refine``, so only its nand2_2 and mux2_1 counts below are new
  work. Its hd sign-off failed on mux2_1 (row B-1 of the design review), and mux2_1 was then taken out of
  the libraries and of both configurations.
- The sign-off figures below come from ``signoff run signoff/sky130hd.toml -D set=release`` and the same
  for hdll on run B's libraries without mux2_1, five cells a kit.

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
     - 3.92% (bound 10%)
     - 594, all pass
     - 5.13% (1.15 ps), buf_4 fall slew between points at 1.90 V, inside 2 ps
     - 0.79, nand2_2 B to Y fall delay between points at 1.78 V (277.5 ps against 289.0 ps)
   * - hdll
     - 3.79% (bound 10%)
     - 594, all pass
     - 5.51% (0.92 ps), clkinv_4 rise slew between points at 1.78 V, inside 2 ps
     - 0.68, nand2_2 B to Y fall delay between points at 1.90 V (290.7 ps against 300.9 ps)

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
     - run
     - grid
     - transients
     - reruns
     - of them after "timestep too small"
     - seconds
   * - hd
     - clkbuf_2
     - A
     - 9 x 10
     - 1091
     - 57
     - 13
     - 198
   * - hd
     - clkbuf_8
     - A
     - 10 x 10
     - 1220
     - 76
     - 32
     - 817
   * - hd
     - clkinv_4
     - A
     - 9 x 10
     - 1080
     - 46
     - 2
     - 384
   * - hd
     - buf_4
     - A
     - 9 x 10
     - 1111
     - 77
     - 33
     - 325
   * - hd
     - nand2_2
     - B
     - 9 x 10, both groups
     - 2156
     - 88
     - 0
     - 377
   * - hdll
     - clkbuf_2
     - A
     - 8 x 10
     - 971
     - 47
     - 3
     - 162
   * - hdll
     - clkbuf_8
     - A
     - 9 x 10
     - 1090
     - 56
     - 12
     - 569
   * - hdll
     - clkinv_4
     - A
     - 10 x 10
     - 1202
     - 58
     - 14
     - 355
   * - hdll
     - buf_4
     - A
     - 9 x 10
     - 1085
     - 51
     - 7
     - 293
   * - hdll
     - nand2_2
     - B
     - 9 x 10, both groups
     - 2176
     - 108
     - 20
     - 369

Run A's eight targets ran side by side on eight workers and took 15 min 35 s of wall time and 54
CPU-minutes, sign-off included; its longest target was hd clkbuf_8 (817 s), with the largest loads and
so the longest settle windows. Each target's seconds include the 12 s model load and the time shared
with the other targets. Run B's nand2_2 seconds include 843 and 840 cached points. mux2_1 took 2192 s
(hd) and 2465 s (hdll) in run B with about 3000 cached points each, a quarter of its transients being
reruns for longer settle windows.

Grids
-----

The grids of the four single-input cells come from a ``lojit refine`` run of the same day at commit
e27d324, and those of nand2_2 and mux2_1 from one at commit 902c8af, both at 1.80 and 1.70 V. The
committed files were written by a third run, with the code of commit dacb445, which keyed the groups by
sense and drew on the cache of the first two. The worst midpoint
error counts only figures whose error passes 1 ps.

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
     - 9 x 10
     - 7.16%
     - 3.81%
   * - hd
     - buf_4
     - 9 x 10
     - 3.57%
     - 2.11%
   * - hd
     - nand2_2 A to Y
     - 9 x 10
     - 10.83%
     - 4.60%
   * - hd
     - nand2_2 B to Y
     - 9 x 10
     - 7.84%
     - 4.20%
   * - hdll
     - clkbuf_2
     - 8 x 10
     - 3.06%
     - 2.30%
   * - hdll
     - clkbuf_8
     - 9 x 10
     - 6.27%
     - 3.03%
   * - hdll
     - clkinv_4
     - 10 x 10
     - 6.60%
     - 3.77%
   * - hdll
     - buf_4
     - 9 x 10
     - 5.63%
     - 1.60%
   * - hdll
     - nand2_2 A to Y when B
     - 9 x 10
     - 7.96%
     - 4.09%
   * - hdll
     - nand2_2 B to Y when A
     - 9 x 10
     - 6.46%
     - 3.50%

Where a group stays above the 2.5% refinement target, an axis reached its 10-point limit; every one is
inside signoff's 5%, and signoff's between-point items on them all pass.

What was not run
----------------

- Only 25 C. -40 C and 125 C are not characterised (``lojit:part:temperature-n40C`` and
  ``lojit:part:temperature-125C``).
- Only extracted netlists; the plain flavour is not characterised (``lojit:part:plain-netlists``).
- mux2_1 is left out (``lojit:cell:mux2_1``, design review row B-1).
- No leakage or internal power (``lojit:part:power``); signoff compared pin capacitance only roughly,
  within its factor of 1.35.
