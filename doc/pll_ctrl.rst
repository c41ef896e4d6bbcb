.. ==============================================================================
.. pll_ctrl.rst : loop control logic, rules for the coming design
.. ==============================================================================

=====================
Loop control pll_ctrl
=====================

1 Design
========

pll_ctrl is synthesisable SystemVerilog on clk_ref. It starts the bias, searches
the band, loads the pump legs, declares lock and steps the ratio. It is not built
in this release, so the loop benches drive its outputs as static codes. The
rules below are part of its description and must hold in the first version.

2 Rules
=======

The rules below come from cases worked through the plan. Each has a key in
``signoff/pending`` until the logic bench shows it.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Rule
     - Behaviour
   * - Ratio reload
     - A new P and S are held stable in pll_ctrl. One toggle crosses into the
       divider's clock domain through two flops, and the divider loads P and S
       together at its first reload after the toggle arrives. No reload may see
       a half-changed code.
   * - Lock while disabled
     - The lock counter and locked are held at zero while cp_en is low. Counting
       starts only after the PFD is enabled and fresh late samples have passed
       the synchronisers.
   * - Request after a failed or unfinished search
     - The in-band path (P and S only) is taken only when calibration has
       succeeded and the pump is running. Any other request is latched, and a
       full band search runs for the latest one. Every request ends in lock at
       the latest ratio or in cal_fail.
   * - Drift after calibration
     - Loss of lock starts the gated band search again, so a band left behind by
       supply or temperature drift is corrected. The drift from one extreme of
       supply and temperature to the other must fit inside the tuning window at
       a fixed band, which a model case that calibrates at one extreme and moves
       to the other must show.
   * - Output gating
     - On reset or recalibration clk_en falls first, and band, legs and hold
       change only after gate_closed is seen, so the tile never receives a
       period shorter than 95 % of the old one.
