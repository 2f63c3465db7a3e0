Design review
=============

This table keeps the faults found in the lojit plan, the fix taken for each, and the test or run that
covers it. Rows 1 to 13 come from the first review of the plan. Rows R2-1 to R2-5 come from a second
review of the plan and the specification; each was entered once a reading of the plan showed that it
held. Rows B-1 onwards were found while the characterisation was built. Rows C-1 to C-7, 17 and 18 come
from a review of the landed characterisation core and a run of it as a new user would make it; rows 17
and 18 keep the numbers of the plan's own review table. Rows 23 to 27 come from the plan's third
review, of the change from straight input ramps to a measured driver waveform and of the clock source
that swings with the first stage's supply. Rows U-1 to U-4, S-1, D-1 and C-8 come from a reviewer's read
of the package split, the cached whole-deck transients, ``lojit scale --at``, amplitudes between
characterised supplies and the unseen-point gate. Rows W-1 to W-9 come from a reviewer's read of the
job layer in which a target's parts are shared among workers and borrow make's idle job slots. Rows
E-1 to E-7 come from a reviewer's read of characterisation transients that end at a pause once the
output has settled. Rows T-1 to T-5 come from a reviewer's read of the driver shape measured at each
temperature and the sign-off split by temperature. Rows 28 to 33 come from the plan's fourth review and
a stage measurement after it, rows L-1 to L-8 from a reviewer's read of ``lojit relations``, and rows M-1
to M-12 from a reviewer's read of ``lojit model``. Rows P-1 to P-11 concern the matched pin capacitance, and rows X-1 to X-9 come from a reviewer's read of ``lojit leave-out``. A row
whose part is not built yet names the row of ``signoff/pending`` that carries it until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - severity
     - failing case
     - fix
     - covering test or run
   * - 1
     - serious
     - hdll's header sets ``slew_derate_from_library`` to 0.75. An input edge whose 20-80% time equals the
       index slew is 33% slower than the library means, so hdll delays come out about 14% high and
       signoff's arcs check fails.
     - The input edge's 20-80% time is the index slew times the derate, and measured output slews are
       divided by it. The chain SDC takes 0.6·tr divided by the derate.
     - ``tests/test_driver.py::test_the_stretch_follows_the_derate`` and ``test_the_input_edge_by_hand``
       (the simulated input edge of hd and hdll buf_4 against index slew × derate),
       ``tests/test_measure.py::test_slew_is_divided_by_the_derate``,
       ``tests/test_chain.py::test_sdc_input_transition_follows_the_derate``;
       ``signoff run signoff/sky130hdll.toml`` (arcs) in CI, and its ``[[fault]]`` ramp_ignores_derate, now
       a stretch of the driver shape without the derate, which signoff's arcs check caught in the CI of
       commit f378b84 (hdll clkbuf_2 rise delay at 1.76 V, +7.8% against an allowance of 6.31 ps).
   * - 2
     - serious
     - A SPEF net with only ``*CAP`` leaves OpenSTA's drivers partly unannotated and drops the receiver pin
       capacitance: a 6-stage hd clkbuf_8 path read 4.7% short with no warning.
     - ``*CONN`` with every pin, the wire capacitance on an inner node and a 1 mΩ ``*RES`` to each pin;
       ``lojit sta`` fails on any unannotated driver.
     - ``tests/test_chain.py::test_spef_is_clean_in_opensta_and_loads_are_wire_plus_pin`` and
       ``test_a_net_without_resistors_is_refused``;
       ``tests/test_sta.py::test_an_unannotated_driver_fails_and_leaves_no_figures``; the timed-path gate
       (``lojit pathcheck``) on the CI chains.
   * - 3
     - serious
     - A cache of figures keyed on the deck serves a planted edge-pairing fault, or any later change to the
       measurement code, the stale clean figure.
     - The cache holds only ngspice's vectors, keyed by the deck as sent with include contents hashed, the
       alters, temperature, timestep, analysis line and ngspice version. Every figure is measured again.
     - ``tests/test_cache.py`` (same deck hits, changed include misses, nested include, every key part,
       ``test_figures_are_measured_again_from_cached_vectors`` and
       ``test_a_warm_cache_serves_vectors_and_the_figures_are_measured_again``). ``lojit spice`` and
       ``lojit pathcheck`` cache only the vectors of their whole-deck transients in the same way (row
       B-10); the sink-late ``[[fault]]`` entry in the hd CI set reads them back in a copy of the built
       project, pairs the edges again with the patched pairing and is caught by the mean-latency gate.
   * - 4
     - serious
     - A 1.76 V library simulated at 1.80 V is only 3.4 to 4.7% off, inside the arcs and path bounds, so the
       planted Vmin fault passes the check the plan first named.
     - The Vmin fault is caught by the DC jitter check, where it halves the figure.
     - The ``[[fault]]`` vmin_nominal_deck of the hd CI set (``tests/faults/vmin_nominal_deck.patch``),
       caught by ``lojit pathcheck`` on the hd CI chain while signoff's arcs check passes.
   * - 5
     - serious
     - Jitter transients and the model fit had no measured budget, and CI would pass 60 minutes on 2 cores.
     - Run length, a fixed sample for the half-step check, a small CI fit and committed refined grids, so
       CI never refines.
     - ``.ci/run`` logs each stage's wall time; ``grids/`` is committed and CI reads it. The jitter parts:
       ``lojit:part:spice`` and ``lojit:part:model``.
   * - 6
     - serious
     - DC jitter at -40 C is 16% above 25 C on an hd clkbuf_8 chain, so an uncertainty taken at one
       temperature is short.
     - ``lojit sta`` times every characterised temperature and writes the largest, naming temperature and
       edge; while only 25 C is characterised, ``chain_jitter.sdc`` says that the figure holds at 25 C only.
     - ``tests/test_sta.py::test_worst_over_edges_and_temperatures`` (unequal figures in both orders) and
       ``test_uncertainty_is_the_largest_over_temperatures``. The other temperatures:
       ``lojit:part:temperature-n40C`` and ``lojit:part:temperature-125C``.
   * - 7
     - serious (next release)
     - Two noise domains in anti-phase: the linear sum gives 57 ps where a direct run gives about 6.5 ps.
     - Stages store sensitivity and arrival time and add as phasors per frequency.
     - Not built: ``lojit:part:noise-domains``.
   * - 8
     - minor
     - A path longer than one clock period pairs the wrong sink edge.
     - Pair each sink edge by the nominal DC latency.
     - ``tests/test_jitter.py::test_pairing_of_a_path_longer_than_a_period`` (a 1.3 ns path at 800 MHz).
   * - 9
     - minor
     - The point budget counted the kit's 7 × 7 grid only.
     - A refined axis has at most 10 points, and every target logs its transient count, reruns included.
     - ``tests/test_refine.py::test_choose_points_stops_at_ten``; the counts in the CI log
       (``lojit scale`` prints one line per target).
   * - 10
     - minor
     - With noise and clock both starting at phase 0, the expected maximum at (n+½)·F reads low.
     - Each noise frequency of the relations sweep runs at four phases and keeps the largest.
     - Not built: ``lojit:part:relations`` (see R2-2, which widens the phase rule).
   * - 11
     - minor
     - ``report_checks`` prints two decimals of a ns, 10 ps resolution on a 30 ps jitter.
     - Delays are read at full precision.
     - ``tests/test_sta.py::test_jitter_by_hand`` and ``test_real_default_chain_by_hand`` (the DC jitter
       against a hand sum of per-stage table look-ups, within 0.1%).
   * - 12
     - minor (next release)
     - sg13g2 has no clkbuf or clkinv cells, and its supply pins are VDD and VSS.
     - The kit table names the supply pins; the sg13g2 set is buf_2, buf_8, inv_4, buf_4, nand2_2, mux2_1.
     - Not built: ``lojit:part:sg13g2``.
   * - 13
     - minor
     - hd mux2_1 has four timing groups without ``when``, hdll six with ``when``, so twins matched on the
       ``when`` text find no pair.
     - Twins compare per related pin, output and edge; a split arc compares its slowest state.
     - ``lojit cells`` reads each kit's own groups and ``lojit scale`` writes them as they are; hd's two
       S groups without ``when`` are told apart by ``timing_sense``
       (``tests/test_characterize.py::test_side_states_follow_the_timing_sense``). mux2_1 itself is left
       out for now (row B-1). The twin comparison is not built: ``lojit:part:correlate``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - severity
     - failing case
     - fix
     - covering test or run
   * - R2-1
     - serious
     - ``lojit spice`` caps a run at 128 clock periods. With 1 MHz noise on an 800 MHz clock that is 58
       degrees of the noise, the supply never drops below nominal, and TIE p-p reads about 41% of its true
       value as a normal result.
     - A run always covers at least one full noise period after the warm-up. Where that passes the cap, the
       command stops with an error that points to the DC figure and prints no jitter table.
     - ``tests/test_jitter.py::test_one_mhz_noise_on_an_800_mhz_clock_stops`` and
       ``test_run_length_just_inside_and_just_past_128_periods``;
       ``tests/test_spice.py::test_slow_noise_stops_the_command_with_no_table``.
   * - R2-2
     - serious
     - At 400 MHz with 100 MHz noise, rising edges sit 90 degrees of noise apart, so any run length sees
       the same four phases and TIE p-p can read 29% low (7.6% at 800 MHz). Four fixed phases do not cure it.
     - ``lojit spice``, ``lojit model`` and ``lojit relations`` repeat the run at noise phases that divide the
       edge-to-edge phase step until samples lie at most 22.5 degrees apart, and keep the largest figure.
     - ``lojit spice``: ``tests/test_jitter.py::test_phase_rule`` (two runs at 800 MHz and four at 400 MHz
       with 100 MHz noise) and ``test_phase_rule_leaves_no_gap_above_the_limit``. The model and relations
       parts: ``lojit:part:model`` and ``lojit:part:relations``.
   * - R2-3
     - serious
     - The single-stage model deck drives the cell under test from a clean supply, so the input edge keeps
       full swing under droop and the stage shift can even change sign; the unsigned p-p values then do not
       add up to the path's jitter.
     - The driver shares the tested cell's noisy supply, stage latency runs from the tested cell's input
       crossing to its output crossing, and signed latency shifts are summed.
     - Not built: the rule stands in ``lojit:part:model``.
   * - R2-4
     - serious
     - Two gates (transient against DC, jitter model) took their bounds from the error they judge, and one
       absolute bound covered 1 to 6 stages, so a model returning zero passed on one stage.
     - Both bounds are fixed before any measurement: 10% or 2 ps, whichever is larger, at each stage
       count. An allowance for noise averaging, if any, is derived from path delay and noise frequency.
     - ``lojit spice``: ``tests/test_jitter.py::test_tie_gate_just_inside_and_just_past_ten_percent``,
       ``test_tie_gate_at_the_two_picosecond_floor`` and
       ``test_latency_gate_just_inside_and_just_past_ten_percent``. The model gate: ``lojit:part:model``.
   * - R2-5
     - serious
     - The libraries that set the default budget (-40 C at 1.70 and 1.90 V) are built outside CI, and
       nothing signs them off.
     - ``make release`` runs ``signoff run`` on every corner it writes (``-D set=release``); a corner or
       cell that misses is left out and listed with its measured error. The other temperatures join the
       release set when they are characterised.
     - ``make release`` at 25 C (see the release report in ``doc/results/``); the other temperatures:
       ``lojit:part:temperature-n40C`` and ``lojit:part:temperature-125C``.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - severity
     - failing case
     - fix
     - covering test or run
   * - B-1
     - serious
     - One transient held both input edges, and the next edge started once the output sat within 1% of
       its rail. mux2_1's inner nodes were still moving then, so its S to X negative_unate rise delay read
       up to 7.1% (hd) and 7.4% (hdll) fast at 1.80 V against a transient from the DC state, and
       signoff's arcs check found -6.8% at hd tt_025C_1v90.
     - Every input edge is its own transient from the DC state (row C-1), and mux2_1 is back in both
       libraries.
     - ``make release`` with mux2_1 in both configurations (release report); the CI sample signs mux2_1
       off at 1.80 V in ``signoff/sky130hd_mux2_1.toml`` and ``signoff/sky130hdll_mux2_1.toml``.
   * - B-2
     - minor
     - ngspice 45 stops a transient with "timestep too small" where a PWL corner or the stop time falls a
       rounding error from a time point.
     - The stop time sits half a step past a multiple of the step, and such a run is repeated with a 3%
       smaller step, at most three times, counted in the target's log.
     - Every ``lojit scale`` log line in CI.
   * - B-3
     - minor
     - Magic writes extracted capacitors in an order that changes between runs, which moved figures by
       femtoseconds and changed every cache key.
     - Capacitors are written in sorted order.
     - ``tests/test_netlists.py::test_capacitor_order_does_not_change_the_netlist``.
   * - B-4
     - minor
     - hd mux2_1 has two S to X groups without ``when`` that differ only by sense; keyed on pins and
       ``when`` alone, one grid overwrote the other.
     - Groups are keyed by related pin, output, sense and ``when``; a cell with refined grids that lack
       one of its groups fails.
     - ``tests/test_characterize.py::test_arc_keys_tell_every_kit_group_apart`` and
       ``test_the_kit_index_is_taken_only_without_grids``.
   * - B-5
     - minor
     - Our Liberty has no ``sdf_cond``, so ``write_sdf`` writes no COND and ``read_sdf`` gives every timing
       group of a pin pair the delays of the last IOPATH, so an hdll mux2_1 chain read back a path delay
       other than the Liberty and SPEF figure.
     - The Liberty writer writes ``sdf_cond`` beside each ``when``, and for a group that shares its pin
       pair without one (hd mux2_1's S groups) the one side state its sense allows. ``lojit sta`` writes
       and reads the SDF with the library as written; its earlier library copy is gone.
     - ``tests/test_sta.py::test_sdf_conditions_tell_groups_of_one_pin_pair_apart``,
       ``test_sdf_round_trip_of_conditional_groups`` and ``test_sdf_round_trip_through_groups_of_both_senses``
       (each fails on a copy without ``sdf_cond``);
       ``tests/test_liberty.py::test_driver_waveform_and_sdf_cond_are_written_where_readers_look``.
   * - B-6
     - serious
     - Four release chains of inverting cells (hd and hdll clkinv_4, hd nand2_2, and hdll nand2_2's rising
       input) miss the DC jitter gate, OpenSTA 11.6 to 17.5% below the transient. Stage by stage at
       1.80 V (``tools/stage_delays.py`` on the release chains hd and hdll clkinv_4, hd nand2_2 and hd
       clkbuf_8 of 2026-12-20), the first stage, driven by the clock source's straight ramp, reads within
       3.2 ps of ngspice, and every later stage, driven by its neighbour's real edge, reads 3.9 to 15.1 ps
       fast. The clkbuf_8 chain shows the same at 6 ps a stage but passes both gates. Our tables are
       measured with straight ramps, and a real edge of the same 20-80% time has another shape.
     - Every measured input, the pin capacitance run and the chain's clock source are driven by a real
       edge, the kit's driver shape (``grids/KIT_driver.json``, rows 23 to 27 below), and ``make refine``
       and ``make release`` ran again with it.
     - ``lojit pathcheck`` and ``lojit spice`` on every release chain (``doc/results/release_25C.rst``);
       a chain that still misses stands on ``signoff/pending`` as ``lojit:chain:*``.
   * - B-7
     - minor
     - Yosys 0.69 keeps one interactive ``yosys-abc`` process and talks to it through pipes. In CI on two
       cores it hung with both ends waiting, inside ``synth``'s own ABC step, and the formats check ran
       into its time-out.
     - ``lojit formats`` runs ``synth -noabc`` and maps with ``abc -exe`` naming a wrapper script, so ABC
       runs once per call with a script file.
     - ``tests/test_formats.py`` in CI on two cores.
   * - B-8
     - minor
     - With the driver shape, mux2_1 alone reads 10.84% (hd) and 11.55% (hdll) from the kit's tables at
       tt_025C_1v80 (9.15% and 7.83% with ramps), while the six-cell libraries read 5.99% and 6.44%.
       The shape moves mux2_1's delays by up to +3% (rise) and +7% (fall) at middle slews; its output
       rise is already 16 to 21% slower than the kit at 10 ps input slews, where the edge shape does
       not matter. The CI configuration that held mux2_1 alone at 1.80 V failed signoff's reference
       check on that one cell.
     - The kit median is a library's figure, as in the release set, so the CI configurations
       ``sky130hd_mux2_1`` and ``sky130hdll_mux2_1`` judge all six cells at 1.80 V. mux2_1's own
       median is reported beside the library's. The 16 to 21% output rise of the extracted mux2_1
       netlist against the kit is not explained yet.
     - ``make signoff`` in CI; the per-cell medians in ``doc/results/shaped_release_25C.rst``.
   * - B-9
     - minor
     - With the shaped clock source, four of the 24 release noise transients at a 1 ps step failed the
       half-step check: hdll clkbuf_2 (period p-p +0.270 ps), hdll mux2_1 (+0.263 ps), hd mux2_1 (cycle
       max −0.234 ps) and hdll buf_4 (latency +0.229 ps), against the 0.2 ps bound. At 0.5 ps checked at
       0.25 ps, hdll mux2_1 still moved by 0.28 ps, and a clock source with plain PWL breakpoints moved
       the figures as the B-source did. The inverting chains moved by less than 0.01 ps. At the default
       ``reltol`` of 1e-3, Newton's tolerance of 1.8 mV on a 1.8 V node is worth about 0.06 ps on an
       edge of 30 mV/ps, and six stages add it up.
     - Every chain deck sets ``reltol`` to 1e-4. hdll clkbuf_8 at 0.02 V then moves by 0.006 ps at half
       the step, at twice the CPU time per simulated ns. The step stays 1 ps and the bound 0.2 ps.
     - The half-step check of every ``lojit spice`` run in CI and the release.
   * - B-10
     - minor
     - CI took 49.1 min on 2 cores against the 45-minute target. Sign-off's fault check runs each fault's
       command clean and patched in copies of the built project, so the two clean noise transients, the
       sink-late fault and the pathcheck DC transients were simulated again, about 3 minutes each on
       2 cores, although their decks had not changed.
     - The whole-deck transients of ``lojit spice`` and ``lojit pathcheck`` are kept in the vector cache,
       keyed by the deck as sent with include contents hashed, the analysis line, the probes and the
       ngspice version, as characterisation points are. Figures are measured again from the vectors. The
       cache folder is made absolute, because workers run in folders of their own, and a relative one is
       refused.
     - ``tests/test_cache.py::test_a_whole_deck_transient_is_read_back_from_the_cache``,
       ``test_another_deck_or_probe_list_is_simulated_again``,
       ``test_a_relative_cache_folder_is_refused`` and
       ``test_the_commands_give_workers_an_absolute_cache_folder``. ``.ci/run`` on a clean clone of
       dc7552d with an empty HOME under ``taskset -c 0,1`` took 2349 s (39.2 min), the unseen-point gate
       and the chains at a = 0.03 V included; sign-off's faults took 59 s (hd) and 230 s (hdll) against
       998 s and 976 s before.
   * - B-11
     - minor
     - argparse reads ``--temp -40,125`` as two options, so a Makefile line or a printed command that
       passed a list with a negative temperature after a space stopped with "expected one argument".
     - The Makefile and every command that lojit prints spell it ``--temp=-40``.
     - ``tests/test_scale.py::test_a_negative_temperature_is_spelt_so_that_argparse_reads_it``; the CI
       sample's -40 C targets.
   * - B-12
     - serious
     - ``lojit scale --flavour plain`` wrote ``build/lib/KIT/CORNER/CELL.lib``, the path of the extracted
       library, so a plain run would have replaced the libraries that ``lojit sta`` times and sign-off
       holds to the extracted netlists.
     - Plain libraries and results go to ``build/lib/KIT/plain/`` and ``build/results/KIT/plain/``, and
       ``lojit libs --flavour plain`` merges them there.
     - ``tests/test_characterize.py::test_plain_libraries_lie_apart``; the CI plain configurations.
   * - B-13
     - serious
     - The deck connects a cell's subcircuit by position in the kit's port order. A plain netlist in
       another order, as a converted CDL can be, would be measured with its pins swapped and no error.
     - Every target reads the subcircuit's ports first and stops when they differ from the kit's order,
       naming the file and both orders. All twelve plain and twelve extracted netlists match.
     - ``tests/test_characterize.py::test_a_netlist_in_another_port_order_or_garbled_fails`` and
       ``test_a_missing_netlist_fails``.

Chain and STA plan
------------------

Rows 14 to 16 and 19 to 22 of the plan's second review table concern the clock chain, STA and
``lojit spice``, built now. Row 18 stands in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - severity
     - failing case
     - fix
     - covering test or run
   * - 14
     - serious
     - mux2_1's A0 to X falls about 0.1 ns slower than it rises at 20 fF, so six stages at 800 MHz swallow
       the low phase and ``clk_out`` never toggles, while OpenSTA reports a delay.
     - ``lojit chain`` computes the high and low phase at every stage output from the STA arrivals of both
       edges and refuses, with status 2, a chain in which a phase falls below twice the stage's output
       transition as the library gives it. The release chains of mux2_1 run at 400 MHz (hd) and 333 MHz
       (hdll).
     - ``tests/test_chain.py::test_pulse_rule_on_six_mux_stages``, ``test_pulse_limit_just_either_side``
       and ``test_real_mux2_1_pulse_rule`` (refused at 800 MHz in both kits, accepted at the release
       clocks); the release chains.
   * - 15
     - serious
     - A flat 10% between TIE p-p and the DC figure fails long paths whose stages see the noise at
       different phases (a 2.5 ns mux2_1 path reads 10 to 13% below DC with exact models), and a fixed
       0.90 V sink threshold adds 2 to 5 ps.
     - The transient is compared with the TIE that STA predicts, each stage's DC jitter weighted by the
       noise phase at its STA arrival; sink edges are taken at 50% of the last stage's supply at that
       instant. The SDC keeps the DC figure.
     - ``tests/test_jitter.py::test_two_equal_stages_half_a_noise_period_apart_cancel``,
       ``test_stages_at_one_arrival_give_the_dc_figure`` and ``test_stages_a_quarter_period_apart``;
       ``tests/test_spice.py::test_run_figures_on_a_made_waveform``; the gate on the CI chains.
   * - 16
     - serious
     - hd mux2_1's A0 to X has no ``when``, so its library holds the slowest state (A1 = 1), while a chain
       that tied A1 to 0 ran 6.8% faster per falling stage.
     - Side inputs are tied to the state that the written arc was measured in: its ``when``, or for a group
       without one the slowest state in our results at the index point nearest the chain's operating
       point. ``chain.json`` records it, and ``lojit sta`` checks that OpenSTA times exactly that arc.
     - ``tests/test_chain.py::test_slowest_state_in_the_results_is_tied``,
       ``test_state_check_catches_a_wrong_tie`` and
       ``test_real_hd_mux2_1_ties_the_slowest_state_of_the_results``.
   * - 19
     - minor
     - ``write_sdf`` keeps 3 digits, and the read-back path lost 0.71 ps against a 0.1 ps bound.
     - ``write_sdf -digits 6``; each SDF is read back into a fresh OpenSTA and must give the Liberty and SPEF
       path delay within 0.1 ps.
     - ``tests/test_sta.py::test_sdf_delay_just_either_side_of_the_bound`` and the round trip of every
       ``lojit sta`` run.
   * - 20
     - minor
     - With ``*D_NET`` only on stage outputs, OpenSTA reports ``clk_in`` unannotated.
     - A zero-capacitance ``*D_NET`` for ``clk_in``.
     - ``tests/test_chain.py::test_spef_is_clean_in_opensta_and_loads_are_wire_plus_pin`` (a clean
       annotation report).
   * - 21
     - minor
     - Pairing by nominal latency absorbs a whole-period shift of the sink edge list, so a sink-late patch
       that shifts the list is neither a bug nor caught.
     - The planted fault offsets the pairing index itself.
     - ``tests/faults/sink_one_period_late.patch`` and its ``[[fault]]`` entry in the hd CI set, caught by
       the mean-latency gate; ``tests/test_jitter.py::test_a_sink_paired_one_period_late_fails_the_latency_gate``.
   * - 22
     - minor
     - With the rising edge's t_0 and L_nom, hd clkbuf_8's falling edges pair one period late.
     - t_0 and L_nom are taken for each edge apart.
     - ``tests/test_jitter.py::test_rising_and_falling_edges_are_kept_apart``; the CI chains.

Review of the landed core
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - severity
     - failing case
     - fix
     - covering test or run
   * - C-1
     - serious
     - With both edges in one transient, hdll clkbuf_8 at 10 ps and 0.5 fF read its second edge 0.19% fast
       at 1.80 V and 0.33% fast at 1.70 V against a transient from the DC state, a bias that goes straight
       into delay(Vmin) − delay(Vmax); mux2_1's S arcs read up to 7.4% fast. mux2_1 also spent about a
       quarter of its transients on doubled settle windows.
     - Each input edge is its own transient from the DC operating point, with the input at its starting
       level and the side inputs in their state. The output must start within 1% of VDD of its rail and
       end there; the first window is ramp + 0.4 ns + 35 ns/pF × load, and with the driver shape
       t(20-80) + 0.4 ns + 35 ns/pF × load after the shape's last point.
     - ``tests/test_failure_rules.py``; ``tools/compare_libraries.py`` on the 1.80 V libraries before and
       after (hdll clkbuf_8 cell_fall moved by +0.19%, every other table of the five cells by 0.04% or
       less); ``tools/settle_window.py 1.70`` (all 432 sampled transients settle inside the first
       window, 0.97 of it at most with the driver shape) and the window doublings logged by
       ``make release``.
   * - C-2
     - serious
     - The pin capacitance charge window ended when the output had settled, while an inner node still
       moved: hd buf_4 read 2.544 fF fall against 2.580 fF rise at 1.80 V, and hdll buf_4 at 1.70 V read
       2.583 fF where the settled value is 2.724 fF.
     - Charge drawn from the input source over the input edge, divided by VDD, at the smallest load and
       the index slew nearest 50 ps; with the driver shape the window holds the whole edge, tails
       included. An own check compares the written values with an own ``.meas`` deck within 0.5%
       (row 17), whose input is a plain PWL through the shape's points.
     - ``make pincap`` in CI; ``tests/test_pincap.py``; ``tools/pincap_window.py`` for the window and slew
       (``doc/characterisation.rst``).
   * - C-3
     - serious
     - Three changes to ``lojit/library/characterize.py`` left all 351 tests passing: a point that never converges
       returning its last coarse result, both settle checks deleted, and the fastest side state kept. The
       cache test used no ``VectorCache``.
     - Stub-deck tests of every failure rule, and a real round trip through ``VectorCache``.
     - ``tests/test_failure_rules.py`` (``test_a_point_that_never_converges_fails_after_the_last_halving``,
       ``test_an_output_short_of_its_rail_fails_the_point``,
       ``test_an_output_that_does_not_start_at_its_rail_fails_the_point``,
       ``test_a_short_window_doubles_until_the_output_settles``,
       ``test_a_missing_crossing_fails_after_the_last_doubling``, ``test_the_slowest_side_state_is_kept``);
       ``tests/test_cache.py::test_a_warm_cache_serves_vectors_and_the_figures_are_measured_again``.
   * - C-4
     - serious
     - After a change to the package or the deck template, ``make -n scale`` printed "Nothing to be done",
       so ``make check`` signed off and ``make samples`` committed libraries of the old code. ``lojit libs``
       merged every ``*.lib`` of a corner folder, a left-over cell included.
     - Stamps depend on every package source, deck template and ``pyproject.toml``. ``lojit libs`` merges
       exactly the named cells at the chosen corners, and a missing one is an error.
     - The Makefile's stamp rule; ``tests/test_scale.py`` (``test_libs_*``, a stray left-over cell).
   * - C-5
     - minor
     - ``max_capacitance`` was the last load index, the kit's value, where our own tables give output slews
       of 1.54 to 1.64 ns at 1.76 V, past the 1.5 ns ``default_max_transition``. The hdll header kept
       ``driver_model : "snps_predriver"`` although our input was a straight ramp.
     - ``max_capacitance`` is derived per corner from our tables. No kit driver model is written; each
       library writes our own driver shape as ``normalized_driver_waveform``, named by every cell's
       ``driver_waveform_rise`` and ``driver_waveform_fall``.
     - ``tests/test_failure_rules.py`` (``test_max_capacitance_*``, just past the limit and both orders);
       ``tests/test_liberty.py::test_header_reads_back``; ``tests/test_kitlib.py::test_kit_headers``;
       ``tests/test_driver.py::test_shape_libraries_and_configurations_agree``.
   * - C-6
     - minor
     - ``lojit refine`` counted a midpoint once per table, load and supply, so duplicates used up the free
       places of an axis: a 7-point axis with room for 3 grew to only 8 points.
     - Each midpoint counts once, with its largest error, and the log names what limits a group that
       stays above 2.5%.
     - ``tests/test_refine.py``; the ``make refine`` log (release report).
   * - C-7
     - minor
     - As a new user met it: Ctrl-C let queued targets run on; a failing ``lojit cells`` replaced a good
       ``cells.json`` and a later ``lojit scale`` ran 0 of 0 targets; no progress was shown; files were
       written 0600; ``--jobs -3``, an unknown flavour, a missing grids file and a missing cells file gave
       no clear message; ``--help`` went to stderr; cache hits were counted as transients; netlist paths
       depended on the current folder.
     - Each is fixed: workers stop on an interrupt with status 130; output is written through temporary
       files and only on success; zero targets is an error; each target reports as it ends and every 200
       points; Liberty is written 0644; bad arguments exit 2 with one line; hits are counted apart;
       netlist paths are resolved against the project.
     - ``tests/test_cli.py``, ``tests/test_scale.py``, ``tests/test_cells.py``.
   * - 17
     - serious
     - A 5% pin capacitance check passes a swap of rise and fall, which differ by only 2.9 to 6.6% in the
       ramp window, and the 1.70 and 1.90 V libraries are not built in CI.
     - 0.5% against a second simulation at the CI sample's outer supplies (1.76 and 1.84 V), at hd and
       hdll buf_4 pin A, where rise and fall differ by more than four times that. The check refuses a point
       where they differ by less.
     - ``make pincap`` in CI; ``tests/test_pincap.py`` (a factor of 2 and a swap fail, and a real ngspice
       run of a leaky pin whose swap fails).
   * - 18
     - serious
     - CI after the chain and jitter work was estimated at 42 to 54 minutes on 2 cores against a
       45-minute target, with mux2_1 at three supplies about 35 CPU-minutes.
     - mux2_1 joins CI at 1.80 V only, under its own configuration; CI time is measured on a clean clone on
       2 cores after each work item.
     - The CI log's stage times on 2 cores: 12 min 56 s with mux2_1 at 1.80 V (release report), and 28 min
       18 s with the chains, noise transients and four planted faults (first-release report).

Third review: a real input edge
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - severity
     - failing case
     - fix
     - covering test or run
   * - 23
     - serious
     - libngspice copies each command into a 1,024-byte buffer and cuts a longer one without a message. An
       ``alter`` of a 53-point PWL left hd clkinv_4's input at 1.715 V instead of 1.76 V, and the point
       would have been measured, written and cached.
     - The shape goes into each deck once, as a B-source ``pwl`` on a normalised time axis padded flat at
       both ends, and a point alters only DC sources (supply, t50, scale, each input's levels). The
       engine refuses any command of 1,024 bytes or more, and every point checks that its input starts
       and ends at the levels asked for, within 0.01% of VDD.
     - ``tests/test_driver.py::test_commands_of_1024_bytes_are_refused`` (a 1,023-byte command passes
       intact, a 1,024-byte one is refused); ``tests/test_failure_rules.py::test_an_input_off_its_levels_fails_the_point``;
       every ``lojit scale`` point in CI and the release.
   * - 24
     - serious (next release)
     - The model's driver sat on a clean supply, so its table would hold a quarter of the figure.
     - The model's driver shares the tested cell's noisy supply, with sensitivities to its own supply and
       its input's swing.
     - Not built: ``lojit:part:model``.
   * - 25
     - minor
     - The real edge runs from −0.88 to +2.3 of its 20-80% time, not ±0.83. At a phase of two transitions
       an hd clkinv_4 pulse peaked at 94% of the swing, and a long ``--tr`` let source edges overlap.
     - The pulse rule asks for the shape's count of output transitions (3 in both kits) and ``lojit
       chain`` refuses a ``--tr`` whose source edges overlap; both limits come from the shape file. The
       mux2_1 release chains run at 3 ns (hd) and 4 ns (hdll), and hdll nand2_2's at 1.6 ns.
     - ``tests/test_chain.py::test_source_edges_just_apart_and_just_overlapping``,
       ``test_phase_just_either_side_of_three_transitions``, ``test_the_count_of_transitions_comes_from_the_shape``
       and ``test_a_missing_or_garbled_shape_writes_nothing``; the release chains.
   * - 26
     - minor
     - ``lojit spice`` took input edges at a fixed 0.90 V while the source swings with VPWR_1, which moves
       each input time by about 0.65 ps with the noise.
     - Input edges are taken at half of VPWR_1 at that instant, in the DC checks and the transients
       alike, and the source swings with VPWR_1 in both.
     - ``tests/test_spice.py::test_run_figures_on_a_made_waveform`` (a source that follows its supply) and
       ``test_noise_on_vpwr_1_reaches_the_clock``;
       ``tests/test_chain.py::test_real_deck_at_one_dc_supply_swings_to_it``.
   * - 27
     - minor
     - A clean (fixed-swing) source helps only the rising input, so a design with a clean clock source
       can sit about 1 ps above the budget on the falling edge.
     - ``lojit pathcheck`` prints the clean-source DC jitter of each edge with its excess over the budget,
       without a gate. The SDC keeps the STA figure.
     - ``tests/test_pathcheck.py::test_clean_source_rows_beside_the_gates``, ``test_clean_source_excess_is_no_miss``
       and ``test_clean_source_jitter_against_a_deck_of_our_own`` (against a second simulation with an
       explicit PWL source); the clean-source column of the release report.

Review of libraries at any supply
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - severity
     - failing case
     - fix
     - covering test or run
   * - U-1
     - serious
     - The unseen points sat halfway along index intervals, which are the very midpoints that ``lojit
       refine`` simulated at 1.80 and 1.70 V and held to 2.5% or 1 ps when it chose the grid, so only the
       supply was unseen. The three diagonal pairs never met a large slew with a small load.
     - Slews a third and loads two thirds of the way along their intervals, in five pairs: first slew with
       first and last load, middle with middle, last slew with first and last load. ``make points`` wrote
       both lists again.
     - ``tests/test_unseen.py::test_points_lie_off_the_midpoints_in_the_first_a_middle_and_the_last_interval``
       and ``test_a_point_list_that_misses_an_interval_fails``; the CI gate and the release report.
   * - U-2
     - serious
     - ``lojit scale --at`` wrote into ``build/lib/KIT/CORNER/``, where characterised libraries live. CI
       interpolates 1.78 V, which the release characterises, so ``make check`` after ``make release``
       would replace the release's 1.78 V libraries while its stamps stayed valid, and a later ``--at``
       would interpolate an interpolation.
     - ``--at`` libraries go to ``build/lib/KIT/at/``. A neighbour that is itself interpolated is
       refused, and ``lojit sta`` takes a characterised library first.
     - ``tests/test_interpolation.py::test_a_characterised_library_at_that_supply_is_left_as_it_is`` and
       ``test_an_interpolated_neighbour_is_refused``.
   * - U-3
     - minor
     - The gate took any point strictly between index points, so a list edited to sit 1 fs beside an
       index value, where interpolation error vanishes, would pass.
     - The listed points must equal those that the library's own index grid gives.
     - ``tests/test_unseen.py::test_a_point_list_that_leaves_something_out_fails`` (a point moved to
       0.010001 ns).
   * - U-4
     - minor
     - No test held the wiring of library and ngspice figures in ``lojit unseen`` or its verdict, and a
       cell that missed stayed in the written library.
     - A cell that misses at a supply is removed from that ``--at`` library, which is merged again, and
       named with its error.
     - ``tests/test_unseen.py::test_a_figure_just_inside_the_bound_passes`` (4.99%) and
       ``test_a_figure_just_past_the_bound_fails_and_leaves_the_cell_out`` (5.01%).
   * - C-8
     - minor
     - ``lojit spice`` and ``lojit pathcheck`` gave their workers the relative path ``build/cache``, and
       a worker runs in its own run folder, so the vectors went under ``build/run/NAME/build/cache``.
     - Row B-10: an absolute cache folder, and a relative one refused.
     - See row B-10.
   * - S-1
     - minor
     - ``lojit sta`` took the characterised range from the default grid of 1.70 to 1.90 V, so in CI
       ``--amplitude 0.05`` proposed a ``lojit scale --at 1.75,1.85`` that ``lojit scale`` refuses.
     - The range is that of the cell's characterised libraries on disk, and the proposed ``--at`` run
       names them with ``--supplies``.
     - ``tests/test_sta.py::test_an_amplitude_without_libraries`` and
       ``test_an_amplitude_between_characterised_supplies_uses_at_libraries``, which runs the proposed
       command as printed.
   * - D-1
     - minor
     - An ``--at`` library dropped its neighbours' record of flavour, models and driver shape, and a
       neighbour characterised again later left it stale without a sign.
     - The neighbours' comments are kept, each cell names its neighbours with their SHA-256, and
       ``lojit sta`` and ``lojit unseen`` refuse a library whose neighbours changed or went missing.
     - ``tests/test_interpolation.py::test_each_cell_names_its_neighbours_by_hash``,
       ``tests/test_sta.py::test_an_amplitude_between_characterised_supplies_uses_at_libraries`` and
       ``tests/test_unseen.py::test_a_stale_library_fails``.

The same read found the package split to be moves only, with the engine importing nothing above it, the
library never importing the clock path and nothing importing ``lojit/cli.py``. ``lojit/library/driver.py``
still imports ``lojit/library/scale.py`` inside a function while ``scale`` imports ``driver`` at the top;
that loop inside the library was left as it was.

Review of targets shared among workers
--------------------------------------

The reviewer read the change three times without running it, once each for ordinary operation, for
limits, errors and mode changes, and for budgets. Ordinary operation held: the assembled tables, rows
and pin capacitances follow the single-worker order and rules, and the planted Vmin fault still
simulates the lower supplies at nominal VDD.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - severity
     - failing case
     - fix
     - covering test or run
   * - W-1
     - serious
     - A token went back only with the worker that had borrowed it. When the worker on make's own slot
       ended first, its slot stayed unused while a borrowed token was still held, so a core idled for the
       rest of the long target.
     - Tokens are counted, not tied to a worker: whenever a worker ends, tokens go back until this process
       holds one slot for each worker that runs.
     - ``tests/test_jobserver.py::test_the_token_goes_back_when_the_slot_of_make_ends_first``.
   * - W-2
     - serious
     - The per-target log line with points, transients, cache hits and reruns (window doublings, step
       retries) was lost, and the progress callback was never set in a worker. The summary's seconds ran
       from the start of ``lojit scale``.
     - ``lojit scale`` prints the line from the counts of every part, with the target's session count and
       its workers' seconds, and each worker logs its progress. A target's seconds run from its first part.
     - ``tests/test_scale.py::test_scale_reports_each_target_as_it_ends``.
   * - W-3
     - minor
     - After a part failed, the target's other workers finished their current parts, minutes each for
       mux2_1, while still holding tokens.
     - The first failure ends the target's other workers at once, and their tokens go back.
     - ``tests/test_jobserver.py::test_a_failed_part_ends_the_other_workers_of_its_target_at_once`` and
       ``test_a_failed_part_ends_its_target_only``.
   * - W-4
     - minor
     - Every ``lojit scale`` with queued parts raced make for a returned token, so make's own queued
       targets could stall behind a borrowed worker that costs a second model load.
     - A token is borrowed only after it has lain unclaimed in the pipe for 2 s; make reads one at once
       when it has a target to start.
     - ``tests/test_jobserver.py::test_a_token_that_make_takes_within_the_grace_is_left_to_make`` and
       ``test_an_idle_token_is_taken_after_the_grace``.
   * - W-5
     - minor
     - The new test of a shared target against one worker runs hd mux2_1 twice from empty caches, which the
       CI budget did not hold.
     - The test takes two workers and hd nand2_2, whose two groups go to the two workers, and a unit test
       holds the slowest-state rule across workers in both orders.
     - The stage times of ``.ci/run``;
       ``tests/test_characterize.py::test_combined_states_keep_the_slowest_at_every_point_in_both_orders``.
   * - W-6
     - minor
     - Every target wrote ``build/scale_misses.txt`` through the same temporary name, so with targets side
       by side the last writer won and a failed target's line could vanish, or a rename failed a target
       whose libraries were written.
     - One file per failed target in ``build/misses/``, removed when the target is written again.
     - ``tests/test_scale.py::test_scale_failed_target``.
   * - W-7
     - minor
     - MAKEFLAGS was split like a shell line, so a quote in a variable given to make (``NOTE="it's"``) failed
       every characterisation target.
     - MAKEFLAGS is split on blanks, and the variables after its lone ``--`` are not read.
     - ``tests/test_jobserver.py::test_assignments_after_the_options_are_not_read``.
   * - W-8
     - minor
     - The ``-j`` default misfired: make before 4.4 leaves ``-j`` out of MAKEFLAGS while parsing, ``make
       clean libs`` ran the removal beside the build, and an empty ``JOBS`` gave an unlimited ``-j``.
     - The Makefile stops on make before 4.4 and adds no ``-j`` with ``clean`` among the goals or an empty
       ``JOBS``.
     - ``tests/test_makefile.py``.
   * - W-9
     - minor
     - With the grids read before any worker starts, one cell missing from the grids stopped a run of
       several targets by hand with exit status 2, where before that target alone failed.
     - A target that cannot be planned fails alone and is listed with the others.
     - ``tests/test_scale.py::test_a_target_that_cannot_be_planned_fails_alone``.

Review of transients that end early
-----------------------------------

The reviewer read the change three times, once each for ordinary operation, for limits and mode
changes, and for figures that could differ from a run to the stop time. Short ngspice probes of a
single process were run on an RC deck. Ordinary pauses held: runs paused every 3, 50 and 300 points
gave the points of a run to the stop time, since ngspice's first step, saved step and final breakpoint
depend only on the stop time. The crossings of a run that ends early use the same samples and slopes,
the pin capacitance is taken over the same input edge, and the step bound and the convergence and
"timestep too small" reruns keep their rules.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - severity
     - failing case
     - fix
     - covering test or run
   * - E-1
     - serious
     - A run that ends on the very point of its ``stop after`` leaves that stop pending in ngspice. The
       next run paused at its first point, which changed its steps (a run of 1,014 points ended with
       1,011), and a plain run after it returned one point with no error.
     - A run whose first pause falls on another point than asked is started again, since that pause
       used the stop up. A pause after ``resume`` on another point fails the run, as does a run that
       ends short of its stop time without a pause. A check every 1 or 2 points is refused.
     - ``tests/test_characterize.py::test_a_run_ends_at_the_first_check_that_passes_with_the_points_of_a_whole_run``
       (a paused and a plain run after a run that ended on its stop, each equal to a whole run).
   * - E-2
     - minor
     - A run that ends early never meets the "timestep too small" that ngspice 45 can give at the stop
       time, so such a point keeps its first step where before it was rerun at a 3% smaller one.
     - Stated in the characterisation notes. None of the 15 targets of the CI characterisation run
       just before this change had such a rerun (0 in each target's log line).
     - ``tests/test_characterize.py::test_a_run_that_ends_early_never_meets_a_failure_at_its_stop_time``.
   * - E-3
     - minor
     - The output had to sit in the 1% band for only the last 100 points, about 4 × t(20-80) at the
       finest step. An output that moved again later, as a slow inner stage could make it, would have
       passed where the old window caught it at its end.
     - The output must also sit in the band for the last 0.4 ns, the inner-stage allowance of the
       window.
     - ``tests/test_failure_rules.py::test_the_output_sits_at_its_rail_for_the_inner_stage_time`` and
       ``test_the_output_sits_at_its_rail_over_the_last_check_of_points``.
   * - E-4
     - minor
     - ``cap_run``, the charge to the end of the run, became the charge to the early end, while
       ``tools/pincap_window.py`` prints it as the charge over the whole window.
     - ``measure_edge`` takes ``whole_run``, and the tool asks for whole runs.
     - ``tests/test_failure_rules.py::test_a_point_offers_its_runs_an_early_end_and_a_whole_run_does_not``.
   * - E-5
     - minor
     - The cache key named only the check interval, while vectors cut early also depend on the settle
       and swing tolerances.
     - The key holds the whole rule with those values. The header's thresholds stay out of it, because
       every threshold between 1% and 99% of the swing is crossed before a run may end, and a changed
       measurement must still be taken again from cached vectors.
     - ``tests/test_failure_rules.py::test_the_rule_of_an_early_end_is_in_the_cache_key``.
   * - E-6
     - minor
     - A run left at a pause keeps its run record. The reviewer measured 63 kB against 32 kB a
       transient on a 300-node RC ladder, and on a one-node RC deck we measured about 5 kB against 2 kB.
     - Left as it is. A release target of about 10,000 transients on a cell deck stays well inside the
       memory of a worker. The characterisation notes give the figure.
     - None.
   * - E-7
     - minor
     - The change arrived in one working tree with the model-library switch and the CI samples.
     - Separate commits.
     - The history of issue 18's commits.

Driver shape at each temperature
--------------------------------

A reviewer read the change by which ``lojit driver`` measures a shape at every characterised
temperature, each transient, pin capacitance run, ``--at`` library and chain deck takes its own
temperature's shape, and the sign-off configurations are split by kit and temperature.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - severity
     - failing case
     - fix
     - covering test or run
   * - T-1
     - serious
     - The CI's ``scale --at`` run of hd clkbuf_8 at -40 C was assigned with ``:=`` above the line that
       sets ``AT_SUPPLIES``, so ``make libs SET=ci`` would have run it with no supplies and stopped.
     - A recursive assignment, expanded when the recipe runs.
     - ``tests/test_makefile.py::test_ci_times_hd_clkbuf_8_at_minus_40_at_the_ci_supplies``.
   * - T-2
     - serious
     - ``lojit driver --temp=-40`` wrote a file of the -40 C shape alone, so the shapes of the other
       temperatures, with which their libraries and sign-off includes were made, were lost.
     - A run of some temperatures keeps the file's shapes at the others, and refuses, writing nothing,
       when the file was measured on another chain (cell, supply, stages, load or ramp).
     - ``tests/test_driver.py::test_a_run_at_one_temperature_keeps_the_shapes_at_the_others`` and
       ``test_a_run_from_another_chain_leaves_the_file_as_it_was``.
   * - T-3
     - minor
     - The file's entries were taken without a check that each is a shape whose temperature gives its
       tag, so an entry of null, a list, no temperature or another temperature met the loader unchecked.
     - The file is refused whole, naming the tag and the temperature it gives.
     - ``tests/test_driver.py::test_an_entry_that_is_not_a_shape_at_its_temperature_fails`` (seven
       entries).
   * - T-4
     - minor
     - The pulse rule's count of transitions is the largest over every temperature's shape, but the
       phases and output transitions are timed at the chain's own temperature only, so a chain run at
       125 C, where transitions are longer, is not held to the rule with that temperature's transitions.
     - ``lojit sta`` holds the phases at VDD to the rule at every temperature it times, with that
       temperature's transitions from the run it times the path with, and fails where one is too short.
     - ``tests/test_chain.py::test_the_pulse_rule_holds_at_every_timed_temperature`` (just either side
       of the limit at 125 C, both orders of temperature); the release's ``lojit sta`` of the twelve
       chains at -40, 25 and 125 C.
   * - T-5
     - minor
     - A Makefile comment and the driver module's docstring still spoke of one shape a kit, and the
       test that holds every library to its temperature's shape did not read the single-cell libraries
       of ``scale --at`` and of the plain netlists.
     - Comments made current; the test reads them.
     - ``tests/test_driver.py::test_shape_libraries_and_configurations_agree``.

Fourth review: relations and the jitter model
---------------------------------------------

Rows 28 to 32 come from the plan's fourth review, of the relations, the jitter model's fit, a shape per
temperature and the model library, and row 33 from a stage measurement made after it. ``lojit relations``
and its stage deck came first and rows 32 and 33 name their tests. Rows 28 to 31 concern
``lojit model``, built after them, and name its tests and runs.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - severity
     - failing case
     - fix
     - covering test or run
   * - 28
     - serious
     - A one-run sinusoid fit at f = F/2 sees every edge at φ or φ + π, so the sine and cosine columns
       are one alternating sequence and the fit keeps S·sin φ with no residual. An hd clkbuf_8 point
       with its edge 0.2 ns after a noise zero crossing would store 2.0 ps of TIE p-p for 8.2 ps, and at
       f = F, S is not determined at all.
     - The fit is taken only where the edges see at least four distinct phases (f/F = p/q with q ≥ 4);
       other points take the gap rule's phase runs.
     - ``tests/test_model.py::test_a_table_point_against_the_gap_rule_phase_runs_of_the_same_stage`` and
       ``test_the_fall_back_at_f_over_2_and_f_against_its_own_phase_runs`` on the CI stage;
       ``tests/test_table.py::test_distinct_phases_of_the_clock_edges`` and
       ``test_a_residual_just_inside_and_just_past_five_percent``.
   * - 29
     - serious
     - Stages summed in phase on the release mux2_1 chains at 100 MHz read about 237 ps (hd) and 279 ps
       (hdll) against direct transients of 202.31 and 220.64 ps, 17% and 27% high.
     - Stages add as phasors with their fitted phase lag and STA arrival time; the in-phase sum stays for
       an unknown phase.
     - The model gate on the mux2_1 release chains (report "The jitter model");
       ``tests/test_table.py::test_a_phasor_sum_by_hand``,
       ``tests/test_model.py::test_path_figures_add_the_stages_as_phasors_at_their_arrivals``, and the
       fault ``quadrature_sum``, which the CI gate catches.
   * - 30
     - serious
     - A clock axis of 400, 500 and 800 MHz for every cell: hdll nand2_2 at 800 MHz is refused by the
       pulse rule, and hdll mux2_1's chain runs at 250 MHz, below the table.
     - Each cell's clock axis holds the clocks its chains may run at, the pulse rule applies to the stage
       deck, and a refused clock is left out and named.
     - The release fit's clock axes and the model gate on every release chain (report "The jitter model");
       ``tests/test_table.py::test_a_single_clock_axis_takes_its_own_clock_only``.
   * - 31
     - serious
     - One stage table for every stage: a single hd clkbuf_8 stage behind the shaped source reads less
       than the stages behind a real edge, so one table misses at one stage or at six.
     - A first-stage table per cell, measured behind the path's own source.
     - The model gate at 1 to 6 stages (report "The jitter model");
       ``tests/test_model.py::test_path_stages_take_the_first_table_then_the_driven_one_and_the_last_stage_at_the_wire``.
       The relations' release run
       measures the gap: the one-stage hd clkbuf_8 chain reads 8.00 ps on the rising input at 0.04 V and
       each further stage adds 9.60 to 10.04 ps, which is why the stage-count relation fails
       (``lojit:relation:stages``). Its split runs put 1.72 ps of the 2.02 ps on the source and 0.30 ps on
       the one-stage chain's missing next input (row L-1), so the model also looks up a chain's last
       stage at the wire alone.
   * - 32
     - serious
     - The relation verdicts lived in ``build/`` and were written only outside CI, so the model in a clean
       CI clone found none, and the CI frequency sample could not apply the release criterion.
     - ``make relations`` writes the verdicts to the committed, generated ``grids/relations.json``, whose
       reader fails on a missing or garbled file. The CI sample takes 3F/8, F/2 and 5F/8 at the gap
       rule's phases and F once, and applies the criterion's parts at F and F/2.
     - ``tests/test_relations.py::test_each_relation_on_the_ci_sample`` and
       ``test_the_ci_sample_repeats_the_committed_figures`` (the sample's figures against the committed
       ones within 0.05 ps); ``tests/test_verdicts.py::test_a_missing_file_fails`` and
       ``test_a_garbled_file_fails``; ``tests/test_model.py::test_the_fit_fails_without_the_relation_verdicts``.
   * - 33
     - minor
     - In the stage deck the cell under test's input comes from a driver on the same noisy supply, so the
       periods of its output edges carry the driver's jitter too. Summed along a path, such period
       figures would count every driver twice.
     - The stage's own period figures come from its latency sequence (P_k = L_k+1 − L_k), and the output
       edges' figures are printed beside them.
     - ``tests/test_relations.py::test_period_jitter_by_hand_from_the_stage_latency_sequence`` (at F/2 the
       stage's own period p-p is twice its TIE p-p, and its output edges read more than 1.5 times that);
       ``tests/test_stage.py::test_the_stage_periods_come_from_its_latency_sequence``.

Review of the relations
-----------------------

A reviewer read the change that adds the stage deck and ``lojit relations`` three times, once each for
ordinary operation, for limits and failure modes, and for the tests, ran the unit tests and no ngspice,
and checked the report's figures against the verdict file.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - severity
     - failing case
     - fix
     - covering test or run
   * - L-1
     - serious
     - The stage-count finding blamed the ideal source alone, but a one-stage chain's only stage also
       drives no next input, where the stage deck carries 3.996 fF of it. OpenSTA's stage delays put
       part of the one-stage chain's shorter latency on each, so a first-stage table alone would leave
       part of the offset.
     - Split runs of the stage deck at 100 MHz and 0.04 V without the driver, without the next input and
       without both. In hd on the rising input they read 1.72, 0.30 and 2.02 ps less than the stage, and
       the last equals the one-stage chain. The report, ``signoff/pending`` and row 31 name both causes
       with these figures.
     - The release run's split table (report "Jitter relations");
       ``tests/test_relations.py::test_the_stage_deck_without_driver_and_next_input_is_the_one_stage_chain``.
   * - L-2
     - serious
     - ``lojit relations`` wrote its report and the committed verdict file before it checked the half-step
       run, so a run whose figures moved returned 1 after overwriting the file that the model reads, and
       the file kept no record of the check.
     - The half-step checks are decided before anything is written. The verdict file keeps them, and its
       reader refuses a file without a check or with one that moved.
     - ``tests/test_relations.py::test_a_run_that_moves_at_half_the_step_writes_nothing``;
       ``tests/test_verdicts.py::test_a_garbled_file_fails`` (no check, no runs, a moved figure).
   * - L-3
     - minor
     - Only the first stage point, at the mildest noise frequency, ran at half the step, and no chain of
       the stage-count relation did, although the report said the chains run as ``lojit spice`` runs them.
     - The first point, the fastest noise that moves the latency (15F/8 in the release, 5F/8 in CI) and
       the longest chain each run at half the step.
     - ``tests/test_relations.py::test_the_sample_converges_at_half_the_step``; the release run (0.009 ps
       at most).
   * - L-4
     - minor
     - The reader of the verdict file took any file with a boolean verdict per relation, so a CI-set file
       of hd alone, or a verdict that its own parts contradict, read back as valid.
     - ``--grids`` takes the release set only. The reader asks for the release set, both kits, parts for
       both edges, and a verdict equal to what its parts give.
     - ``tests/test_relations.py::test_only_the_release_set_writes_verdicts``;
       ``tests/test_verdicts.py::test_a_garbled_file_fails``.
   * - L-5
     - question
     - ``lojit relations`` exits 0 while a relation fails.
     - No change. The exit status says that every run was made and read. A failing relation prints as a
       finding line and a failing row of the table, and every failing verdict must stand on
       ``signoff/pending``.
     - ``tests/test_relations.py::test_every_failing_relation_stands_on_the_pending_list``.
   * - L-6
     - minor
     - The run-figure test of crossings at half the instantaneous supply used input and output ramps of
       one shape, so a fixed threshold moved both crossings alike and passed.
     - The output ramp is twice as long as the input's, so a fixed threshold moves the latency by about
       1 ps after the supply step. The test fails with a fixed 0.9 V threshold.
     - ``tests/test_stage.py::test_run_figures_read_each_crossing_at_half_the_supply_at_that_instant``.
   * - L-7
     - minor
     - The report's verdict table was a hand summary under a sentence naming the report tool, and
       2·sin(π/8)·10.02 ps was given as 7.66 ps instead of 7.67 ps.
     - The verdict table is the tool's output, and the figure reads 7.67 ps.
     - The report "Jitter relations".
   * - L-8
     - minor
     - ``--show`` and the report tool ended in a traceback on a file that passed the reader but had no
       parts.
     - Both read the file through the stricter reader of L-4 first.
     - ``tests/test_relations.py::test_show_prints_the_table_or_stops_on_a_bad_file``.

Review of the jitter model
--------------------------

A reviewer read the change that adds ``lojit model`` three times, once each for ordinary operation, for
limits and failure modes, and for the tests, ran the unit tests and the gate on made model files, and
no ngspice. It found the fit's phase reference consistent with the path's arrivals, inverting edges
and loads taken right, and the planted fault caught.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - severity
     - failing case
     - fix
     - covering test or run
   * - M-1
     - serious
     - The fall-back test asked for 16 runs at f = F, where the gap rule gives one, so ``make check``
       would have failed.
     - The test asks for one run at F and eight at F/2.
     - ``tests/test_model.py::test_the_fall_back_at_f_over_2_and_f_against_its_own_phase_runs``.
   * - M-2
     - serious
     - One unknown phase lag anywhere in an edge's table made every look-up of that edge unknown, so
       the path fell back to the in-phase sum, 17 to 27% high on mux2_1 (row 29). An edge whose fit
       left too large a residual also sent the other edge of the point to the phase runs.
     - A phase lag is unknown only where a corner that the point takes a share of has none, and each
       edge of a point keeps its own fit or falls back alone.
     - ``tests/test_table.py::test_an_unknown_phase_lag_counts_only_at_a_corner_that_the_point_uses``;
       ``tests/test_model.py::test_an_edge_that_fails_its_fit_alone_takes_the_phase_runs_alone``.
   * - M-3
     - serious
     - The gate passed with nothing to hold: a model file with no cells, or one whose cell a former run
       had left out, printed that every path was within its bound.
     - The gate expects every selected cell, fails on one that is neither fitted nor left out, prints
       every left-out cell as a miss with its pending key on every run, and fails with no rows.
     - ``tests/test_model.py::test_a_gate_with_nothing_to_hold_fails`` and
       ``test_the_gate_just_inside_and_just_past_its_bound`` (the second run still misses).
   * - M-4
     - serious
     - CI and the release wrote the same ``build/model/KIT.json``, so ``make check`` replaced a release
       model with the one-cell CI table, and a fit of one cell dropped the others.
     - One file per set (``build/model/SET/KIT.json``). The reader refuses another set or kit, and a fit
       of some cells keeps the others of its set.
     - ``tests/test_model.py::test_a_missing_or_garbled_file_fails`` (a release file read as CI).
   * - M-5
     - minor
     - A candidate clock equal to the chain's own clock in all but rounding (333.33 MHz from 3 ns, 250
       MHz from 4 ns) stood twice on the axis.
     - A candidate within 1 kHz of the chain's own clock is that clock.
     - ``tests/test_model.py::test_the_clock_axis_names_refused_and_faster_clocks``.
   * - M-6
     - minor
     - The look-up test used a table linear in each axis, so a look-up in the wrong interval passed, and
       the path tests gave every table and edge one phase lag.
     - The table's values hold squares in every axis, and each table and edge has its own S and lag. A
       look-up patched to the first interval fails four tests.
     - ``tests/test_table.py::test_look_up_against_a_hand_interpolation``;
       ``tests/test_model.py::test_path_figures_add_the_stages_as_phasors_at_their_arrivals``.
   * - M-7
     - minor
     - No case just past the 2 ps floor, the worst edge only ever fall, no garbled model, chain or
       report file, and no test of the fit decision, the residual fall-back or a refused clock without
       ngspice.
     - Those cases, with the deck and the chain builder stubbed.
     - ``tests/test_model.py`` (floor at 19.9 and 20.1 ps, both edges worst, six missing or garbled
       files, q = 3 against 4, the residual fall-back, the clock axis).
   * - M-8
     - minor
     - ``--path`` and the CI gate took any chain and report: a chain at -40 C or with 100 ps edges read
       the 25 C, 60 ps tables, and a report of another chain or one that moved at half the step was
       taken.
     - The model file keeps its temperature, edge time, VDD and noise frequency and refuses a chain
       that differs. The report must name the chain and its stages and have converged.
     - ``tests/test_model.py::test_a_chain_unlike_the_tables_is_refused`` and
       ``test_a_report_at_other_settings_or_garbled_fails``.
   * - M-9
     - minor
     - The gate's rows printed a path figure without the failed relation of the kit.
     - Every gate row ends with it.
     - ``tests/test_model.py::test_the_gate_just_inside_and_just_past_its_bound``.
   * - M-10
     - minor
     - Nothing kept a class bound within twice the plan's or asked a wider one for a measured reason.
     - A test holds every class to it.
     - ``tests/test_model.py::test_no_class_bound_is_wider_than_twice_the_plan_and_a_wider_one_gives_its_reason``.
   * - M-11
     - minor
     - ``signoff/pending`` still called the model and the quadrature fault not built.
     - Both rows leave the list with this change, and a cell that misses names its pending key.
     - ``signoff/pending``.
   * - M-12
     - minor
     - The fault's comment gave a figure that no run had made and called the report a transient.
     - It says the figure is estimated from the relations' stage figures and names the report.
     - ``signoff/corners/hd_ci.toml``.
   * - Q-1
     - question
     - The release gate's chains had no half-step check.
     - The 6-stage chain of every cell runs again at half the step and the gate fails if a figure moves
       by 0.2 ps or more.
     - The release gate run.
   * - Q-2
     - question
     - hdll mux2_1's clock axis holds 250 MHz alone.
     - No change. Its chain runs at 250 MHz, and no candidate below it takes the fit (200 MHz sees two
       noise phases); the table is used at its own clock only.
     - ``tests/test_table.py::test_a_single_clock_axis_takes_its_own_clock_only``.

Delay-matched pin capacitance
-----------------------------

Row 36 keeps its number from the plan's fifth review, which set the pin capacitance check. Row P-1 is
the change of convention itself. Rows P-2 to P-10 come from a reviewer's read of the change (commit
8a16295), three times over, once each for ordinary operation, for limits, errors and mode changes, and
for budgets. The reviewer ran the measurement and the check on hd clkinv_4, clkbuf_8 and clkbuf_2 at
1.80 V and 25 C in a folder of its own, with extra ``.meas`` lines for slews, and ran no make target,
chain gate or sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - severity
     - failing case
     - fix
     - covering test or run
   * - 36
     - serious
     - A check that asked the whole-edge figure to read at least 5% slower on the delay-matching deck fails
       on a correct build: on hd clkbuf_8 (whole-edge 4.17 fF, kit 4.16 fF) it would need a delay-matched
       figure of 1.6 fF or less, and on clkinv_4 the whole-edge figure moves the driver by only 2 to 5%.
     - The check holds the driver's delay into the written figure to its delay into the pin within 1% on a
       second run of the deck. The whole-edge figure's extra delay is printed beside it, not bounded.
     - ``tests/test_pincap.py::test_the_driver_delay_into_the_written_figure_matches_a_second_run`` on hd
       clkinv_4 and clkbuf_8, both edges (+0.86% and +5.64% extra delay of the whole-edge figure on
       clkinv_4); ``make pincap`` in CI.
   * - P-1
     - serious
     - Our ``rise_capacitance`` and ``fall_capacitance`` were the charge drawn over the whole input edge
       divided by the swing, which holds the Miller charge that flows mostly after the driving net has
       crossed 50%. At tt_025C_1v80 hdll clkinv_4 wrote 12.23 and 12.24 fF where the kit holds 9.57 fF
       (fall) and 11.34 fF (rise), hd clkinv_4 11.05 and 11.05 fF against 9.54 and 10.90 fF, and hdll
       nand2_2 A 5.17 and 5.18 fF against 4.27 and 4.67 fF. OpenSTA read hdll clkinv_4's chain 3.1 to
       4.7% slow at every temperature, and its transient gate missed at -40 C with the budget erring long.
     - Each edge writes the lumped capacitor that gives the kit's clkinv_4 and 20 fF of wire the pin's own
       50% delay, found by bisection on ``lojit/decks/pincap.sp``, in the slowest side state.
       ``capacitance`` is the larger of rise and fall.
     - ``tests/test_pincap.py::test_an_ideal_capacitor_reads_its_own_value`` (a bare 5 fF pin reads
       5 fF on both edges), ``test_a_pin_pulled_up_reads_less_on_its_rising_edge`` (the edge's sense) and
       ``test_the_driver_delay_into_the_written_figure_matches_a_second_run``;
       ``tests/test_liberty.py::test_capacitance_is_the_larger_of_rise_and_fall``; the release over
       temperature with the new figures (report "Delay-matched pin capacitance").
   * - P-2
     - serious
     - The delay-matched capacitor leaves the driven net's edge faster than the real pin does on a falling
       pin edge (hd clkinv_4 at 1.80 V: 62.58 against 65.24 ps from 20 to 80%), so OpenSTA times the next
       stage with a faster input slew, and a chain can read short. The reviewer estimated 0.5 to 0.7% a
       stage on clkinv_4.
     - No change: the plan sets the delay-matched convention. The release measured the effect on every
       chain. OpenSTA's path delay now reads 0.7 to 1.9% below ngspice on the clkbuf_2, clkinv_4 and
       nand2_2 chains, 77 of 360 DC jitter rows read below ngspice (at most 0.43 of the bound), and the
       TIE p-p of hd clkbuf_2's rising input lies 4.37 ps above its prediction at -40 C (0.40 of the
       bound, +3.28 ps before). No gate misses.
     - The release over temperature (report "Delay-matched pin capacitance").
   * - P-3
     - serious
     - The 1% bound on the delay is loose for a small pin: on hd clkbuf_2 at 1.80 V the other edge's
       figure moves the driver by only -0.65% and +0.73%, and a figure 12% high by +0.47%, so a swap and
       a wrong figure both passed.
     - The check deck also drives copies at 0.99 and 1.01 of the written figure, and the pin's delay must
       lie between theirs, so the figure itself is held within 1% of the one that matches. A point whose
       rise and fall figures lie within 2% of each other is refused, because a swap could not be told
       apart there.
     - ``tests/test_pincap.py::test_the_figure_itself_is_held_to_one_percent``,
       ``test_edges_too_close_to_tell_a_swap_apart_are_refused`` and, on hd clkbuf_2,
       ``test_the_driver_delay_into_the_written_figure_matches_a_second_run`` (a swap and a figure 2%
       high both miss).
   * - P-4
     - serious
     - signoff holds pin capacitance to its own charge over swing within a factor of 1.35, and the
       delay-matched falling figure of clkinv_4 and clkbuf_2 lies 1.37 to 1.42 times below it (hdll
       clkinv_4: 8.636 against 12.27 fF at tt_025C_1v80), so sign-off failed with no row on the list.
     - Each configuration, set, cell and pin that misses stands on ``signoff/pending`` as signoff's
       capacitance item with both figures, and ``lojit.pending`` does not count that item of the arcs
       check as an accuracy gate. No bound moves.
     - ``tests/test_pending.py::test_only_a_pin_capacitance_item_of_the_arcs_check_may_stand``; every
       sign-off configuration in CI and in the release.
   * - P-5
     - serious
     - The committed samples in ``libs/`` still held the whole-edge figures, so signoff's rebuilt check
       failed on every cell.
     - ``make samples SET=release`` copies the release's tt_025C_1v80 libraries again.
     - The rebuilt check of ``sky130hd`` and ``sky130hdll`` in CI.
   * - P-6
     - minor
     - A plain clkinv_4 under test and the extracted driver define one subcircuit name. ngspice keeps the
       first definition and only warns, so the plain cell was measured behind a plain driver (73.0 ps into
       the pin against 80.2 ps behind the extracted one).
     - The deck holds the driver's extracted subcircuit under a name of its own, and a redefinition
       warning fails the run.
     - ``tests/test_pincap.py::test_the_driver_is_renamed_where_the_cell_under_test_shares_its_name``.
   * - P-7
     - minor
     - Plain bisection took 12 to 14 transients an edge, about 9 CPU-minutes in the CI sample and about
       2.4 CPU-hours in the release.
     - Up to three rounds try a bracket of ±2% around the zero of the line through the bracket's ends,
       and bisection then runs inside it. On hd clkinv_4 and clkbuf_2 at 1.80 V the transients of both
       edges fell from 25 and 30 to 17 and 20 with the same figures to 0.1 aF (one run of each on 2026-12-21 by a
       script that was not committed).
     - ``tests/test_pincap.py::test_bisection_finds_the_zero_within_its_tolerance`` (at most five
       bisection steps) and ``test_a_curved_gap_is_found_when_the_first_line_misses``; the CI time.
   * - P-8
     - minor
     - A pin run ended by "timestep too small" failed the whole target, where the arc deck repeats it.
     - The run is repeated with a 3% smaller step, at most three times, and counted among the target's
       step retries.
     - ``tests/test_pincap.py::test_a_run_ended_by_a_too_small_timestep_is_repeated_at_a_smaller_step``.
   * - P-9
     - minor
     - ``lojit pincap`` did not tie the pins file to the shape it loads, so a swapped mapping of the
       driver's edge would go unseen, and at 125 C the two 20-80% times differ by 10%.
     - The check refuses a row whose driver edges differ from the shape's, and a test holds the mapping
       of a rising pin to the shape's falling edge.
     - ``tests/test_pincap.py::test_a_rising_pin_takes_the_falling_shape_into_the_inverting_driver`` at 25
       and 125 C and the garbled-row case ``driver_edge_rise_ns``.
   * - P-10
     - minor
     - The definition table and the section on targets and workers still described the whole-edge
       figure, the first state's capacitance and one model load a worker.
     - Both are rewritten.
     - The note on characterisation.
   * - P-11
     - serious
     - Nets of 16 clkinv_4 inputs timed 10.6 to 12.4% fast: the 50%-matched figure missed later Miller
       charge.
     - The delay match times the slew match's excess at 1.80 V.
     - ``make branch``, report "Pin capacitance on loaded nets".

Review of the leave-out
-----------------------

A reviewer read the change that adds ``lojit leave-out`` (commits b6f8cd3 to 0ee66a8) three times, once
each for ordinary operation, for limits, errors and mode changes, and for budgets, with the installed
sign-off's handling of pending rows beside it. It ran nothing, because a timed CI run held the machine.
It found the left-out cell, kit and temperature, the libraries of that temperature, the SDC's largest
figure over the kept temperatures and the row's key right.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 26 26

   * - #
     - severity
     - failing case
     - fix
     - covering test or run
   * - X-1
     - serious
     - A left-out cell could come back with no line and no row. With -40 C in the record, ``lojit sta``
       times 25 and 125 C only, ``lojit spice`` refuses -40 C and keeps its old passing reports, and the
       next leave-out read those reports, dropped the entry and its row, and the next ``make libs`` put
       the cell back into the -40 C libraries.
     - Noise transients are judged only at temperatures that ``sta.json`` times. An entry of the last
       record at a temperature that is no longer timed is carried over with one line, and any other
       untimed noise temperature is refused.
     - ``tests/test_leaveout.py::test_a_temperature_no_longer_timed_keeps_its_entry``.
   * - X-2
     - serious
     - A chain that passed again kept an SDC without its left-out temperature, so its budget read short
       once the libraries held the cell again.
     - Every SDC that an earlier run wrote without a temperature is written again from ``sta.json``.
     - ``tests/test_leaveout.py::test_a_transient_miss_at_minus_40_leaves_the_cold_corners`` (the SDC
       takes the -40 C figure again once the chain passes).
   * - X-3
     - serious
     - ``make chains`` stopped at the first failing step, so a timed-path or DC jitter miss at 25 C kept
       the -40 and 125 C checks from running, and the leave-out then failed on the missing reports and
       left nothing out.
     - Every chain, STA run and pathcheck of the recipe runs, and the target fails at the end if any
       failed.
     - ``tests/test_makefile.py::test_every_chain_step_runs_on_when_an_earlier_one_misses``.
   * - X-4
     - serious
     - Two cells of one kit left out at one temperature: each library was merged once for each cell from
       the file as it was, so the second merge put back the first cell.
     - One merge a library, without every cell left out at its temperature; a library with no cell left
       is refused.
     - ``tests/test_leaveout.py::test_a_library_left_without_any_cell_is_refused``.
   * - X-5
     - minor
     - A run of the CI set removed the committed rows of the release set from ``signoff/pending``.
     - A run replaces only its own set's rows.
     - ``tests/test_leaveout.py::test_a_run_of_one_set_keeps_the_rows_of_the_other``.
   * - X-6
     - minor
     - A failure partway left some libraries rewritten and no record, SDC or rows.
     - Every library is merged to a temporary file first, the record and rows are written, and only then
       are the libraries replaced; the temporary files go in every case.
     - Reading of ``lojit/clock/leaveout.py``; no test plants a failed merge.
   * - X-7
     - minor
     - In CI a gate miss stops ``make gates`` before the leave-out, and CI's -40 and 125 C configurations
       read single-cell libraries, which the leave-out does not touch.
     - No change: CI fails on any chain gate miss, so the leave-out there only confirms that nothing is
       left out. The note on the chain says so.
     - ``make check``.
   * - X-8
     - minor
     - A pathcheck report of fewer amplitudes than ``sta.json`` times counted as a pass, and the SDC takes
       the largest amplitude.
     - A DC jitter row is required for every amplitude and edge that ``sta.json`` times at that
       temperature.
     - ``tests/test_leaveout.py::test_a_report_without_an_amplitude_that_sta_times_fails``.
   * - X-9
     - question
     - The plain-netlist libraries, hd's tt_100C_1v80 and ``chain_vmin.sdf`` and ``chain_vmax.sdf`` keep a
       left-out cell.
     - No change: no chain is timed on them. The note on the chain says so.
     - The note on the chain.
