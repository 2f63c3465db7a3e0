Characterisation
================

The characterisation follows the method of "Power Supply Noise Induced Jitter Estimation in High Speed
Clock Tree for Full Chip Timing Analysis" (section "Jitter Calculation and Jitter Model Generation"):
each cell is timed at DC supplies around nominal, and the delay difference between the lowest and the
highest supply later gives the peak-to-peak jitter of a path. This note covers how a cell's Liberty is
made. The clock path, STA and the transient checks are described in the notes on the chain and on
transient jitter.

Cells and netlists
------------------

``lojit cells`` confirms that each twin exists in both kits' shipped Liberty, netlist and GDS, reads
its pins, function and timing groups, and writes ``build/cells.json``. The timing groups keep the kit's
own ``related_pin``, ``timing_sense`` and ``when``. Only index values are taken from the kit tables,
never a table value. Netlist paths in ``cells.json`` are relative to the project, so the later commands
run from any folder.

Magic reads the kit GDS with the sky130A technology and extracts each cell with coupling and ground
capacitance and no resistance (``tcl/extract.tcl``). The hdll GDS labels some outputs without a pin, so
every label is made a port before extraction. The subcircuit line is then put back in the kit's port
order (``A VGND VNB VPB VPWR X``), and a port missing on either side is an error.

``make cells`` also writes the plain netlists (``lojit cells --flavour both``). hd takes the kit's SPICE
subcircuit as it is, and hdll converts its CDL. ``lojit scale --flavour plain`` characterises them into a
tree of their own, ``build/lib/KIT/plain/`` and ``build/results/KIT/plain/``, which ``lojit libs --flavour
plain`` merges, so a plain library never stands where ``lojit sta`` looks for the extracted one. Every
deck connects the subcircuit by position, so before a cell is simulated its netlist must hold the
subcircuit with exactly the kit's port order. A missing netlist, one that cannot be read and one in
another order stop the target with a message that names the file and both orders.

Driver waveform
---------------

Every input that we measure is driven by a real edge, not by a straight ramp. A ramp has another shape
than a cell's output edge of the same 20-80% time: the real edge has longer tails, above all near the
end rail, so tables measured with ramps read every stage after the first too fast. On the release
chains of 2026-12-20 this made OpenSTA's DC jitter 11.6 to 17.5% low on the chains of inverting cells
(design review row B-6).

``lojit driver`` (the first step of ``make refine``) measures the shape of each kit at every temperature
that lojit characterises (-40, 25, 100 and 125 C). The deck template ``lojit/decks/driver.sp`` holds a
chain of six of the kit's clkinv_4 with 20 fF on every stage output, at 1.80 V and the shape's
temperature, driven by a straight 60 ps ramp, the only ramp left in lojit. The shape is the input edge
of stage 3, so two real stages stand between it and the ramp. Each edge is normalised to a share of the
swing against time in units of its own 20-80% time, with time zero at 50%. The rising edge and the
mirrored falling edge are sampled at the same 21 levels and their times averaged, so the shape is
monotonic. The tails are kept until they come within 0.5% of the rails, where the shape meets the rail.

Every characterisation transient, pin capacitance run, ``--at`` library and chain deck at a temperature
uses that temperature's shape, and every library writes it as its ``normalized_driver_waveform``. The
shapes are committed in ``grids/hd_driver.json`` and ``grids/hdll_driver.json``, each under its
temperature and with its deck's hash. Each is also written to ``signoff/KIT_driver_TEMP.toml`` (for
example ``signoff/hd_driver_n40C.toml``), and the sign-off configuration of that kit and temperature
includes it as ``[models] waveform``, since sign-off takes one waveform a configuration. A command asked
for a temperature without a shape stops and names ``make refine``.

The shape moves with temperature. At -40 C the edges have shorter tails than at 25 C, and the falling
edge parts further from the rising one. The figures below come from ``lojit driver --lib hd,hdll`` of
2026-12-21, whose 25 C shapes came out equal to those of the ``make refine`` run of 2026-12-20.

