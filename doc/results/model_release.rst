The jitter model
================

The release fits the jitter model of all twelve cells, hd and hdll twins of clkbuf_2, clkbuf_8,
clkinv_4, buf_4, nand2_2 and mux2_1, and holds every cell's model to direct transients of its chains
of 1 to 6 stages. Every path of every cell lies within its class bound, and the model reads long in
the worst row of every cell. The design is in the note "Jitter model".

Runs
----

- ``lojit model --fit --set release --jobs 6`` on 2026-12-21 on an 8-core machine, from the nominal
  libraries of the release of that day (report "The budget over temperature") and the verdicts of
  ``grids/relations.json``. A first invocation of the same command with the code before the model
  review simulated the 1650 fitted transients and was stopped while it read them. The invocation that
  wrote the tables read those 1650 back from the vector cache, found 247 point edges whose fit left a
  residual above 5% of S, all at 0.08 and 0.10 V, and ran their 863 phase runs. It took 2170 s wall;
  the 2513 transients took 18787 CPU seconds in ngspice, the cached ones counted at the time of their
  first run, about 5.2 CPU-hours.
- ``lojit model --gate --set release --jobs 8`` right after it: 72 chains (1 to 6 stages of each
  cell at its chain clock), each at the gap rule's phases under 100 MHz noise of 0.04 V, and every 6-stage
  chain again at half the step. The chains' transients had been run through the vector cache beforehand
  by a script that plans exactly the gate's decks on the two cores the fit left idle, so the gate took
  37 s.
- The tables below are ``tools/model_report.py build/model/release``.

Tables
------

Each cell has a first-stage and a stage table over five amplitudes, the clocks of its axis and five
loads, per input edge. The clock axis holds the chain's own clock and the two next candidates below
it, and names the faster candidates: those that the pulse rule refuses on a 2-stage chain of the cell,
and those that it takes but that lie above the chain's own clock (hd mux2_1's 500 and 400 MHz, hdll
mux2_1's 333 MHz). hdll mux2_1's axis holds its chain clock of 250 MHz alone.

.. csv-table::
   :header: "cell", "class", "clocks (MHz)", "left out (MHz)", "loads (fF)", "methods", "worst residual (% of S)"

   "sky130_fd_sc_hd__clkbuf_2", "clock buffer", "400, 500, 800", "-", "15.0 to 27.9", "fit, phases after residual", "4.84"
   "sky130_fd_sc_hd__clkbuf_8", "clock buffer", "400, 500, 800", "-", "15.0 to 30.0", "fit, phases after residual", "4.97"
   "sky130_fd_sc_hd__clkinv_4", "clock inverter", "400, 500, 800", "-", "15.0 to 38.8", "fit, phases after residual", "5.00"
   "sky130_fd_sc_hd__buf_4", "buffer", "400, 500, 800", "-", "15.0 to 28.0", "fit, phases after residual", "4.98"
   "sky130_fd_sc_hd__nand2_2", "logic", "400, 500, 800", "-", "15.0 to 31.0", "fit, phases after residual", "4.99"
   "sky130_fd_sc_hd__mux2_1", "logic", "250, 333.3", "800; 500; 400", "15.0 to 27.1", "fit, phases after residual", "5.00"
   "sky130_fd_sc_hdll__clkbuf_2", "clock buffer", "400, 500, 800", "-", "15.0 to 28.0", "fit, phases after residual", "4.99"
   "sky130_fd_sc_hdll__clkbuf_8", "clock buffer", "400, 500, 800", "-", "15.0 to 30.3", "fit, phases after residual", "4.92"
   "sky130_fd_sc_hdll__clkinv_4", "clock inverter", "400, 500, 800", "-", "15.0 to 40.3", "fit, phases after residual", "4.99"
   "sky130_fd_sc_hdll__buf_4", "buffer", "400, 500, 800", "-", "15.0 to 28.2", "fit, phases after residual", "4.99"
   "sky130_fd_sc_hdll__nand2_2", "logic", "400, 500, 625", "800", "15.0 to 31.5", "fit, phases after residual", "5.00"
   "sky130_fd_sc_hdll__mux2_1", "logic", "250", "800; 500; 400; 333.3", "15.0 to 27.1", "fit, phases after residual", "4.99"

Of the 660 point edges at each amplitude, all are fitted at 0.02, 0.04 and 0.06 V, 599 at 0.08 V and 474
at 0.10 V. The others left a residual above 5% of S, because a stage's latency is not a linear function
of its supply at that swing, and took the gap rule's phase runs with an unknown phase lag. No look-up
of the gate at 0.04 V touches such a point.

Gate
----

The bound is 10% or 2 ps, whichever is larger, for every class, fixed before measuring. Each cell's
worst row of its twelve (1 to 6 stages, rising and falling input):

