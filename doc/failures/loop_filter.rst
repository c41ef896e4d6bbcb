Loop filter failures
====================

Hold switch leakage above its budget at 125 C
---------------------------------------------

The first hold gates had a 16 um PMOS on the C1 node and a 4 um PMOS on vctrl. With
hold low they leaked 1.57 nA into the filter at 125 C, a static phase error of 2.25 ps
against the 2 ps leakage budget. The leakage is the reverse current of the PMOS drain
junctions to the n-well at vdd, not channel current, since both gates are driven 0.6 V
beyond off. The PMOS were narrowed to 4 um and 1 um and the C1 NMOS widened to 16 um to
keep the on-resistance. The hot leakage is now 0.39 nA (0.55 ps) at tt.

C2 above its value
------------------

With a 0.6 pF cap_cmim alone (19.95 um sides), the fitted C2 was 0.627 pF at tt. The
hold switch junctions and the wire load on vctrl add about 28 fF. The capacitor was
reduced to 19.5 um sides so that the block presents 0.601 pF at vctrl.
