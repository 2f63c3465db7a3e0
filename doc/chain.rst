Clock chain and DC jitter
=========================

The first figure our user needs is the peak-to-peak jitter of a clock path under supply droop, by the
DC approximation of "Power Supply Noise Induced Jitter Estimation in High Speed Clock Tree for Full
Chip Timing Analysis" (section "Jitter Calculation and Jitter Model Generation"). A path is timed in
OpenSTA with the library of VDD − a and with the library of VDD + a, and the difference of the two
delays of the same edge is the jitter for noise of amplitude a. ``lojit chain`` builds the path,
``lojit sta`` times it, and ``lojit pathcheck`` holds both to ngspice.

Chain
-----

``lojit chain --lib hdll --cell clkbuf_8 --stages 6 --wire-c 0.02pF --clk 800MHz --tr 60ps`` writes a
folder under ``build/chain/`` with these files.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - file
     - contents
   * - ``chain.v``
     - one module, instances ``stage_1`` to ``stage_N``, nets ``clk_in``, ``n1`` and so on, ``clk_out``;
       side inputs tied to ``1'b0`` or ``1'b1``
   * - ``chain.sdc``
     - the clock on ``clk_in``, ``set_input_transition`` of 0.6 × tr divided by the library's slew
       derate (36 ps in hd and 48 ps in hdll for 60 ps), ``set_output_delay 0`` on ``clk_out``
   * - ``chain.spef``
     - every pin of a net in ``*CONN``, the wire capacitance on one inner node, a 1 mΩ ``*RES`` from it to
       each pin, and a zero-capacitance net for ``clk_in``
   * - ``chain.sp``
     - the models and the very netlist that ``lojit scale`` characterised, a clock of the kit's driver
       shape (see below), one ``VPWR_i`` source a stage (VPB on the same net) set by ``.param vdd_i``, the
       wire capacitance on each stage output, side inputs tied to the stage's own rails
   * - ``chain.json``
     - kit, cell, pin, stages, wire, clock, rise time, flavour, the tied state of the arc, the clock
       source's record (shape, 50% times, swing line) at the chain's temperature and at every temperature
       of the driver shapes with its own source line, the pulse rule's count of transitions and the files

The clock source is a B-source that repeats the kit's driver shape every period at 50% duty, stretched
to a 20-80% time of 0.6 × tr, the same edge that every table was measured with. Its swing is
``v(clk_swing)``, a copy of VPWR_1 made by an E source, so the source swings from 0 to the first stage's
supply at every instant, as the output of a driver in that stage's domain would. A library at VDD − a
assumes an input that swings to VDD − a, so this is the source that OpenSTA times. ``chain.sp`` holds the
source of the chain's own temperature, and a run at another temperature (``lojit pathcheck --temp``,
``lojit spice --temp``) puts in that temperature's source line from ``chain.json``. The shape runs from
0.5% to 99.5% of the swing over about 3.6 of its 20-80% times, so ``lojit chain`` refuses with status 2 a
``--tr`` whose two edges in one period would overlap (shape span × 0.6 × tr above half the period) for
the shape of any temperature.

A cell with side inputs passes the clock through ``--pin`` (default its first input). The other
inputs are tied to the state in which the written arc was measured: the group's ``when``, or for a group
without one, the state that is slowest in our results at the index point nearest the chain's
operating point, both edges summed. hd mux2_1's A0 to X has no ``when``, and its chain ties A1 to 1
and S to 0. An inverting cell gives an inverting path, and the edges are followed through.

