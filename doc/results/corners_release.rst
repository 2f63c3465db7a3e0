Cold and hot corners and the plain netlists
===========================================

The release set now characterises every twin of both kits at -40, 25 and 125 C at the eleven supplies
from 1.70 to 1.90 V, hd's six twins at tt_100C_1v80, and the kits' plain netlists at 25 C at the CI
supplies (the note on characterisation, sections "Cells and netlists" and "Corners and libraries").
This report gives what was run of that set on 2026-12-20 and what was not.

Runs
----

All runs were made on 2026-12-20 on an 8-core machine of the project's kind.

- ``lojit scale --lib hd,hdll --temp=-40,125 --jobs 6`` characterised the 24 targets at -40 and 125 C
  with the code of commit 81bb88a and the later commits up to dc2c981, which changed nothing that a
  table depends on. ``lojit scale --lib hd --cell ... --temp=100 --supplies 1.80`` added hd at 100 C.
- ``lojit scale --flavour plain --lib hd,hdll --supplies 1.76,1.80,1.84 --jobs 2`` characterised the
  twelve plain targets with the code of commit 2f95fec.
- ``lojit libs`` merged each corner, and ``signoff run`` ran on ``sky130hd``, ``sky130hdll``,
  ``sky130hd_plain`` and ``sky130hdll_plain`` with ``-D set=release``, with the code of commit 0321293.
- ``lojit sta`` timed the release chains of 25 C again at every temperature, and ``lojit pathcheck
  --temp=-40`` and ``--temp=125`` ran on the eleven chains other than hdll mux2_1, with the code of
  commit 0321293 and, for ``lojit sta``, the default temperatures of the commit after it.
- Tables: ``tools/arcs_summary.py``, signoff's ``reference.CORNER.csv`` and
  ``tools/temperature_report.py``.

Sign-off over temperature
-------------------------

The kit median is the median error of our delays and slews against the kit's own tables, where the kit
ships that corner. The share divides the largest arc error of that temperature by signoff's bound of 5%
or 2 ps, whichever is larger.

.. list-table::
   :header-rows: 1

   * - kit
     - temperature
     - corners
     - kit median
     - worst arcs share
     - verdict
   * - hd
     - -40 C
     - 11
     - no kit table
     - 0.67 (nand2_2 A to Y fall, 1.76 V, between points)
     - SIGNOFF PASS
   * - hd
     - 25 C
     - 11
     - 5.99% (bound 10%)
     - 0.76 (nand2_2 B to Y fall, 1.90 V, between points)
     - SIGNOFF PASS
   * - hd
     - 100 C
     - 1 (1.80 V)
     - 5.14% (bound 10%)
     - 0.33 (clkbuf_2 A to X rise, between points)
     - SIGNOFF PASS
   * - hd
     - 125 C
     - 11
     - no kit table
     - 0.53 (nand2_2 A to Y rise, 1.88 V, between points)
     - SIGNOFF PASS
   * - hdll
     - -40 C
     - 11
     - no kit table
     - 0.49 (mux2_1 S to X rise when !A0&A1, 1.86 V, between points)
     - SIGNOFF PASS
   * - hdll
     - 25 C
     - 11
     - 6.44% (bound 10%)
     - 0.71 (nand2_2 A to Y fall when B, 1.84 V, between points)
     - SIGNOFF PASS
   * - hdll
     - 125 C
     - 11
     - no kit table
     - 0.52 (nand2_2 B to Y fall when A, 1.74 V, between points)
     - SIGNOFF PASS

The hd configuration signs all 34 corners off in one run (3026 arcs items, 204 logic items), and the
hdll configuration its 33 (3465 arcs items, 198 logic items).

Per cell, hd's median against the kit at the two corners the kit ships:

.. list-table::
   :header-rows: 1

   * - corner
     - buf_4
     - clkbuf_2
     - clkbuf_8
     - clkinv_4
     - mux2_1
     - nand2_2
     - six cells
   * - tt_025C_1v80
     - 3.44%
     - 3.41%
     - 5.11%
     - 2.88%
     - 10.84%
     - 5.74%
     - 5.99%
   * - tt_100C_1v80
     - 3.79%
     - 3.87%
     - 5.01%
     - 2.49%
     - 10.53%
     - 4.39%
     - 5.14%

mux2_1 reads about 10.5% from the kit at both temperatures (design review row B-8), and the other cells
move by less than 1.4 points between them.

Plain netlists
--------------

.. list-table::
   :header-rows: 1

   * - kit
     - kit median, plain (bound 25%)
     - kit median, extracted (bound 10%)
     - worst arcs share, plain
     - verdict
   * - hd
     - 12.54%
     - 5.99%
     - 0.65 (nand2_2 A to Y fall, 1.84 V, between points)
     - SIGNOFF PASS
   * - hdll
     - 14.50%
     - 6.44%
     - 0.85 (nand2_2 A to Y fall when B, 1.84 V, between points)
     - SIGNOFF PASS

The extracted medians are those of the 25 C release (report "Release at 25 C with the driver shape").
The plain netlists hold no parasitics, so they read faster than the kit's tables, and the median lies
two to three times further from the kit than the extracted one. In CI, ``sky130hd_plain`` judges hd
clkbuf_8 alone at 1.80 V (17.49% in the run of commit 2f95fec), and ``sky130hd_temperatures`` judges hd
clkbuf_8 at tt_n40C_1v80 and tt_100C_1v80 (5.01% against the kit at 100 C).

Not run
-------

- The release chains were not timed, checked or run under noise at -40 and 125 C, so no budget over
  temperature and no chain gate at those temperatures is reported. ``make release`` runs them with
  ``lojit pathcheck --temp`` and ``lojit spice --temp``.
- CI holds hd clkbuf_8 at -40 and 100 C and the hd plain configuration. clkbuf_8 at 125 C, hdll's
  temperature samples and the hdll plain configuration stay out, because with them ``.ci/run`` took
  2756 s (45.9 min) on 2 cores (clean clone of commit 4baaaa3, which also failed on a configuration
  without a ``set`` variable).
