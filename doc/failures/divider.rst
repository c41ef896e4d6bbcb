Divider failures
================

Swallow applied one period late
-------------------------------

The first counter plan raised mc while the count was 2, so that the last cycle of each
period would be divided by 3. Working through a ratio change showed that mc sampled at
the end of count 2 lengthens the cycle after it, which is count 1 and already belongs to
the next fb period. That period would have had the new P with the old S, for example 14
input cycles on a change from N = 16 to N = 15. mc is now raised during count 3, so the
lengthened cycle is count 2 of the same period, and P and S loaded at one reload always
act together.

Repeated transient in batch decks
---------------------------------

The first bench decks had both a .tran line and a run command in .control. In batch
mode ngspice ran the transient twice, which doubled the CPU time, and in one speed deck
the second run stopped with a time step too small on the divider supply. The decks now
give the tran command inside .control only.

Bench too slow with one deck for each ratio
-------------------------------------------

With one deck for each N and twelve fb periods each, a ratio deck took 1 to 2 minutes,
and the bench had used over 20 minutes of CPU at tt, part of it in the repeated
transient above, when it stopped. The PSP model evaluation of about 450
devices sets the cost, near 0.5 s of CPU for each input cycle at 50 steps a cycle, and a
larger step saved only a fifth. The bench now steps N from 8 to 16 in one run with two
periods each, changes N halfway between reloads, and checks each period against the N
loaded at its own reload.

Reset polarity in a first deck
------------------------------

A first hand deck drove rst through an inverter from a source that started high, so rst
was low at the start and high from 5 ns on, and the divider sat in reset for the rest of
the run.
The bench builds its reset waveform for the inverted driver (rst_n low means rst high).

Reset releases bunched in phase
-------------------------------

The latency run first spaced its rst releases 13 ns plus a quarter of a prescaler cycle
apart. 13 ns is not a whole number of prescaler cycles at 800 MHz, so the four release
phases fell at 0, 0.875, 1.125 and 2.25 ns of the 2.5 ns cycle and did not cover it
evenly. A unit test of the release times showed it. The spacing is now a whole number of
prescaler cycles plus a quarter cycle.
