.. ==============================================================================
.. ci_cpu_time_1.rst : first attempt at CI within 120 CPU-minutes
.. ==============================================================================

=================================
CI within 120 CPU-minutes, try 1
=================================

1 Aim
=====

The whole CI run must take at most 120 CPU-minutes, so that a machine with two cores
finishes it within CI's 120-minute limit. The figure is the sum of the CPU time that
each bench prints, and the README adds the run's total user and system time.

2 Starting point
================

The CI run of commit 84ce5e1 printed about 190 CPU-minutes (loop 95, model 40, vco 35,
cp 10, spur 5, flow 4, jitter 2.5). The static error at every lock point, the relock
runs over every in-band step and the calibration at every corner then raised it to
about 265 in the unfinished CI run of commit dea45b2.

3 Changes
=========

The changes below were merged before the CI run of commit 9bf65c0.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Bench
     - Change
     - CPU-minutes a corner
   * - model
     - Fine time steps only at the pump pulses' ends, relock steps from one ratio
       sharing one cold start
     - about 25 to 33 before, 8.0 to 11.7 after
   * - cp
     - Seven aligned cycles a code, KLU, the offset sweep at the window edges only
     - 10 before, 4.8 to 4.9 after
   * - loop
     - A 120-cycle step run for the lock time and 40-cycle runs from lock at each
       landing, in place of one 170-cycle settling run
     - about 35 before, 27 to 37 after, with two to five more runs
   * - vco
     - Drift runs with every step at its bound, 2 us kept
     - unchanged, about 15.7

4 Result
========

The CI run of commit 9bf65c0 printed about 240 CPU-minutes and took 242.8 CPU-minutes of
user and system time, with bench dvfs (29.3) added. The same benches without bench dvfs
took about 210. The row stays unmet.

5 What the runs show
====================

Each ngspice run's CPU time was read from its own process (bench loop, model, dvfs and vco
by ``signoff sim`` at tt on commit 034e54a, which journals every run). The CPU time of a
deck is close to the number of PSP devices times the Newton iterations times 4 to 5 us.
The top holds 1,372 transistors (divider 564, pump 301 extracted, PFD 224, clock buffer
146, ring 72, bias 33, prescaler 26, filter 6). A time point takes about 4.3 iterations on
the ring deck and 3.7 on the deck with the behavioural ring, where a third of the trial
points are rejected. On those decks cut to 200 ns and 400 ns and run alone, the options trtol, vntol, abstol, chgtol and gmin moved the iteration
count by less than 3 % on both decks, and the gear method took 32 % more time points.
Without the pump the deck with the behavioural ring took 44 % of its CPU time.
Savings must therefore come from simulating less, not from the solver.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Run at tt
     - CPU-s
     - Deck
   * - bench vco, band 0 drift
     - 394
     - ring, bias and next stages, 2 us at 26.7 ps
   * - bench vco, band 15 drift
     - 255
     - the same at 35 ps
   * - bench loop, step run
     - 468
     - PFD, pump, filter and bias with the behavioural ring, 120 cycles
   * - bench loop, each of two ten-cycle runs
     - 253 to 256
     - whole transistor loop at 25 ps
   * - bench loop, each run from lock
     - 122 to 127
     - as the step run, 40 cycles
   * - bench model, every band's tuning curve
     - 185
     - 16 bands at five points
   * - bench model or dvfs, late threshold
     - 95 to 97
     - PFD bench's coarse and fine sweeps