.. list-table::
   :header-rows: 1

   * - kit
     - temperature
     - 10-90% / 20-80%
     - 1% to 99% (20-80% times)
     - largest rise-fall difference
   * - hd
     - -40 C
     - 1.474
     - 2.834
     - 0.45
   * - hd
     - 25 C
     - 1.487
     - 3.148
     - 0.28
   * - hd
     - 100 C
     - 1.500
     - 3.168
     - 0.09
   * - hd
     - 125 C
     - 1.504
     - 3.166
     - 0.08
   * - hdll
     - -40 C
     - 1.476
     - 2.874
     - 0.59
   * - hdll
     - 25 C
     - 1.490
     - 3.236
     - 0.43
   * - hdll
     - 100 C
     - 1.503
     - 3.260
     - 0.25
   * - hdll
     - 125 C
     - 1.507
     - 3.262
     - 0.20

At 25 C the 1% and 99% points lie at -0.877 and +2.271 20-80% times from 50% on hd (-0.873 and +2.363
on hdll), the 0.5% and 99.5% points at -0.894 and +2.700 (-0.889 and +2.801), and the measured 20-80%
times are 67.2 ps rising and 65.3 ps falling (73.7 and 68.0 ps on hdll).

A straight ramp gives 1.33 for the ratio and ±0.83 for the 1% and 99% points. At 25 C the two edges agree
within 0.02 of their 20-80% time from 10% to 80% of the swing and part in the last tail: in hd the rising
edge reaches 98% 0.28 later than the mirrored falling edge, and the falling edge reaches 99.5% 0.21
later than the rising one.

The shape is stretched so that its 20-80% time is the index slew × ``slew_derate_from_library`` and
swings from 0 to the corner's VDD. Input and output slews therefore use the same convention, and a
stage's output slew is the next stage's index slew with the edge shape that the table was measured
with.

Decks and points
----------------

One ngspice session is opened per cell, temperature and worker through ``libngspice.so``, so the
sky130 models load once for each worker. The decks load section ``tt`` of the kit's
``libs.tech/combined/continuous/sky130.lib.spice``, which defines both devices of the hd and hdll cells
(``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8_hvt``) and leaves out the legacy discrete, RF
and SONOS models that section ``tt`` of the combined ``sky130.lib.spice`` adds. The load then takes about
2.4 s instead of 7 to 10 s (``make bench``, see the bench report). The twelve committed samples at
tt_025C_1v80 came out byte for byte the same under both. ``lojit cells`` refuses a netlist with a
device that the section does not define. The deck template is ``lojit/decks/arc.sp``. The shape goes into the deck once, as a B-source ``pwl`` of
(time − t50) / scale for every input pin, padded flat at both ends because a B-source ``pwl`` extrapolates
past its last point. A zero-volt source in series carries the pin current. VPB sits on the VPWR net and
VNB on VGND, and each output has its own load capacitor. A point is a set of ``alter`` commands on DC
sources only (supply, t50, scale, and each input's start and end level) and on the loads, followed by two
transients, one for each input edge. libngspice copies a command into a 1,024-byte buffer and cuts a
longer one without a message (an ``alter`` of a 53-point PWL left hd clkinv_4's input at 1.715 V
instead of 1.76 V), so the engine refuses any command of 1,024 bytes or more, and every point checks
that its input starts and ends at the levels asked for. Each transient starts from the DC operating
point with the input at its starting level and the side inputs in their state, so no edge carries
state from an earlier one.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - quantity
     - definition
   * - input edge
     - the kit's driver shape, 0 to the corner's VDD or back, starting at 50 ps; 20-80% time = index
       slew × ``slew_derate_from_library``
   * - delay
     - input 50% to output 50% of the corner's VDD
   * - slew
     - output 20% to 80%, divided by the derate
   * - pin capacitance
     - the lumped capacitor that gives the kit's clkinv_4 driving 20 fF of wire the same 50% delay as
       the pin, times the pin's slew factor at 1.80 V, in the slowest side state of each edge (section
       "Pin capacitance")
   * - side inputs
     - every state that lets the related pin switch the output in the group's sense (and that ``when``
       allows); the slowest delay and the largest slew over them are written

