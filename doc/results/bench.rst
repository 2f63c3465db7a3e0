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
