Delay-matched pin capacitance
=============================

Each input pin's ``rise_capacitance`` and ``fall_capacitance`` is now the lumped capacitor that gives
the kit's clkinv_4 driving 20 fF of wire the same 50% delay as the pin, found by bisection on the deck
template ``lojit/decks/pincap.sp`` in the slowest side state (the note on characterisation, section
"Pin capacitance"). Before, each was the charge drawn over the whole input edge divided by the swing.
This report gives the release over temperature with the new figures and sets each chain's gates
beside those of the release before it, the report "The budget over temperature".

Runs
----

All runs were made on 2026-12-21 on an 8-core machine of the project's kind.

- ``make release JOBS=8``, started at 11:46:43 from the working tree of commit e1730d7 (its lojit
  sources as committed) and ended at 13:32:56. It ran, in order: ``make scale SET=release`` (54
  targets), ``make unseen``, ``make chains`` (``lojit chain`` and ``lojit sta`` for the twelve chains,
  then ``lojit pathcheck`` at every amplitude at 25, -40 and 125 C), ``make spice`` (72 noise
  transients), ``make leave-out``, ``make formats`` and ``make signoff`` with the nine release
  configurations. The vector cache was not empty: it held the transients of the CI sample made earlier
  that day with the code of commit 8a16295, and of two starts of the same release (from the code of
  8a16295 and of ddf5e1e) that were stopped during characterisation. The arc decks of those runs are the
  ones of this run, so their transients were read back; their pin capacitance decks are not, so every
  pin capacitance transient of this report was simulated by this run. The release ended with status 2,
  because sign-off failed on the capacitance items below, which had no row on ``signoff/pending`` yet,
  and on the rebuilt check of the two 25 C configurations, whose samples were still the old ones. Every
  other step passed.
- ``make samples SET=release`` then copied this run's tt_025C_1v80 libraries to ``libs/``, the rows of
  the capacitance items were written to ``signoff/pending`` from the sign-off reports, and ``make signoff
  SET=release`` ran again on the same libraries.
- ``lojit pincap`` on every input of the six cells of each kit at 1.80 V and 25 C, on this run's
  libraries.
- Tables: ``tools/pincap_table.py``, ``tools/capacitance_report.py`` (the figures before come from the
  csv-tables of the report "The budget over temperature"), ``tools/temperature_report.py`` and
  ``tools/budget_report.py tie``. The counts of rows by sign below were taken from the chain folders by
  a short script that was not committed.

The figures
-----------

The note on characterisation gives the written figures of every pin at tt_025C_1v80 beside the
whole-edge figures and the kit's own. clkinv_4, the cell with the largest pin, reads as follows at
1.80 V (fF):

.. csv-table::
   :header: "kit", "temperature (C)", "rise", "fall", "whole-edge rise", "whole-edge fall", "kit rise", "kit fall"

   "hd", "-40", "10.298", "7.615", "10.745", "10.743", "", ""
   "hd", "25", "10.508", "7.934", "11.052", "11.045", "10.90", "9.54"
   "hd", "125", "10.689", "8.543", "11.552", "11.544", "", ""
   "hdll", "-40", "11.654", "8.347", "11.947", "11.941", "", ""
   "hdll", "25", "11.865", "8.636", "12.235", "12.228", "11.34", "9.57"
   "hdll", "125", "12.057", "9.186", "12.726", "12.720", "", ""

The rising figure stays close to the whole-edge one, and the falling figure lies 20 to 30% below it,
because on a falling pin edge most of the Miller charge flows after the driving net has crossed 50%.

The second run
--------------