Crossings come from bisection on a monotone cubic through the two samples that bracket the threshold.
The output must sit within 1% of VDD of its starting rail in the DC state, or the point fails at once.
The transient runs for a settle window of t(20-80) + 0.4 ns + 35 ns/pF × load after the last point of
the input edge, and the output must then sit within 1% of VDD of its final rail. A missing crossing or
an output short of its rail doubles the window, at most three times, and then the point fails.

Most transients settle long before the window ends, so ngspice pauses every 100 accepted time points
(a ``stop after`` breakpoint, then ``resume``) and the run ends at the first pause that meets all of
these:

- the input edge is over and the input sits within 0.01% of VDD of its final level,
- the output has sat within 1% of VDD of its final rail for the last 0.4 ns (the inner-stage allowance
  of the window) and over at least the last 100 points,
- every crossing of the delay and the slew is found.

A pause changes neither the analysis nor its stop time, and the step bound still follows the whole
window. The points before the pause are therefore those of a run to the stop time, and every figure
comes out the same to the last bit. A run that meets the conditions at no pause goes on to its stop
time and is judged as above. Only such a run can meet the "timestep too small" of the stop time that
is described below. The vectors cached for a point end where its run ended, and the cache key names
the rule with its tolerances.

ngspice keeps a ``stop after`` pending when a run ends on the very point of it, and that stop would
pause the next run at its first point, which changes the steps that follow. The engine therefore
starts a run again when its first pause does not fall on the point asked for, and it fails a run
whose pause after a ``resume`` falls anywhere else. A run left at a pause keeps its run record in
ngspice, about 3 kB more a transient than a run to the stop time on a one-node deck.

mux2_1 sets the window constants. Its inner stages and weak output took a quarter of its transients
into doubled windows under an earlier rule of ramp + 0.2 ns + 25 ns/pF × load.
``tools/settle_window.py 1.70`` samples every group of the six cells in both kits at its first, middle
and last index slew and load, every side state and both edges, at 1.70 V. Run on 2026-12-20 with the
driver shape and the grids of commit e2ff041, all 432 transients settle inside the present first window,
the closest at 0.97 of it (hdll mux2_1 S to X, 10 ps, 0.5 fF).

The maximum timestep is t(20-80)/24 or window/4000, whichever is larger, between 0.25 and 4 ps. On the four
corner points of every table, each supply and each side state, the point is run again at half that
step; it is accepted when delay and slew of both edges move by less than 0.1 ps or 0.1%, whichever is
larger. Otherwise the step is halved again, at most three more times, and then the point fails. The
rest of the table runs at the finest step that its corners needed.

ngspice 45 can stop a transient with "timestep too small" where a PWL corner or the stop time falls a
rounding error away from a time point. Such a run is repeated with a 3% smaller step, at most three
times, and the stop time is always placed half a step past a whole multiple of the step. Window
doublings, convergence reruns and these reruns are counted apart in each target's log line. Any other
error line, a non-convergence message or an exit callback fails the point, and a failed point is never
filled in: the cell and temperature are not written and ``build/misses/KIT__CELL__TEMP.txt`` names them
with the reason (``build/misses/plain/`` for the plain netlists). A target that is written again removes
its file, so the folder holds the targets that failed in their last run.

Targets and workers
-------------------

A make target is one kit, cell and temperature at every supply. Its parts are each timing group at
each supply in each side state, and the capacitance of each input at each supply. Every part is
measured from its own DC states, so a part does not
depend on the parts that ran before it in the same session. A worker is one process with one ngspice
session of the target's deck, and it measures parts of its target one after another until none is
left. ``lojit scale`` gives a new worker to a target that has none first, in the order of the targets,
and then to the target with the most parts still queued for each of its workers. The parent collects
the parts and writes the libraries and CSV files in the order that one worker would have measured
them, with the slowest side state at every point and at every pin capacitance, so the files do not
depend on how many workers ran.

