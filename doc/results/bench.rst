Speed of one characterisation target
====================================

``make bench`` times lojit's own characterisation code on one cell and corner: hd
sky130_fd_sc_hd__clkbuf_2 at 25 C and 1.80 V, on the refined grid of ``grids/hd.json`` with the
driver shape of ``grids/hd_driver.json``. ``tools/bench.py`` calls ``characterize.run_target`` twice,
each time in a fresh worker started by ``pool.run_all`` with one worker and one ngspice thread, as
``lojit scale`` does. The cold run starts from an empty cache of its own (``build/bench/cache``,
removed first) and writes its libraries under ``build/bench``, so ``build/cache`` and ``build/lib``
are never touched. The warm run then repeats the same target on that cache.

The bench is a report, not a gate. It fails with a one-line message when a run fails or a figure
cannot be read, and it never prints a zero in place of a figure.

Measurement
-----------

Nothing under ``lojit/`` is changed for the bench. Inside each worker we wrap a few methods:

- ``NgSpice.run_tran`` sends ``rusage trantime`` before and after every run. ngspice 45 answers with
  one line such as ``Transient analysis time = 0.215142``. The figure adds up over every run of the
  loaded circuit and restarts from zero when a circuit is loaded, so the difference of the two
  readings is the run's own. The wrapper also takes the wall time of the whole ``tran`` command.
- ``NgSpice.circuit`` is timed by the wall clock and by ngspice's ``rusage netloadtime`` and
  ``netpreptime``. The expansion time of ngspice 45 runs on to the end of the load and holds the
  parsing time, so ``netparsetime`` is not added.
- ``VectorCache.put`` is timed, which is the compressed write of each simulated transient.

Note that ngspice 45 reports elapsed time, not CPU time. With a busy loop on the same core, an RC
transient read 1.06 s in ``rusage trantime`` against 0.41 s of process CPU time. The parser of the
rusage line and the per-run difference are covered by ``tests/test_bench.py``.

Run
---

The command was ``taskset -c 6 make bench``, on 2026-12-20, at commit 79387a6 with the bench tool and
its Makefile target added but not yet committed. ``nproc`` gave 8, and nothing else heavy ran on
cores 6 and 7. Every figure below is from that one run.

.. list-table:: hd sky130_fd_sc_hd__clkbuf_2 at 25 C and 1.80 V, ngspice-45
   :header-rows: 1

   * - run
     - figure
     - value
   * - cold
     - points measured
     - 88
   * - cold
     - transients simulated
     - 168
   * - cold
     - cache hits
     - 8
   * - cold
     - ngspice transient analysis time, per transient
     - 127.87 ms
   * - cold
     - ngspice transient analysis time, first transient
     - 112.07 ms
   * - cold
     - ``tran`` command wall time, per transient
     - 130.00 ms
   * - cold
     - cache writes, per transient
     - 4.88 ms
   * - cold
     - the bench's own rusage reads, per transient
     - 0.21 ms
   * - cold
     - lojit wall time, per transient
     - 209.85 ms
   * - cold
     - ngspice analysis share of lojit wall time
     - 60.9 %
   * - cold
     - target wall time
     - 35.3 s
   * - cold
     - target CPU time
     - 35.2 s
   * - cold
     - worker process wall time, from start to result
     - 36.0 s
   * - cold
     - model loading, wall time of the circuit call
     - 10.295 s
   * - cold
     - model loading, ngspice's load and expansion time
     - 10.294 s
   * - warm
     - transients simulated
     - 0
   * - warm
     - cache hits
     - 176
   * - warm
     - target wall time
     - 2.3 s
   * - warm
     - wall time per cache hit
     - 12.90 ms

The target wall time runs from the call of ``run_target`` to its return, and lojit's wall time per
transient is that time over the 168 transients.

Where the time goes
-------------------

A transient costs 82 ms of lojit wall time beyond ngspice's own analysis. Of that, 61 ms is the
one-off model load of 10.3 s spread over 168 transients, which ngspice's own load and expansion time
accounts for in full. A target with more supplies shares one load among more transients. The rest of
the ``tran`` command adds 2.1 ms, the cache write 4.9 ms and the bench's reads 0.2 ms, which leaves
13.5 ms a transient (2.3 s for the target) for the alters, the vector reads, the measurement, the
hashing of the model files for the cache keys, the library and CSV writing and Python itself. The
warm run does all of this except the simulation and the cache writes, and it takes the same 2.3 s.

The convergence reruns add transients rather than time per transient. Each of the four grid corners
is run again at half the timestep, which gives 8 of the 168 transients, and their analysis is part of
ngspice's figure. Every point kept the full timestep, so the four corner points of the grid were then
read back from the cache (the 8 cache hits of the cold run).

Not measured
------------

- The alters, vector reads, measurement, hashing, file writing and Python were not timed one by one.
  Only their sum is known, as the 13.5 ms remainder. A separate ``python -X importtime`` check put the
  import of the Liberty parser, which ``kitlib`` loads inside ``run_target``, at about 0.7 s of it.
- The cache read of the warm run was not timed on its own. Its figure per hit also carries the
  one-off costs above, so it is an upper bound.
