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
never a table value. Netlist paths in ``cells.json`` are relative to the project, so the later commands
run from any folder.

Magic reads the kit GDS with the sky130A technology and extracts each cell with coupling and ground
capacitance and no resistance (``tcl/extract.tcl``). The hdll GDS labels some outputs without a pin, so
every label is made a port before extraction. The subcircuit line is then put back in the kit's port
order (``A VGND VNB VPB VPWR X``), and a port missing on either side is an error.

Decks and points
----------------

One ngspice session is opened per cell and temperature through ``libngspice.so``, so the sky130
models load once (12.1 s in the first engine run of 2026-12-19). The deck template is
``lojit/decks/arc.sp``. Every input pin has its own PWL source, VPB sits on the VPWR net and VNB on VGND,
and each output has its own load capacitor. A point is a set of ``alter`` commands on the supply, the
sources and the load, followed by two transients, one for each input edge. Each transient starts from
the DC operating point with the input at its starting level and the side inputs in their state, so no
edge carries state from an earlier one.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - quantity
     - definition
   * - input ramp
     - straight, 0 to the corner's VDD or back, from 50 ps; 20-80% time = index slew ×
       ``slew_derate_from_library``
   * - delay
     - input 50% to output 50% of the corner's VDD
   * - slew
     - output 20% to 80%, divided by the derate
   * - pin capacitance
     - charge drawn from the input source from the start to the end of the input ramp, divided by VDD,
       at the smallest load and the index slew nearest 50 ps
   * - side inputs
     - every state that lets the related pin switch the output in the group's sense (and that ``when``
       allows); the slowest delay and the largest slew over them are written

Crossings come from bisection on a monotone cubic through the two samples that bracket the threshold.
The output must sit within 1% of VDD of its starting rail in the DC state, or the point fails at once.
The transient runs for a settle window of ramp + 0.4 ns + 35 ns/pF × load after the ramp has started
and ended, and the output must then sit within 1% of VDD of its final rail. A missing crossing or an
output short of its rail doubles the window, at most three times, and then the point fails.

mux2_1 sets the window constants. Its inner stages and weak output took a quarter of its transients
into doubled windows under the earlier rule of ramp + 0.2 ns + 25 ns/pF × load.
``tools/settle_window.py 1.70`` samples every group of the six cells in both kits at its first, middle
and last index slew and load, every side state and both edges, at 1.70 V: all 432 transients settle
inside the present first window, the closest at 0.99 of it (hdll mux2_1 S to X, 10 ps, 0.5 fF).

The maximum timestep is ramp/40 or window/4000, whichever is larger, between 0.25 and 4 ps. On the four
corner points of every table, each supply and each side state, the point is run again at half that
step; it is accepted when delay and slew of both edges move by less than 0.1 ps or 0.1%, whichever is
larger. Otherwise the step is halved again, at most three more times, and then the point fails. The
rest of the table runs at the finest step that its corners needed.

ngspice 45 can stop a transient with "timestep too small" where a PWL corner or the stop time falls a
rounding error away from a time point. Such a run is repeated with a 3% smaller step, at most three
times, and the stop time is always placed half a step past a whole multiple of the step. Window
doublings, convergence reruns and these reruns are counted apart in each target's log line. Any other
error line, a non-convergence message or an exit callback fails the point, and a failed point is never
filled in: the cell and temperature are not written and ``build/scale_misses.txt`` names them with the
reason.

Pin capacitance
---------------

Charge that flows after the input ramp has ended is not counted, so rise and fall differ by the Miller
charge that the cell draws during each edge. At slow slews almost all of the charge falls inside the
ramp and rise equals fall; at 10 ps the ramp holds 75 to 87% of it. The written value is taken at the
index slew nearest 50 ps (0.0531 ns on every committed grid), because the stages of the clock paths we
time are driven by clock cells with a few to a few tens of femtofarads of load, whose output slews are
of that order. Signoff
compares pin capacitance with the charge of the whole swing within a factor of 1.35; at 0.0531 ns the
whole-swing charge is at most 1.26 times the written value (hdll clkbuf_2 pin A, falling).

The figures of this section come from ``tools/pincap_window.py --vdd 1.80``, run on 2026-12-20 with
the code and grids of commit e2ff041 at the smallest load of each input's first group. The table gives
the written capacitance at 0.0531 ns and its ratio to the kit's own pin capacitance.

