.. ==============================================================================
.. static_offset_2.rst : second attempt at the drawn pump's static offset
.. ==============================================================================

=======================================
Static offset of the drawn pump, try 2
=======================================

1 Aim
=====

The row and its reading are those of the first attempt (Static offset of the drawn
pump, try 1, section 1). Since this attempt the bench reads the eighth of eight aligned
cycles a code, in the follower's pulse-to-pulse state, instead of the first cycle after
1 us without pulses.

2 Change
========

Every leg now stays biased and is selected by its steering gates alone, so the leg
enables and their gate nets are gone from the schematic and the drawing. The gate-net
routing of the first attempt's best state was kept by holding the steering rows' inset
and fixing the Metal4 columns to their earlier places.

3 Runs
======

The figures below are the extracted pump, read by ``signoff sim
signoff/charge_pump.toml cp --corner C`` unless the table says otherwise. The worst
code is in brackets.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Pump and reading
     - tt (ps)
     - ss (ps)
     - ff (ps)
     - Commit
   * - Leg enables removed, columns left to the placer, first cycle read
     - 481.9
     - not run
     - not run
     - 1e8e0fe
   * - Steering rows at their earlier inset, first cycle read
     - 152.5
     - not run
     - not run
     - 4e2ac46
   * - Metal4 columns at their earlier places, first cycle read
     - 109.2 (5)
     - 125.2 (13)
     - 167.3 (15)
     - f7431a6
   * - The same pump, eighth aligned cycle read (whole CI run)
     - 125.9 (5)
     - 156.2 (13)
     - 202.4 (15)
     - dea45b2
   * - Schematic, first cycle read
     - 56.0
     - not run
     - not run
     - 6213d49

4 Findings
==========

Removing the enables is right for the loop, because a leg change no longer disturbs the
bias, but it did not lower the offset. The offset follows the routing of the gate nets
closely: moving leg 3's drive columns by 12 um raised it from about 110 to 482 ps at tt.
Read in the pulse-to-pulse state the worst codes carry 0.2 to 0.35 fC more a cycle than
after idle, and the high codes at ff are the worst. The budget of the plan no longer
fits the codes the span rule drives (Design review, section 4, R24), and the next
attempt must scale each leg's steering switches and drivers with its current, so that
a leg of 2 uA leaves an eighth of the residue of a leg of 16 uA.

The best state of this attempt, 125.9 / 156.2 / 202.4 ps at tt / ss / ff read in the
pulse-to-pulse state, is committed (dea45b2). The first attempt's best reading,
124.0 / 146.9 / 146.0 ps, was taken after idle and is not comparable.