A path narrows or widens the clock pulse by the difference of its rising and falling stage delays.
``lojit chain`` times both edges in OpenSTA at the nominal supply, computes the high and low phase at
every stage output, and refuses with status 2 a chain in which a phase falls below three times that
stage's output transition as the library gives it (OpenSTA's slew, which in hdll is the 20-80% time
divided by 0.75). The count of three is the shape's 1% to 99% time rounded to whole 20-80% times, the
largest over the temperatures of ``grids/KIT_driver.json`` (hdll at 125 C spans 3.26), so that the count
does not change with the temperature a chain is run at; at two, an hd clkinv_4 pulse peaked at 94% of the
swing and its closing edge read 12.7% short. Transitions grow with heat, so ``lojit sta`` holds the
phases at VDD to the same rule at every temperature it times, with that temperature's transitions, and
fails with status 1 where one is too short; ``sta.json`` keeps them under ``phases_by_temperature``. Six mux2_1 stages at 800 MHz are refused in both kits, so their chains run at
3 ns (hd) and 4 ns (hdll).

STA
---

``lojit sta build/chain/NAME/chain.v`` runs ``tcl/chain_sta.tcl`` in OpenSTA for every amplitude of the
characterised grid whose three libraries are built, at every temperature at which the cell has a
characterised library at VDD (``--temp`` picks others).
``--amplitude`` picks one amplitude or a comma list. Any amplitude whose supplies lie inside the
characterised range can be timed, on libraries that ``lojit scale --at`` wrote where the grid has none. A
missing library is then an error that names the ``lojit scale`` or ``lojit scale --at`` run that makes
it, and a supply outside the range is refused. The table's last column and a comment of
``chain_jitter.sdc`` say which supplies were interpolated. It reads the path delay from ``clk_in`` to ``clk_out`` for the rising and the falling
input edge at VDD − a, VDD and VDD + a at full precision. The DC jitter is delay(VDD − a) − delay(VDD +
a) of the same edge. The table is printed and written to ``sta.json``.

``chain_jitter.sdc`` holds ``set_clock_uncertainty -setup`` equal to the largest jitter over both edges
and every characterised temperature at the chosen amplitude (default the largest), with a comment that
names the amplitude, supplies, temperature, edge and libraries. When only 25 C is timed, the comment says
that the figure holds at 25 C only. A temperature outside -40 to 125 C is flagged in the table's last
column, in ``sta.json`` and in a comment of ``chain_jitter.sdc``. ``sta.json`` keeps the stage arrivals of
every temperature for ``lojit spice``.

The run fails on any driver that ``report_parasitic_annotation`` finds unannotated or partly annotated,
on any OpenSTA warning or error, and on any output line that its reader does not recognise. It also
writes ``chain_vmin.sdf`` and ``chain_vmax.sdf`` with ``write_sdf -digits 6`` and reads each back into a
fresh OpenSTA with the same netlist; the annotated path delay must equal the Liberty and SPEF figure
within 0.1 ps. ``read_sdf`` tells the timing groups of one pin pair apart only by their ``sdf_cond``, so
our Liberty writes one beside each ``when`` and, for hd mux2_1's two S groups that differ only by sense,
the one side state that each sense allows (design review row B-5).

Own checks
----------

``lojit pathcheck`` runs ``chain.sp`` in ngspice with every ``VPWR_i`` at VDD − a, and again at
VDD + a, at a maximum step of 1 ps; the clock swings with VPWR_1. The first rising and the first falling
edge of the clock start from the DC state. Each output crossing is paired with its input edge by the
nominal STA delay, and input and output edges are taken at half of their own stage's supply.
``--temp=-40`` runs the deck at that temperature and holds it to the ``sta.json`` rows of that
temperature, and writes ``pathcheck_n40C.json``; ``lojit spice --temp`` does the same for the noise
transients. The release runs both at -40, 25 and 125 C.

.. list-table::
   :header-rows: 1

   * - gate
     - bound
     - compares
   * - timed path
     - 10% of the transient delay
     - the OpenSTA path delay per edge at VDD − a and VDD + a
   * - DC jitter
     - 10% of the transient figure or 2 ps, whichever is larger
     - delay(VDD − a) − delay(VDD + a) per edge, OpenSTA against the two transients