.. list-table::
   :header-rows: 1

   * - kit
     - cell
     - pin
     - rise (fF)
     - fall (fF)
     - rise / kit
     - fall / kit
   * - hd
     - clkbuf_2
     - A
     - 2.076
     - 1.916
     - 0.90
     - 0.93
   * - hd
     - clkbuf_8
     - A
     - 3.749
     - 3.518
     - 0.90
     - 0.96
   * - hd
     - clkinv_4
     - A
     - 10.971
     - 10.364
     - 1.01
     - 1.09
   * - hd
     - buf_4
     - A
     - 2.243
     - 2.088
     - 0.89
     - 0.92
   * - hd
     - nand2_2
     - A
     - 4.570
     - 4.280
     - 1.03
     - 0.99
   * - hd
     - nand2_2
     - B
     - 4.509
     - 4.073
     - 1.02
     - 0.97
   * - hd
     - mux2_1
     - A0
     - 1.544
     - 1.496
     - 0.99
     - 0.99
   * - hd
     - mux2_1
     - A1
     - 1.822
     - 1.743
     - 0.97
     - 0.97
   * - hd
     - mux2_1
     - S
     - 3.675
     - 3.300
     - 1.08
     - 1.00
   * - hdll
     - clkbuf_2
     - A
     - 2.195
     - 2.013
     - 0.94
     - 0.99
   * - hdll
     - clkbuf_8
     - A
     - 4.050
     - 3.765
     - 0.95
     - 1.05
   * - hdll
     - clkinv_4
     - A
     - 11.797
     - 10.628
     - 1.04
     - 1.11
   * - hdll
     - buf_4
     - A
     - 2.368
     - 2.202
     - 0.92
     - 0.99
   * - hdll
     - nand2_2
     - A
     - 4.672
     - 4.379
     - 1.05
     - 1.03
   * - hdll
     - nand2_2
     - B
     - 4.782
     - 4.276
     - 1.07
     - 1.01
   * - hdll
     - mux2_1
     - A0
     - 1.582
     - 1.530
     - 1.03
     - 1.04
   * - hdll
     - mux2_1
     - A1
     - 1.853
     - 1.774
     - 1.01
     - 1.01
   * - hdll
     - mux2_1
     - S
     - 3.754
     - 3.422
     - 1.09
     - 1.04

Our own check, ``lojit pincap`` (``make pincap`` in CI), runs a second deck of its own
(``lojit/decks/pincap.sp``) with ngspice in batch mode and ``.meas tran ... integ`` of the source
current over the same window, and compares the written rise and fall capacitance with it within 0.5%.
It runs at hd and hdll buf_4 pin A at 1.76 and 1.84 V, where rise and fall differ by about 7%, more than
four times the bound, so that a swap fails; it refuses a point where they differ by less than 2%.
Signoff's factor of 1.35 would pass both a swap and a factor of 2 at half the written value, so this
bound is ours.

Cache
-----

``build/cache`` holds what ngspice returned for each transient (time, input, output and input current),
compressed, one file per transient. The key is the SHA-256 of the deck as sent, with every included file
replaced by the hash of its content (nested includes too), the alter commands, the analysis line, the
temperature, the step and the ngspice version. Figures are never cached; every delay, slew and charge
is measured again from the vectors.

Grids
-----

The kit's 7 × 7 grids leave up to 10.83% between points (hd nand2_2 A to Y, in the ``make refine``
run named in the release report), past signoff's 5% bound. ``make refine`` simulates the centre of
every grid cell at 1.80 and 1.70 V and compares it with bilinear interpolation of the four neighbours.
Where a figure misses by more than 2.5% or 1 ps, whichever is larger, the midpoints of that cell's two
intervals join the axes, each midpoint once with its largest error, largest error first, up to 10 points
an axis; this repeats at most twice. The result is committed in ``grids/KIT.json`` with the worst
midpoint error before and after, keyed by related pin, output, sense and ``when``, and every supply and
temperature of a cell uses the same grid. A cell that has refined grids but lacks one of its groups
fails. Six groups stay above 2.5% after refinement, and each has reached the 10-point limit on both
axes: hd nand2_2 A to Y (4.60%) and B to Y (4.20%), hd clkinv_4 (3.81%), hdll clkinv_4 (3.94%), and hdll
nand2_2 A to Y (3.98%) and B to Y (3.50%). All stay inside signoff's 5%.

Corners and libraries
---------------------

``--vdd-noise 0.02:0.1:0.02`` gives eleven supplies from 1.70 to 1.90 V. A corner is named as the kit
names its files (``tt_025C_1v76``). ``lojit scale`` writes ``build/lib/KIT/CORNER/CELL.lib`` for every
supply of a cell and temperature, and ``lojit libs`` merges the named cells of each chosen corner under
one header into ``build/lib/KIT/lojit_KIT__CORNER.lib``; any other file in the folder is left out. The
header takes units, thresholds and derate from the kit's tt_025C_1v80 header. hd's
``normalized_driver_waveform`` is worked out again for our ramp on the kit's index, and hdll's
``driver_model : "snps_predriver"`` is not written, because our input is a straight ramp.

``max_capacitance`` is derived per corner from our own tables: the largest load at which the output
slew at the largest index slew stays within the 1.5 ns ``default_max_transition``, by linear
interpolation between load points, never above the last load index. The area comes from the kit LEF.
Temperatures outside -40 to 125 C are simulated but flagged as extrapolated on the command line, in the
results CSV and in a comment of each Liberty file.