Under make every characterisation target runs ``lojit scale --jobs make``. It runs one worker on the
job slot that make gave the recipe and borrows further workers from make's jobserver, the named pipe of
GNU make 4.4 that MAKEFLAGS names in ``--jobserver-auth=fifo:PATH``. A token is read only once it has
lain in the pipe for 2 s with nobody taking it, because make reads one at once whenever it has a target
to start, so a borrowed worker runs only on a core that make would leave idle. The byte that was read
goes back into the pipe as soon as this process runs fewer workers than it holds slots, and every token
still held goes back when ``lojit scale`` stops, interrupted or not. A part that fails ends the other
workers of its target at once. make starts the targets slowest first, so the long targets still run
when the short ones end and take their slots. Without a named-pipe jobserver (``make -j1``, or the
anonymous pipe of an older make) a target runs one worker. Outside make, ``--jobs N`` runs at most N
workers over all the targets given.

Each worker loads the models once for the arc deck and once for each pin circuit that it measures, so
a target with several workers pays several loads; the log line of each target gives its session count
beside its point and transient counts.

``tests/test_scale.py::test_a_target_shared_by_workers_equals_one_worker`` characterises hd nand2_2 at
1.76 V on the corner points of its grids twice from empty caches, with one worker and with two, and
holds every table value within 0.01 ps and every pin capacitance within 1 ppm of each other.
``tests/test_characterize.py::test_combined_states_keep_the_slowest_at_every_point_in_both_orders``
holds the slowest-state rule when the side states of a group come back from different workers.

Pin capacitance
---------------

OpenSTA takes an input pin's ``rise_capacitance`` and ``fall_capacitance`` as the load that the pin
puts on its driving stage, and reads two figures of that stage at the net's load: its 50% delay, and
its 20-80% slew, which times the next stage. We therefore match two lumped capacitors to the real pin,
one on the driving stage's 50% delay and one on its net's 20-80% slew. The deck template
``lojit/decks/pincap.sp`` holds two copies of the kit's clkinv_4 driven by one source. The first drives
the real pin through 20 fF of wire, with the side inputs held in their state and 20 fF on each output of
the cell. The second drives the same 20 fF of wire and a capacitor in place of the pin. The source is
the kit's driver shape at its own 20-80% time for that edge, so the driven net carries the edge that our
tables assume. Both copies run in one transient, and each capacitor is found by its own bisection on the
difference of the two nets' figures.

The delay-matched capacitor is measured at every supply, and the slew-matched one at the kit's nominal
supply of 1.80 V only, which every target measures whether or not it writes that corner. Where the
slew-matched capacitor is the larger there, their ratio is the pin's slew factor for that edge and side
state, and otherwise the factor is 1. The written figure at each supply is the delay-matched capacitor
times the factor, so at 1.80 V it is the larger of the two. The pins file names the measure that sets
each edge, with the nominal figures of both.

The delay-matched capacitor alone counts only the charge that the pin draws before its net crosses 50%.
On a falling edge of clkinv_4 most of the Miller charge flows later, while the net makes the rest of
its slew. With 20 fF of wire and one input this hardly moves the path, but a net that carries 16
clkinv_4 inputs then slews too fast in OpenSTA, and the 16-input branch of ``lojit branch`` (the note on
the clock chain, section "Clock-tree branch") read 10.6 to 12.4% fast on the libraries of commit
a170398 (a run of 2026-12-21). The slew-matched capacitor also counts the charge that flows until the
net has made its slew.

The slew-matched capacitor's own change with the supply is not taken, because on the 20 fF net it grows
about twice as fast as the delay-matched one (hd clkinv_4 falling at 25 C: +2.33% against +1.24% from
1.76 to 1.84 V, in the pins file of the CI sample built from commit d0c3bf3 on 2026-12-21). There the cell switches near the end of its input's slew, and a higher supply moves
more of its Miller charge inside it. On a net of 16 inputs the charge lies inside the slew at every
supply, and the DC budget of such a net follows the slower change. The charge over the whole edge counts
the Miller charge that flows after the slew as well, and reads fanout-one chains slow (report
"Delay-matched pin capacitance").

