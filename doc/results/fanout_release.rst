Pin capacitance on loaded nets
==============================

Each input pin's ``rise_capacitance`` and ``fall_capacitance`` is now the capacitor that gives the kit's
clkinv_4 driving 20 fF of wire the pin's own 50% delay, times the pin's slew factor at 1.80 V: the
factor by which the capacitor that gives the driven net the pin's own 20-80% slew exceeds it, and at
least 1 (the note on characterisation, section "Pin capacitance"). Before, the written figure was the
delay-matched capacitor alone, which left the Miller charge that flows after the net has crossed 50%
out. This report gives the release with the new figures, the 16-input clock-tree branch of ``lojit
branch`` (the note on the clock chain, section "Clock-tree branch") and each chain's gates beside those
of the report "Delay-matched pin capacitance".

Runs
----

All runs were made on 2026-12-21 on an 8-core machine of the project's kind.

- ``make release JOBS=8``, started at 23:25:59 from commit e3a529a and ended at 23:37:24. It ran, in
  order: ``make scale SET=release`` (54 targets), ``make unseen``, ``make chains``, ``make branch``,
  ``make spice`` (72 noise transients), ``make leave-out``, ``make formats`` and ``make signoff`` with the
  nine release configurations. The vector cache held the transients of a characterisation of the
  release set started that evening from commit a170398 while its pin capacitance code was being changed,
  and of a release from commit dbbe7f0. Their arc decks, pin capacitance decks and chain decks are those
  of this run, so most transients were read back. The branch decks had changed (KLU), so all 19
  branch transients were simulated by this run. The release ended with status 2 because sign-off's
  rebuilt check of ``sky130hd`` and ``sky130hdll`` failed on the samples, which still held the old
  figures. Every other step passed.
- ``make samples SET=release`` then copied this run's tt_025C_1v80 libraries to ``libs/``, the capacitance
  rows left ``signoff/pending``, and ``make signoff SET=release`` ran again on the same libraries.
- ``lojit pincap`` on every input of the six cells of each kit at 1.76, 1.80 and 1.84 V and 25 C, on this
  run's libraries: hdll with the code of e3a529a, hd again with that of 6032a8b, which decides a refusal
  on the written figures.
- Tables: ``tools/pincap_table.py``, ``tools/branch_report.py`` and ``tools/capacitance_report.py``
  (the figures before come from the report "Delay-matched pin capacitance"). The counts of rows by sign
  below were taken from the chain folders by a short script that was not committed.

The figures
-----------

clkinv_4, the cell with the largest pin, reads as follows at 1.80 V (fF). The slew factor is 1.18 to
1.22 on the falling edge at every temperature, and on the rising edge it is 1 but at 125 C (hd 1.012,
hdll 1.0002).

.. csv-table::
   :header: "kit", "temperature (C)", "rise", "rise by", "rise factor", "fall", "fall by", "fall factor", "whole-edge rise", "whole-edge fall"

   "hd", "-40", "10.298", "delay", "1.000", "8.999", "slew", "1.182", "10.745", "10.743"
   "hd", "25", "10.508", "delay", "1.000", "9.616", "slew", "1.212", "11.052", "11.045"
   "hd", "125", "10.822", "slew", "1.012", "10.458", "slew", "1.224", "11.552", "11.544"
   "hdll", "-40", "11.654", "delay", "1.000", "9.854", "slew", "1.181", "11.947", "11.941"
   "hdll", "25", "11.865", "delay", "1.000", "10.436", "slew", "1.208", "12.235", "12.228"
   "hdll", "125", "12.059", "slew", "1.000", "11.235", "slew", "1.223", "12.726", "12.720"

``lojit pincap`` passes on all 108 input edges of both kits at 1.76, 1.80 and 1.84 V. At 1.80 V it holds
the written figure on the measure that set it (30 edges on the slew, 6 on the delay), and there the
written figure reads 0.02 to 3.1% longer than the pin by the other measure. At 1.76 and 1.84 V it holds
the written figure over its slew factor to the delay match. The net into the figure lies within 0.025%
of the net into the pin, and the figure within 0.19% of the one that matches. The mux2_1 points of hd,
refused before because their rise and fall figures lay within 2% of each other, now pass, because the
slew factors set the two edges more than 2% apart.

The 16-input branch
-------------------

The branch passes its timed-path and DC jitter gates in both kits at -40, 25 and 125 C and at 1.76, 1.80
and 1.84 V, and hd at 100 C and 1.80 V (``lojit branch: 2 branches pass the timed path and DC jitter
gates`` three times and once for hd at 100 C). OpenSTA reads the path 2.6 to 6.5% fast, the most on the
falling input, and the DC budget from 1.76 to 1.84 V between 2.8% short and 2.3% long. On the
libraries before, the same branch read 10.6 to 12.4% fast at 25 C, past the 10% bound.

