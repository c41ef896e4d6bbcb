.. ==============================================================================
.. ci_cpu_time_4.rst : fourth attempt at CI within 120 CPU-minutes
.. ==============================================================================

=================================
CI within 120 CPU-minutes, try 4
=================================

1 Aim
=====

The aim and the figure are those of the first attempt (CI within 120 CPU-minutes,
try 1, section 1). In the CI run of commit 05eb156 bench loop printed 75.7
CPU-minutes (23.7 at tt, 23.7 at ss and 28.3 at ff), the largest part of the run's 198.
This attempt changes bench loop alone.

2 Changes
=========

Bench loop ran its settling runs in a thread beside the ring-alone, pilot and
ten-cycle runs, so two of its ngspice processes ran at once. Under signoff, which
already runs benches and corners side by side, that put a load of 11 on 8 cores and
raised the CPU time of every bench. Its step run took 527 CPU-s at tt for 94
reference cycles, the largest single run of the bench. The two changes below were made.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Change
   * - Run order
     - One ngspice process at a time: the fit, the ring alone and the pilot run, then
       the lock points and the settling runs with the pilot's divider latency, then
       the two ten-cycle runs one after the other and the model comparison
   * - Step run
     - Solved with a relative tolerance of 3e-3 instead of 1e-3. The runs from lock
       and the ten-cycle runs keep 1e-3

3 Step run tolerance
====================

The step run's deck was copied from the first bench run below and run alone with
ngspice at tt, first to 150 ns with ``rusage all``. About 30 % of its time points were
rejected (850 of 2,792). The levers tried are listed below, each against the deck as
the bench wrote it.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Deck change
     - Iterations to 150 ns
     - Phase error against the bench's deck
   * - None
     - 10,069
     - reference
   * - trtol 28 or 50
     - 10,069
     - the same time points to the last one
   * - Oscillator model's finest step 5 ps instead of 2 ps
     - 4 % fewer time points (to 550 ns)
     - up to 3.1 ps in 25 cycles
   * - No approach to the reference edges
     - 9,593
     - up to 1.2 ps in 5 cycles
   * - No approach to the falling fb edges
     - 9,767
     - under 0.1 ps in 5 cycles
   * - reltol 3e-3
     - 7,738
     - up to 0.7 ps in 5 cycles
   * - reltol 5e-3
     - 6,786
     - 12.2 ps by the fifth cycle
   * - reltol 1e-2
     - 5,911
     - 8.7 ps by the fifth cycle

The whole step run at reltol 3e-3 stopped after the same 94 cycles with 20,509 time
points instead of 27,715. Its errors lay within 2.8 ps of the bench's up to the lock
edge and within 6.4 ps after it, and lock_us and lock_declared_us read the same. The
approach to the falling fb edges is kept, because a long step across that edge once
stopped a transistor run with a time step too small.

Note that the oscillator model bounds each step to half the time left to the next
edge, and ngspice applies that bound when it judges the new time point. Each step of
the approach is therefore rejected once and taken again at a quarter of the time left,
which the accepted steps show as a ratio of 0.75 from one to the next. This was read
from the time points and was not changed, because the model is shared with bench model.

4 Runs
======

Both runs were made with ``signoff sim signoff/pll.toml loop --corner tt``, before the
change on commit 83c9198 and after it on commit 612bdbf, on the schematic as signoff
labels it. The machine was shared with other benches in both runs, and in the first
run bench loop itself ran two ngspice processes at once, so the unchanged runs
compare only roughly. The CPU time of each ngspice run, from the bench's journal of
ngspice runs, is listed below in CPU-seconds.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Run
     - Before, tt
     - After, tt
   * - Fit (ring, pump, filter)
     - 119.3
     - 121.8
   * - Ring alone
     - 38.9
     - 31.0
   * - Tuning curves and taps of the landing bands
     - 66.5
     - 64.0
   * - Pilot run
     - 35.1
     - 29.4
   * - Step run
     - 527.0
     - 389.1
   * - Runs from lock
     - 201.3 (centre and one landing)
     - 178.1 (centre and one landing)
   * - Ten-cycle runs
     - 521.2
     - 508.9
   * - cpu_min printed
     - 25.18
     - 22.07

The figures of the two tt runs are listed below. Every other figure of the bench
(band 3, leg code 3, count_errors, sign_errors, power_mw and the errors of both
ten-cycle runs) read the same.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Before
     - After
     - Limit of the change
   * - initial_error_ps
     - 2016.4
     - 2017.1
     - 1500 to 2500
   * - lock_us
     - 1.36
     - 1.36
     - one cycle (0.02)
   * - lock_declared_us
     - 1.78
     - 1.78
     - one cycle (0.02)
   * - static_error_centre_ps
     - -24.28
     - -24.23
     - 1 ps
   * - static_phase_error_ps
     - -26.89
     - -26.83
     - 1 ps
   * - model_error_pct
     - 11.7
     - 11.7
     - 0.5 %

