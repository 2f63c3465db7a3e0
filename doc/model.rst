Jitter model
============

The model budgets a clock path without a transient of its own. Each cell has two tables of its stage
jitter under a single-tone supply sine, and a path adds its stages up as phasors at their STA arrival
times. The tables come from the stage deck of ``lojit relations`` (report "Jitter relations"), and the
model is held to direct transients of chains of 1 to 6 stages.

::

    lojit model --fit --set release            # build/model/release/hd.json and hdll.json
    lojit model --gate --set release           # chains of 1 to 6 stages of every fitted cell
    lojit model --path build/chain/hd_clkbuf_8 --amplitude 0.04

Tables
------

The ``stage`` table holds a cell behind a driver of the same cell on the same noisy supply, as every
stage of a path but the first sees it. The ``first`` table holds the cell behind the path's own shaped
source, which swings with the supply. The split runs of the relations put most of the difference
between a chain's first stage and the others on this source.

Each table holds, per input edge, the stage's TIE p-p (2S), its phase lag θ, its period p-p and RMS,
the fit's residual and the method of each point, over three axes:

.. list-table::
   :header-rows: 1

   * - axis
     - values
   * - amplitude
     - the scale grid, 0.02 to 0.10 V in 0.02 V steps (CI: 0.02 and 0.06 V)
   * - clock
     - the chain's own clock and the next two candidates below it from 800, 500, 400, 333 and 250 MHz
       that the pulse rule takes on a 2-stage chain of the cell (CI: 800 MHz)
   * - load
     - five values from 0.75 times the wire to 1.25 times the wire and next input, so both the chain's
       inner stages and its last stage, which drives the wire alone, lie inside (CI: those two loads)

A faster candidate is left out and named in the table, with the pulse rule's words where the rule
refuses it. The noise is 100 MHz.

Fit
---

A point is one transient at noise phase 0 where the clock edges see at least four distinct noise
phases (f/F = p/q in lowest terms with q ≥ 4) and the kit's amplitude relation held in
``grids/relations.json``. The run lasts four noise periods after the warm-up, and at least two edges of
each distinct phase. The stage's latency sequence is fitted by least squares,
L_k = L0 + S·sin(2πf·t_k + θ), with t_k the output crossing, so θ is the lag against the supply's own
phase. The period figures follow from the fitted sinusoid sampled at the clock at its worst phase:
p-p 4S·|sin(πf/F)| and RMS √2·S·|sin(πf/F)|. A point whose residual RMS passes 5% of S, or where the
edges see fewer than four phases, takes the gap rule's phase runs of ``lojit spice`` instead and keeps
the largest figures, with its phase lag unknown, and the table says which method each point took.

Look-up and paths
-----------------

Look-up is linear in each axis, and a point outside the table is refused with the axis and its range.
Phase lags are moved by whole turns to lie within half a turn of the table's first before they are
interpolated. A path of n stages takes stage 1 from the ``first`` table and stages 2 to n from the
``stage`` table, each at its own input edge (inverting cells alternate), its own load (the wire and the
next input, and the wire alone for the last stage), the chain's clock and the domain's amplitude. The
stages add as phasors, TIE p-p = 2·|Σ S_i·exp(j(θ_i + 2πf·a_i))|, with a_i the STA arrival of the
stage's output edge from the chain's timed phases. Where any phase lag is unknown all stages are taken
in phase, the linear sum. A relation that failed in ``grids/relations.json`` is printed beside every
path figure of that kit.

Gate
----

The model's TIE p-p of a path is held to the direct transient's within 10% or 2 ps, whichever is
larger, at each stage count, per input edge. The direct transients are chains of 1 to 6 stages of
each cell at its chain clock under 100 MHz noise of 0.04 V, run as ``lojit spice`` runs them (the
gap rule's phases, edges at half the instantaneous supply). CI fits hd clkbuf_8 at two amplitudes,
one clock and two loads, and holds the model to the CI chain's ``lojit spice`` report at 0.04 V, an
amplitude between the two. The report must be the chain's own, at 25 C and 100 MHz, and converged,
and a chain whose temperature, edge time or VDD differs from the tables' is refused. In the release the
6-stage chain of every cell also runs at half the step. A cell whose model misses is moved out of the
model file into its ``left_out`` list with its worst error, every later gate run still counts it as a
miss, and it stands on ``signoff/pending`` as ``lojit:model:CELL``. CI and the release keep their own
model files (``build/model/ci/`` and ``build/model/release/``).

Every class (clock buffer, clock inverter, buffer, logic) takes the same bound, fixed before measuring,
because no measurement has given a reason to widen one. The planted fault ``quadrature_sum`` adds the
stages as the root of the sum of their squares, which reads the 6-stage CI chain at 24.01 ps against
its transient's 57.47 ps on the rising input (a run of the gate from a patched copy on the CI fit of
2026-12-21), and the CI gate must catch it.
