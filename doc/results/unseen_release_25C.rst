Unseen points of the release at 25 C
====================================

The unseen-point gate (the note on characterisation, section "Unseen points") was run over the release
set of both kits at 25 C. Every figure passed: the worst lies at 0.52 of the 5% or 2 ps bound.

Run
---

- Libraries: the release libraries of both kits at 25 C, characterised with the code of commit 79bc51f
  (report "Release at 25 C with the driver shape"), and from them ``lojit scale --at
  1.71,1.73,1.75,1.77,1.79,1.81,1.83,1.85,1.87,1.89 --lib hd,hdll`` with the code of commit 79387a6.
- Points: ``grids/unseen_release.json`` as committed in 79387a6, 110 points a supply over the 22 timing
  groups of the six twins (slews a third and loads two thirds of the way along their index intervals),
  at the ten amplitude midpoints from 1.71 to 1.89 V.
- Gate: ``lojit unseen grids/unseen_release.json --jobs 5`` with the code of commit 79387a6, on five cores
  of an 8-core machine, on 2026-12-20. It took 401 s and ran 4804 transients, none from the cache.
- Tables: ``tools/unseen_report.py build/unseen/unseen_release.json`` generated them from that run's
  report.

An earlier run of the same day, on points halfway along the intervals (commit c450f73), also passed, at
0.57 of the bound. Those points were the midpoints that ``lojit refine`` had simulated when it chose the
grid (design review row U-1), so its figures are not reported here.

Worst error per kit and cell
----------------------------

The error is the library's figure, as OpenSTA reads it, less ngspice's. The points column counts each
point once at every supply.

.. csv-table::
   :header: "kit", "cell", "points", "worst figure", "at (V, ns, pF)", "library (ps)", "ngspice (ps)", "error", "share of bound"

   "hd", "buf_4", "50", "A->X positive_unate cell_rise", "1.89, 0.175753, 0.009048", "137.80", "139.99", "-1.57% (-2.19 ps)", "0.31"
   "hd", "clkbuf_2", "50", "A->X positive_unate cell_rise", "1.89, 0.175753, 0.006703", "133.43", "135.45", "-1.49% (-2.02 ps)", "0.30"
   "hd", "clkbuf_8", "50", "A->X positive_unate cell_rise", "1.89, 0.175753, 0.018784", "157.22", "159.28", "-1.30% (-2.07 ps)", "0.26"
   "hd", "clkinv_4", "50", "A->Y negative_unate cell_fall", "1.89, 1.21691, 0.59843", "1237.00", "1262.23", "-2.00% (-25.22 ps)", "0.40"
   "hd", "mux2_1", "200", "S->X negative_unate cell_rise", "1.71, 0.933829, 0.00105", "539.29", "547.49", "-1.50% (-8.20 ps)", "0.30"
   "hd", "nand2_2", "100", "A->Y negative_unate cell_fall", "1.89, 1.21691, 0.231174", "1031.39", "1050.76", "-1.84% (-19.37 ps)", "0.37"
   "hdll", "buf_4", "50", "A->X positive_unate cell_rise", "1.89, 0.175753, 0.007646", "134.07", "135.71", "-1.21% (-1.64 ps)", "0.24"
   "hdll", "clkbuf_2", "50", "A->X positive_unate cell_rise", "1.89, 0.175753, 0.00571", "130.22", "131.76", "-1.16% (-1.53 ps)", "0.23"
   "hdll", "clkbuf_8", "50", "A->X positive_unate cell_rise", "1.89, 0.175753, 0.015594", "154.40", "155.92", "-0.98% (-1.53 ps)", "0.20"
   "hdll", "clkinv_4", "50", "A->Y negative_unate cell_fall", "1.89, 1.21691, 0.420117", "893.78", "911.02", "-1.89% (-17.24 ps)", "0.38"
   "hdll", "mux2_1", "300", "S->X positive_unate when (!A0&A1) cell_rise", "1.89, 0.933829, 0.000996", "213.12", "218.81", "-2.60% (-5.70 ps)", "0.52"
   "hdll", "nand2_2", "100", "A->Y negative_unate when (B) cell_fall", "1.89, 1.21691, 0.160398", "740.47", "753.55", "-1.74% (-13.09 ps)", "0.35"

