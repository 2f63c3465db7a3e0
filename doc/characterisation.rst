Characterisation
================

The characterisation follows the method of "Power Supply Noise Induced Jitter Estimation in High Speed
Clock Tree for Full Chip Timing Analysis" (section "Jitter Calculation and Jitter Model Generation"):
each cell is timed at DC supplies around nominal, and the delay difference between the lowest and the
highest supply later gives the peak-to-peak jitter of a path. This note covers how a cell's Liberty is
made. The clock path, STA and the transient checks are not built yet.

Cells and netlists
------------------

``lojit cells`` confirms that each twin exists in both kits' shipped Liberty, netlist and GDS, reads
its pins, function and timing groups, and writes ``build/cells.json``. The timing groups keep the kit's
own ``related_pin``, ``timing_sense`` and ``when``. Only index values are taken from the kit tables,
never a table value.

Magic reads the kit GDS with the sky130A technology and extracts each cell with coupling and ground
capacitance and no resistance (``tcl/extract.tcl``). The hdll GDS labels some outputs without a pin, so
every label is made a port before extraction. The subcircuit line is then put back in the kit's port
order (``A VGND VNB VPB VPWR X``), and a port missing on either side is an error.

Decks and points
----------------

One ngspice session is opened per cell and temperature through ``libngspice.so``, so the sky130
models load once (12.1 s in the first engine run of 2026-12-19). The deck template is ``lojit/decks/arc.sp``. Every input pin has its
own PWL source, VPB sits on the VPWR net and VNB on VGND, and each output has its own load capacitor.
A point is a set of ``alter`` commands on the supply, the sources and the load, followed by one
transient that holds both input edges (rise, then fall).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - quantity
     - definition
   * - input ramp
     - straight, 0 to the corner's VDD; 20-80% time = index slew × ``slew_derate_from_library``
   * - delay
     - input 50% to output 50% of the corner's VDD
   * - slew
     - output 20% to 80%, divided by the derate
   * - pin capacitance
     - charge drawn from the input source over each edge, divided by VDD, at the first index point
   * - side inputs
     - every state that lets the related pin switch the output in the group's sense (and that ``when``
       allows); the slowest delay and the largest slew over them are written

Crossings come from bisection on a monotone cubic through the two samples that bracket the threshold.
Each edge has a settle window of ramp + 0.2 ns + 25 ns/pF × load after it. The output must sit within
1% of VDD of its rail before the next edge and at the end; otherwise the window doubles, at most three
times, and then the point fails.

The second edge of a point therefore starts from the state that the first edge left, not from the DC
state. A one-off comparison on 2026-12-19 (the CI-sample results of commit 0965bb8 at 1.80 V against
transients that start from the DC state, every point up to 5 fF and 0.3 ns; the script was not kept)
found the buffers, inverters and nand2_2 within 0.2%, but mux2_1's inner nodes are still moving when
its output has settled, and its S arcs read up to 7.4% fast. mux2_1 is left out of
the libraries until every edge starts from its DC state (design review row B-1).

The maximum timestep is ramp/40 or window/4000, whichever is larger, between 0.25 and 4 ps. On the four
corner points of every table, each supply and each side state, the point is run again at half that
step; it is accepted when delay and slew of both edges move by less than 0.1 ps or 0.1%, whichever is
larger. Otherwise the step is halved again, at most three more times, and then the point fails. The
rest of the table runs at the finest step that its corners needed.

ngspice 45 can stop a transient with "timestep too small" where a PWL corner or the stop time falls a
rounding error away from a time point. Such a run is repeated with a 3% smaller step, at most three
times, and the stop time is always placed half a step past a whole multiple of the step. These reruns
are counted in each target's log line. Any other error line, a non-convergence message or an exit
callback fails the point, and a failed point is never filled in: the cell and temperature are not
written and ``build/scale_misses.txt`` names them with the reason.

Cache
-----

``build/cache`` holds what ngspice returned for each point (time, input, output and input current),
compressed, one file per point. The key is the SHA-256 of the deck as sent, with every included file
replaced by the hash of its content (nested includes too), the alter commands, the analysis line, the
temperature, the step and the ngspice version. Figures are never cached; every delay, slew and charge
is measured again from the vectors.

Grids
-----

The kit's 7 × 7 grids leave up to 10.8% between points (hd nand2_2, in the ``make refine`` runs named
in the release report), past signoff's 5% bound.
``make refine`` simulates the centre of every grid cell at 1.80 and 1.70 V and compares it with
bilinear interpolation of the four neighbours. Where a figure misses by more than 2.5% or 1 ps,
whichever is larger, the midpoints of that cell's two intervals join the axes, largest error first, up
to 10 points an axis; this repeats at most twice. The result is committed in ``grids/KIT.json`` with
the worst midpoint error before and after, keyed by related pin, output, sense and ``when``, and every
supply and temperature of a cell uses the same grid. A cell that has refined grids but lacks one of its
groups there fails. Some groups stay above 2.5% where an axis reached its 10-point limit, at most 4.6%
on hd nand2_2, all inside signoff's 5% (the release report lists them). The committed grids also hold
mux2_1's groups, refined with the method that row B-1 faults, for when the cell returns.

Corners and libraries
---------------------

``--vdd-noise 0.02:0.1:0.02`` gives eleven supplies from 1.70 to 1.90 V. A corner is named as the kit
names its files (``tt_025C_1v76``). ``lojit scale`` writes ``build/lib/KIT/CORNER/CELL.lib`` for every
supply of a cell and temperature, and ``lojit libs`` merges each corner's cells under one header into
``build/lib/KIT/lojit_KIT__CORNER.lib``. The header takes units, thresholds, derate and the driver
model from the kit's tt_025C_1v80 header; hd's ``normalized_driver_waveform`` is worked out again for
our ramp on the kit's index. ``max_capacitance`` is the last load index and the area comes from the
kit LEF. Temperatures outside -40 to 125 C are simulated but flagged as extrapolated on the command
line, in the results CSV and in a comment of each Liberty file.
