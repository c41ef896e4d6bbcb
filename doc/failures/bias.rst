Bias failures
=============

Core resistor sized too small
-----------------------------

The first core resistor was 14 kOhm (rppd 1 um by 54 um), taken from the weak-inversion
estimate n Vt ln K / R. It gave 7.9 uA in each branch and 15.7 uA into the pump.
The core NMOS sit in moderate inversion at 5 uA, where the current falls more steeply
with R than in weak inversion. The resistor was swept in the bias deck and set to
19.3 kOhm (1 um by 75 um), which gives 9.95 uA at tt.

Trapezoidal ringing with en low
-------------------------------

In the enable toggle deck the output currents alternated in sign by about 0.7 uA from
one time step to the next while en was low, and the off current read 732 nA. The
outputs and the core nodes are nearly floating while the block is off, and trapezoidal
integration rings on such nodes. The bias decks now use Gear integration, and the off
current reads 0.8 nA at tt.