.. csv-table::
   :header: "kit", "temperature (C)", "worst timed path error (%)", "rising input: DC budget OpenSTA / ngspice (ps, error, share)", "falling input: DC budget OpenSTA / ngspice (ps, error, share)", "gates"

   "hd", "-40", "-5.61 (fall, 1.84 V)", "168.14 / 168.92 (-0.46%, 0.05)", "173.82 / 174.16 (-0.19%, 0.02)", "pass"
   "hd", "25", "-5.65 (fall, 1.84 V)", "149.63 / 150.63 (-0.66%, 0.07)", "152.34 / 154.31 (-1.28%, 0.13)", "pass"
   "hd", "100", "-5.66 (fall, 1.80 V)", "-", "-", "pass"
   "hd", "125", "-5.25 (fall, 1.84 V)", "128.90 / 131.46 (-1.95%, 0.19)", "127.90 / 131.61 (-2.82%, 0.28)", "pass"
   "hdll", "-40", "-5.99 (fall, 1.84 V)", "207.12 / 202.39 (+2.34%, 0.23)", "217.92 / 213.70 (+1.98%, 0.20)", "pass"
   "hdll", "25", "-6.06 (fall, 1.84 V)", "191.00 / 188.50 (+1.33%, 0.13)", "198.86 / 197.15 (+0.87%, 0.09)", "pass"
   "hdll", "125", "-6.53 (fall, 1.84 V)", "166.76 / 166.27 (+0.29%, 0.03)", "169.94 / 169.88 (+0.03%, 0.00)", "pass"

The path still reads fast on every row, because one figure serves the wire-dominated nets of the chains
and the pin-dominated nets of the branch, where the cells switch while their inputs are still slewing
and the whole Miller charge falls inside the net's edge. The hd budget reads 0.2 to 2.8% short.

Chains before and after
-----------------------

Every chain passes its timed-path and DC jitter gates at -40, 25 and 125 C and its transient gates at
0.02 and 0.04 V at each temperature (three runs of ``lojit pathcheck: 12 chains pass the timed path and
DC jitter gates``, every row of the 72 ``lojit spice`` reports, and ``lojit leave-out: 12 chains read, 0
cell temperatures left out``). Errors are OpenSTA's less ngspice's (timed path, DC jitter) and ngspice's
TIE p-p less the prediction (transient), so a positive TIE error is a budget that reads short.

