Ring oscillator failures
========================

Wide PMOS drawn as one finger
-----------------------------

The first sizing runs drew the wide PMOS (64 um diode, 48 um sources) as one finger.
The kit's PMOS model at W = 64 um and ng = 1 carries 11 uA at VSG = 0.6 V, against
294 uA with ng = 8, so the PMOS looked about three times weaker than it is and the ring
was sized for far too much current. The same netlist with fingers ran at 1.5 GHz in
place of 800 MHz on band 0. Every device now has fingers of at most 4 um.

V-to-I device out of saturation
-------------------------------

With a 16 um by 1 um summing PMOS diode at 130 uA, the diode dropped 0.8 V and the V-to-I
NMOS entered triode above vctrl = 0.75 V, so kappa fell to half near 0.85 V. The
summing diode is now 64 um by 0.5 um at gm/ID 13 and drops about 0.5 V.

Strong starving lost the swing
------------------------------

With 0.13 um switches starved hard, both inverter devices conducted over most of the
swing and the ring nodes moved only between 0.05 and 0.7 V, so the squarer missed
edges and the tuning curve lost its slope. A replica squarer and an AC-coupled squarer
were tried and did not recover it. The ring is now lightly starved with 0.26 um switches
and Wp = 3 Wn, and its nodes swing almost rail to rail.

Bank residue with the switch open
---------------------------------

Short, wide MOS capacitors (2 um by 0.5 um units) left much of their capacitance on the
ring with the switch open, because their source and drain junctions are large next to
the gate. Band 0 fell by about 15 %. The units are now 2 um long and 0.8 um wide.

Start-up with uic
-----------------

The first bench started each run with uic, which left the bias nodes at 0 V, and the
ring took 8 ns to start. The runs now start from an operating point with a .ic on one
ring node.

Ring too slow at ss
-------------------

At ss band 0 reaches 623 MHz at vmid + 0.15 V against 800 MHz, and bands overlap by
1.1 % against 5 %, because the lightly starved ring follows its device speed (ff to ss
ratio 1.6 on band 0) and kappa falls to 0.16 /V. This is not fixed.