Worst error per kit and supply
------------------------------

.. csv-table::
   :header: "kit", "supply (V)", "worst cell and figure", "error", "share of bound"

   "hd", "1.71", "clkinv_4 cell_fall", "-1.73% (-24.64 ps)", "0.35"
   "hd", "1.73", "clkinv_4 cell_fall", "-1.77% (-24.81 ps)", "0.35"
   "hd", "1.75", "clkinv_4 cell_fall", "-1.81% (-24.99 ps)", "0.36"
   "hd", "1.77", "clkinv_4 cell_fall", "-1.84% (-25.12 ps)", "0.37"
   "hd", "1.79", "clkinv_4 cell_fall", "-1.87% (-25.20 ps)", "0.37"
   "hd", "1.81", "clkinv_4 cell_fall", "-1.90% (-25.24 ps)", "0.38"
   "hd", "1.83", "clkinv_4 cell_fall", "-1.93% (-25.25 ps)", "0.39"
   "hd", "1.85", "clkinv_4 cell_fall", "-1.95% (-25.25 ps)", "0.39"
   "hd", "1.87", "clkinv_4 cell_fall", "-1.98% (-25.24 ps)", "0.40"
   "hd", "1.89", "clkinv_4 cell_fall", "-2.00% (-25.22 ps)", "0.40"
   "hdll", "1.71", "mux2_1 cell_rise", "-2.00% (-5.81 ps)", "0.40"
   "hdll", "1.73", "mux2_1 cell_rise", "-2.07% (-5.83 ps)", "0.41"
   "hdll", "1.75", "mux2_1 cell_rise", "-2.14% (-5.84 ps)", "0.43"
   "hdll", "1.77", "mux2_1 cell_rise", "-2.22% (-5.86 ps)", "0.44"
   "hdll", "1.79", "mux2_1 cell_rise", "-2.29% (-5.87 ps)", "0.46"
   "hdll", "1.81", "mux2_1 cell_rise", "-2.36% (-5.86 ps)", "0.47"
   "hdll", "1.83", "mux2_1 cell_rise", "-2.43% (-5.84 ps)", "0.49"
   "hdll", "1.85", "mux2_1 cell_rise", "-2.49% (-5.81 ps)", "0.50"
   "hdll", "1.87", "mux2_1 cell_rise", "-2.55% (-5.76 ps)", "0.51"
   "hdll", "1.89", "mux2_1 cell_rise", "-2.60% (-5.70 ps)", "0.52"

Findings
--------

- The largest shares lie in the last slew interval, where the index points are widest apart: with the
  largest loads for clkinv_4 and nand2_2, and with the smallest for the mux2_1 S groups. Every cell's
  worst figure is a delay that the library reads fast, by 1.0 to 2.6%.
- Over every point the library reads delays 0.4% fast on average (``cell_rise`` −2.6 to +0.2%) and slews
  within −1.1 to +1.4%. The largest relative error, −16.4%, is hd nand2_2 A to Y ``cell_fall`` at
  1.89 V, 1.22 ns and 0.8 fF, a delay of 2.5 ps that the library reads 0.41 ps short, inside the 2 ps
  floor.
- A stage's DC jitter takes the error of its delay at VDD − a less the error at VDD + a. At a = 0.09 V
  (1.71 against 1.89 V), where that difference is largest, it is −2.73 ps on a stage jitter of 101.3 ps
  for hd mux2_1 S to X ``cell_rise`` at 0.93 ns and 1.05 fF (−2.7%, the library's jitter reading
  short), −1.19 ps for hdll mux2_1, +1.07 ps for hdll nand2_2, and within ±0.6 ps for the other cells
  of both kits.
- The CI sample's own run is part of every ``make check`` and prints its figures in that run's log.
