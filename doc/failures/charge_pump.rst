Charge pump failures
====================

Reference drew no current
-------------------------

In the first netlist the current input was an internal node and not the ibias port, so
the 10 uA never reached the reference and nbias sat at 1 mV. Every leg was off. The
cascode gate node of the reference is now the ibias port itself.

Uncascoded NMOS sinks
---------------------

The first plan used plain long NMOS sinks. A mirror check at tt showed the NMOS output
current rising 19 % from 0.3 to 0.9 V of drain voltage even at L = 4 um (gm/gds about 30
in the gm/ID tables), against 2 % for the PMOS. The sinks are now cascoded from a
wide-swing reference whose gate bias comes from ibias across an rppd, and the PMOS
sources stay single devices because they have no room for a cascode.

Mismatch of the first sizes
---------------------------

With 4u/2u PMOS sources and 2u/0.5u cascodes the nominal code showed 3.7 % UP/DN
mismatch at 0.3 V and 2.3 % at 0.9 V (tt). The PMOS lost current at low Vsd and the short
cascodes let the sink drain move. The PMOS unit went to 8u/4u and the cascode unit to
4u/1u, which brings the tt figure to 1.8 % over 0.3 to 0.9 V.

Slow switch drivers
-------------------

The first drivers were a nand2_1 feeding an inv_1 for UP and an always-on TG for UP_bar,
each loading the switch gates directly. The edges were 150 to 200 ps and UP_bar fell
40 ps before UP rose. The step from one 1 ns pulse at code 7 then read 0.71 mV at 0.3 V
and 0.50 mV at 0.9 V, because the instant at which a TG starts to conduct depends on the
voltage it passes, and slow edges turn that into pulse width. The drivers are now a
nand2_2, then an inv_1 on one phase and a TG of 0.4u/1.12u on the other, each into an
inv_4. The edges are about 50 ps and the two phases cross within 5 ps.

Follower offset at the ends of the range
----------------------------------------

The dummy follower holds dummy within 6 mV of vctrl over the lock window at tt, but
10 mV above it at 0.3 V and 13 mV below it at 0.9 V, and 54 mV below it at 0.9 V at ss.
Each input pair sees unequal drain voltages on its two sides, and the NMOS
output conductance turns that into a current offset. Every switched node of every leg,
enabled or not, then carries its capacitance times the offset into vctrl at each pulse,
so the code 1 UP step at 0.9 V reads a fifth of its value at 0.3 V. This is not fixed
yet. Cascoding the input pairs, or matching their drain voltages, is the next step.

Unused sinks leaked at 125 C
----------------------------

An unused leg first had only its cascode gate pulled to vss. At ss (125 C) the three
unused cascodes of code 1 leaked about 0.2 uA into vctrl during DN, and
mismatch_window_pct reached 11.6 % at code 1 against the 8 % budget. The bottom sink gate
of an unused leg is now switched to vss as well, and the two off devices in series leak
far less.

Bench traps
-----------

Read at vctrl 110 ns after a pulse, the step still holds about 4 % of the C2 excursion,
because R1 with C1 and C2 in series has a time constant of about 15 ns. The step is read
at the C1 node, which approaches the settled value from the other side and is within
0.1 % by then.

Without a maximum time step the 110 ns step transients took six times longer, because
the time step grew past the pulse and was then rejected repeatedly. A 1 ns maximum step
is set.

Resetting the circuit for each preset level parsed the deck again and doubled the run
time. Ideal bench switches now preset vctrl and C1 and open 3 ns before the pulse, so
one parse serves every level and code.

``signoff sim`` runs its mismatch samples in parallel on every core unless ``-j`` is
given. Use ``-j 2`` on the shared machine.