- The spread between runs was not measured. Three earlier runs of the same target while the bench
  was written read 104 to 147 ms of ngspice analysis per transient, so single runs should not be
  compared closer than about 20%. In this run the target's CPU time matched its wall time, so the
  worker did not wait for its core.
- Only one cell, one corner and one supply were run.

Model library and early end
---------------------------

On 2026-12-21 the same target was benched at three commits. Each run was ``taskset -c N make bench``
on one core of the 8-core machine. The two runs of adc343e had nothing else running, 9b3e24d and
8002073 ran at the same time on cores 6 and 7, and 8002073 was run once more alone. The bench of
adc343e predates the counts of time points, so those rows are empty for it.

.. list-table:: hd sky130_fd_sc_hd__clkbuf_2 at 25 C and 1.80 V, 168 transients in every cold run
   :header-rows: 1

   * - figure
     - adc343e, combined ``tt``, runs to the stop time
     - 9b3e24d, continuous ``tt``, runs to the stop time
     - 8002073, continuous ``tt``, early end (alone)
   * - model loading, circuit call wall time
     - 10.443 s and 7.028 s
     - 2.325 s
     - 1.508 s
   * - accepted time points, per transient
     - not counted
     - 1641.5
     - 954.5
   * - time points to the stop time at the step bound, per transient
     - not counted
     - 1633.0
     - 1633.0
   * - rejected time points, per transient
     - not counted
     - 0.0
     - 0.0
   * - Newton iterations, per accepted time point
     - not counted
     - 2.11
     - 2.19
   * - ngspice analysis time, per transient
     - 104.85 ms and 100.40 ms
     - 109.11 ms
     - 57.84 ms
   * - target wall time
     - 31.3 s and 26.6 s
     - 23.6 s
     - 14.5 s

The model load fell from 7 to 10 s to under 2.5 s when the decks took the continuous section. The
spread of the two runs at adc343e shows that the load varies with the state of the machine, so only
its size is meant here.

Where a transient spends its time
---------------------------------

Every transient ran at its step bound from start to end. The accepted points exceed the stop time
over the bound only by the few smaller steps at the start, no point was rejected, and a point took
about 2.1 Newton iterations. The B-source ``pwl`` of the driver shape sets no breakpoints, and none
would help, since the step never grows past its bound anyway. The cost of a transient is therefore
its number of points, which is its stop time over the step bound, and the step bound was not touched.

The stop time is the shaped edge and the settle window. The shaped edge lasts 3.59 t(20-80) on hd
(from −0.894 to 2.700 t(20-80) in ``grids/hd_driver.json``), where a linear ramp from 0 to 100% lasts
1.67 t(20-80). A run must hold the whole edge, because the pin capacitance is the charge over the whole
edge and the input must be seen at its final level, so that part was kept. The settle window is sized
for mux2_1 at 1.70 V, and the other cells settle far inside it. With the early end of the
characterisation notes, the bench target takes 954.5 points a transient instead of 1641.5, and its
ngspice time fell by about half.

On the CI set, ``make scale SET=ci`` from an empty cache on 8 cores gave these worker times for the
15 targets that both runs share:

- 2148 s at the code of 9b3e24d, with runs to the stop time (three short probes ran beside it for part
  of the time),
- 1164 s at 8002073, with the early end, while nothing else ran.

The gain per target ran from 1.3 (hdll mux2_1) and 1.4 (hd mux2_1) to 3.0 (hd clkbuf_8 at one
supply). mux2_1 gains least because its inner stages settle slowly, so its runs end close to their
window. The 35 libraries of the first run and all 15 targets' result CSVs came out byte for byte the
same in the second, apart from the Liberty comment that names the model file.

CI stages before and after
--------------------------

Each run is ``bash .ci/run`` on a clean clone with an empty HOME under ``taskset -c 0,1``, with nothing
else running on the machine; a stage's time runs from its ``==`` line in the log to the next. Before is
the clone of adc343e, on 2026-12-20, whose CI set left out clkbuf_8 of both kits at -40 and 125 C, hd
at tt_100C_1v80 and both plain configurations. After is the clone of 7923393, on 2026-12-21, with those
four samples back under their own sign-off configurations, the continuous model section and the early
end.

.. list-table::
   :header-rows: 1

   * - stage
     - adc343e
     - 7923393
   * - set-up (system packages, Python environment)
     - 64 s
     - 52 s
   * - characterisation and merge
     - 19 min 13 s
     - 7 min 27 s
   * - pytest
     - 6 min 15 s
     - 3 min 56 s (1072 passed)
   * - pin capacitance and formats
     - 1 min 22 s
     - 23 s
   * - unseen points
     - 2 min 29 s
     - 54 s
   * - chains
     - 2 min 51 s
     - 1 min 37 s
   * - noise transients
     - 5 min 22 s
     - 3 min 2 s
   * - sign-off with faults
     - 5 min 28 s
     - 2 min 46 s
   * - whole run
     - 2644 s (44.1 min), green
     - 1257 s (21.0 min), green

A first timed run on a clean clone of c110af4, which differs from 7923393 only in a test and this
report, took 12 min 30 s for characterisation and merge and 5 min 27 s for pytest, and failed in the
jobserver test that 7923393 mends. The same characterisation took 40% less time in the run of
7923393, which was started on a freshly booted machine; the two runs give an idea of how far one
machine's figures move between runs, and the table should be read with that spread in mind.
