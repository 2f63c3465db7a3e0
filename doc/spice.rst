Transient jitter
================

The DC figure of ``lojit sta`` is an approximation. ``lojit spice`` measures the jitter itself: a
transient of the chain with a single-tone sinusoid VDD + A·sin(2πft + φ) on every stage's VPWR (and so
its VPB), the clock source swinging with VPWR_1 as in the DC checks, and the jitter read at the sink. A
is the amplitude, half of the peak-to-peak swing.

::

    lojit spice build/chain/hd_clkbuf_8/chain.v --noise sine:100MHz:0.04

Run
---

- The run is a warm-up of three clock periods plus the nominal path delay, then the longer of 32 clock
  periods and four noise periods, and never less than one full noise period after the warm-up. Past 128
  clock periods the command stops with an error that points to the DC figure and prints no table
  (design review row R2-1).
- The edges of one run see the noise at multiples of the edge-to-edge phase step 360·f/F. The run is
  repeated at noise phases that split the widest gap between those until no gap exceeds 22.5 degrees,
  and the largest figure over the phases is kept (row R2-2). At 800 MHz with 100 MHz noise that is two
  runs (0 and 22.5 degrees), at 400 MHz four.
- The maximum timestep is 1 ps. The first run of each command is repeated at 0.5 ps, and every figure
  must move by less than 0.2 ps, or the command fails. Every chain deck sets ``reltol`` to 1e-4. At the
  default of 1e-3 the buffer chains of the release of 2026-12-20 moved by up to 0.27 ps at half the step,
  and by as much between 0.5 and 0.25 ps, so the move came from the Newton tolerance and not from the
  step (design review row B-9).
- One DC transient at nominal VDD gives the nominal latency L_nom of each edge.

Measurement
-----------

Sink edges are the crossings of 50% of the last stage's supply at that instant, the threshold Liberty
uses, and input edges the crossings of half of VPWR_1 at that instant. A fixed 0.90 V input threshold
would sit at 51.1% of the swing at 1.76 V and move each input time by about 0.65 ps with the noise
(design review row 26). Each is paired with the input edge k = round((t_sink − t_0 − L_nom)/T), with t_0 and L_nom taken for
each input edge apart, so a path longer than one period pairs right. The figures, for rising and
falling input edges apart and from the edges after the warm-up, are these.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - latency
     - L_k = t_sink,k − t_in,k, mean and range
   * - TIE p-p
     - max(L) − min(L)
   * - period jitter
     - P_k = (t_k+1 − t_k) − T, RMS about the mean and p-p
   * - worst period shortening
     - max(−P_k)
   * - cycle-to-cycle
     - C_k = P_k+1 − P_k, RMS and largest magnitude

Beside the period p-p the relation ``2·|sin(πf/F)|·TIE p-p`` is printed. Everything goes to the report
(``jitter.json`` beside ``chain.v``, or the name given by ``--report``).

Gates
-----

The stages of a long path see the noise at different phases, so the plain DC figure is an upper bound
of the TIE. The prediction weights each stage's own DC jitter kᵢ (its delay at VDD − A less its delay at
VDD + A, from ``sta.json``) by the noise phase at its STA arrival aᵢ:
``DC × |Σ kᵢ·exp(j2πf·aᵢ)| / Σ kᵢ``. Two gates, both fixed before anything was measured (row R2-4):

.. list-table::
   :header-rows: 1

   * - gate
     - bound
   * - transient against DC
     - TIE p-p against the prediction, per edge, within 10% or 2 ps, whichever is larger
   * - mean latency
     - mean latency against the nominal STA path delay, within 10%

``chain_jitter.sdc`` keeps the plain DC figure. ``make check`` runs the default chain of both kits at
``sine:100MHz:0.04``; ``make release`` runs the chain of every twin in both kits at 0.02 and 0.04 V.
``lojit spice`` keeps no vector cache, so a planted fault in its measurement always takes effect.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - patch
     - what it does
     - caught by
   * - ``tests/faults/noise_peak_to_peak.patch``
     - takes the amplitude as the peak-to-peak swing, so half of it is applied
     - the transient-against-DC gate on the hdll CI chain
   * - ``tests/faults/sink_one_period_late.patch``
     - pairs each sink edge with the input edge one period early, which reads the latency one period long
     - the mean-latency gate on the hd CI chain