.. csv-table::
   :header: "cell", "rows within bound", "worst row", "model (ps)", "direct (ps)", "error (ps)", "bound (ps)", "sum"

   "sky130_fd_sc_hd__clkbuf_2", "12 of 12", "3 rise", "45.00", "43.91", "+1.09", "4.39", "phasor"
   "sky130_fd_sc_hd__clkbuf_8", "12 of 12", "3 fall", "34.56", "33.81", "+0.75", "3.38", "phasor"
   "sky130_fd_sc_hd__clkinv_4", "12 of 12", "6 rise", "35.72", "34.51", "+1.21", "3.45", "phasor"
   "sky130_fd_sc_hd__buf_4", "12 of 12", "4 rise", "44.44", "43.45", "+0.99", "4.35", "phasor"
   "sky130_fd_sc_hd__nand2_2", "12 of 12", "3 rise", "32.06", "30.91", "+1.15", "3.09", "phasor"
   "sky130_fd_sc_hd__mux2_1", "12 of 12", "5 rise", "138.99", "137.66", "+1.33", "13.77", "phasor"
   "sky130_fd_sc_hdll__clkbuf_2", "12 of 12", "3 rise", "54.95", "53.74", "+1.21", "5.37", "phasor"
   "sky130_fd_sc_hdll__clkbuf_8", "12 of 12", "3 fall", "44.52", "43.72", "+0.80", "4.37", "phasor"
   "sky130_fd_sc_hdll__clkinv_4", "12 of 12", "5 rise", "33.53", "32.56", "+0.97", "3.26", "phasor"
   "sky130_fd_sc_hdll__buf_4", "12 of 12", "4 rise", "53.28", "52.27", "+1.01", "5.23", "phasor"
   "sky130_fd_sc_hdll__nand2_2", "12 of 12", "3 rise", "36.61", "35.94", "+0.67", "3.59", "phasor"
   "sky130_fd_sc_hdll__mux2_1", "12 of 12", "2 rise", "62.02", "58.69", "+3.33", "5.87", "phasor"

Every path adds its stages as phasors. The largest errors come from hdll mux2_1, whose model reads 1.20 to
8.83 ps above its transients (3.0 to 5.7%). The in-phase sum of the same tables would read its 6-stage
chain's falling input at 263.04 ps against 220.64 ps, 19% high, where the phasor sum reads 227.23 ps
(design review row 29). Each class's worst row:

.. csv-table::
   :header: "class", "bound", "worst row", "error (ps)", "largest error (% of direct)"

   "buffer", "10% or 2 ps", "sky130_fd_sc_hd__buf_4 4 stages rise", "+0.99 of 4.35", "2.28"
   "clock buffer", "10% or 2 ps", "sky130_fd_sc_hd__clkbuf_2 3 stages rise", "+1.09 of 4.39", "2.49"
   "clock inverter", "10% or 2 ps", "sky130_fd_sc_hd__clkinv_4 6 stages rise", "+1.21 of 3.45", "3.80"
   "logic", "10% or 2 ps", "sky130_fd_sc_hdll__mux2_1 2 stages rise", "+3.33 of 5.87", "5.68"

Look-up against transients
--------------------------

The model's look-up time of a 6-stage path (both edges, twelve table look-ups and a phasor sum each)
against the ngspice CPU time of the direct transients of the same chain (its phase runs and its DC run,
cached ones counted at the time of their first run):

.. csv-table::
   :header: "cell, 6 stages", "model look-up (ms)", "direct transients (CPU s)", "ratio"

   "sky130_fd_sc_hd__clkbuf_2", "2.21", "37.5", "1.69e+04"
   "sky130_fd_sc_hd__clkbuf_8", "1.00", "110.0", "1.09e+05"
   "sky130_fd_sc_hd__clkinv_4", "1.09", "44.5", "4.08e+04"
   "sky130_fd_sc_hd__buf_4", "1.00", "63.3", "6.34e+04"
   "sky130_fd_sc_hd__nand2_2", "1.66", "33.9", "2.04e+04"
   "sky130_fd_sc_hd__mux2_1", "2.27", "142.6", "6.29e+04"
   "sky130_fd_sc_hdll__clkbuf_2", "1.82", "22.5", "1.23e+04"
   "sky130_fd_sc_hdll__clkbuf_8", "1.61", "86.0", "5.33e+04"
   "sky130_fd_sc_hdll__clkinv_4", "1.58", "36.3", "2.29e+04"
   "sky130_fd_sc_hdll__buf_4", "1.59", "42.8", "2.69e+04"
   "sky130_fd_sc_hdll__nand2_2", "1.82", "29.9", "1.64e+04"
   "sky130_fd_sc_hdll__mux2_1", "0.80", "358.0", "4.49e+05"

CI
--

CI fits hd clkbuf_8 at 0.02 and 0.06 V, 800 MHz and the chain's two loads (20 fF and the wire and next
input), both tables, eight transients, and holds the model to the 6-stage CI chain's ``lojit spice``
report at 0.04 V. On the CI fit of 2026-12-21 against the release chain's report the model read 58.12
ps (rise) and 69.72 ps (fall) against 57.47 and 69.26 ps. The planted fault ``quadrature_sum`` reads the
same chain at 24.01 and 28.86 ps and fails the gate.