``lojit pincap`` ran the deck again in batch ngspice for every input edge of both kits at 1.80 V, 36 in
all. 30 pass: the driver's delay into the written figure lies within 0.021% of its delay into the pin,
and the written figure within 0.17% of the capacitance that matches (the largest on falling edges,
where the bisection's 0.2% bracket ends). The six edges of hd mux2_1 are refused, because its rise and
fall figures lie within 2% of each other (A0: 1.556 and 1.535 fF), so a swap could not be told apart;
each of its figures lies within 0.001% of the one that matches. The other edge's figure moves the
driver by 0.03 to 0.22% on mux2_1 and by 0.49 to 5.59% on the other cells.

The whole-edge figure, written until this release, delays the driver by 0.08 to 1.53% more than the
pin on rising edges and by -0.01 to 6.21% more on falling ones, the most on clkinv_4 (hd 5.63%, hdll
6.21%) and nand2_2 A (hd 2.15%, hdll 2.36%).

Sign-off
--------

The second sign-off of the nine release configurations gave SIGNOFF OPEN for each: every check
passed but the capacitance items of the arcs check below, each of which stands on
``signoff/pending`` with both figures. The delays and slews of every configuration pass as before,
and the kit medians are those of the release before to the digit printed (sky130hd 5.99%, sky130hdll
6.44%, sky130hd_100C 5.25%, sky130hd_plain 12.54%, sky130hdll_plain 14.50%), because signoff times
each arc into its own loads.

Signoff holds pin capacitance to the charge that it draws over the swing, within a factor of 1.35. Only
falling figures miss, on clkinv_4 and clkbuf_2 of both kits at every temperature, on hdll clkbuf_8 at
-40 C from 1.84 V up, and on the plain netlists of clkinv_4, clkbuf_2 (hdll) and clkbuf_8 (hdll). The
rows say "tool:" because signoff compares a charge, which the delay-matched figure is not meant to
meet; ``lojit pincap`` stands in for it. No bound moved.

.. csv-table::
   :header: "configuration", "cell", "pin and edge", "corners", "widest corner", "written (fF)", "charge over swing (fF)", "ratio"

   "``sky130hd-release``", "clkbuf_2", "A fall", "11", "tt_025C_1v74", "1.695", "2.328", "1.373"
   "``sky130hd-release``", "clkinv_4", "A fall", "11", "tt_025C_1v70", "7.812", "10.93", "1.399"
   "``sky130hd_100C-release``", "clkbuf_2", "A fall", "1", "tt_100C_1v80", "1.782", "2.407", "1.351"
   "``sky130hd_100C-release``", "clkinv_4", "A fall", "1", "tt_100C_1v80", "8.382", "11.44", "1.365"
   "``sky130hd_125C-release``", "clkinv_4", "A fall", "8", "tt_125C_1v70", "8.424", "11.45", "1.359"
   "``sky130hd_n40C-release``", "clkbuf_2", "A fall", "11", "tt_n40C_1v86", "1.669", "2.307", "1.382"
   "``sky130hd_n40C-release``", "clkinv_4", "A fall", "11", "tt_n40C_1v88", "7.701", "10.89", "1.414"
   "``sky130hd_plain-release``", "clkinv_4", "A fall", "3", "tt_025C_1v76", "6.459", "8.925", "1.382"
   "``sky130hdll-release``", "clkbuf_2", "A fall", "11", "tt_025C_1v78", "1.814", "2.524", "1.391"
   "``sky130hdll-release``", "clkinv_4", "A fall", "11", "tt_025C_1v72", "8.536", "12.14", "1.422"
   "``sky130hdll_125C-release``", "clkbuf_2", "A fall", "11", "tt_125C_1v70", "1.887", "2.588", "1.371"
   "``sky130hdll_125C-release``", "clkinv_4", "A fall", "11", "tt_125C_1v70", "9.063", "12.62", "1.392"
   "``sky130hdll_n40C-release``", "clkbuf_2", "A fall", "11", "tt_n40C_1v88", "1.789", "2.502", "1.399"
   "``sky130hdll_n40C-release``", "clkbuf_8", "A fall", "4", "tt_n40C_1v90", "3.379", "4.569", "1.352"
   "``sky130hdll_n40C-release``", "clkinv_4", "A fall", "11", "tt_n40C_1v88", "8.432", "12.11", "1.436"
   "``sky130hdll_plain-release``", "clkbuf_2", "A fall", "3", "tt_025C_1v76", "1.372", "1.862", "1.357"
   "``sky130hdll_plain-release``", "clkbuf_8", "A fall", "3", "tt_025C_1v76", "2.753", "3.726", "1.353"
   "``sky130hdll_plain-release``", "clkinv_4", "A fall", "3", "tt_025C_1v76", "7.019", "9.918", "1.413"

Chains before and after
-----------------------

Every chain passes its timed-path and DC jitter gates at -40, 25 and 125 C and its transient gates at
0.02 and 0.04 V at each temperature (three runs of ``lojit pathcheck: 12 chains pass the timed path and
DC jitter gates``, and every row of the 72 ``lojit spice`` reports). The table gives, per chain and
temperature, the worst timed-path error over both edges and every supply, the worst DC jitter error
with its share of the 10% or 2 ps bound, and the worst transient share over both amplitudes and edges
with that row's TIE error and bound. Errors are OpenSTA's less ngspice's (timed path, DC jitter) and
ngspice's TIE p-p less the prediction (transient), so a positive TIE error is a budget that reads short.

.. csv-table::
   :header: "chain", "temperature (C)", "timed path error before (%)", "after (%)", "DC jitter error before (ps, share)", "after (ps, share)", "transient share before", "after", "TIE error before (ps, bound)", "after (ps, bound)", "gates after"

   "hd buf_4", "-40", "+2.85", "+2.63", "+2.05 (0.43)", "+2.01 (0.42)", "0.40 (0.02 V fall)", "0.39 (0.02 V fall)", "-1.94 (4.90)", "-1.90 (4.90)", "pass"
   "hd buf_4", "25", "+2.70", "+2.45", "+8.51 (0.41)", "+8.21 (0.40)", "0.38 (0.02 V fall)", "0.37 (0.02 V fall)", "-1.58 (4.16)", "-1.52 (4.15)", "pass"
   "hd buf_4", "125", "+2.19", "+1.91", "+1.17 (0.35)", "+1.19 (0.36)", "0.33 (0.02 V fall)", "0.33 (0.02 V fall)", "-1.10 (3.38)", "-1.13 (3.38)", "pass"
   "hd clkbuf_2", "-40", "+1.90", "-1.89", "+10.30 (0.46)", "+10.34 (0.46)", "0.39 (0.04 V fall)", "0.41 (0.02 V rise)", "-3.50 (9.04)", "+2.22 (5.48)", "pass"
   "hd clkbuf_2", "25", "+1.18", "-1.76", "-1.66 (0.35)", "-2.07 (0.43)", "0.36 (0.02 V rise)", "0.45 (0.02 V rise)", "+1.63 (4.54)", "+2.02 (4.50)", "pass"
   "hd clkbuf_2", "125", "-0.92", "-1.58", "+3.43 (0.20)", "-3.34 (0.18)", "0.17 (0.02 V fall)", "0.10 (0.02 V fall)", "-0.57 (3.46)", "-0.33 (3.43)", "pass"
   "hd clkbuf_8", "-40", "+2.96", "+2.56", "+9.09 (0.43)", "+8.67 (0.41)", "0.41 (0.02 V fall)", "0.39 (0.02 V fall)", "-1.74 (4.24)", "-1.65 (4.23)", "pass"
   "hd clkbuf_8", "25", "+2.85", "+2.41", "+1.47 (0.42)", "+6.98 (0.39)", "0.41 (0.04 V fall)", "0.38 (0.02 V fall)", "-2.93 (7.22)", "-1.36 (3.59)", "pass"
   "hd clkbuf_8", "125", "+2.55", "+2.08", "+4.44 (0.39)", "+1.07 (0.38)", "0.38 (0.02 V fall)", "0.37 (0.02 V fall)", "-1.10 (2.92)", "-1.07 (2.92)", "pass"
   "hd clkinv_4", "-40", "+4.57", "-0.73", "+6.93 (0.69)", "+2.38 (0.24)", "0.78 (0.04 V rise)", "0.38 (0.04 V rise)", "-3.28 (4.21)", "-1.55 (4.03)", "pass"
   "hd clkinv_4", "25", "+3.99", "-1.24", "+5.17 (0.58)", "+0.66 (0.07)", "0.68 (0.04 V rise)", "0.22 (0.04 V fall)", "-2.52 (3.70)", "-0.79 (3.59)", "pass"
   "hd clkinv_4", "125", "+3.46", "-1.79", "+3.58 (0.47)", "-0.37 (0.12)", "0.61 (0.04 V rise)", "0.06 (0.04 V fall)", "-1.91 (3.12)", "-0.17 (2.95)", "pass"
   "hd mux2_1", "-40", "+3.91", "+3.91", "+34.75 (0.53)", "+35.40 (0.54)", "0.43 (0.04 V fall)", "0.44 (0.04 V fall)", "-10.37 (24.03)", "-10.61 (24.06)", "pass"
   "hd mux2_1", "25", "+3.61", "+3.60", "+29.85 (0.52)", "+30.40 (0.53)", "0.42 (0.04 V fall)", "0.43 (0.04 V fall)", "-8.81 (21.11)", "-9.02 (21.13)", "pass"
   "hd mux2_1", "125", "+2.75", "+2.74", "+20.51 (0.44)", "+20.98 (0.45)", "0.34 (0.04 V fall)", "0.35 (0.04 V fall)", "-5.91 (17.29)", "-6.09 (17.31)", "pass"
   "hd nand2_2", "-40", "+2.58", "-0.85", "+13.88 (0.64)", "+9.09 (0.42)", "0.76 (0.04 V rise)", "0.56 (0.02 V rise)", "-6.57 (8.65)", "-2.35 (4.22)", "pass"
   "hd nand2_2", "25", "+2.03", "-1.26", "+2.12 (0.57)", "+6.67 (0.35)", "0.66 (0.02 V rise)", "0.45 (0.02 V rise)", "-2.53 (3.83)", "-1.68 (3.75)", "pass"
   "hd nand2_2", "125", "+1.42", "-1.70", "+6.70 (0.43)", "+2.80 (0.18)", "0.38 (0.04 V rise)", "0.17 (0.02 V rise)", "-2.45 (6.44)", "-0.53 (3.15)", "pass"
   "hdll buf_4", "-40", "+2.86", "+2.67", "+12.07 (0.41)", "+12.12 (0.41)", "0.38 (0.04 V fall)", "0.38 (0.04 V fall)", "-4.45 (11.75)", "-4.47 (11.75)", "pass"
   "hdll buf_4", "25", "+2.80", "+2.59", "+10.86 (0.41)", "+10.75 (0.41)", "0.38 (0.04 V fall)", "0.37 (0.02 V fall)", "-3.99 (10.57)", "-1.95 (5.27)", "pass"
   "hdll buf_4", "125", "+2.41", "+2.18", "+8.62 (0.39)", "+8.40 (0.38)", "0.36 (0.04 V fall)", "0.35 (0.02 V fall)", "-3.18 (8.86)", "-1.53 (4.42)", "pass"
   "hdll clkbuf_2", "-40", "+2.36", "-1.72", "+14.90 (0.59)", "+14.42 (0.57)", "0.50 (0.04 V fall)", "0.48 (0.02 V fall)", "-5.18 (10.36)", "-2.46 (5.16)", "pass"
   "hdll clkbuf_2", "25", "+1.79", "-1.79", "+4.55 (0.48)", "+6.46 (0.46)", "0.45 (0.04 V fall)", "0.42 (0.04 V fall)", "-4.29 (9.64)", "-4.02 (9.61)", "pass"
   "hdll clkbuf_2", "125", "-1.35", "-1.88", "+3.58 (0.17)", "-0.80 (0.17)", "0.15 (0.04 V fall)", "0.16 (0.02 V rise)", "-1.19 (8.21)", "+0.74 (4.56)", "pass"
   "hdll clkbuf_8", "-40", "+2.90", "+2.53", "+9.67 (0.38)", "+9.50 (0.37)", "0.34 (0.02 V fall)", "0.34 (0.04 V fall)", "-1.73 (5.12)", "-3.45 (10.26)", "pass"
   "hdll clkbuf_8", "25", "+2.90", "+2.51", "+8.32 (0.36)", "+7.91 (0.34)", "0.33 (0.04 V fall)", "0.31 (0.02 V fall)", "-3.02 (9.21)", "-1.41 (4.59)", "pass"
   "hdll clkbuf_8", "125", "+2.67", "+2.27", "+6.95 (0.36)", "+6.48 (0.34)", "0.33 (0.04 V fall)", "0.30 (0.02 V fall)", "-2.51 (7.69)", "-1.15 (3.83)", "pass"
   "hdll clkinv_4", "-40", "+5.45", "-0.91", "+8.31 (0.92)", "+5.88 (0.49)", "1.01 (0.02 V rise)", "0.64 (0.04 V fall)", "-2.44 (2.42)", "-3.12 (4.88)", "pass"
   "hdll clkinv_4", "25", "+5.06", "-1.27", "+3.62 (0.88)", "+4.68 (0.43)", "0.96 (0.02 V rise)", "0.59 (0.02 V fall)", "-2.14 (2.24)", "-1.30 (2.21)", "pass"
   "hdll clkinv_4", "125", "+4.77", "-1.59", "+2.97 (0.83)", "+1.02 (0.28)", "0.89 (0.04 V rise)", "0.43 (0.04 V fall)", "-3.47 (3.88)", "-1.62 (3.74)", "pass"
   "hdll mux2_1", "-40", "+4.31", "+4.32", "+17.10 (0.60)", "+17.28 (0.61)", "0.86 (0.02 V fall)", "0.86 (0.02 V fall)", "-11.22 (13.07)", "-11.30 (13.07)", "pass"
   "hdll mux2_1", "25", "+4.26", "+4.28", "+42.80 (0.64)", "+43.19 (0.65)", "0.88 (0.02 V fall)", "0.89 (0.02 V fall)", "-10.63 (12.03)", "-10.70 (12.04)", "pass"
   "hdll mux2_1", "125", "+3.75", "+3.77", "+35.25 (0.60)", "+35.60 (0.61)", "0.87 (0.02 V fall)", "0.87 (0.02 V fall)", "-9.12 (10.48)", "-9.17 (10.49)", "pass"
   "hdll nand2_2", "-40", "+3.41", "+0.97", "+14.91 (0.64)", "+10.39 (0.44)", "0.60 (0.02 V rise)", "0.41 (0.02 V rise)", "-2.86 (4.80)", "-1.95 (4.71)", "pass"
   "hdll nand2_2", "25", "+3.09", "+0.53", "+13.50 (0.62)", "+8.65 (0.40)", "0.60 (0.02 V rise)", "0.40 (0.02 V rise)", "-2.67 (4.47)", "-1.75 (4.38)", "pass"
   "hdll nand2_2", "125", "+2.55", "-0.94", "+10.28 (0.54)", "+6.33 (0.33)", "0.52 (0.02 V rise)", "0.30 (0.02 V rise)", "-2.04 (3.91)", "-1.13 (3.82)", "pass"

- hdll clkinv_4 passes its transient gate at -40 C: its worst share fell from 1.01 (a miss on the rising
  input) to 0.64, and on the rising input at 0.04 V the TIE p-p of 43.64 ps now lies 2.92 ps below a
  prediction of 46.56 ps (bound 4.66 ps). Its DC share at -40 C fell from 0.92 to 0.49. The clkinv_4
  and nand2_2 chains of both kits moved the most: their timed-path errors went from +1.4 to +5.5% to
  -1.8 to +1.0%, and their DC and transient shares fell by 0.2 to 0.55. The clkbuf_2 chains went from
  -1.4 to +2.4% to -1.9 to -1.6%.
- The clkbuf_8 and buf_4 chains, whose stages drive small pins, moved by at most 0.44% on the timed
  path and 0.03 in share, and both mux2_1 chains by at most 0.02% and 0.01.
- The change takes OpenSTA's path delay from long to slightly short on the chains of clkbuf_2, clkinv_4
  and nand2_2: 454 of the 720 timed-path rows now read below ngspice, the furthest by -1.89% (hd clkbuf_2
  at -40 C, rising input at 1.70 V). 77 of the 360 DC jitter rows read below ngspice, the furthest at
  0.43 of the bound (hd clkbuf_2 at 25 C, rising input, -2.07 ps at 0.02 V and -4.14 ps at 0.04 V).
- The TIE p-p lies above its prediction, the budget reading short, in 20 of the 144 transient rows
  (17 before), all on the rising input of hd buf_4, hd and hdll clkbuf_2 and hd mux2_1, as before. The
  largest is +4.37 ps against a bound of 10.98 ps (hd clkbuf_2 at -40 C and 0.04 V, 0.40 of the bound),
  where it was +3.28 ps before. On hd clkbuf_2's rising input the prediction fell by about 1% with the
  new figures, and the TIE p-p did not move.
- A likely cause of the short readings, from the review of the change (design review row P-2): the
  delay-matched capacitor leaves the driven net's edge faster than the real pin does on a falling pin
  edge (hd clkinv_4: 62.58 against 65.24 ps), so OpenSTA times the next stage with a faster input slew.
  The plan sets the delay-matched convention, and it is kept. No gate misses.

Left-out corners
----------------

``lojit leave-out: 12 chains read, 0 cell temperatures left out``, in the release and again on its chain
folders with the code after the review of the leave-out (commit 4ebf752, design review rows X-1 to
X-9), which also holds every amplitude that ``sta.json`` times. The record ``build/leave_out.json``
lists no corner, every merged library holds every cell, and each chain's ``chain_jitter.sdc`` names the
temperature of its largest figure as before. The row ``lojit:chain:hdll_clkinv_4:n40C`` left
``signoff/pending``.

Not run
-------

- The jitter model's release fit and gate (``make model``) and the relations (``make relations``) were
  not run again with the new figures; their stage decks take the written capacitance as the next
  input's load, now the larger of rise and fall.
- No chain was timed or run at 100 C.
- ``lojit pincap`` ran at 1.80 V and 25 C only, beside the CI's own points.
