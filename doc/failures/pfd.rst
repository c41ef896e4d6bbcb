PFD failures
============

Reset overlap too long with three inverters
-------------------------------------------

The first reset path had a NAND, three inverters and a NOR, and the UP/DN overlap came
out at 0.51 ns at tt against the 0.35 ns that the budgets use. The flop's reset-to-Q
delay alone is about 0.28 ns with the real loads, and the gates added 0.23 ns. Two
inverters were removed, which gives 0.46 ns at tt and 0.66 ns at ss. A single
sg13g2_a21oi_1 in place of the whole gate path was tried and gave only 25 ps less, so
the remaining excess over the budget is the kit flop's and is reported in the datasheet.

Sampling delay under three overlaps
-----------------------------------

Three sg13g2_dlygate4sd3_1 gave td = 1.06 ns at tt, under three overlaps (1.34 ns).
The estimate had used the cell's Liberty delay at 23 fF (0.42 ns), but into one flop
clock pin and its wire the cell takes 0.35 ns. A fourth cell was added, which gives
td = 1.42 ns at tt and a ratio of 3.10 to 3.16 at tt, ss and ff.

Pulse widths wrong at the default tolerance
-------------------------------------------

With ngspice's default reltol of 1e-3 and no step limit, the UP and DN widths in a
sweep came out 30 to 60 ps longer than in a run with a 2 ps step. A 2 ps step fixed the
widths but took 54 s for 50 ns. The bench decks now set reltol=1e-4 with no step limit,
which agrees with the 2 ps run to 2 ps in a tenth of the time.

Tran step used as the step limit
--------------------------------

The first deck had ``.tran 2p 50n``. ngspice takes the print step as the largest time
step when none is given, so the run took 25,000 forced steps. The decks give a print
step of 0.1 ns and let the tolerance set the steps.

Reference edge without a partner
--------------------------------

The sweep deck stops half a period after the last feedback edge, but the reference
source makes one more edge before the stop. The first bench took that edge as a cycle,
found no feedback edge within half a period and exited. Cycles whose late bits cannot
be read before the end of the record are now skipped before they are paired.

Threshold point on the edge
---------------------------

At ss and ff a coarse offset fell within 1 ps of the late-bit threshold. It set the bit
in the coarse sweep and cleared it in the fine sweep (offsets differ by a fraction of a
picosecond between the two runs), so the fine sweep saw no set bit and the bench exited.
The fine sweep now runs 30 ps past the coarse set point, and the threshold is the lowest
offset above which every cycle sets the bit.
