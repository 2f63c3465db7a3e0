Unseen points of the release at 25 C
====================================

The unseen-point gate (the note on characterisation, section "Unseen points") was run over the release
set of both kits at 25 C. Every figure passed: the worst lies at 0.57 of the 5% or 2 ps bound.

Run
---

- Libraries: the release libraries of both kits at 25 C, characterised with the code of commit 79bc51f
  (report "Release at 25 C with the driver shape"), and from them ``lojit scale --at
  1.71,1.73,1.75,1.77,1.79,1.81,1.83,1.85,1.87,1.89 --lib hd,hdll`` with the code of commit c450f73.
- Points: ``grids/unseen_release.json`` as committed in c450f73, 66 points a supply over the 22 timing
  groups of the six twins, at the ten amplitude midpoints from 1.71 to 1.89 V.
- Gate: ``lojit unseen grids/unseen_release.json --jobs 5`` with the code of commit c450f73, on five cores
  of an 8-core machine, on 2026-12-20. It took 238 s and ran 2886 transients, none from the cache.
- Tables: ``tools/unseen_report.py build/unseen/unseen_release.json`` generated them from that run's
  report.

Worst error per kit and cell
----------------------------

The error is the library's figure, as OpenSTA reads it, less ngspice's. The points column counts each
point once at every supply.

.. csv-table::
   :header: "kit", "cell", "points", "worst figure", "at (V, ns, pF)", "library (ps)", "ngspice (ps)", "error", "share of bound"

   "hd", "buf_4", "30", "A->X positive_unate cell_rise", "1.89, 0.202392, 0.008085", "141.41", "143.80", "-1.67% (-2.40 ps)", "0.33"
   "hd", "clkbuf_2", "30", "A->X positive_unate cell_rise", "1.89, 0.202392, 0.006059", "135.91", "138.11", "-1.59% (-2.20 ps)", "0.32"
   "hd", "clkbuf_8", "30", "A->X positive_unate cell_rise", "1.89, 0.202392, 0.017516", "162.29", "164.53", "-1.36% (-2.24 ps)", "0.27"
   "hd", "clkinv_4", "30", "A->Y negative_unate cell_fall", "1.89, 1.28769, 0.506252", "1122.27", "1154.97", "-2.83% (-32.70 ps)", "0.57"
   "hd", "mux2_1", "120", "A1->X positive_unate cell_rise", "1.89, 0.202392, 0.004958", "185.21", "187.41", "-1.17% (-2.20 ps)", "0.23"
   "hd", "nand2_2", "60", "A->Y negative_unate cell_fall", "1.89, 1.28769, 0.198898", "946.73", "972.32", "-2.63% (-25.59 ps)", "0.53"
   "hdll", "buf_4", "30", "A->X positive_unate cell_rise", "1.89, 0.202392, 0.006876", "137.53", "139.34", "-1.30% (-1.81 ps)", "0.26"
   "hdll", "clkbuf_2", "30", "A->X positive_unate cell_rise", "1.89, 0.202392, 0.005193", "132.73", "134.42", "-1.26% (-1.69 ps)", "0.25"
   "hdll", "clkbuf_8", "30", "A->X positive_unate cell_rise", "1.89, 0.202392, 0.014572", "159.00", "160.66", "-1.04% (-1.66 ps)", "0.21"
   "hdll", "clkinv_4", "30", "A->Y negative_unate cell_fall", "1.89, 1.28769, 0.357573", "815.84", "838.09", "-2.66% (-22.26 ps)", "0.53"
   "hdll", "mux2_1", "180", "A1->X positive_unate when (!A0&S) fall_transition", "1.87, 0.202392, 0.005402", "103.95", "105.12", "-1.12% (-1.17 ps)", "0.22"
   "hdll", "nand2_2", "60", "A->Y negative_unate when (B) cell_fall", "1.89, 1.28769, 0.138968", "684.16", "701.13", "-2.42% (-16.97 ps)", "0.48"

Worst error per kit and supply
------------------------------

.. csv-table::
   :header: "kit", "supply (V)", "worst cell and figure", "error", "share of bound"

   "hd", "1.71", "clkinv_4 cell_fall", "-2.52% (-32.96 ps)", "0.50"
   "hd", "1.73", "clkinv_4 cell_fall", "-2.56% (-32.96 ps)", "0.51"
   "hd", "1.75", "clkinv_4 cell_fall", "-2.59% (-32.95 ps)", "0.52"
   "hd", "1.77", "clkinv_4 cell_fall", "-2.63% (-32.92 ps)", "0.53"
   "hd", "1.79", "clkinv_4 cell_fall", "-2.66% (-32.87 ps)", "0.53"
   "hd", "1.81", "clkinv_4 cell_fall", "-2.70% (-32.82 ps)", "0.54"
   "hd", "1.83", "clkinv_4 cell_fall", "-2.73% (-32.76 ps)", "0.55"
   "hd", "1.85", "clkinv_4 cell_fall", "-2.76% (-32.72 ps)", "0.55"
   "hd", "1.87", "clkinv_4 cell_fall", "-2.80% (-32.70 ps)", "0.56"
   "hd", "1.89", "clkinv_4 cell_fall", "-2.83% (-32.70 ps)", "0.57"
   "hdll", "1.71", "clkinv_4 cell_fall", "-2.34% (-22.28 ps)", "0.47"
   "hdll", "1.73", "clkinv_4 cell_fall", "-2.37% (-22.24 ps)", "0.47"
   "hdll", "1.75", "clkinv_4 cell_fall", "-2.41% (-22.21 ps)", "0.48"
   "hdll", "1.77", "clkinv_4 cell_fall", "-2.44% (-22.18 ps)", "0.49"
   "hdll", "1.79", "clkinv_4 cell_fall", "-2.47% (-22.16 ps)", "0.49"
   "hdll", "1.81", "clkinv_4 cell_fall", "-2.51% (-22.16 ps)", "0.50"
   "hdll", "1.83", "clkinv_4 cell_fall", "-2.54% (-22.16 ps)", "0.51"
   "hdll", "1.85", "clkinv_4 cell_fall", "-2.58% (-22.18 ps)", "0.52"
   "hdll", "1.87", "clkinv_4 cell_fall", "-2.62% (-22.21 ps)", "0.52"
   "hdll", "1.89", "clkinv_4 cell_fall", "-2.66% (-22.26 ps)", "0.53"

Findings
--------

- The largest errors lie at the last interval of both axes (1.29 ns input slew, the largest loads),
  where the tables are widest apart. They are delays of the inverting cells, and the library reads
  2.4 to 2.8% fast there: hd clkinv_4, hdll clkinv_4, hd nand2_2 and hdll nand2_2.
- Over every point the library reads delays 0.5% fast on average (cell_rise −2.5 to +0.2%, cell_fall
  −2.8 to +0.1%) and slews 0.1% slow (−1.1 to +1.3%).
- A stage's DC jitter takes the error of its delay at VDD − a less the error at VDD + a. At a = 0.09 V
  (1.71 against 1.89 V), where that difference is largest, it is −2.80 ps on a stage jitter of 260.4 ps
  for hd mux2_1 S to X ``cell_rise`` at 1.08 ns and 0.119 pF (−1.1%, the library's jitter reading short),
  +1.33 ps for hd nand2_2, −1.53 ps for hd clkinv_4, and within ±0.5 ps for the buffers and clock
  buffers of both kits.
- The worst share grows by 0.07 from 1.71 to 1.89 V in both kits.
- The CI sample's own run is part of every ``make check`` and prints its figures in that run's log.