.. csv-table::
   :header: "chain", "temperature (C)", "timed path error before (%)", "after (%)", "DC jitter error before (ps, share)", "after (ps, share)", "transient share before", "after", "TIE error before (ps, bound)", "after (ps, bound)", "gates after"

   "hd buf_4", "-40", "+2.63", "+2.73", "+2.01 (0.42)", "+2.04 (0.43)", "0.39 (0.02 V fall)", "0.40 (0.02 V fall)", "-1.90 (4.90)", "-1.94 (4.90)", "pass"
   "hd buf_4", "25", "+2.45", "+2.60", "+8.21 (0.40)", "+8.45 (0.41)", "0.37 (0.02 V fall)", "0.38 (0.02 V fall)", "-1.52 (4.15)", "-1.56 (4.16)", "pass"
   "hd buf_4", "125", "+1.91", "+2.10", "+1.19 (0.36)", "+1.19 (0.36)", "0.33 (0.02 V fall)", "0.33 (0.02 V fall)", "-1.13 (3.38)", "-1.12 (3.38)", "pass"
   "hd clkbuf_2", "-40", "-1.89", "-1.86", "+10.34 (0.46)", "+11.13 (0.50)", "0.41 (0.02 V rise)", "0.42 (0.02 V fall)", "+2.22 (5.48)", "-1.89 (4.53)", "pass"
   "hd clkbuf_2", "25", "-1.76", "-1.61", "-2.07 (0.43)", "-1.99 (0.42)", "0.45 (0.02 V rise)", "0.43 (0.02 V rise)", "+2.02 (4.50)", "+1.95 (4.50)", "pass"
   "hd clkbuf_2", "125", "-1.58", "-1.22", "-3.34 (0.18)", "+3.20 (0.18)", "0.10 (0.02 V fall)", "0.16 (0.04 V fall)", "-0.33 (3.43)", "-1.07 (6.92)", "pass"
   "hd clkbuf_8", "-40", "+2.56", "+2.80", "+8.67 (0.41)", "+9.06 (0.43)", "0.39 (0.02 V fall)", "0.41 (0.02 V fall)", "-1.65 (4.23)", "-1.72 (4.24)", "pass"
   "hd clkbuf_8", "25", "+2.41", "+2.73", "+6.98 (0.39)", "+7.45 (0.42)", "0.38 (0.02 V fall)", "0.40 (0.02 V fall)", "-1.36 (3.59)", "-1.45 (3.60)", "pass"
   "hd clkbuf_8", "125", "+2.08", "+2.46", "+1.07 (0.38)", "+1.16 (0.41)", "0.37 (0.02 V fall)", "0.40 (0.02 V fall)", "-1.07 (2.92)", "-1.16 (2.92)", "pass"
   "hd clkinv_4", "-40", "-0.73", "+1.73", "+2.38 (0.24)", "+3.98 (0.40)", "0.38 (0.04 V rise)", "0.51 (0.04 V rise)", "-1.55 (4.03)", "-2.09 (4.09)", "pass"
   "hd clkinv_4", "25", "-1.24", "+1.42", "+0.66 (0.07)", "+2.40 (0.27)", "0.22 (0.04 V fall)", "0.41 (0.04 V rise)", "-0.79 (3.59)", "-1.48 (3.60)", "pass"
   "hd clkinv_4", "125", "-1.79", "+1.21", "-0.37 (0.12)", "+1.15 (0.15)", "0.06 (0.04 V fall)", "0.32 (0.04 V rise)", "-0.17 (2.95)", "-0.97 (3.03)", "pass"
   "hd mux2_1", "-40", "+3.91", "+3.91", "+35.40 (0.54)", "+35.40 (0.54)", "0.44 (0.04 V fall)", "0.44 (0.04 V fall)", "-10.61 (24.06)", "-10.61 (24.06)", "pass"
   "hd mux2_1", "25", "+3.60", "+3.62", "+30.40 (0.53)", "+30.47 (0.53)", "0.43 (0.04 V fall)", "0.43 (0.04 V fall)", "-9.02 (21.13)", "-9.04 (21.13)", "pass"
   "hd mux2_1", "125", "+2.74", "+2.76", "+20.98 (0.45)", "+21.05 (0.45)", "0.35 (0.04 V fall)", "0.35 (0.04 V fall)", "-6.09 (17.31)", "-6.11 (17.31)", "pass"
   "hd nand2_2", "-40", "-0.85", "+0.70", "+9.09 (0.42)", "+9.75 (0.45)", "0.56 (0.02 V rise)", "0.60 (0.02 V rise)", "-2.35 (4.22)", "-2.53 (4.24)", "pass"
   "hd nand2_2", "25", "-1.26", "-0.76", "+6.67 (0.35)", "+2.95 (0.40)", "0.45 (0.02 V rise)", "0.51 (0.02 V rise)", "-1.68 (3.75)", "-1.92 (3.77)", "pass"
   "hd nand2_2", "125", "-1.70", "-1.03", "+2.80 (0.18)", "+3.72 (0.24)", "0.17 (0.02 V rise)", "0.22 (0.02 V rise)", "-0.53 (3.15)", "-0.71 (3.17)", "pass"
   "hdll buf_4", "-40", "+2.67", "+2.79", "+12.12 (0.41)", "+12.37 (0.42)", "0.38 (0.04 V fall)", "0.39 (0.04 V fall)", "-4.47 (11.75)", "-4.57 (11.76)", "pass"
   "hdll buf_4", "25", "+2.59", "+2.76", "+10.75 (0.41)", "+11.08 (0.42)", "0.37 (0.02 V fall)", "0.38 (0.02 V fall)", "-1.95 (5.27)", "-2.01 (5.28)", "pass"
   "hdll buf_4", "125", "+2.18", "+2.39", "+8.40 (0.38)", "+8.76 (0.40)", "0.35 (0.02 V fall)", "0.36 (0.02 V fall)", "-1.53 (4.42)", "-1.60 (4.43)", "pass"
   "hdll clkbuf_2", "-40", "-1.72", "+1.94", "+14.42 (0.57)", "+15.32 (0.60)", "0.48 (0.02 V fall)", "0.51 (0.02 V fall)", "-2.46 (5.16)", "-2.62 (5.17)", "pass"
   "hdll clkbuf_2", "25", "-1.79", "-1.73", "+6.46 (0.46)", "+7.06 (0.50)", "0.42 (0.04 V fall)", "0.46 (0.04 V fall)", "-4.02 (9.61)", "-4.41 (9.65)", "pass"
   "hdll clkbuf_2", "125", "-1.88", "-1.57", "-0.80 (0.17)", "+3.88 (0.19)", "0.16 (0.02 V rise)", "0.16 (0.04 V fall)", "+0.74 (4.56)", "-1.29 (8.22)", "pass"
   "hdll clkbuf_8", "-40", "+2.53", "+2.80", "+9.50 (0.37)", "+9.99 (0.39)", "0.34 (0.04 V fall)", "0.35 (0.02 V fall)", "-3.45 (10.26)", "-1.77 (5.12)", "pass"
   "hdll clkbuf_8", "25", "+2.51", "+2.86", "+7.91 (0.34)", "+8.52 (0.37)", "0.31 (0.02 V fall)", "0.34 (0.04 V fall)", "-1.41 (4.59)", "-3.09 (9.22)", "pass"
   "hdll clkbuf_8", "125", "+2.27", "+2.68", "+6.48 (0.34)", "+7.09 (0.37)", "0.30 (0.02 V fall)", "0.33 (0.02 V fall)", "-1.15 (3.83)", "-1.27 (3.84)", "pass"
   "hdll clkinv_4", "-40", "-0.91", "+2.31", "+5.88 (0.49)", "+7.38 (0.65)", "0.64 (0.04 V fall)", "0.78 (0.02 V rise)", "-3.12 (4.88)", "-1.83 (2.36)", "pass"
   "hdll clkinv_4", "25", "-1.27", "+2.17", "+4.68 (0.43)", "+6.16 (0.59)", "0.59 (0.02 V fall)", "0.71 (0.02 V rise)", "-1.30 (2.21)", "-1.55 (2.18)", "pass"
   "hdll clkinv_4", "125", "-1.59", "+1.97", "+1.02 (0.28)", "+1.77 (0.49)", "0.43 (0.04 V fall)", "0.61 (0.04 V rise)", "-1.62 (3.74)", "-2.28 (3.76)", "pass"
   "hdll mux2_1", "-40", "+4.32", "+4.33", "+17.28 (0.61)", "+17.30 (0.61)", "0.86 (0.02 V fall)", "0.86 (0.02 V fall)", "-11.30 (13.07)", "-11.30 (13.07)", "pass"
   "hdll mux2_1", "25", "+4.28", "+4.30", "+43.19 (0.65)", "+43.32 (0.65)", "0.89 (0.02 V fall)", "0.89 (0.02 V fall)", "-10.70 (12.04)", "-10.71 (12.04)", "pass"
   "hdll mux2_1", "125", "+3.77", "+3.80", "+35.60 (0.61)", "+35.74 (0.61)", "0.87 (0.02 V fall)", "0.88 (0.02 V fall)", "-9.17 (10.49)", "-9.19 (10.49)", "pass"
   "hdll nand2_2", "-40", "+0.97", "+1.55", "+10.39 (0.44)", "+11.55 (0.49)", "0.41 (0.02 V rise)", "0.46 (0.02 V rise)", "-1.95 (4.71)", "-2.17 (4.73)", "pass"
   "hdll nand2_2", "25", "+0.53", "+1.26", "+8.65 (0.40)", "+10.16 (0.47)", "0.40 (0.02 V rise)", "0.46 (0.02 V rise)", "-1.75 (4.38)", "-2.04 (4.41)", "pass"
   "hdll nand2_2", "125", "-0.94", "+0.64", "+6.33 (0.33)", "+7.41 (0.39)", "0.30 (0.02 V rise)", "0.38 (0.02 V rise)", "-1.13 (3.82)", "-1.46 (3.85)", "pass"