The step run's first error sets the start of every run from lock, and it moved by
0.7 ps, so the runs from lock started 0.7 ps apart and settled within 0.1 ps of the
earlier means.

The same command at ss on commit 612bdbf, with only documents edited beside it, printed cpu_min 26.71, against 23.7 for bench loop at ss in the CI
run of commit 05eb156. No run before the change was made at ss, so the two compare
only as totals under different loads. Here the centre and the landing of 16 to 15 on
band 1 each needed a second run from lock, which took 458.6 CPU-s for four runs. The
other runs took 108.0 CPU-s for the fit, 42.5 for the ring alone, 35.1 for the taps,
25.2 for the pilot run, 405.7 for the step run of 96 cycles and 525.6 for the two
ten-cycle runs. The figures read are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - ss
     - Run
   * - initial_error_ps
     - 2024.9
     - step run
   * - lock_us
     - 1.44
     - step run
   * - lock_declared_us
     - 1.62
     - step run
   * - static_error_centre_ps
     - -37.52
     - run from lock
   * - static_phase_error_ps
     - -47.45
     - runs from lock
   * - model_error_pct
     - 19.04
     - ten cycles

Every row of pll was met at ss. model_error_pct reads as in the CI run of commit
05eb156, as the ten-cycle runs and their model are unchanged.

5 What is left
==============

Bench loop printed 22.07 CPU-minutes at tt against 25.18 before, 12 % less. The
ten-cycle runs (about 8.5 CPU-minutes) and the step run (6.5) remain its largest
parts. In the step run the time step stays near 20 ps for about 2 ns after every
reference and fb edge, about the delay of the PFD's two chains of kit delay cells, and
the kit-cell PFD sits in both. The ff corner was not run by signoff sim, and ss was not run before the change.

6 Regrouped benches and the whole CI run
========================================

Beside the changes to bench loop, the rows were regrouped in the locked limits. Bench
model runs the ratio walk on its own fit, so the whole fit of the old bench dvfs is
gone. The two drift runs of bench vco stand in bench drift, and the linear loop's rows
in bench bandwidth, which fits only the rings, the pump's DC current table and the
filter. The fault on the bank's top bit then reruns bench vco without its drift runs,
and the fault on reversed pump legs reruns bench bandwidth.

The whole CI run (``bash .ci/run`` on a clean clone of commit 343ce52 with an empty
HOME, on 8 cores) exited 0 in 49.0 minutes and took 245.4 CPU-minutes of user and
system time. The CPU-minutes that each bench printed are listed below beside those of
the CI run of commit 05eb156.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bench
     - Commit 05eb156
     - Commit 343ce52
     - Note
   * - loop
     - 75.7
     - 83.3
     - one ngspice process at a time
   * - model and dvfs
     - 57.4
     - 45.4
     - one fit for both
   * - vco and drift
     - 22.6
     - 28.6
     - two benches
   * - bandwidth
     - none
     - 10.7
     - new
   * - cp, both configurations
     - 21.7
     - 28.7
     - unchanged
   * - spur, flow, jitter, logic, bias
     - 17.0
     - 21.2
     - unchanged
   * - Benches
     - about 194
     - about 218
     -
   * - Planted faults
     - 3.9
     - 25.9
     - two circuit faults added

The benches that were not changed (cp, spur, flow, jitter, logic and bias) printed
29 % more than in the run of commit 05eb156, and bench loop 10 % more, although its runs
alone at tt took 12 % less. The regrouping saved 12 CPU-minutes on the fits of bench
model and bench dvfs, and the two circuit faults cost 21.4 CPU-minutes, where each
would have cost about 38 to 45 on the old benches. Neither aim is reached: the benches
print about 218 CPU-minutes against 120, and the whole run about 244 against 150. The
row stays unmet, and the largest parts left are bench loop's ten transistor cycles and
step run and bench model's whole fit.

A second whole CI run, on commit b4a33a4, whose code differs from commit 343ce52 only in
shared checks of the fits and a shared CPU counter, exited 0 in 51.2 minutes with every
row the same. Its benches printed about 225 CPU-minutes and its faults about 29, and it
took 255.8 CPU-minutes of user and system time, so two runs of nearly the same code
differed by 4 %.
