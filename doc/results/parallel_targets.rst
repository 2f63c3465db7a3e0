Targets on every core
=====================

make now runs ``JOBS`` jobs at a time by default, and a characterisation target spreads its parts over
the job slots that make leaves idle (the note on characterisation, section "Targets and workers"). This
report gives the release characterisation on 8 cores before and after that change, and ``make libs`` on
a fresh clone after it.

Runs
----

All runs were made on 2026-12-20 on an 8-core machine of the project's kind, each on a fresh clone with an
empty HOME and an empty ``build/``, so every transient was simulated. ``make venv cells`` ran first and
is not part of the release figures. ``tools/busy.py --every 10`` ran each command and sampled the busy
cores from ``/proc/stat`` every 10 s. Nothing else ran on the machine during the timed commands but the
editing of project files.

.. list-table::
   :header-rows: 1

   * - run
     - commit
     - command
   * - release before
     - a92c770
     - ``make -j8 scale SET=release``
   * - release after
     - 97cec32
     - ``make scale SET=release`` (``-j8`` by default)
   * - ``make libs`` after
     - 14d3f1d
     - ``make libs``, from the fresh clone on

The release characterisation is 54 targets: the six twins of both kits at -40, 25 and 125 C at the
eleven supplies from 1.70 to 1.90 V, hd's six at tt_100C_1v80, and the plain netlists of both kits at
1.76, 1.80 and 1.84 V.

Release characterisation
------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - wall time
     - 4356 s (72.6 min)
     - 3693 s (61.6 min)
   * - mean busy cores
     - 7.47
     - 7.92
   * - samples with every core busy
     - 90%
     - 98%
   * - every core busy last at
     - 3940 s
     - 3640 s
   * - tail after that
     - 415 s
     - 52 s
   * - idle core time
     - 38.5 core-minutes
     - 5.2 core-minutes
   * - targets with more than one session
     - none
     - 3 (2, 5 and 7 sessions)

Before the change the last targets to start were the plain mux2_1 targets of both kits at three
supplies, which took 553 s (hdll) and 611 s (hd) in one session each and ran alone at the end, with one
or two cores busy for the last five minutes. After it the same two targets borrowed the slots of the
targets that had ended and ran in 5 and 7 sessions, in 334 and 377 s, and hd clkbuf_2 at the CI
supplies took a second session. The other 51 targets ran in one session, because make kept every slot
busy with queued targets until they had all started.

The idle core time accounts for about 250 s of the 663 s that the release gained (33.3 core-minutes
over 8 cores). The rest is a difference in speed between the two runs that the change does not explain:
the 51 targets that ran in one session both times took 31,225 s of worker time before and 27,745 s
after, 11% less, with the same transients. Run side by side on two idle cores after
both releases, ``make bench`` with the two commits gave the same ngspice analysis time per transient
(133.8 ms before and 134.3 ms after), so the change does not make a single session faster, and the
rest of the difference is the machine's between the two runs.

The libraries do not depend on how many workers ran. All 438 single-cell libraries of the two runs,
those of the three shared targets among them, are equal byte for byte, and so are the 108 results
files. The two runs had vector caches of their own, so every transient was simulated twice.

``make libs`` on a fresh clone
------------------------------

``make libs`` builds the virtual environment, extracts the netlists and then characterises and merges
the CI set: fifteen targets, among them mux2_1 at 1.80 V alone and hd clkbuf_8 at -40 and 100 C and
from the plain netlist at 1.80 V. Issue 14 reported 28.6 minutes for it on a fresh clone before the
change, with one core busy; that run was not repeated here.

.. list-table::
   :header-rows: 1

   * - figure
     - after
   * - wall time
     - 453 s (7.6 min)
   * - set-up (virtual environment and netlists), one core
     - 0 to about 95 s
   * - every core busy
     - from 95 to 385 s (7.6 or more of 8 cores in every 5 s sample)
   * - last targets, merges and ``--at`` libraries
     - 385 to 453 s
   * - targets with more than one session
     - 3 of 15 (hdll buf_4, hdll clkbuf_2 and hd buf_4, 2 sessions each)

The run stays on every core until the last targets are running. What is left after 385 s is the last
part of each of the last targets, about 40 s for a buf_4 supply, the 2 s that a token must lie idle
before a target borrows it, a model load for each borrowed worker and the merges (6 s). An earlier run
of commit 97cec32, in which the three single-supply clkbuf_8 targets started last, took 463 s with no
target in more than one session, because a single-supply buffer is one part that no other worker can
share. Commit 14d3f1d starts the single-supply and plain targets first.

Equal figures
-------------

``tests/test_scale.py::test_a_target_shared_by_workers_equals_one_worker`` holds a target shared by two
workers within 0.01 ps of one worker (the note on characterisation, section "Targets and workers"). In
the clone of commit 14d3f1d it ran on hd mux2_1, passed, and took 117 s of wall time and 154 s of CPU
time on an otherwise idle machine. Because that added about two minutes to CI on 2 cores, the test now
runs on hd nand2_2, whose two timing groups go to the two workers. The release comparison above is the
evidence for side states shared across workers.