We chose clkinv_4 and 20 fF because they are the stage that the driver shape comes from: every input in
our tables is driven by that edge, and the clock chains we time are built of stages of that size. The
delay-matched figure moves little with the output load of the cell under test, and the slew-matched one
more, because a cell whose output is lightly loaded switches while its input net is still slewing. At
1.80 V and 25 C hdll clkinv_4 reads as follows with 1, 20 and 50 fF on its output (the deck of this
release with its output loads changed and the capacitors stepped by 0.5 fF, run on 2026-12-21 by a
script that was not committed).

.. csv-table::
   :header: "output load (fF)", "delay-matched rise (fF)", "slew-matched rise (fF)", "delay-matched fall (fF)", "slew-matched fall (fF)"

   "1", "11.65", "13.50", "8.57", "11.22"
   "20", "11.87", "11.19", "8.64", "10.44"
   "50", "12.04", "10.75", "8.68", "10.33"

The bracket starts at 0 and at the wire's 20 fF and doubles up to four times until the pin lies inside
it. Bisection stops when the bracket is narrower than 0.2% of its upper end, or fails after 24 steps,
and each figure is the zero of the line through the bracket's ends. A gap that falls as the
capacitor grows, or a step whose gap lies outside the bracket's, stops the target, and so does a net
that does not pass 90% of the swing after three doublings of the window. Each supply, temperature and
side state of every timing group that the pin drives is measured, and each edge writes the largest
figure over the side states with its state in ``build/results/KIT/CELL__TEMP_pins.csv``.
``capacitance`` is the larger of rise and fall.

The pin circuits share the ngspice session of the cell's arc deck, one circuit a pin, and a point is a
set of ``alter`` commands as in the arc deck. ngspice numbers its loaded circuits newest first, so the
session selects a circuit by its title line each time it changes circuit.

The pins file keeps the whole-edge figure, the charge over the whole input edge divided by the swing,
beside the written one, and ``lojit pincap`` prints its extra delay.

The table gives the written figures at tt_025C_1v80, the measure that sets each edge, the whole-edge
figures of the same run and the ratio to the kit's own pin capacitance, from ``tools/pincap_table.py``
on the release run of 2026-12-21 (report "Pin capacitance on loaded nets"). Every falling edge is set by
the slew, and the rising edges of clkbuf_8, clkinv_4 and nand2_2 A by the delay. The rising figure lies
1 to 11% below the whole-edge one, and the falling figure from 2% above it (hdll mux2_1 A0) to 15%
below it (hdll clkinv_4). Against the kit, the written figures lie between 0.91 and 1.14 of its own.