Both are accuracy gates. Beside them, with no gate, ``lojit pathcheck`` prints per edge the DC jitter of
the same chain with the source's swing held at the nominal VDD (a clean source) and its excess over the
budget. A clean source drives the first stage harder at VDD − a and helps only the rising input, so a
design with a clean clock source can sit about 1 ps above the budget (design review row 27). The SDC
keeps the STA figure, because a budget must come from STA alone. The test
``tests/test_pathcheck.py::test_clean_source_jitter_against_a_deck_of_our_own`` compares this figure
once with an ``ngspice -b`` deck of our own that drives an explicit PWL of the shape.

``make check`` runs the gates on the default chain of both kits at a = 0.04 V and at a = 0.03 V, where
OpenSTA reads the ``--at`` libraries of 1.77 and 1.83 V and ngspice runs the deck at those supplies, and
``make release`` on the chain of every twin in both kits at every amplitude. ``lojit formats`` maps a
small design of ours (``tests/cases/formats_design.v``) with Yosys and ABC onto every merged library;
``stat -liberty`` must count only cells of that library, and OpenSTA must read the library and the
mapped netlist without a warning.

The planted fault ``tests/faults/vmin_nominal_deck.patch`` simulates every supply below nominal at
the nominal VDD while the library still names the lower supply. Each delay moves by only a few percent,
inside signoff's arcs bound, but the DC jitter of the hd CI chain halves, and ``lojit pathcheck`` fails
on it (the ``[[fault]]`` entry of the hd CI set).

Clock-tree branch
-----------------

Every chain has one input and 20 fF on each net, the load at which the pin capacitance is matched. A
clock tree's nets carry many inputs, so ``lojit branch`` times a branch of one. A source of the kit's
driver shape (20-80% time 0.6 × 60 ps) swings to the supply and drives a clkbuf_8. Its output net and
the output nets of five clkinv_4 levels in series each carry 16 clkinv_4 inputs and 20 fF of lumped
wire. The first input on each net continues the branch and the other 15 each drive 20 fF, and the fifth
level drives 16 clkinv_4 with 20 fF each. The clock period is 4 ns, and every cell sits on one DC
supply.

OpenSTA reads the merged library of each supply with ``set_load`` of 20 fF on every net and times the
path from the first level's input to the fifth level's output for each input edge
(``tcl/branch_sta.tcl``). Any line that OpenSTA prints besides ours fails the run. ngspice runs the
extracted netlists (``lojit/decks/branch.sp``) at a maximum step of 1 ps and reltol 1e-4, and the input
edges of the second period are measured at half the supply on both nets. Both gates of the chains apply:
the timed path at each supply and edge within 10%, and the DC budget, delay at the lowest supply less
delay at the highest, within 10% or 2 ps. ``make branch`` runs both kits at 1.76, 1.80 and 1.84 V and
25 C in CI, and at -40, 25 and 125 C in the release, with hd also at 100 C and 1.80 V, where only the
timed path is held. ``tests/test_branch.py::test_the_branch_delay_matches_a_batch_run_of_its_deck``
compares the measured delays once with ngspice's own ``.meas`` on the same deck.

