.. ==============================================================================
.. static_offset_1.rst : first attempt at the drawn pump's static offset
.. ==============================================================================

=======================================
Static offset of the drawn pump, try 1
=======================================

1 Aim
=====

The row static_offset of the pump's own configuration holds offset_ps, the worst net
charge a reference cycle over Icp for leg codes 1 to 15 at both lock-window edges, to
at most 120 ps on the extracted pump at ss, tt and ff. The design budget is 40 ps.

2 Runs
======

Every run below is ``signoff sim signoff/charge_pump.toml cp --corner C --samples 0``
on the extracted pump unless the table says schematic. The worst code is in brackets.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Pump
     - tt (ps)
     - ss (ps)
     - ff (ps)
     - Commit
   * - First drawn pump, nor2 and nand2 driving the gate nets
     - 2,084 (1)
     - not run
     - not run
     - c411af6
   * - Gate-net columns 1.5 um clear of other nets, 1 um from each other
     - 238.7 (12)
     - 313.5 (12)
     - 245.0 (1)
     - a84c31e
   * - An inv_2 after every leg select, leg 0 gates at 0.3 um, stubs stepped apart
     - 124.0 (1)
     - 146.9 (7)
     - 146.0 (7)
     - 075a519
   * - As above with 2.5 um gate-net clearance
     - 167.7 (1)
     - 216.2 (7)
     - 162.3 (1)
     - not kept
   * - As above with leg 2 gates at 2.0 um
     - 166.2 (1)
     - 211.1 (7)
     - 162.8 (1)
     - not kept
   * - Schematic of commit 075a519, no wire loads
     - 56.9 (2)
     - not run
     - not run
     - 075a519

3 Findings
==========

The first drawn pump coupled up to 6 fF from a gate net's Metal4 column into the
switched node beside it, so each gate edge kicked a sink node by 170 mV and left up to
4 fC at vctrl. A nor2 driving about 20 fF of drawn gate net also rose so slowly within
the 0.5 ns reset pulse that the vctrl NMOS of a leg conducted for 124 ps while its PMOS
conducted for 369 ps. Column clearance and an inverter after every leg select removed
both, and the UP and DN vctrl phases now agree in width within 15 ps at code 15.

What remains is about -0.25 fC from leg 0 alone at the low edge at tt, and 1 to
2.5 fC more when legs 0 and 2 switch together at ss and ff. The remainder moves by
tenths of a femtocoulomb with every change in the routing of the gate nets, and a
gate width tuned at one corner did not hold at another. The next try is a gate-net
routing that is symmetric for UP and DN by construction, with the legs' gate nets of
equal length and equal neighbours.

The best state, 124.0 / 146.9 / 146.0 ps at tt / ss / ff, is committed (075a519).