.. csv-table::
   :header: "kit", "cell", "pin", "rise (fF)", "fall (fF)", "rise by", "fall by", "whole-edge rise (fF)", "whole-edge fall (fF)", "rise / kit", "fall / kit"

   "hd", "clkbuf_2", "A", "2.115", "1.964", "slew", "slew", "2.335", "2.271", "0.92", "0.95"
   "hd", "clkbuf_8", "A", "3.944", "3.656", "delay", "slew", "4.168", "3.825", "0.95", "0.99"
   "hd", "clkinv_4", "A", "10.508", "9.616", "delay", "slew", "11.052", "11.045", "0.96", "1.01"
   "hd", "buf_4", "A", "2.290", "2.155", "slew", "slew", "2.562", "2.291", "0.91", "0.95"
   "hd", "nand2_2", "A", "4.280", "4.156", "delay", "slew", "4.813", "4.811", "0.94", "0.97"
   "hd", "nand2_2", "B", "4.580", "4.107", "slew", "slew", "4.687", "4.590", "0.99", "0.97"
   "hd", "mux2_1", "A0", "1.600", "1.548", "slew", "slew", "1.763", "1.550", "0.99", "1.03"
   "hd", "mux2_1", "A1", "1.896", "1.794", "slew", "slew", "2.137", "1.838", "0.97", "0.99"
   "hd", "mux2_1", "S", "3.868", "3.358", "slew", "slew", "4.071", "3.706", "1.10", "1.02"
   "hdll", "clkbuf_2", "A", "2.293", "2.089", "slew", "slew", "2.492", "2.285", "0.98", "1.03"
   "hdll", "clkbuf_8", "A", "4.394", "3.926", "delay", "slew", "4.440", "4.016", "1.03", "1.09"
   "hdll", "clkinv_4", "A", "11.865", "10.436", "delay", "slew", "12.235", "12.228", "1.05", "1.09"
   "hdll", "buf_4", "A", "2.458", "2.286", "slew", "slew", "2.689", "2.367", "0.96", "1.03"
   "hdll", "nand2_2", "A", "4.736", "4.437", "delay", "slew", "5.183", "5.173", "1.01", "1.04"
   "hdll", "nand2_2", "B", "4.935", "4.398", "slew", "slew", "5.071", "4.940", "1.04", "1.04"
   "hdll", "mux2_1", "A0", "1.655", "1.589", "slew", "slew", "1.773", "1.557", "1.04", "1.08"
   "hdll", "mux2_1", "A1", "1.961", "1.838", "slew", "slew", "2.157", "1.834", "1.01", "1.05"
   "hdll", "mux2_1", "S", "4.075", "3.525", "slew", "slew", "4.237", "3.763", "1.14", "1.07"

``lojit pincap`` is the check. It reads the written figures from our Liberty and the side states, slew
factors and nominal figures from the pins file, and runs the same deck again in batch ngspice with the
figure that it holds, that figure less and more 1%, the other edge's figure and the whole-edge figure,
each behind a copy of the driver. ngspice's own ``.meas`` gives each net's 50% delay and 20-80% slew. At
1.80 V the check holds the written figure on the measure that set it, and at every other supply the
written figure over its slew factor on the delay. By that measure the net into the figure must lie
within 1% of the net into the pin, and the pin's between those into the figure less and more 1%, so that
the figure itself lies within 1% of the one that matches. At 1.80 V the written figure may also read
longer than the pin by the other measure, but not more than 1% shorter. The other edge's figure and the
whole-edge figure are printed beside it, not held to a bound (design review row 36). ``make pincap``
checks hd clkinv_4 and clkbuf_8 at 1.76, 1.80 and 1.84 V and hdll clkinv_4 at 1.80 V. Signoff compares
pin capacitance with its own charge over swing within a factor of 1.35, and every pin of the release
passes it (report "Pin capacitance on loaded nets").

Grids
-----

The kit's 7 × 7 grids leave up to 9.41% between points (hd nand2_2 A to Y, in the ``make refine`` run
of 2026-12-20 with the driver shape), past signoff's 5% bound. ``make refine`` simulates the centre of
every grid cell at 1.80 and 1.70 V and compares it with bilinear interpolation of the four neighbours.
Where a figure misses by more than 2.5% or 1 ps, whichever is larger, the midpoints of that cell's two
intervals join the axes, each midpoint once with its largest error, largest error first, up to 10 points
an axis; this repeats at most twice. The result is committed in ``grids/KIT.json`` with the worst
midpoint error before and after, keyed by related pin, output, sense and ``when``, and every supply and
temperature of a cell uses the same grid. A cell that has refined grids but lacks one of its groups
fails. In that run six groups stay above 2.5% after refinement, and each has reached the 10-point
limit on both axes: hd nand2_2 A to Y (4.36%) and B to Y (4.01%), hd clkinv_4 (2.82%), hdll clkinv_4
(4.08%), and hdll nand2_2 A to Y (3.74%) and B to Y (3.26%). All stay inside signoff's 5%.

Corners and libraries
---------------------

