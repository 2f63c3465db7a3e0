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
The plain netlists hold no parasitics, so 84% of their entries in both kits read faster than the kit's
tables (signed median −10.9% in hd and −13.4% in hdll), and the median lies two to three times further
from the kit than the extracted one. In CI, ``sky130hd_plain`` judges hd
clkbuf_8 alone at 1.80 V (17.49% in the run of commit 2f95fec), and ``sky130hd_temperatures`` judges hd
clkbuf_8 at tt_n40C_1v80 and tt_100C_1v80 (5.01% against the kit at 100 C).

Chains over temperature
-----------------------

The budget is the largest DC jitter of the chain over both input edges at that amplitude, as
``chain_jitter.sdc`` would hold it for one temperature. The errors are OpenSTA's less ngspice's, at the
worst supply for the timed path and as a share of the 10% or 2 ps bound for the DC jitter.

.. csv-table::
   :header: "chain", "temperature (C)", "budget at 0.04 V (ps)", "budget at 0.10 V (ps)", "worst timed path error (%)", "worst DC jitter error (ps, share of bound)", "gates"

   "hd buf_4", "-40", "100.90", "257.19", "+3.32", "+2.44 (0.51)", "pass"
   "hd buf_4", "25", "84.80", "215.17", "+2.70", "+8.51 (0.41)", "pass"
   "hd buf_4", "125", "68.39", "172.62", "+1.86", "+1.00 (0.30)", "pass"
   "hd clkbuf_2", "-40", "113.61", "289.99", "+2.32", "+12.50 (0.56)", "pass"
   "hd clkbuf_2", "25", "92.76", "237.16", "+1.18", "-1.66 (0.35)", "pass"
   "hd clkbuf_2", "125", "74.49", "186.27", "-1.05", "-3.18 (0.17)", "pass"
   "hd clkbuf_8", "-40", "87.07", "221.99", "+3.41", "+10.85 (0.51)", "pass"
   "hd clkbuf_8", "25", "73.16", "185.50", "+2.85", "+1.47 (0.42)", "pass"
   "hd clkbuf_8", "125", "58.83", "148.65", "+2.22", "+4.75 (0.33)", "pass"
   "hd clkinv_4", "-40", "44.30", "112.87", "+5.33", "+8.52 (0.85)", "pass"
   "hd clkinv_4", "25", "37.51", "95.39", "+3.99", "+5.17 (0.58)", "pass"
   "hd clkinv_4", "125", "30.97", "78.13", "+2.85", "+1.04 (0.35)", "pass"
   "hd mux2_1", "-40", "271.77", "692.67", "+4.32", "+37.56 (0.57)", "pass"
   "hd mux2_1", "25", "237.39", "602.34", "+3.61", "+29.85 (0.52)", "pass"
   "hd mux2_1", "125", "192.69", "487.01", "+2.46", "+18.60 (0.40)", "pass"
   "hd nand2_2", "-40", "91.93", "234.55", "+3.33", "+16.19 (0.77)", "pass"
   "hd nand2_2", "25", "78.49", "198.67", "+2.03", "+2.12 (0.57)", "pass"
   "hd nand2_2", "125", "64.51", "163.13", "+0.84", "+4.95 (0.32)", "pass"
   "hdll buf_4", "-40", "120.92", "308.76", "+3.42", "+14.43 (0.49)", "pass"
   "hdll buf_4", "25", "108.08", "274.59", "+2.80", "+10.86 (0.41)", "pass"
   "hdll buf_4", "125", "90.02", "227.65", "+1.98", "+7.21 (0.33)", "pass"
   "hdll clkbuf_2", "-40", "133.01", "339.97", "+2.92", "+17.81 (0.70)", "pass"
   "hdll clkbuf_2", "25", "116.55", "296.46", "+1.79", "+4.55 (0.48)", "pass"
   "hdll clkbuf_2", "125", "93.78", "237.47", "-1.50", "-0.69 (0.15)", "pass"
   "hdll clkbuf_8", "-40", "105.15", "268.79", "+3.44", "+11.55 (0.45)", "pass"
   "hdll clkbuf_8", "25", "93.77", "238.21", "+2.90", "+8.32 (0.36)", "pass"
   "hdll clkbuf_8", "125", "77.77", "196.77", "+2.27", "+3.54 (0.31)", "pass"
   "hdll clkinv_4", "-40", "51.62", "131.54", "+6.46", "+12.71 (1.12)", "miss"
   "hdll clkinv_4", "25", "46.15", "117.08", "+5.06", "+3.62 (0.88)", "pass"
   "hdll clkinv_4", "125", "38.41", "97.07", "+3.80", "+5.45 (0.60)", "pass"
   "hdll nand2_2", "-40", "102.99", "263.37", "+4.43", "+19.35 (0.83)", "pass"
   "hdll nand2_2", "25", "92.96", "236.38", "+3.09", "+13.50 (0.62)", "pass"
   "hdll nand2_2", "125", "78.56", "198.96", "+1.64", "+7.58 (0.40)", "pass"

- Every chain passes both DC gates at 125 C. At -40 C every chain passes but hdll clkinv_4, whose DC
  jitter reads 10.2 to 11.2% above ngspice at every amplitude (12.71 ps against a bound of 11.36 ps on
  the rising input at 0.10 V). The budget errs long there, not short. It stands on ``signoff/pending``
  as ``lojit:chain:hdll_clkinv_4:n40C``.
- The likely cause is our driver shape, which ``lojit driver`` measures at 25 C only. The inverting
  chains were the ones that the shape moved most at 25 C (report "Release at 25 C with the driver
  shape"), and hd clkinv_4 at -40 C reads 0.85 of its bound too. A shape measured at each temperature
  is the fix to try first.
- Cold raises the budget. At 0.04 V the -40 C budget lies 10.8 to 22.5% above the 25 C one (hd
  clkbuf_8: 87.07 against 73.16 ps, +19.0%), and the 125 C budget 15.5 to 19.7% below it.

Not run
-------

- hdll mux2_1's chain was not timed or checked at -40 and 125 C, and no chain was run under noise at
  those temperatures (``lojit spice --temp``), so the transient gates there are not reported.
  ``make release`` runs both.
- CI holds hd clkbuf_8 at -40 and 100 C and the hd plain configuration. clkbuf_8 at 125 C, hdll's
  temperature samples and the hdll plain configuration stay out, because with them ``.ci/run`` took
  2756 s (45.9 min) on 2 cores (clean clone of commit 4baaaa3, which also failed on a configuration
  without a ``set`` variable). They came back into CI once the model load and the transients got
  cheaper, as the bench report describes.
