.. ==============================================================================
.. ci_cpu_time_3.rst : third attempt at CI within 120 CPU-minutes
.. ==============================================================================

=================================
CI within 120 CPU-minutes, try 3
=================================

1 Aim
=====

The aim and the figure are those of the first attempt (CI within 120 CPU-minutes,
try 1, section 1). The second attempt ended at about 277 CPU-minutes in the CI run of
commit f5357c3, and its section 4 found that the remaining cost lies in the number of
devices simulated, most of them in blocks built from kit standard cells.

2 Where the time went
=====================

ngspice evaluates every device at every Newton iteration, whether it switches or not.
The decks below were copied from the CI run of commit f5357c3 and run at tt with one
thread, each pair at the same time, with one block swapped for a capacitor or for its
behavioural stand-in.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Deck
     - As in CI
     - With the block swapped
   * - Ring deck of bench vco (bias, ring, prescaler, clock buffer), 400 ns
     - 27.3 s
     - 13.4 s, clock buffer as a 5 fF capacitor
   * - Settling run of bench loop (PFD, extracted pump, filter, bias), 200 ns
     - 31.9 s
     - 13.4 s, behavioural PFD
   * - Ten-cycle run of bench loop (whole IP), 80 ns
     - 106 s
     - 46.8 s, divider, PFD and clock buffer behavioural

The three blocks held 934 of the top's 1,372 transistors: the divider 564 (ten
sg13g2_dfrbp_1 of 34 transistors each), the PFD 224 and the clock buffer 146. They
also sit in every ring deck (clock buffer), every pump and late-bit deck (PFD) and
every whole-IP deck.

3 Changes
=========

Each block was redrawn as a hand-written static circuit on sg13_lv devices with the
same ports and function (divider datasheet and clock buffer datasheet, section 1).
The solver options of two decks were also changed. The CPU figures are those of the
ngspice processes, each pair run at the same time at tt.

.. list-table::
   :header-rows: 1
   :widths: 18 46 36

   * - Part
     - Change
     - CPU at the same load
   * - clock_buffer
     - 62 transistors in place of 146: latches of transmission gates with weak or
       clocked keepers, one clock pair, a NOR gate and the same driver taper
     - ring deck 23.0 to 16.9 s, bench vco drift runs 219.5 to 157.6 s (band 0) and
       135.5 to 103.5 s (band 15), ten-cycle run 266.1 to 254.0 s
   * - divider
     - 276 transistors in place of 564: flops and latches of transmission gates with
       clocked keepers, one shared clock inverter, a 3-bit count
     - fit's divider deck 59.6 to 43.2 s, ten-cycle run 261.5 to 201.4 s
   * - fit
     - The pump deck solves with KLU
     - 16.9 to 14.1 s on the same 778 time points (codes 2 to 4, 150 ns)
   * - cp
     - The current sweeps solve with KLU
     - 34.6 to 31.6 s on the same points, currents equal within 0.1 pA

A hand-written PFD of 102 devices in place of 224 was also built. It cut a settling
run from 46.2 to 30.8 s and bench loop at tt from 31.0 to 18.8 CPU-minutes, but it
was not merged. Bench cp of the pump's configuration read a static offset of 206.6 ps
at tt against 125.9 ps with the kit-cell PFD, and its offset moved by 30 ps when only
the capacitor of a lock sampler changed, which touches neither UP nor DN. In the runs
from lock of bench loop at tt, the new PFD's reset latch started with UP held high,
because cp_en is high from the first time point there, so static_phase_error was not
printed. The detector needs a defined state when it is enabled and UP and DN edges
that hold the pump's offset before it can replace the kit cells.

4 Runs
======

The whole CI run of commit 05eb156, which holds the changes above, printed about 198
CPU-minutes (bench loop 75.7, model 31.8, dvfs 25.6, vco 22.6) and took 199.9
CPU-minutes of user and system time in 34.8 minutes on 8 cores, against 277 and 278.4
in the CI run of commit f5357c3. Every row of pll was met and the figures that moved
stayed within their limits (model_agreement 19.04 % at ss against 17.81 %). The row
stays unmet.

5 What is left
==============

The remaining cost lies in bench loop's runs on transistors, which its rows name, the
whole fits of bench model and bench dvfs, which share no results, and the kit-cell PFD,
which sits in every settling, pump and late-bit deck. A PFD that holds the pump's
offset would save about a third of those decks. Even then the printed sum stays above
120 CPU-minutes, so the row stands unmet with 198 CPU-minutes as its best figure.