``--vdd-noise 0.02:0.1:0.02`` gives eleven supplies from 1.70 to 1.90 V. A corner is named as the kit
names its files (``tt_025C_1v76``, ``tt_n40C_1v76``, ``tt_125C_1v84``). The release set characterises
every twin of both kits at -40, 25 and 125 C at all eleven supplies, and hd at 100 C and 1.80 V as well,
because the kit ships ``tt_100C_1v80`` and sign-off can then compare our tables with the kit's at a
second temperature. A negative temperature is passed as ``--temp=-40``, which is how every command that
lojit prints spells it. Each kit and temperature is signed off under its own configuration with that
temperature's driver shape: ``sky130hd`` and ``sky130hdll`` at 25 C, ``sky130hd_n40C``,
``sky130hd_125C``, ``sky130hdll_n40C`` and ``sky130hdll_125C``, and ``sky130hd_100C``, whose reference
check compares hd with the kit at tt_100C_1v80. The set picks each configuration's corners and cells. The
CI sample adds clkbuf_8 of both kits at -40 and 125 C and hd clkbuf_8 at 100 C at 1.80 V, and hd
clkbuf_8 at -40 C at 1.76 and 1.84 V as well, for the DC gates of its chain at -40 C.
``lojit scale`` writes ``build/lib/KIT/CORNER/CELL.lib`` for every supply of a cell and temperature, and ``lojit libs`` merges the named cells of each chosen corner under
one header into ``build/lib/KIT/lojit_KIT__CORNER.lib``; any other file in the folder is left out. The
header takes units, thresholds and derate from the kit's tt_025C_1v80 header. Neither kit's driver
model is written (hd names a ramp and hdll Synopsys' predriver). Instead every library writes our own
shape at its temperature as ``normalized_driver_waveform`` named ``lojit_driver``, at the index slews of the kit's
clkinv_4: each row holds the time of each level of the swing from the start of the edge, the shape's
times × index slew × derate. Every cell names it in ``driver_waveform_rise`` and
``driver_waveform_fall``, and every timing group with a ``when``, or one that shares its pin pair
without one, carries an ``sdf_cond``.

``max_capacitance`` is derived per corner from our own tables: the largest load at which the output
slew at the largest index slew stays within the 1.5 ns ``default_max_transition``, by linear
interpolation between load points, never above the last load index. The area comes from the kit LEF.
Temperatures outside -40 to 125 C are simulated but flagged as extrapolated on the command line, in the
results CSV and in a comment of each Liberty file, and ``lojit sta``, ``lojit pathcheck`` and ``lojit
spice`` flag every figure they print from such a library.

The plain netlists are held to the kit's tables by ``signoff/sky130hd_plain.toml`` and
``signoff/sky130hdll_plain.toml`` within the 25% median that sign-off allows a netlist without
parasitics. CI runs both on clkbuf_8 at 1.80 V, and the release set runs both on the six twins at the
CI supplies.

Libraries between characterised supplies
----------------------------------------

A user's droop is rarely a grid value. ``lojit scale --at 1.77,1.83`` writes, for each chosen kit, cell
and temperature, a library at each named supply by linear interpolation in supply between the two
neighbouring characterised libraries, table point by table point, and merges the cells of each such
corner as ``lojit libs`` does. Pin capacitances are interpolated in the same way, and
``max_capacitance`` is derived again from the interpolated tables by the rule above. The header carries
the new supply in ``operating_conditions``, ``voltage_map`` and ``nom_voltage``. Its first comment names
the two corners it lies between and says that it is interpolated, and the neighbours' own comments on
netlist flavour, models and driver shape follow. Each cell names its two neighbour libraries with their
SHA-256. No ngspice run is made at that supply.

The libraries go to a tree of their own, ``build/lib/KIT/at/CORNER/CELL.lib`` and
``build/lib/KIT/at/lojit_KIT__CORNER.lib``, so an interpolated library never replaces a characterised one
(the CI set interpolates 1.78 V, which the release characterises). ``lojit sta`` takes a characterised
library first, and it and ``lojit unseen`` refuse an ``--at`` library whose neighbours have changed or
gone since it was written.

The characterised supplies are those of ``--vdd-noise`` or ``--supplies``, as for ``lojit libs``. A supply
outside their range, a neighbour whose single-cell library is missing or is itself interpolated, and two
neighbours whose cells, pins, timing groups or index grids differ each stop the run with one line and
exit status 2 before anything is written; the missing neighbour's message names the ``lojit scale`` run
that writes it. A supply that is characterised keeps its own library. ``make libs`` writes the CI set's
1.77, 1.78, 1.82 and 1.83 V and the release's ten amplitude midpoints from 1.71 to 1.89 V.

The error of interpolation in supply alone is small on this grid. In a one-off comparison of
2026-12-20 that is not kept as a check, the 1.78 V libraries interpolated between the release's 1.76 and
1.80 V libraries lay within 0.16 of the 5% or 2 ps bound of the characterised 1.78 V tables at every table
point of both kits (worst hd nand2_2 ``cell_fall``, 0.46 ps).

Unseen points
-------------

The unseen-point gate holds what a user reads from an ``--at`` library to ngspice at points that no table
holds. It is an accuracy gate: every delay and slew must lie within 5% or 2 ps, whichever is larger, of
ngspice, and ``make check`` and ``make release`` fail when one does not.

The points are fixed before anything is measured and committed as ``grids/unseen_ci.json`` and
``grids/unseen_release.json``, which ``make points`` writes from the refined grids after ``make refine``.
The supplies are the amplitude midpoints of the characterised supplies (1.78 and 1.82 V in CI, 1.71 to
1.89 V in the release). For every timing group, slews lie a third and loads two thirds of the way along
the first, a middle and the last interval of their index axis, so that no point is one of the interval
midpoints that ``lojit refine`` simulated when it chose the grid. Five pairs are taken: first slew with
first and with last load, middle with middle, and last slew with first and with last load. Values are
rounded to six decimals, which is how ``report_dcalc`` prints the point it looked up. Before anything
runs, ``lojit unseen`` refuses a list that leaves out a midpoint supply, a timing group of the library or
an interval of either axis, a point that sits on an index value, and points that are not those of the
library's own index grid.

The library figure is the consumer's view. One OpenSTA run per kit and supply reads the ``--at`` library
and a netlist with one instance of the cell for every group and point, each with ports of its own, sets
``set_input_transition`` on the related pin and ``set_load`` on the output, and prints
``report_dcalc`` for the group's pin pair together with the pair's timing edges, their sense, condition
and arc delays. The reader refuses any line that it does not know, and it checks that every section was
looked up at the library's supply and at exactly the point asked for, that the sections match the edges
one to one by sense and delay, and that one section only has the group's sense and a condition equal to
its ``when`` over every input state (OpenSTA prints ``A1*!S`` where the library says ``(A1&!S)``). The
test ``tests/test_unseen.py::test_opensta_figures_against_bilinear_by_hand`` compares OpenSTA's figures
on a made library with bilinear interpolation by hand, off the grid in both axes and in the last
interval, with two groups of one pin pair told apart by their condition.

The reference is a direct ngspice run of the same extracted netlist at that supply, slew and load, with
the driver shape, from the DC state and with the half-step check of a table corner, through the deck and
measurements of ``lojit scale``. The slowest side state that the group's ``when`` and sense allow is
kept, as in the tables. A point that fails in ngspice, a missing, garbled, stale or characterised
library, an unread OpenSTA line and a missing figure each fail the gate and never count as a pass. The
report ``build/unseen/NAME.json`` holds every figure with its error and its share of the bound, and the
command prints the worst figure of every kit, cell and supply. A cell that misses at a supply is removed
from that ``--at`` library, which is merged again from the other cells, and the command names it with
its error and exits 1.

The CI list holds 60 points a supply over the twelve timing groups of the five cells of the merged CI
libraries, and the release list 110. A whole path is
held to ngspice on the 1.77 and 1.83 V libraries by the chain gates at a = 0.03 V, described in the note
on the clock chain.
