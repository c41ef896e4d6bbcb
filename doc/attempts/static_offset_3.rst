.. ==============================================================================
.. static_offset_3.rst : third attempt at the drawn pump's static offset
.. ==============================================================================

=======================================
Static offset of the drawn pump, try 3
=======================================

1 Aim
=====

The row and its reading are those of the second attempt (Static offset of the drawn
pump, try 2, section 1), read in the follower's pulse-to-pulse state. The row judges
codes down to 1 (2 uA), where a residue fixed in charge costs the most time, so this
attempt makes each leg's residue scale with its current. The budget by code is given in
the Charge pump document, section 5.3.

2 Change
========

The steering and dummy gates are 0.3u, 0.6u, 1.2u and 2.4u for legs 0 to 3, in
proportion to the leg current, where they were 0.3u, 0.9u, 1.2u and 1.8u. Drivers scaled
with the leg were tried and dropped (section 3), so every gate net keeps its nand2_1 or
nor2_1 and inv_2. The DC current of every code is unchanged.

The drawing changed in two ways. Every gate-net column has a vss column 0.5 um to each
side over its whole length. The two gate nets of a leg's UP or DN path take adjacent
tracks at the same place in both steering channels, with the net of the row's vctrl gate
below, so every switched node runs beside both nets of its pair for the same length.
The Metal4 columns keep their fixed places. The extraction of commit ffea5af was read for
the capacitors between each gate net and each switched node before the change, and the
table below compares it with the drawing of commit 93de784.

================================================================ ========== ==========
Capacitance in the extracted netlist (fF)                        ffea5af    93de784
================================================================ ========== ==========
Largest, a gate net into another leg's switched node             1.21       0.19
Sum, gate nets into other legs' switched nodes, pairs over 0.02  5.17       3.05
Largest difference, a switched node to the two nets of its pair  0.26       0.06
Wiring of one gate net                                           10 to 20   19 to 27
================================================================ ========== ==========

The largest coupling of ffea5af ran from leg 2's UP drive column into leg 0's sink
column, 1.3 um apart for 28 um.

3 Runs
======

The full runs are ``signoff sim signoff/charge_pump.toml cp --corner C`` on the
extracted pump. The runs of five codes are bench cp with ``--offset --codes
1,2,4,5,8`` outside signoff, on the netlist that ``signoff extract`` writes (or the
schematic with its kit cells) and the corner's model header, and their worst is taken
over those codes only. The worst code is in brackets.

.. list-table::
   :header-rows: 1
   :widths: 46 13 13 13 15

   * - Pump and reading
     - tt (ps)
     - ss (ps)
     - ff (ps)
     - Commit
   * - Fixed widths, the second attempt's best, full run
     - 125.94 (5)
     - not run
     - not run
     - ffea5af
   * - Fixed widths, schematic, five codes
     - 36.37 (2)
     - not run
     - not run
     - ffea5af
   * - Widths and drivers scaled, schematic, five codes
     - 61.31 (4)
     - not run
     - not run
     - not kept
   * - Widths scaled, inv_2 drivers, schematic, five codes
     - 26.95 (2)
     - not run
     - not run
     - 93de784
   * - Widths and drivers scaled, guards and pairs, five codes
     - 84.72 (1)
     - not run
     - not run
     - not kept
   * - Widths scaled, inv_2 drivers, guards and pairs, five codes
     - 39.88 (4)
     - not run
     - not run
     - 93de784
   * - As above with an inv_4 on leg 3, five codes
     - 49.64 (2)
     - not run
     - not run
     - not kept
   * - Widths scaled, inv_2 drivers, guards and pairs, full run
     - 55.06 (13)
     - 79.69 (12)
     - 50.62 (8)
     - 93de784
   * - Widths scaled, inv_2 drivers, schematic, full run
     - 31.18 (15)
     - not run
     - not run
     - cf36cb1

The scaled drivers were inv_1, inv_2, inv_4 and inv_8 for legs 0 to 3, with nand2_2 and
nor2_2 selecting legs 2 and 3. On the schematic they moved leg 2 from +0.17 to -0.49 fC
at the low edge, and on the extraction they left leg 0 +0.17 fC at the high edge. With
an inv_4 on leg 3 alone, code 8 read -45.7 and +37.0 ps at the two edges, where it reads
-27.7 and +14.0 ps with the inv_2. The full tt run was repeated in a second copy of
commit 93de784 and gave the same figures. The full schematic run used ``--schematic``
with the same command. The 100-cycle check and the loop's other benches on the new pump
were not run.

4 Findings
==========

The residue followed the routing because drive columns ran beside other legs' switched
columns and a leg's two gate nets passed its switched node unequally. With both taken
out of the drawing the codes add up. Code 5 at tt leaves -0.374 fC at the low edge,
within 0.03 fC of legs 0 and 2 apart, where the pump of commit ffea5af left 0.73 fC more
than its two legs.

With the widths scaled, legs 0 to 2 leave -0.077, -0.142 and -0.319 fC at the low edge
at tt, in proportion to their current within 10 %, which is -35 to -40 ps each. Leg 3
does not follow them at any corner. It leaves +1.40 fC at the low edge at ss (72.5 ps at
code 8), which is over the 64 ps budget of the codes driven at ss, though within the
120 ps row.

Drivers scaled with the leg made every reading worse. A drawn gate net carries 19 to
27 fF of wire and guard, more than the gates of any leg, so one inv_2 gives every leg
nearly the same edge and a scaled inverter does not.

The row is met at every corner, at 55.06 / 79.69 / 50.62 ps at tt / ss / ff. This state
is committed (93de784), and the commit after it draws the same polygons.