- The clkinv_4 chains moved the most: their timed-path errors went from -1.8 to -0.7% to +1.2 to +2.3%,
  and hdll clkinv_4's worst transient share at -40 C from 0.64 to 0.78 (the rising input at 0.02 V, a
  TIE p-p 1.83 ps below its prediction against a bound of 2.36 ps).
- 286 of the 720 timed-path rows read below ngspice (454 before), the furthest by -1.86% (hd clkbuf_2 at
  -40 C, rising input at 1.70 V). 66 of the 360 DC jitter rows read below ngspice (77 before), the
  furthest at 0.42 of the bound (hd clkbuf_2 at 25 C, rising input at 0.02 V, -1.99 ps).
- The TIE p-p lies above its prediction in 19 of the 144 transient rows (20 before), the largest at 0.43
  of the bound (hd clkbuf_2 at 25 C, rising input at 0.02 V, +1.95 ps against 4.50 ps).

Sign-off and other gates
------------------------

The nine release configurations give SIGNOFF PASS on the libraries as written, the two 25 C ones after
the samples were copied. Signoff's capacitance item, its own charge over swing within a factor of 1.35,
passes on every pin, so the rows of ``signoff/pending`` that carried it are gone. The kit medians are
those of the release before to the digit printed (sky130hd 5.99%, sky130hdll 6.44%, sky130hd_100C
5.25%, sky130hd_plain 12.54%, sky130hdll_plain 14.50%). ``lojit unseen`` holds the 1,100 release points
with a worst share of the bound of 0.52, as before.

Not run
-------

- The jitter model's release fit and gate (``make model``) and the relations (``make relations``) were
  not run again with the new figures. Their stage decks take the larger written capacitance as the next
  input's load, so ``doc/results/model_release.rst`` and ``grids/relations.json`` still come from the
  whole-edge figures of an earlier release.
