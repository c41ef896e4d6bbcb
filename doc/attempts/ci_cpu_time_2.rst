.. ==============================================================================
.. ci_cpu_time_2.rst : second attempt at CI within 120 CPU-minutes
.. ==============================================================================

=================================
CI within 120 CPU-minutes, try 2
=================================

1 Aim
=====

The aim and the figure are those of the first attempt (CI within 120 CPU-minutes,
try 1, section 1). The first attempt ended at about 240 CPU-minutes in the CI run of
commit 9bf65c0, and its section 5 shows that the CPU time follows the simulated time
and the device count, not the solver's options.

2 Changes
=========

Each change keeps the meaning of every row. The CPU figures are ngspice's own, read
from each run's process by ``signoff sim`` at tt, with the run before and the run after
made at the same load.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Bench
     - Change
     - CPU at the same load
   * - vco
     - Drift runs on a fixed grid of 12.25 or more steps a measured period (at most
       100 ps), a loose truncation test in the drift deck alone, and the error that
       the grid leaves on each edge fitted out by its step phase; the 2 us span kept
     - 905 to 585 CPU-s at tt, 858 to 498 at ss, 926 to 697 at ff
   * - loop
     - The step run stops once lock is declared and held (92 to 98 of 120 cycles),
       runs from lock of 24 cycles started near their settled error, and a landing
       run only where its bound can exceed the worst error already settled
     - step run and runs from lock 14.1 to 10.0 CPU-minutes at tt and 20.2 to 12.7
       at ff, none saved at ss where the centre run is made twice
   * - model, dvfs
     - The fit's coarse late-bit sweep on 400 to 1200 ps at the default tolerance,
       the fine sweep unchanged
     - 4 to 12 % of the fit

3 Runs
======

The CI run of commit 16f9c42, which held the changes above, printed about 255
CPU-minutes and took 255.9 CPU-minutes of user and system time in 45.4 minutes on 8
cores. Its unchanged runs took 1.35 to 1.45 times their CPU time at light load (bench
loop's ten-cycle runs 352 against 256 CPU-s at tt), so the same work cost more than in
the CI run of commit 9bf65c0. The CI run of commit f5357c3 added the pump codes that a
tap count one edge off gives to bench model's fit, which an ss failure of the run
before showed to be needed, and printed about 277 CPU-minutes (278.4 of user and system
time, 49.4 minutes on 8 cores). The row stays unmet.

4 What is left
==============

The largest parts are bench loop's ten transistor cycles of each sign (about 25
CPU-minutes over three corners), which its rows name, the fits of bench model and
bench dvfs (each a whole fit at each corner, as the benches share no results), bench
loop's step run, and the drift runs of bench vco, which the row names at 2 us. A third
attempt has to simulate fewer devices: the divider (564 transistors), the PFD (224)
and the clock buffer (146) are built from kit cells and hold most of the top's
devices.
