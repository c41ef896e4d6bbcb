Sizing table sweeps
===================

1 fT from the intrinsic gate capacitance
----------------------------------------

The first probe of sg13_lv_nmos (L = 0.13 um, VGS = VDS = 0.6 V) gave an fT of 83 GHz
from gm and the operating point cgg. The PSP model reports cgg without the gate overlap
and fringe capacitances, which it gives separately as cgsol and cgdol and which are
larger than cgg at short lengths. The sweep adds cgsol and cgdol to cgg, which gives
19 GHz and agrees with the model's own unity-gain frequency fug.

2 Edge pairing accepted a non-inverting stage
---------------------------------------------

The first delay measurement paired each input edge with the next output edge of the
expected direction anywhere before the next input edge of the same direction. A
non-inverting output then passed with a delay of half a period plus its real delay.
The cause was a pairing window one full period long. The output edge must now come
before the input crosses mid-supply again, and a test with a non-inverting output
checks that it fails.

3 Flop reset edge on a clock edge
---------------------------------

RESET_B of sg13g2_dfrbp_1 was first made to fall at the same instant as the falling
clock, which read the reset-to-Q delay at tt about 6 ps long. The cause was the reset
edge placed on a clock edge in the testbench. RESET_B now falls 1 ns after the
last rising clock, away from every clock edge.