In the release of 2026-12-21 the branch passes both gates in both kits at every temperature. OpenSTA
reads the path 2.6 to 6.5% fast, and the DC budget from 2.8% short to 2.3% long (report "Pin
capacitance on loaded nets").

Left-out corners
----------------

A cell whose chain misses a gate at a temperature is left out of the written libraries there, so that
no signed-off library holds a cell that we know to be wrong. ``lojit leave-out`` runs after the noise
transients, in ``make gates`` and in ``make release``, on every chain of the set. It reads the reports in
each chain folder: ``pathcheck.json`` and ``pathcheck_TAG.json`` at every temperature of ``sta.json``, and
the ``jitter_A.json`` and ``jitter_A_TC.json`` reports of ``lojit spice`` at every amplitude and
temperature of ``--noise`` and ``--noise-temp``. Each gate row is judged again with the gate's own bound,
and a row misses when its report says so or when its figures lie outside that bound, so a report is
never taken as a pass on its word alone. A report that is missing, cannot be read, lacks a gate of
either edge or is at another temperature or amplitude fails the run with status 2 and one line, and
nothing is written. A figure of ``lojit spice`` that moves at half the step is no gate miss and leaves
nothing out, but it still fails ``lojit spice``.

A miss at temperature T concerns that kit's cell at T, and every merged library of the kit at T
(``build/lib/KIT/lojit_KIT__CORNER.lib`` and those of ``lojit scale --at``) is merged again from its own
single-cell libraries without the cell. The single-cell libraries stay, because the next run of the gates
needs them. The affected chain's ``chain_jitter.sdc`` is written again from ``sta.json`` over the other
temperatures, with a comment that names the one left out and the reason, and it is removed when no
temperature is left. The run writes ``build/leave_out.json`` with the cell, temperature, corners,
libraries and every miss with its measured error, and the worst miss by its share of the bound.

Each left-out cell and temperature stands on ``signoff/pending`` as one row of sign-off's form
``NAME-SET:liberty:CELL/tt_TAG_*/present``, where NAME is the configuration of the kit and temperature
(``sky130hdll_n40C``) and the reason begins "left out by lojit leave-out" and gives the worst miss. Each
run removes the rows of that form that it wrote before and keeps every other line. Every configuration
is named after its set (``name = "sky130hdll_n40C-$set"``), so a row of the release stands for the
release alone. This is needed because sign-off fails a row under which nothing fails, and the CI set
holds few of the release's cells.

In CI a chain gate miss fails ``make gates`` before the leave-out runs, so there the leave-out only
confirms that nothing is left out. The plain-netlist libraries, hd's tt_100C_1v80 and the chain's SDF
files keep a left-out cell, because no chain is timed on them. A noise temperature is judged only where
``sta.json`` times it. An entry of the last record at a temperature that ``sta.json`` no longer times,
because that run left it out, is carried over with one line, and any other noise temperature missing
from ``sta.json`` is refused.

The commands that write or check libraries read the record and say so in one line that names the kit,
the cell, the temperature and the worst miss.

.. list-table::
   :header-rows: 1

   * - command
     - other work asked for
     - the left-out corner alone
   * - ``lojit libs``
     - merges the corners at T without the cell
     - refuses with status 2
   * - ``lojit scale --at``
     - writes the ``--at`` libraries at T without the cell
     - refuses with status 2
   * - ``lojit sta``
     - times the other temperatures
     - refuses with status 2
   * - ``lojit pathcheck``
     - checks the other chains
     - refuses with status 2
   * - ``lojit spice``
     - (one chain and temperature a run)
     - refuses with status 2

A record that cannot be read stops each of them with status 2. A missing record means that the leave-out
has not run, and nothing is left out. ``make check`` and ``make release`` remove the record before they
start, because they judge every corner again. To check a left-out corner by hand, remove
``build/leave_out.json`` and run ``make libs``.

``make release`` signs off last, after the leave-out and the formats check, so that sign-off reads the
libraries as they are released. Every step after the characterisation runs even when an earlier one
misses, and the release fails at the end if any did. A gate that misses still fails CI and the release.
The leave-out keeps the miss out of the libraries, and it does not turn it into a pass.

The test ``tests/test_leaveout.py::test_a_planted_dc_jitter_miss_leaves_the_corner_out`` applies
``tests/faults/dc_jitter_bound_one_percent.patch`` to a copy of the package. The patch sets the DC jitter
bound to 1%, and a made-up chain whose DC jitter lies 3% from ngspice at -40 C then loses its -40 C
corners from the merged libraries and the SDC and gains its row on the pending list. It is not a
``[[fault]]`` of sign-off, because it needs no build.
