.. ==============================================================================
.. failures.rst : design failures met, with cause and fix
.. ==============================================================================

===============
Design failures
===============

Each failure met while designing and bringing up the loop is kept below with its cause and its fix.

1 Loop bring-up
===============

The loop was first closed with behavioural stand-ins for every block
(``model/stand_in/``), then run with the transistor blocks swapped in. Each run below
is ``bench/loop.py`` at tt with the stand-ins named, from a 2 ns phase step at 800 MHz,
N = 16. The swaps were run in the order bias and loop_filter, pfd, charge_pump, then
prescaler and divider, clock_buffer, and last ring_vco. ``make swap`` runs the same
sequence one block at a time.

Phase integrator at the operating point
---------------------------------------

The first stand-in oscillator fed its frequency current into a 1 F capacitor from
t = 0. At the operating point the current was already on, the node went to 1e23 V and
every later step failed. The current now starts after t = 0, and a 1e15 Ohm resistor
gives the node its DC path.

Time step collapse on the bench supply
--------------------------------------

With the XSPICE stand-ins, the run stopped at a reference edge with a time step too
small on the branch of the bench's own supply, which carried almost no current. A
10 kOhm bleed load on that supply removed it.

Filter preset on vctrl alone
----------------------------

The first closed run preset vctrl but left C1 at 0 V. vctrl was pulled down through
R1, the phase error grew from 1.9 to 8 ns and the loop slipped cycles. Every filter
node (vctrl, C1 and the three nodes inside R1) is now preset to the calibrated control
voltage through .ic.

Swapped cells defined twice
---------------------------

The first swap deck included signoff's transistor cells and the stand-ins, so two
subcircuits shared each name. The bench now removes each swapped block from the cell
netlist before it adds the stand-in.

Steps that locked
-----------------

The table below gives each step's result. The CPU time is the closed run alone, and the end
error of the stand-in steps is the mean of the last 20 of 100 cycles, read before
the settling check described below was added.

=============================================== ======== =========== ========= ===========
Stand-ins left                                  lock us  end ps      power mW  CPU s
=============================================== ======== =========== ========= ===========
every block (60 cycles, held only 11)           none     none        none      not kept
pfd, pump, ring, prescaler, divider, buffer     0.98     22.3        0.10      150
pump, ring, prescaler, divider, buffer          0.96     12.5        0.13      693
ring, prescaler, divider, buffer                1.02     21.6        0.18      1059
ring, buffer                                    1.10     not settled 0.37      1779
ring                                            1.12     not settled 1.11      2465
none                                            1.12     not settled 2.13      2874
=============================================== ======== =========== ========= ===========

The runs with a ring or buffer stand-in used a 25 ps maximum step and the others 20 ps,
so their CPU times compare only roughly. The transistor PFD raised the CPU time by 4.6
times against the XSPICE one, and the whole transistor loop costs about 29 s of CPU for
each reference cycle at a 20 ps step.

Static error read before the loop settled
-----------------------------------------

The first all-transistor run stopped after 100 reference cycles (2 us). The phase error
entered the 250 ps window at 1.12 us, but after its undershoot to -433 ps it was still
rising by about 1.5 ps a cycle at the end, and the mean of the last 20 cycles (54 ps)
understated where the error was heading. Fits of one exponential to the tail gave 112 to
176 ps depending on the cycles chosen, so no settled value could be read from it. The
run is now 150 cycles long, and the static phase error is printed only when the two
halves of the last 20 cycles agree within 5 ps. At tt the error peaks at 96 ps near
cycle 110 and falls by about 0.35 ps a cycle to the end, where the window reads
84.6 ps. Over the same time vctrl rises from 0.6548 V, the calibrated value, to 0.6601 V
at 3 us, still by about 1.7 mV/us at the end, so the loop is tracking a slow drift of the
oscillator's frequency at a fixed vctrl. A type-II loop holds a phase error in proportion
to such a ramp, about 50 ps for this one with the loop's estimated natural frequency of
0.48 MHz. The source of the drift has not been found.

A diagnostic run that holds vctrl with a source and drives the loop's own PFD, pump and
filter finds zero net charge at an offset of 0.86 ps at tt
(``python3 bench/loop.py --offset-at 0.6548``). The closed loop stays far from that
offset. The held test differs from the loop in three ways: vctrl does not move during
and after each pulse, the feedback edge comes from two kit inverters and not from the
divider's flop, and the ring and dividers do not run. Which of these holds the loop
near 85 ps has not been run yet, and it is the first item of the static phase error
work at the corners.

Transistor ring start and divider latency
-----------------------------------------

The transistor ring holds a metastable operating point, so the loop deck holds one ring
node low through the operating point with .ic. The transistor divider gives its first
fb edge on the first prescaler edge after reset (2.1 ns at tt), where the stand-in gave
0.13 ns, so the bench measures the latency in its last calibration run and releases the
reset from it, which gave an initial phase error of 2.07 ns.

Calibration run too short for a slow band
-----------------------------------------

The calibration runs were shortened from 60 to 45 ns to save CPU time. Band 7 then gave
19 ring edges after the start-up, and the bench still asked for 20, so the first
signoff run of the loop bench stopped. The bench now asks for 10 edges, which fixes a
noiseless frequency to better than 0.1 %.

Calibration past the end of the control range
---------------------------------------------

At ss the secant search for 800 MHz was clamped at the top of the control range
(0.84 V) twice in a row. The two points then had the same frequency, the next step
divided by zero and the deck was written with vctrl = nan, so ngspice stopped with a
parse error in place of a calibration result. The search now stops with a plain
message when the clamp holds it at the same voltage ("band 0 reaches only 657.9 MHz
at 0.840 V"), and when two points give the same frequency.

CPU time read as zero
---------------------

The first loop runs logged 0 s of CPU for the closed run, because the bench read its
own process time and ngspice runs as a child process. The bench now reads the CPU time
of its finished children.

2 Ring oscillator
=================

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

Floating bank nodes
-------------------

With every bank switch off in band 0 the bank nodes were held only by leakage, and they
settled for microseconds from their operating-point state. The ring drifted by
-823 ppm/us at tt over 2 us on band 0 (bench vco, first ring), and the closed loop
tracked it. Every bank node is now driven to a rail by a local inverter in every band,
and the drift is under 1 ppm/us at tt and ss and 10 ppm/us at ff.

Bank held at vdd through a PMOS
-------------------------------

The first repair held each bank node at vdd through a PMOS, and band 0 at ss fell to
594 MHz against 837 MHz with the bank nearly removed. An off NMOS capacitor with its
channel at vdd still loads the ring node through its gate-to-body depletion
capacitance. The gate now sits on the driven node, so an off unit is in accumulation.

Switch-limited ring at ss
-------------------------

A larger fixed share (8 units) with a smaller mirror gave kappa 0.11 /V and 594 MHz at
ss. The source nodes stayed within 0.2 V of their rails, so the switches and not the
sources set the speed. A stronger V-to-I (8 um over 2.1 kOhm) with a smaller fixed
share fixed it.

Overlap at ss with a fixed share of four
----------------------------------------

Overlap at ss was 3.7 %, because the first bank step (9.1 %) used most of band 0's
12.8 % span over the window. Cutting the fixed share to three units gave 9.81 %.

Drift read from coarse steps
----------------------------

At 12 steps a period the trapezoidal rule gave 0.7 % period noise, and band 15 read
-180 ppm/us at tt. The drift runs use 24 steps a period, and each window's period is
fitted to its edge times so that edges at the window ends do not enter the drift.

Drift runs at 16 steps a period
-------------------------------

To save CPU time the drift runs of bench vco were cut from 24 to 16 time steps a
period at the fastest run. Band 0 at tt, run alone, still drifted +0.37 ppm/us against
-0.03 at 24 steps, but the whole CI run of commit 636eb7f read -196 ppm/us on band 15
at tt and -101 ppm/us on band 0 at ff, where 24 steps had given 0.81 and 10.09. With
the step bound that coarse, the time steps fall into patterns that change over the
2 us, and the period read in each window moves with them. The runs are back at 24
steps.

3 Charge pump
=============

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
so the code 1 UP step at 0.9 V reads a fifth of its value at 0.3 V. The follower was
later rebuilt as a two-stage amplifier with cascoded loads (section 16).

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

4 Phase detector
================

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

5 Loop filter
=============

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

6 Bias
======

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

Start time read before the ramp ended
-------------------------------------

With a 1 us supply ramp the bias settled before the ramp ended, so start_us came out
negative (-0.07 us at tt). A negative figure says nothing about the start-up and reads as
a pass only by its sign. The bench now ramps the supply in 50 ns, the hardest case for
the start-up circuit, and start_us is 0.17 to 0.26 us at tt, ss and ff.

7 Prescaler
===========

No failure of the prescaler itself has been seen on the divider bench at tt, ss, ff or
the two corner crossings. The dip of the TSPC output stage at the rising clock edge was
expected from the topology and sized against from the start (prescaler datasheet,
section 1).

8 Divider
=========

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

Held ratio registers on the prescaler clock
-------------------------------------------

Holding P and S in scan flip-flops on the prescaler clock roughly doubled the cost of
the 800 MHz ratio run at tt (253 s against 124 s). The held values now sit in latches
opened by a one-cycle take pulse after the crossed load toggle, which keeps the ring
clock off them, and the run dropped to 142 s at 20 steps a cycle.

Toggle schedule against the first fb edge
-----------------------------------------

The bench's toggle schedule assumed the first fb edge came a whole prescaler cycle after
reset, while it comes about half a cycle after. Toggles landed in the wrong zone, and at
ff ratio 13 was overwritten before any reload. The schedule now takes the first edge
half a cycle after release and allows one more period of the old ratio when a toggle
lies under 2.5 cycles ahead of its reload.

Speed sweep below the new ring's top
------------------------------------

With the redesigned ring at 1872 MHz at ff, the old sweep's top of 2.4 GHz was below
1.3 times the ring's top, so the margin could not be shown. The sweep now runs at 1.3
and 1.6 times the ring's top measured in the same bench.

9 Clock buffer
==============

Output edges too slow at ss
---------------------------

The first driver was one sg13g2_inv_4 into one sg13g2_inv_16. It gave a 97 ps rise into
200 fF at tt, close to the 100 ps limit. At ss an inv_4 into two inv_16 still gave
120 ps, and an inv_8 into two inv_16 gave 102 ps, because the pre-driver's slow edge
reaches the last stage. The driver is now four stages (inv_2, inv_4, inv_16 and three
inv_16 in parallel), which gives 45 ps at tt and 63 ps at ss for 741 uW at tt.

10 Sizing sweeps
================

fT from the intrinsic gate capacitance
--------------------------------------

The first probe of sg13_lv_nmos (L = 0.13 um, VGS = VDS = 0.6 V) gave an fT of 83 GHz
from gm and the operating point cgg. The PSP model reports cgg without the gate overlap
and fringe capacitances, which it gives separately as cgsol and cgdol and which are
larger than cgg at short lengths. The sweep adds cgsol and cgdol to cgg, which gives
19 GHz and agrees with the model's own unity-gain frequency fug.

Edge pairing accepted a non-inverting stage
-------------------------------------------

The first delay measurement paired each input edge with the next output edge of the
expected direction anywhere before the next input edge of the same direction. A
non-inverting output then passed with a delay of half a period plus its real delay.
The cause was a pairing window one full period long. The output edge must now come
before the input crosses mid-supply again, and a test with a non-inverting output
checks that it fails.

Flop reset edge on a clock edge
-------------------------------

RESET_B of sg13g2_dfrbp_1 was first made to fall at the same instant as the falling
clock, which read the reset-to-Q delay at tt about 6 ps long. The cause was the reset
edge placed on a clock edge in the testbench. RESET_B now falls 1 ns after the
last rising clock, away from every clock edge.

11 Control logic
================

The notes below come from the pll_ctrl testbench in Icarus (``python3 bench/logic.py``).

No reset edge at time zero
--------------------------

The testbench first declared rst_n as 0, which Icarus does not treat as an edge. The fb
counter, which has no fb clock during reset, was never cleared, so the counts and then
the band were unknown. rst_n now starts unknown and is driven low at time zero.

Icarus string case and unknown test
-----------------------------------

A case statement on a string stopped Icarus 13 with an operand width mismatch, and
``$isunknown`` of a concatenation reported known values as unknown. The testbench uses
an if chain for the scenario and a reduction XOR compared with x for the unknown test.

Dead divider searched without end
---------------------------------

With fb never running every window read zero, and the tie rule kept the slower band, so
the search ended on band 1 and repeated instead of setting cal_fail. Ties now keep the
faster band, so a dead divider ends on band 0 beyond its half-width and sets cal_fail.

Stopped fb left a wrong band in lock
------------------------------------

A trial during which fb stopped read as slow, and on the ring with gated bank units
(kappa about 0.6 /V) the search ended on band 4 with a count of 87. The loop model
then locked at 0.08 V, far outside the tuning window, and no recalibration followed.
An inner band whose count lies outside its half-width now starts one more search.

Phase sweep ran one phase
-------------------------

The loop model read its start delay at time zero, before the testbench wrote it, so
the eight phases of the fb sweep against the window edge were one phase. The model
reads the delay 1 ns later.

Lock outlasted the pump by one cycle
------------------------------------

In both cross-band cases locked stayed high for one reference cycle after cp_en fell,
because the detector saw the registered cp_en a cycle late. The drain state now clears
the detector on entry, several cycles before cp_en falls, and every logic case checks
that locked is low while cp_en is low and for 32 cycles after it rises.

12 Loop model
=============

The notes below come from the behavioural loop in ngspice (``tabby/behaviour.py``).

OpenVAF crash on a case of function calls
-----------------------------------------

OpenVAF 23.5.0 stopped with "attempted to read undefined value" on a case statement
whose branches each called an analog function. Each band's curve is picked by an if
chain instead.

Coarse pump charge between time points
--------------------------------------

The static phase error of the behavioural loop came out 3.5 ps short of its known value
(-17.6 against -21.1 ps), because the pump pulses ended between time points and their
charge was integrated coarsely. The oscillator now bounds the step at 2 ps for the
reset pulse and 150 ps after each edge, and the error agrees within 0.7 ps.

Phase pin during reset release
------------------------------

The first step start gave an error about 100 ps late, because the phase pin still
pulled towards the lock-start value while the divider reset was releasing. Outside the
operating point the pin now pulls only towards the reset target.

Co-simulated reset before the first clock
-----------------------------------------

With rst_n rising at 5 ns, before the first reference edge at 10 ns, pll_ctrl in Icarus
never moved its outputs. rst_n is released at 100 ns, after a few reference edges.

Operating point of the phase node
---------------------------------

``analysis("static")`` is not honoured in an OSDI operating point, and the phase node
went to 5e19. The phase is pinned at time zero through ``$abstime`` instead.

13 Block fits
=============

The notes below come from ``fit.measure`` at tt, run outside signoff.

Leg tail read as charge
-----------------------

With every pump code in one transient and the legs switched by PWL sources, a leg
switched on left a tail of about 1 uA for tens of nanoseconds. That was read as charge,
and the slope at code 7 came out negative. Each code now starts from its own operating
point through ``alter``.

Charge window caught the previous cycle
---------------------------------------

The charge window opened 1 ns before the reference edge, so the DN pulse with fb 2 ns
early fell into the previous cycle's window. The window now opens 3 ns early.

Pump runs at half the loop's period
-----------------------------------

The pump was fitted at a 10 ns period, with the DN offsets right after the 2 ns UP
pulse. A pulse's switched nodes are still recovering 7 ns later: at tt, code 4,
vctrl 0.564 V, a zero-offset cycle after a 2 ns UP pulse read -1.18 fC against
-0.3 fC alone, and the 0.5 ns DN pulse after the 2 ns UP pulse read 0.9 fC more
negative. So the fit gave 6.67 uA up and 5.91 uA dn at code 4 with -1.02 fC of net
charge at zero offset, and the model, whose pump then drew 0.8 fC a cycle that the
transistors do not, drifted about 12 ps a cycle late against the ten transistor
cycles (model_agreement 22.1 % at tt). The runs now keep the loop's 20 ns period,
each pulse follows a zero cycle or a pulse of its own direction, and a zero cycle
parts UP from DN: code 4 at tt then gives 7.11 uA up, 6.90 uA dn and -0.43 fC at
zero offset (outside signoff, ``fit._pump`` on the tt schematic).

Divider latency defined twice
-----------------------------

The divider latency was first measured from the last ring edge to fb (587 ps at tt),
while the behavioural oscillator uses rst falling to the first fb edge. The fit now
measures the latter.

14 Loop bench in two runs
=========================

The notes below come from ``bench/loop.py`` at tt, run outside signoff.

Preset from an older ring
-------------------------

A first ten-cycle run was given the band and vctrl of the first ring (band 0 at
0.6548 V), and the redesigned ring ran at 1.2 GHz there. The bench now takes the band
from the fit's count rule and finds vctrl for 800 MHz on the ring alone.

Divider in the ring-alone run
-----------------------------

The ring-alone run with the divider included cost three times the ring's own CPU time
(0.67 against 0.22 CPU-s a nanosecond). A kit inverter stands for the divider's clock
pins in that deck.

First fb edge after reset release
---------------------------------

The divider's first fb edge depends on the ring's phase at reset release, so it can't be
predicted to better than a ring period. A 33 ns pilot run of the same deck, with the
pump never enabled, gives the fb edge time, and the reference is placed 0.5 ns either
side of it (starts of 496.3 and -500.0 ps at tt).

Model started at the transistor ring's vctrl
--------------------------------------------

The first model comparison gave 143 %, because the model started at the vctrl where the
transistor ring runs at 800 MHz, and there the fitted curve runs about 0.7 % slow, which
adds about 130 ps of phase a cycle. The model now starts at its own lock point, so the
comparison judges the loop's response and not the curve's offset.

Settling run stopped at a falling fb edge
-----------------------------------------

The settling run (PFD, pump, filter and bias on transistors) stopped with a time step too
small at 138 ns at tt, where the behavioural fb was falling. The oscillator bounded its
steps only towards rising fb edges, so a 1 ns step could land inside the steep falling
edge. It now bounds them towards either edge.

Start-up file read empty by a parallel run
------------------------------------------

In the whole CI run the fb-late run at ff stopped with unknown model types, because the
kit's models were not loaded. The late and early runs start in parallel in one folder,
and each rewrote the ngspice start-up file in place, so one run read it while the other
had emptied it. The file is now written under another name and renamed into place, and
only when its text differs.

CPU time of CI with bench model back
------------------------------------

With bench model back in signoff/pll.toml, the whole CI run of commit 636eb7f printed
140 CPU-minutes for bench loop, 61 for bench model and 62 for bench vco, 263 for these
three alone against the aim of 200 for the whole run, and took 42 minutes. signoff runs the benches and corners
side by side, and each bench ran two or three ngspice processes of its own, so the
load stood at 12 to 15 on 8 cores, and the same runs took up to 1.9 times the CPU
time they take on a quiet machine (the restricted fit of bench loop: 5.6 CPU-minutes
alone at tt, 10.5 in CI at ff). The benches now run one ngspice process at a time
besides the settling run. Bench loop reads the ring at vmid on every band and whole
only on its own band (1.5 CPU-minutes against 3.9), takes the divider latency from
its pilot run instead of a divider run of its own, and runs its settling run for 170
cycles. Run together at tt outside CI, bench loop then took 23.7 CPU-minutes, bench
model 12.3 and bench vco 13.3.

15 Logic flow
=============

Slow detailed routing
---------------------

The first flow of pll_ctrl, with the kit's track pitches, the 0.3 layer adjustment and
40 % utilisation, routed cleanly but took 11.4 CPU-minutes against the 6 budgeted for
bench flow. Its first routing pass had 906 violations, mostly Metal2 spacing and
shorts at pin access. Raising the utilisation to 55 % made it worse (1,042 violations,
15 CPU-minutes), and area mapping in synthesis alone gave 10 CPU-minutes. One free
site on each side of every cell in global and detailed placement cut the first pass to
511 violations and the bench to 5.1 to 5.7 CPU-minutes.

Parser test that could not fail
-------------------------------

The first test of a report with a path that has no slack removed the slack line by
splitting the text, which joined the number left over onto the next ``Startpoint:``
line. The parser then never saw a path without a slack, and the test could not raise.
The test now drops the whole line, and the parser rejects that case.

16 Pump repair at the window edges
==================================

Each run below is ``signoff sim signoff/pll.toml cp --corner C --samples 0`` on the
schematic, unless another run is named.

Follower gain too low
---------------------

The follower of two five-transistor amplifiers summed on dummy had a loop gain of about
30, so it tracked vctrl with an error of -33 mV/V, up to 10 mV over the lock window at
tt. It became a two-stage amplifier. A flat 5 mV offset then remained, because the PMOS
pair's mirror saw 0.45 V more Vds on one side and the output PMOS did not match the
NMOS pair's loads in current per square. Cascodes at ibias and matched sizing bring it
to at most 1.3 mV at every corner.

Two-stage follower oscillated
-----------------------------

The first two-stage follower, with a 0.29 pF Miller capacitor and an 8 uA output stage,
oscillated with a phase margin of -14 degrees. A 1.5 pF Miller capacitor with a
series rppd and a 16 uA output stage give about 60 degrees over the window at every
corner. The pump's idle power rose from 32 to 54 uW at tt for it.

Gate width against charge injection
-----------------------------------

At ss, halving the steering gate widths of legs 0 and 1 made the offset of code 1
worse (-0.20 fC against -0.15 fC), and doubling them gave +0.004 fC. The widths are now
0.6, 0.9, 1.2 and 1.8 um for legs 0 to 3, and offset_ps at ss fell from 62.1 to 25.3 ps.

Net charge read while vctrl still moved
---------------------------------------

Net charge read in 20 ns windows soon after hold was released did not settle (-4.0,
-2.5 and -0.7 fC in three cycles), because vctrl was still moving and its displacement
current into the pump passed through the ammeter. The bench now waits 200 ns after the
release and reads a 100 ns window.

Each code read its predecessor's charge
---------------------------------------

Once the settling time of each code grew, the preset schedule stepped time backwards
once, so every cycle ran at the previous code and read its charge. A separate ready
time for each code fixes it, and a test checks the active code of every cycle.

Charge integrated outside the deck
----------------------------------

The ammeter current integrated afterwards in Python moved by 0.08 fC between maximum
steps of 10 and 100 ns. An integrator in the deck (an F source into 1 pF) agrees within
0.002 fC and costs no extra time, so the charge is read from it.

Looser tolerances moved the figures
-----------------------------------

reltol of 3e-3 and trtol of 14 cut the time points by 20 to 30 % but moved the net
charge by up to 1.7 fC and the steps by 25 %. The default tolerances stay.

Coincident clock edges stopped the run
--------------------------------------

When ref and fb fell together at the end of a DN step cycle, ngspice stopped with a time
step too small. Each clock of a step cycle now keeps its own 10 ns high time.

Mismatch samples on every core
------------------------------

``signoff sim`` at one corner also ran the pump_mismatch row's ten samples, eight
ngspice processes at once. Corner runs while designing now use ``--samples 0``, and
sample runs ``-j 3``.

17 Pump layout
==============

Each check below is ``signoff run signoff/charge_pump.toml --only drc,lvs,pex`` on the
GDS that ``make layout`` writes.

Off-grid vias
-------------

The standard-cell pin vias were first centred on half-grid points (x = 0.4675 um), and
snapping left a Via1 of 0.185 um (V1.a, M2.c). Via centres are now placed on the 5 nm
grid.

rppd block layer too close to the tap
-------------------------------------

The resistor's EXTBlock sat 0.30 um from the row tap's pSD, where EXTB.c needs 0.31 um.
The resistor is now raised by 0.5 um.

Short tracks
------------

Metal3 tracks with a single stub were under the 0.144 um2 minimum area (M3.d). Every
track is now at least 0.6 um long plus its end caps.

Coupling of the first draft
---------------------------

Full-width tracks with every column at the right edge, 0.3 um apart, coupled about
100 fF between neighbours and 7.3 pF in all. Local columns and tracks shared where
their spans allow brought the wiring to 1.6 pF and halved the area.

Top cell written twice
----------------------

Building rows in temporary cells created the top cell twice, and the GDS reader refused
the file. The original top cell is now reused.

Shield end caps
---------------

The vss shield columns beside vctrl lacked end caps (V3.c1, M4.c1). Tracks now run
0.3 um past each column, and columns span every track of their net. After the
capacitors moved over the rows, the fz column started above its Via4 (V4.c1, M4.d),
so columns now span their capacitor anchor as well.

Legs shorted through a shared channel
-------------------------------------

The nor2 cell's B pin lies under Y in the same column, so their stubs collided. B was
first routed down into the channel below, which shorted leg1 to leg2 once that channel
was shared, and LVS reported the two ports shorted. B now rises from a Metal2 jog of
0.49 or 0.54 um.

Static offset of the extracted pump
-----------------------------------

On the extracted pump, bench cp at tt gave offset_ps of 600 to 2,100 ps at code 1 over
the layout revisions, against 18.9 ps on the schematic. Runs on copies of the extracted
netlist with capacitors removed placed the cause in the absolute load of the switch
drive nets (10 to 20 fF drawn against 6 to 12 fF in the schematic's estimate): with no
capacitance on the sw, up and dn nets the offset was 12.9 ps, with none on the sw nets
alone 144 ps, while removing every coupling to vctrl and dummy left 1,289 ps.

Two causes were found in the waveforms. A gate net's Metal4 column ran 0.5 um beside a
switched node and coupled up to 6 fF into it, so each gate edge kicked the node by
170 mV and the charge left through whichever gate was on. A nor2 driving about 20 fF of
drawn gate net rose so slowly within the reset pulse that a vctrl NMOS conducted for
124 ps while the PMOS beside it conducted for 369 ps. Gate-net columns now keep 1.5 um
from other nets, and an inv_2 follows every leg select, which brought the offset to
124.0 / 146.9 / 146.0 ps at tt / ss / ff, still above the 120 ps row. Making every
driver a _2 cell without the inverter (322 ps at tt), spacing the gate tracks apart
(417 ps), a 2.5 um clearance (216 ps at ss) and a wider leg 2 gate tuned at tt (211 ps
at ss) were worse and were not kept. The runs are kept in the attempt record of the
pump's static offset.

18 Jitter bench
===============

Device names without a trailing dot
-----------------------------------

The first run at ss stopped because none of stage1's devices were found. The pattern
expected a dot after names such as ``xvco.xp3``, which the parsed names do not have, and
now also accepts the end of the name.

Test oscillator placed its edges unshifted
------------------------------------------

The ideal-oscillator test placed each edge at its unshifted time, and after 24 kicks the
shifts add up to about 48 ps, which put edges on the wrong side of kicks and read the
shifts 10 to 16 % wrong. Edges are now placed at their shifted times, and phases are
compared modulo one cycle.

Bias devices counted twice
--------------------------

The first version referred the two devices that move only pbias (xmnc, xmpd) through
vctrl, as if they moved both the pull-up and the pull-down. The ISF shows that pbias
alone moves the ring -688 MHz/V against 1362 MHz/V as part of vctrl, so those devices
were counted at twice their amplitude. They are now referred through the measured
pbias-only gain.

Jitter above its row
--------------------

The estimate at ss is 25.9 ps against 12 ps. Two thirds of it is the bias block's
current noise, which reaches the ring's stage currents unfiltered, and most of the rest
is the ring's own mirrors, both flicker noise up to about 1 MHz. A filtered bias for the
ring, or more gate area in its mirrors, is the next step.

19 Spur bench
=============

CPU of the first spur bench
---------------------------

The first version cost 10.8 CPU-minutes at tt. It read all 16 bands at vmid and made
three 10-cycle runs with the ring running, about 190 s each. It now reads only the four
bands that the binary search reaches, runs 3 cycles at a time without the ring, and
takes its second offset along the pump's nominal slope, for 1.7 to 2.6 CPU-minutes a
corner.

Free-running ring on vctrl
--------------------------

With the ring running on vctrl but not locked to the reference, two runs 0.7 ps apart
in offset gave net charges 0.2 fC apart and ripples of 0.059 and 0.078 mV, and the ring
tripled the CPU time. It was removed, with a diode standing for its bias input as in the
fit's pump deck. On the pump of commit 846eb39 the ring changed the ripple by -6 and
+3 %, under 0.5 dB of spur.

Time step of the offset search
------------------------------

With a 100 ps bound on the time step, two offsets 3 ps apart differed by 0.4 fC in net
charge instead of about 0.04 fC, and the secant wandered. The bound is now 25 ps.

Flat charge beside the zero at ff
---------------------------------

At ff the net charge steps by 0.17 fC between offsets of 6.1 and 7.8 ps and then falls
slowly, so a plain secant jumped about and needed five or more runs. The search now
keeps a bracket on the zero once it has one and uses false position, held a tenth of
the bracket away from either end, to a 2 ps tolerance.

Root of a nearly linear curve
-----------------------------

Finding the 800 MHz point from the roots of the quadratic in ln f lost 1e-5 V where
the curve is nearly linear, because the leading coefficient is tiny. A bracketed root
finder on the fitted curve replaced it.

20 Integration of the drawn pump
================================

CPU time of CI with the extracted pump
--------------------------------------

With the pump's extraction in every bench, the whole CI run of commit 8752e65 took
about 226 CPU-minutes against the aim of 200. The settling run rose from about 10 to
17 CPU-minutes a corner and bench loop from about 24 to 38, because the extracted pump
adds 1,432 capacitors to every transistor run. Splitting bench cp by configuration and
sweeping only the nominal code in its mismatch samples cut that bench from about 35 to
10.5 CPU-minutes, which was not enough. It is not fixed and stands in the pending list.

Signed figure read by its sign
------------------------------

The first results table took the worst static phase error as the largest signed value,
so -56.8 ps at ss was chosen over -70.2 ps at ff and the margin read 176.8 ps. A figure
under a positive bound is now judged by its size, with a test in both orders.

21 Calibration at every corner
==============================

In-band steps outside the lock window
-------------------------------------

The in-band rule took the typical ring's count half-width (6 to 8 counts) at every
corner. On the ss band table of the CI run of commit 84ce5e1, 10 of the 14 one-step
changes it accepted needed vctrl outside vmid +/- 0.15 V and two needed it below the
0.35 V tuning window, where the loop ran with the output enabled and lock cleared for
1,024 reference cycles. Calibration now counts the chosen band with vctrl preset to taps
at 3/8 and 5/8 of VDD, and a ratio is taken in band only when its target count lies
inside that span by one count on each side. A relock that declares no lock within 200
cycles drops clk_en and searches. With the old rule swapped into a copy, the logic
bench's ss span walk accepted four steps that landed 0.17 to 0.35 V from vmid.

Logic bench expected the best band after an in-band step
--------------------------------------------------------

The first ss span walk failed on an accepted step because the testbench checked for the
band a new search would choose at the new ratio. An in-band step keeps its band, so the
check now requires the kept band.

Preset selector too resistive
-----------------------------

The first selector in the bias block used NMOS 2 um and PMOS 4 um in every gate, about
2.4 kOhm at midrail, and the vmid preset at tt slowed from 720 to 913 ns. Each gate is
now sized for the device that conducts at its own level, about 300 Ohm at tt, and the
preset takes 759 ns.

Tap readings one sample late
----------------------------

The first tap and settle readings of bench loop_filter included the sample where the
next select already acted and could miss an edge on a phase's first sample. Their tests
caught it, and the windows now leave those samples out.

Model pump fitted after idle
----------------------------

The model's pump offset was the intercept of one-sided 0.5 and 2 ns pulses after one idle
cycle with vctrl on an ideal source, so at tt the model settled near -6 ps where the ten
transistor cycles ended at -89.7 ps, and model_error_pct read 16.7 %. The fit now
pulses both phases through the loop_filter block at each code's lock point, leaves out
the first six cycles at each offset and reads four. model_error_pct at tt fell to
12.6 % (``signoff sim signoff/pll.toml loop --corner tt`` on the model's fit of commit
1697572).

Table current past its ends
---------------------------

An ngspice B-source ``pwl`` extrapolates linearly past its last point, so the model
pump's current table would have given current beyond the rails. The table's argument
is clamped to its range.

Pump offset read after idle
---------------------------

Bench cp read each code's offset from the first aligned cycle after 1 us without
pulses. At code 5 and tt that cycle carried 0.91 fC where a 100-cycle run settles at
1.27 fC. The bench now reads the eighth aligned cycle, within 0.02 fC of the long run.

Leg enable disturbed the bias
-----------------------------

A disabled leg had its gates at the rails, so enabling it moved pbias by 127 mV and
nbias by 29 mV, and the 12 cycles after a change from code 3 to 4 carried the wrong
charge, the first two of the wrong sign (schematic, tt). Every leg now stays biased and
is selected by its steering gates alone. The same change now leaves -0.22 fC in the
first cycle and moves pbias by 0.08 mV.

Pump offset after the leg enables were removed
----------------------------------------------

Removing the enable nets let the column placer move the gate-drive columns, and leg 3's
drives moved 12 um. The extracted offset at tt rose to 481.9 ps while the schematic stayed
at 56.0 ps. The steering rows keep their 20.1 um inset and the Metal4 columns are fixed to
their earlier places, which gives 109.2 ps at tt. A net added later gets its column from
the placer, so the offset must be read again on the extraction.

One relock run for every step
-----------------------------

Reading every relock from one run that stepped the ratio from 8 to 16 and back failed.
A gated search takes about 8 us, longer than the 5.5 us each step was given, and a
request that arrived during the search was latched and taken on entering RUN, judged
out of band and started another search, so the run never locked again after 9 to 10.
Each in-band step now runs from its own cold start.

Drift over 1 us
---------------

Cutting the first 1 us out of the 2 us drift records of bench vco read within about
1 ppm/us of the whole record at tt and ff, but a run of its own over 1 us read
-31.3 ppm/us on band 15 at tt against 0.81. The span was not the cause. Run again outside
signoff on commit ae3801a (schematic, tt), the 1.02 us run of band 15 had the same time
points and ring voltages as the first 1.02 us of the 2.02 us run, and both read
-31.38 ppm/us over that microsecond, while the whole 2 us record read -14.48 ppm/us. The
reading was noise from the time steps. With a 74.7 ps bound, 15 % of band 15's steps
were cut by the truncation error on the ring's edges, and the mean period of 50 ns
windows moved by up to 100 ppm. Section 22 gives the fix.

CPU figures under load
----------------------

The CPU time of one ngspice run varied by up to 30 % with the load on the machine, so
the CPU of changed decks was compared through time-point and iteration counts from
``rusage all``, or scaled by a run that did not change.

Loop gain of the first span rule
--------------------------------

The span rule first held legs x span at 78, chosen to keep the typical codes of the
earlier table. With the pump fitted from steady pulsing, whose slope reads Icp about
25 % above its DC current, bench model gave 3.8 to 4.4 MHz at ss against the 4.5 MHz row,
and the ten ss transistor cycles at code 11 overshot, so both runs ended with vctrl where
it started and read as sign errors (unfinished CI run of commit a3e6189). The constant is
now 52, and the same bench gave 2.40 to 3.32 MHz and no sign error at ss (CI run of
commit dea45b2).

Caller left on the old leg-code signature
-----------------------------------------

Merging the leg code that takes the fit with the model's new model_offset_ps line left
that line calling leg_code(band, n), and bench loop crashed at every corner after its
settling run in the CI run of commit a3e6189. The line now passes the fit.

22 Oscillator bench CPU
=======================

Each run below is bench vco or one of its decks run alone outside signoff, on the
schematic, at tt unless another corner is named. The earlier bench is that of commit
ae3801a.

Drift runs with every step at its bound
---------------------------------------

Band 0 at 26.7 ps had every time step at its bound in the 2 us runs at tt, ss and ff and
read -0.06, -0.05 and -0.05 ppm/us, and each 0.5 us quarter of those records read
between -0.51 and +0.67 ppm/us at tt and between -2.88 and +1.10 ppm/us at ss. Band 15
at 74.7 ps kept 85.3 % of its steps at the bound at tt and 81.9 % at ff, and the
quarters of its ff record read +22.7 to +110.5 ppm/us, so the 10.09 ppm/us of the CI run
of commit d9f3071 at ff came from the step pattern as well. Band 15 at 50 ps kept 95.9 %
at tt and read +0.61 ppm/us over 1 us, but at ff it kept 92.6 % and read +14.97 ppm/us
over 0.5 us. At 35 ps it kept 97.9 % at ff and read -1.58 ppm/us (bench vco at ff on
commits 27f8691 and 7ca7615). The drift runs now bound each step by the smaller of 24
steps a period at the fastest run and 35 ps, and fail when fewer than 95 % of the steps
reach their bound. A 0.5 us span read within about 3 ppm/us of the 2 us one, but the
ring_drift row names 2 us of running, so the span stays at 2 us read in ten windows and
the CPU saved by the shorter span is not taken.

Band 0 at a 35 ps bound
-----------------------

Band 0 at ff with a 35 ps bound kept only 93.6 % of its steps at the bound over 0.5 us,
below the 95 % the bench needs, and took 5.0 Newton iterations a time point. Band 0
keeps 26.7 ps.

Steps left to the truncation error
----------------------------------

A band 15 run with a 224 ps bound, so that the truncation error would set the steps,
rejected 3,083 of its 10,398 time points, spread the period by 1 % rms from cycle to
cycle and stopped at 984 ns with a time step too small on node mc.

Coarser step in the band table
------------------------------

The drift run of band 0 at vmid (26.7 ps) ran at 1099.72 MHz where the band table
(17.6 ps) read 1092.90 MHz, 0.62 % apart, so the table keeps the fit's 91 steps a bound.

Shorter waits in the band table
-------------------------------

With 1.5 bounds of start-up, half a bound left out after each step of vctrl and 2.5
read, band 11 held two edges in its first window at 0.35 V, where the reading needs
three. With three bounds read and half a bound left out, the frequencies read up to
1.19 % low against the fit's deck, and with only the start-up cut from two bounds to
one they moved by up to 0.28 % (band 5 at vmid). A reading that starts one bound after a
step of vctrl therefore moves by up to 0.28 % with where the step falls in the ring's
period, and bench vco keeps the fit's deck as it is.

Top of band 0 in the table
--------------------------

Band 0's table run now steps on to VDD after 0.85 V for f_top_mhz, in place of a run
of its own from the operating point. It reads 1357.46, 963.44 and 1846.48 MHz at tt, ss
and ff against 1360.28, 965.20 and 1846.74 MHz from the earlier run, whose 21.3 ps steps
were coarser than the table's 17.6 ps. The other bands and points of the table are the
same to the last bit at all three corners.

CPU time of the bench
---------------------

The bench runs no run of its own for the top, and keeps the
fit's ring deck for the band table. Its CPU time at each corner is given below, with the
earlier bench run the same way, on a machine that other runs loaded to between 2 and 13
on 8 cores (commit 7ca7615 for the new bench). Each time point cost between 5.6 and 7.0
ms of CPU time in every run.

======== ============ ============== ============ ==============
Corner   Earlier s    Earlier points New s        New points
======== ============ ============== ============ ==============
tt       861.3        138,203        420.8        68,852
ss       823.6        136,775        383.4        67,887
ff       982.1        140,198        469.2        70,391
======== ============ ============== ============ ==============

The band table holds about 34,000 of the new time points. It cannot be shortened without
moving its frequencies by more than 0.05 %, as the notes above show, so the bench was
near 7 CPU-minutes a corner with 0.5 us drift runs.
With the drift runs back at the 2 us that the ring_drift row names, and every step at its
bound, the bench took 929.9, 862.2 and 1011.3 CPU-seconds at tt, ss and ff (commit
fbb5b1a, load about 6), about what the earlier bench took, and read 0.32, 0.05 and 0.39
ppm/us.

23 Pump bench CPU
=================

Leg-change deck on the old bias pins
------------------------------------

The leg-change deck of bench cp still wired the bias block without preset_lo and
preset_hi, so ngspice stopped on too few pins and bench cp in the loop's configuration
failed at every corner (``signoff sim signoff/pll.toml cp --corner tt`` on commit
ae3801a). The deck now ties both low through kit inverters, as the other decks do, and
a test counts the pins of every project cell in the three decks of the bench.

Five aligned cycles
-------------------

Reading the fifth aligned cycle, with the legs switched 20 ns before the first, kept
every code at tt within 0.031 fC of the eighth and offset_ps within 0.2 ps. At ss and
ff the high codes at the low edge were still gaining about 0.03 fC a cycle, and
offset_ps read 153.37 ps against 156.19 ps at ss and 204.22 ps against 202.4 ps at ff
(extracted pump, commit 7790fc3 against commit ae3801a at ss and the whole CI run of
commit dea45b2 at ff). The bench reads the seventh cycle, which gives 156.28 and
202.93 ps.

Clock fall moved or slowed
--------------------------

About 45 % of the time points of an aligned cycle follow the fall of ref and fb at
10 ns. Letting the clocks fall 1.5 ns after the edges saved 12 % of the points and
moved code 14 by up to 0.01 fC, a fall at 3 ns moved it by 0.11 fC, and a 1 ns fall ramp
by 0.45 fC (transient deck of bench cp at tt with codes 5, 13 and 14, outside signoff on
the extracted netlist). The fall couples into the pump's recovery, so the clocks keep
their 10 ns high time and 50 ps edges.

DC sweeps in gmin stepping
--------------------------

Every dc command of the current deck, and every step of its outer source, starts with
dynamic gmin stepping at about 700 Newton iterations, while the points after it cost
a few each. The deck with two points a pass therefore took 43 CPU-seconds, close to the
61 s of the full sweeps. Leaving out the direct Newton attempt saved 13 % of the
iterations and is kept. One sweep of a single source through every code, with the leg
inputs as piecewise-linear functions of it, still fell into gmin stepping at 25 of its
60 points and was not taken up.

Spur ripple at ss
-----------------

Bench spur failed at ss on commit ae3801a (``signoff sim signoff/pll.toml spur --corner
ss``). Its search ended at -6.4 ps with a net charge of -0.001 fC, and the ripple of the
two last periods read 0.0071 and 0.0065 mV, 9 % apart against the 3 % the periodic
check allows. The ripple deck ran three cycles from its preset, which bench cp shows is
short of the pulse-to-pulse state at ss. It now runs five. The same search at ss then
ends at -6.6 ps with +0.005 fC, the two periods read 0.00477 and 0.00471 mV, and the
spur is -96.55 dBc (``signoff sim signoff/pll.toml spur --corner ss`` on commit
4416ea2). At tt the spur moved from -76.65 to -76.59 dBc and at ff from -87.16 to
-81.03 dBc, where the search now ends at +0.001 fC instead of -0.012 fC. The bench
costs more for it, 1.75 / 2.10 / 3.02 CPU-minutes at tt / ss / ff against 1.21 / 1.77 /
1.49 with three cycles.

24 Bench model run time
=======================

The notes below come from bench model and from step starts of the behavioural loop
outside signoff, at tt on the fit of commit ae3801a.

Fine steps over the whole reset pulse
-------------------------------------

Bench model took about 30 CPU-minutes a corner, two thirds of it in the relock runs.
The oscillator held the step at 2 ps for the reset pulse plus 150 ps after every fb
and reference edge, so one 30 us relock run wrote 908,345 time points and 466 MB of
data, and took 84 to 111 CPU-s. The fine steps now cover only the pulse ramps, 40 ps
after each edge and after each pulse end, at 5 ps, and only while cp_en is high.
Behavioural runs no longer approach the falling fb edges, and a run writes only the
signals its figures read. The same 9 to 8 relock then took 17 CPU-s and read the same
relock, 2.215 us, and the same landing vctrl, 0.4926 V.

The in-band steps from one ratio now share one cold start, with a step back to that
ratio before the second step, and the first request comes at 20.5 us instead of 24 us.
In bench model at ff outside signoff (commit 2120fbf) all 16 steps read the relock and
landing vctrl of the runs of their own at commit ae3801a, to 1 ns and 0.1 mV. At tt
the step 12 to 11 read 2.135 us against 2.115 us, both in the shared run and in a run
of its own, so the reference cycle gained comes from the step control, as the cold
start's 18.27 us against 18.25 us does. Bench model then took 10.6 CPU-minutes at tt
against 30.9, 8.1 at ss and 12.7 at ff against 33.3, of which the fit took 7.1, 7.0
and 8.6.

Charge lost in the Verilog-A filter
-----------------------------------

The step control was first checked against the charge the pump waveform carries. On a
200-cycle step start at N = 13, the settled static error was 15.2 ps with the 2 ps
window (109,960 time points), 20.1 ps with the pulse ramps alone (28,696 points) and
22.0 ps with no fine steps, against 27.3 ps from the charge balance of the fitted
pump. The filter's own charge (C1 and C2) gained up to about 1 aC at a time point
that the pump's current did not carry, 0.09 fC a cycle in all with the 2 ps window
and 0.04 fC with the pulse ramps alone. With
the filter written as SPICE elements both decks read 26.7 and 26.5 ps, and the charge
of the filter and of the pump agreed to 0.0001 fC a cycle. A reltol of 1e-4, a vntol
of 1e-9 and a zero leak in the Verilog-A filter left the error unchanged. The cause is
not found, and the model's figures still carry this error. With fewer time points it
is smaller.

Ring read from vmid first
-------------------------

The fit read every band at vmid first and the whole curve only on the bands that the
count rule can keep for N = 8 to 16, nine bands at tt. The vmid reading then rose by
up to 0.59 % (band 3), and the 0.75 V point, reached from 0.45 V, fell by up to
0.45 %, because the ring is not settled one bound after a step of vctrl. bw_min_mhz at
tt moved from 1.287 to 1.171. Read after 10 bounds at vmid, band 3 runs 0.60 % above
the swept reading, and with 4 bounds of settling after each step the swept points read
0.49 to 0.57 % higher. The fit reads its sweep as before, so every stepped point of
the ring table still reads up to 0.6 % low at tt.


25 Ratio walk
=============

Two Icarus images in one run
----------------------------

The first walk deck put the sequencer into a second d_cosim instance on Icarus, and
ngspice stopped with "This VVP simulation has already run and can not be reused". The
sequencer is now compiled into the controller's image, with its outputs after the
controller's own.

Samples past the stop
---------------------

linearize fills its grid up to the tran's requested end even when the run stopped on
dvfs_done, so the samples past the stop held made-up values. The deck prints the last
time point as stop_time and the bench keeps only the samples up to it.

Gate leak read from the phase's derivative
------------------------------------------

The first count of output cycles through the gate integrated the ratio times
ddt(v(phase)) on a 1 F node. Over the last 2 us at N = 8, with the output running, it
read 823.5 cycles where 800 pass, because the derivative of the B-source and the
capacitor's trapezoidal step disagree over unequal time steps. The deck now
integrates only the time the gate is open, and the bench multiplies it by the ring
frequency from the phase samples.

Open-gate time at eight digits
------------------------------

The open-gate time grows to some 1e5 ns over a walk, and wrdata's default digits read
it to 1e-3 ns, which gave -0.009 output cycles over a gated step. The deck now writes
twelve digits.

Pump code missing from the walk's fit
-------------------------------------

In the walk of bench dvfs at ss (commits 683b66e and 3c61264) the step from 9 to 8
calibrated band 8, but lock was not declared within the 200 cycles after hold fell,
so clk_en stayed low and a second gated search ran, 38.6 us after the request. vctrl
stayed at vmid throughout the first attempt. The logic had read the span one edge
apart from the cold start on the same band and drove code 5, which the fit had not
measured (codes 6 and 7), and the model pump carries no current at a code that was not
fitted. The walk's fit now also measures every code the logic gives with either tap
count read one edge off (codes 5 to 10 at ss, 2 to 4 at tt), and the bench fails when
the logic drives a code the fit lacks while cp_en is high. The same walk at commit
12008bb drove codes 5, 6 and 7 and took one search on that step, 18.4 us.

26 Static error at the lock points
==================================

Settling run from vmid at ss
----------------------------

The settling run read its static error from the end of a 170-cycle run started from
hold at vmid with a 2 ns step. At ss the lock point lies about 0.1 V above vmid, so the
phase error must carry C1 (24.3 pF) through that step, and the slow pole near the
filter's zero (R1 C1 about 650 ns) still moved the error by 0.6 ps a cycle after 170
cycles (bench loop at ss, commit ae3801a, schematic pump). The step run now gives only
the lock time, in 120 cycles, and the static error comes from runs that start with
every filter node at the lock point and fb near its static error. In the first such
bench run at ss (commit ae3801a with these runs added, schematic pump) both runs had
settled by cycle 18 of 40.

Pump screen at fixed offsets
----------------------------

A short deck of the PFD, pump, filter and bias at each lock point, with fb at fixed
offsets, was tried as a cheap way to rank the lock points. At zero offset the charge a
cycle alternated in sign from cycle to cycle by up to 0.16 fC (code 3 at tt, schematic
pump). With four cycles each at +100 and -100 ps the charge still moved by about 0.1 fC
a cycle, and the slope between the two offsets was 2.5 uA at code 3 and tt and 39 uA at
code 7 and ss, against fitted values of 5.9 and 18.7 uA. At ss this screen put the
landing at 0.509 V at +13.4 ps and the centre at 0.668 V at +4.0 ps, and at +25 and
-25 ps it gave -21.9 and +5.0 ps, while the runs from lock settled at -4.81 and
-32.89 ps (the same bench run at ss). The screen was removed,
and the runs from lock are made at the centre and at each code's lowest and highest
landing.

Curves of every band calibration can choose
-------------------------------------------

The first lock-point search measured the whole tuning curve of every band that
calibration can choose at some ratio. At ss only one step (16 to 15 on band 1) is taken
in band, and the eight extra curves cost 16,421 time points, about 5.6 ring-alone runs.
The bench now counts those bands at the two taps alone and measures the whole curve
only for bands with a landing.

Longer time step in the ten cycles
----------------------------------

The ten-cycle late run of the ss bench run of commit ae3801a (schematic pump) was
repeated with a largest time step of 40 and 50 ps instead of 25 ps, on the same deck and
preset. The time points
fell from 9,403 to 6,323 and 5,435, but the CPU time only to 247 and 225 s against
276 s (at a different load), and the ring moved from 801.94 to 800.81 and 799.86 MHz
over 25 to 85 ns. The first compared error moved from 500.0 to 557.1 and 608.4 ps, so
the step stays at 25 ps.

Runs from lock at the fit's lock point
--------------------------------------

The first runs from lock preset vctrl to the fit's lock point. The oscillator card draws
its Hermite segments on a grid of its own (0.35 to 0.85 V in five points), and at ff the
fit's points at vmid and vmid +/- 0.15 V fall inside those segments, so on band 11 at
0.544 V the card ran 170 ppm fast. The landing of 10 to 9 on that band then drifted from
-20.5 to -38.7 ps and was still moving 0.65 ps a cycle after 40 cycles, and 8 to 9 on
band 15 moved 0.11 ps a cycle (bench loop at ff, commit f3074ca, extracted pump). The
runs now start where the card itself runs at the target. Rerun with the data of that
fit, the two landings settled at -19.88 and -13.32 ps, the first flat from its first
cycle.

27 Corner crossings
===================

KLU at ss and -40 C
-------------------

Bench pfd stopped at its operating point at ss, 1.14 V and -40 C with KLU, which found
the matrix singular at the clock node of a kit flop in the late sampler, and gmin and
source stepping did not help. The default solver converged on the same deck, and so did
KLU with rshunt = 1e12. Bench pfd now uses the default solver, because the deck is too
small to gain from KLU (``signoff sim sweep/crossings.toml pfd --corner ss_cold``).

Failed command read as figures
------------------------------

``signoff sim`` reports a failed bench command on the same "bench corner:" head as the
figures, and the first crossings report took that line for figures, so bench vco and
bench cp at ss and -40 C were not listed as failed. The report now treats a line that
begins "the command of bench" as no figures, and a test holds that case.

Time limit of bench model
-------------------------

Bench model took 30.9 and 33.3 CPU-minutes at tt and ff on commit ae3801a, run alone at
load about 4, which under CI's load passes the 30-minute default limit of a bench. The
CI run of that commit failed in its spec check, whose items were not printed in what
was read of it, and bench spur at ss failed on the same code (Design failures, section
23), so both are likely causes. The bench is now about 10 CPU-minutes a corner, and
benches vco, model and dvfs are given an hour each.

28 Oscillator drift on a fixed step grid
=================================

Each run below is a drift run of bench vco at vmid, alone outside signoff on the
schematic, on commit 034e54a with its deck given a truncation test of trtol = 50, unless
a bench run is named.

Newton iterations on longer steps
---------------------------------

A longer step saves less CPU time than it saves time points, because every time point
takes more Newton iterations. On band 0 at ff, a point took 4.65 iterations at 26.7 ps
(the earlier bench's bound and truncation test), 5.24 at 40 ps, 5.58 at 43.8 ps and
6.59 at 58.1 ps. Gear integration took 5.73 at 43.8 ps and moved the frequency by 1.3 %.
Band 0's run at 58.1 ps took 229,000 iterations over 2 us, against about 353,000 at
26.7 ps scaled from a 0.32 us run.

Edges beating against the grid
------------------------------

With every step at one bound, the error of a simulated edge depends on where the edge
falls in its step, and that place walks through the step from cycle to cycle. Band 15
at ff on 70 ps steps read +796 ppm/us over 0.3 us, and each 75 ns quarter of that run
read between +5,590 and +6,550 ppm/us. On 105 ps steps it read -0.92 ppm/us over 2 us,
but each 0.5 us quarter read between -62 and -93 ppm/us. The bench now fits the edge
times by a polynomial in edge count and by four harmonics of that place in the step,
and takes the harmonic part out before the drift is read. The 105 ps run then read
-0.15 ppm/us with quarters of -0.45 to -3.45 ppm/us, against -0.34 ppm/us from the
earlier bench's 35 ps run read the same way (-0.39 without the fit, bench vco at ff on
commit 034e54a).

Ring locked to the grid
-----------------------

Band 0 at ff on 48 ps steps ran at 1388.876 MHz over 2 us, where exactly 15 steps a
period give 1388.889 MHz. Its first 0.5 us read +121.6 ppm/us and the other quarters
within 0.7 ppm/us of zero, so the grid pulled the ring in and held it. The step is
now set from the band table's frequency so that the period is a whole number of steps
and a quarter, and the bench fails when a harmonic of the step phase beats fewer than
ten times over the span, because the grid error can then not be told from drift.

Time step too small on node mc
------------------------------

Band 15 at ff stopped on a time step too small at node mc after 0.46 us on 206 ps steps
and after 1.08 us on 150 ps steps, as the 224 ps run of section 22 did. Its 105 ps run
ran the whole 2 us. The drift step is at most 100 ps.

CPU time of the bench
---------------------

The bench of commit bcb9029 ran by ``signoff sim signoff/pll.toml vco`` at each corner,
and the bench of commit 034e54a ran outside signoff beside it, on a machine that the
other runs loaded to 6 to 8 on 8 cores. The CPU seconds of each ngspice run are given
below. The band table is the same deck in both and gave the same figures. The next
corner's run emptied the folder of the ss run by signoff before its band 15 line was
read, so that figure is the whole less the other two, and the second ss row is the same
bench run outside signoff.

======== ======== ============= ============= ========== ========= ==============
Corner   Bench    Band table    Band 0 drift  Band 15    Whole     Drift (ppm/us)
======== ======== ============= ============= ========== ========= ==============
tt       034e54a  205.9         412.5         286.4      904.9     0.32
tt       bcb9029  206.4         242.8         135.6      584.9     0.12
ss       034e54a  190.8         401.7         266.0      858.4     0.05
ss       bcb9029  185.7         174.8         137.6      498.1     0.19
ss       bcb9029  193.6         188.7         116.7      499.0     0.19
ff       034e54a  221.2         435.1         269.4      925.8     0.39
ff       bcb9029  218.8         319.1         159.1      697.0     0.40
======== ======== ============= ============= ========== ========= ==============

The new bench read band 0 and band 15 at -0.03 and +0.12 ppm/us at tt, -0.19 and
-0.14 at ss (a run outside signoff, the same decks) and -0.10 and +0.40 at ff, against
-0.06 and +0.32, -0.05 and -0.02, and -0.05 and -0.39 from the earlier bench. Its
steps were 74.7 and 97.4 ps at tt, 96.9 and 98.1 ps at ss, and 58.2 and 96.2 ps at ff,
every one at its bound. The bench is 35 % cheaper at tt and 42 % at ss but only 25 % at
ff, where band 0's period was already near 27 steps of the earlier bound and its Newton
iterations rise with the step, so band 0's drift run at ff is now the largest run of
the bench.

29 Quiet ring bias
==================

The runs below are transients of the bias block and the ring outside signoff, with the
supply ramped from 0 to VDD in 50 ns, en following it through kit inverters, vctrl held
near vmid and band 2 selected, unless a bench is named.

Timer pull-up on ibias
----------------------

The first bypass timer was pulled up by a PMOS with its gate on ibias. ibias sits at
0.54 V at ss but at 0.46 V at tt and 0.41 V at ff, so that PMOS stayed on against the
NMOS copy that discharges the timer. At ff the timer never fell and the gate stayed
shut, which leaves the filter bypassed, and at tt it opened only at 1.28 us. The pull-up
became a PMOS of 0.3 uA with its gate on vss, and then, for the restart below, a PMOS of
0.3 um by 4 um with its gate on ibias, which has under a third of the first one's W/L
and which the NMOS copy overrides at tt, ss and ff.

Timer capacitor to vss
----------------------

In the first timer, which also had the pull-up above, the capacitor went to vss. The timer
then started at 0 V under the 50 ns supply ramp, and the pull-up had not lifted it when
ibias rose. The bypass never closed, and at ss the
filter node was still 127 mV short of its final value at 1.28 us, the end of the logic's
bias wait. The capacitor is now a cap_cmim to vdd, so the timer rises with the supply.

Fixed share of the 2 um mirror
------------------------------

The first 2 um pair (4 um diode, 12 um copy) carried 72.6 uA of fixed share at ss and
0.655 V against 78.1 uA for the 0.5 um pair (operating point of the bias block and the
ring), because the short copy ran 3.28 times its diode. Band 1 slowed, the lock point of
bench jitter at ss rose from 0.6547 to 0.6855 V, and there the ISF predicted 354.8 MHz/V
against the measured 281.4 MHz/V, so the bench failed its 25 % check (``signoff sim
signoff/pll.toml jitter --corner ss`` on commit 034e54a with that ring). The copy is now
13 um, which gives the old share within 1.5 % at tt, ss and ff.

Bypass gate too small
---------------------

A bypass gate of 1 um NMOS and 2 um PMOS tracked ibias too slowly at ss. The filter node
was still 4.1 mV short at 0.8 us, after the timer had opened the gate, and from there it
settled with the filter's own 1.6 us time constant. At 4 um and 8 um the node is within
0.5 mV at 0.8 us at every corner.

Longer summing mirror
---------------------

With the filter in place, the summing diode and its copy (xma, xmc, 64 um by 0.5 um) were
the largest sources left, 30 % of the estimate. At 128 um by 1 um bench jitter read
7.93 ps at ss, but the fit's ring deck then gave Kvco 363.2 MHz/V against 315.2 MHz/V and
leg code 9 against 7, which moved the loop's closed-loop bandwidth from 2.82 to
3.61 MHz. The middle of the three gain points read low (steps of 6.4 and 9.5 MHz), most
likely the settling error of the deck's stepped points grown with the larger gate load on
the sum node, which was not traced further. The change was not kept, because the jitter
row is met without it and it would move every loop figure (``signoff sim
signoff/pll.toml jitter --corner ss`` on commit ceb63d1 with the change applied).

Slow timer recharge after a bias-off
------------------------------------

With the 0.3 uA pull-up on vss, the timer recharged in about 3 us at ss. After en was low
for 0.5 us the timer had reached 0.14 V, so the gate did not close. The filter node
started partly discharged and was 54.6 mV short 1.28 us after en rose, settling with the
filter's own time constant. After 3 us off the timer had reached only 0.73 V, the gate
opened early on the restart, and the node was 11.3 mV short at 1.28 us (commit ceb63d1).
With the pull-up's gate on ibias (commit 31894f7) the node is within 0.7 mV after 3 us
off at ss and within 0.1 mV after 1 us off at tt, but after 0.5 us off at ss it is still
54.6 mV short, which stays open (ring oscillator document, section 4). A timer of 0.5 pF
discharged by a 0.5 um by 4 um copy was tried for a faster recharge, and at ff its
pull-up won and the gate never opened, so it was not kept.

30 Run lengths of bench loop
============================

Stop on held lock read as a failed run
--------------------------------------

The step run was given a breakpoint that ends it once lock is declared and held. In
the first bench run with it (``signoff sim signoff/pll.toml loop --corner tt`` on
commit 034e54a with the change, extracted pump) the breakpoint was met at 1.939 us,
after 95 compared cycles, but ngspice printed "doAnalyses: Too many iterations without
convergence" for the interruption, the bench took that line for a simulation error,
and no run from lock followed. The same deck stopped by a breakpoint on time alone at
30, 47.3 and 61.7 ns printed the same line every time, while the behavioural deck
prints "pause requested". The bench now takes either line as the stop only where it
follows the breakpoint's own line, and any other analysis message still fails the run.
The cycles it had run gave lock_us 1.38 and lock_declared_us 1.80, as the 120-cycle
run of commit 034e54a did, and no error differed from that run's by more than 1 ps.

Short run from lock passed on its own transient
-----------------------------------------------

With 24-cycle runs from lock, the centre run at ss started at -19.2 ps, the fitted
pump's prediction, fell to -40.7 ps by cycle 9 and came back to -38.9 ps. Its last 20
cycles held that dip and return, so the fitted slope was -0.005 ps a cycle and the run
passed the settled test with a mean of -39.21 ps, against -38.50 ps from the 40-cycle
run of the CI run of commit 9bf65c0 (bench loop at ss, ``signoff sim`` on commit
18adead, extracted pump). A run's mean now counts only when its first error lies
within 5 ps of it, and a run that fails is followed by another from its last error.
The landing of that run, 16 to 15 on band 1, started at -48.9 ps and was flat at
-45.4 to -45.6 ps over its last 14 cycles, with a mean of -45.87 ps. The 40-cycle run
of commit 9bf65c0, started at -19.2 ps, had overshot to -50.6 ps and still moved
0.064 ps a cycle towards it when it ended at -49.0 ps. Its -49.64 ps is therefore
read as the slow mode's tail, up to about 4 ps larger in size than the settled error.
No longer run was made to show where that tail ends.

Landing starts short of their settled error
-------------------------------------------

Every run from lock gives a first error 0.6 to 2.9 ps smaller in size than the start
it was given (-19.2 against -19.79 ps at the ss centre, -24.1 against -25.40 ps at the
tt centre, -18.7 against -21.61 ps at the ff centre), because the step run's skew of
the fb inverters is not quite the skew of a run that starts in lock. At ff the landing
of 10 to 9 on band 11 then started at -17.2 ps, 2.2 ps short of its mean, and was still
moving 0.042 ps a cycle over its 24 cycles. Its mean of -19.36 ps lies 0.54 ps under
the -19.90 ps of the 40-cycle run of the CI run of commit 9bf65c0 (bench loop at ff,
``signoff sim`` on commit 29a4f8b, extracted pump). The centre run's own first-cycle
offset is not yet taken into the landings' starts.

31 Cost of the fit
==================

Late bits at the default tolerance
----------------------------------

Both late sweeps of the fit were first run at ngspice's default relative tolerance
(1e-3) in place of the pfd bench's 1e-4. The coarse sweep kept its bits at tt, but the
fine sweep read 650 ps on both sides where 1e-4 and 1e-5 read 680 ps (up_late) and
660 ps (dn_late), and at ss the coarse sweep put the up_late bracket one step high
(1,000 to 1,100 ps where 1e-4 sets the bit at 1,000 ps). Only the coarse sweep now runs
at 1e-3, and a side whose fine window misses the threshold is swept further on its own.
A fine sweep at 3e-4 took about 30 % less time. Its bits matched those at 1e-4 at tt,
but it read up_late 990 ps against 1,000 ps at ss and dn_late, the smaller, 490 ps
against 500 ps at ff, so the fine sweep keeps 1e-4 (late sweeps of the fit run alone
on the netlists of the bench model runs of commit 034e54a). A sweep cycle of 5 ns in
place of 10 ns saved a fifth of the coarse sweep's time and nothing of the fine
sweep's, whose time points gather at the edges, so the cycle stays at 10 ns.

Fine grid off the whole steps
-----------------------------

The fine sweep started at the offset that the coarse cycle measured, 599 ps for a
programmed 600 ps at tt, so its grid stood 1 ps off the whole 10 ps steps. The up_late
threshold, which lies between 679 and 680 ps at tt, then read 690 ps, against 680 ps
on the whole steps. The fine grid now starts from the programmed offsets.

Bench model on the walk's bands
-------------------------------

Bench model's fit was given the ratios 8 to 16, so that it read the whole tuning curve
only on the nine bands that the count rule can keep at tt, as bench dvfs does. Its
rows bw_min_mhz, bw_max_mhz, pm_min_deg and relock_us came out as before, but the cold
start and drift case stopped, because a cold start with a drift needs every band's
curve (bands 0, 1, 2, 11, 13, 14 and 15 had none), since the drift may move the search
to any band (bench model at tt, commit 0800240). The ring runs took 177 s against 200 s
of the whole fit, and bench model keeps the whole fit.

32 Merged runs of the quiet ring
================================

Unfitted leg code at ss
-----------------------

In the CI run of commit 16f9c42, the first with the ring's filtered fixed share, bench
model failed at ss. Its cold start at N = 16 calibrated band 1 and loaded leg code 9,
where its fit had predicted code 7 from tap counts of 58 and 65, and bench model's fit
had measured the pump at codes 6 and 7 only. The model pump carries no current at an
unfitted code, so vctrl stayed at vmid, lock was never declared, and the relock runs
that start from that cold start could not run. The count at one tap lay within an edge
of its neighbour, and the new ring moved it across. Bench dvfs already fitted every code
that a tap count one edge off gives. Bench model's fit now does the same (codes 5 to 10
at ss), and a run with the controller fails before it starts if its fit lacks one of
those codes.

Bias restart after a failed calibration
---------------------------------------

The filtered fixed share needs the bias off for about 3 us at ss before its start-up
bypass is ready again (section 29). The controller turned the bias off only after a
failed calibration and restarted it at the next request, which could come in the next
cycle. It now keeps the bias off for 200 reference cycles first, and the logic case
restart_after_fail checks that wait, which the controller before it missed.

33 Hand-written clock buffer
============================

Keeper stronger than the written one
------------------------------------

The first hand-written buffer gave its weak keepers 0.3 um at L = 0.5 um. Bench
clock_buffer passed at tt, ss and ff with the latencies of the kit-cell buffer, but
the internal nodes of its gating run at tt showed the slave latch of the second flop
writing a one for about 470 ps. The master's inverter and the gate's PMOS pull the
storage node up against the keeper's NMOS, and the node stayed near 0.5 V, close to
the next inverter's threshold, for most of the high phase. ``sync2`` then fell late in
the cycle instead of just after the edge. The latch write table (Sizing tables,
section 5) was added for this case. It gives 491 ps for that keeper at tt and 123 ps
for 0.15 um at L = 1 um, the size now used. With it ``sync2`` changes at least 90 ps
after ``clk_n`` falls and settles within the same half cycle (gating run at tt,
commit baeffe6, schematic). A keeper of 0.15 um at L = 0.13 um is not overwritten at
all.

34 Hand-written divider
=======================

Late fb from a reset-high flop
------------------------------

The first hand-written divider stored the terminal bit inverted in a flop that resets
high and drove ``fb`` through an inverter from its output, as the kit flop's Q_N did.
``fb`` then rose 345 ps after ``clk`` at tt, against 289 ps from the kit-cell divider
(bench divider's 800 MHz deck at its own 62.5 ps step, outside signoff). That flop's
slave node rises when ``fb`` is to rise, and a rising level passes the slave's
transmission gate mainly through its PMOS, which turns on only once ``ckb`` has fallen,
90 ps after ``clk`` in the same deck. The terminal bit is now stored true in a flop that resets low, and ``fb`` is
driven from its slave node, which falls through the pass gate's NMOS as soon as ``clk``
rises. With a 5 ps step the same deck gives 255 ps against 288 ps from the kit cells,
and the divider latency of the fit's deck is 526 ps against 568 ps (tt, commit
be93e2e). A slower ``fb`` inverter of 0.26 um length put the edge at 356 ps, so the
minimum length was kept.

Weak fb driver in the ten transistor cycles
-------------------------------------------

To bring the ``fb`` edge back towards the kit flop's time, the ``fb`` inverter was
narrowed to Wn = 0.5 um (255 ps after ``clk`` at tt against 288 ps). Bench divider
passed at every corner, but bench loop at ss missed model_agreement with 21.5 % against
20 % (17.81 % with the kit cells in the same bench run on the same day). The model's
records were the same in both runs, while the ten transistor cycles ended 39 and 40 ps
further negative in the late and early runs (-65.0 and -82.7 ps against -26.1 and
-43.3 ps). The ring alone at the preset ran at 800.41 MHz with the kit inverter stand-in,
the kit-cell divider and this divider alike, so the divider's load on the ring was not
the cause. The late run repeated with an ``fb`` inverter of Wn = 1.0 um fell by
526.1 ps over its ten cycles, as the kit-cell divider's did, against 564.9 ps with
Wn = 0.5 um (outside signoff, the same deck with its cells edited). The ``fb`` net also
carries the PFD's delay line, and how the weaker edge moved the PFD's response was not
traced further. ``fb`` is driven by Wn = 1.0 um again, so it rises earlier than from
the kit flop (divider datasheet, section 4).

35 Solver of the pump's current sweeps
======================================

KLU in the current sweeps
-------------------------

KLU was given to the DC sweeps of bench cp after a run at tt, where it took 31.6
against 34.6 CPU-seconds on the same points and the currents agreed within 0.1 pA.
In the CI run of commit cc11264 the same deck stopped at ff in both configurations.
The first operating point failed through gmin and source stepping with a singular
matrix at a node of the extracted pump, and ngspice exited 1, so bench cp printed
nothing at ff. The sweeps are back on the default solver. Note that signoff still
gave SIGNOFF PASS for pll in that run, because the rows that bench cp feeds there are
stretch rows, and the pump's own configuration stood open on its pending static
offset, so a solver change of this bench must be run at every corner by hand.

36 Restart and sequencer gaps
=============================

Reset while the bias is off
---------------------------

The controller's 200-cycle wait after a failed calibration (section 32) did not cover
a reset, because rst_n sets bias_en at once. With the bias off for 0.5 us at ss, the
timer node that re-arms the fixed share's start-up bypass reached only 0.31 V, since
xtp (its gate on ibias) needs about 3 us to recharge it. The bypass never conducted,
the filter node was 50.0 mV short when the first band trial's window opened, and the
ring ran 4.27 % (2.7 counts) slow (bench bias's restart case at ss with xtr removed,
outside signoff). The ring now has an enable port, and xtr recharges the timer
whenever the bias is off, within 6.8 / 10.9 / 4.0 ns at tt / ss / ff. The same case
reads -0.047 % at ss (signoff sim bias, commit 050dba8).

Request for the ratio just calibrated
-------------------------------------

A request for the ratio just calibrated went to a whole search when a tap count lay
exactly on the target, because the span verdict (reachable) accepted a target on a tap
count while the in-band test clears each count by one. reachable now clears each tap
count by one as well (logic case same_ratio_15_n8, commit 1d824f0).

Second search kept across a request
-----------------------------------

A request taken while the controller ran its second search kept the retried flag, so
the new ratio's first misread span set cal_fail without its own second run. The flag
is now cleared where a request is taken (logic case retry_then_request, commit
1d824f0).

Stale constants in the controller document
------------------------------------------

The controller document quoted the span numerator 39936 and the reset reciprocal 98
after the include had moved to 26624 and 104. Both now come from
rtl/leg_table_reset.svh, and the document's other constants were checked against the
RTL, the logic bench and the runs of commit 1d824f0.

37 Control node and pump gain
=============================

Filter alone taken for the node
-------------------------------

The fit, the loop equations and the model took C2 from the filter alone. The node
also carries 0.28 to 0.35 pF from the pump's follower input pairs and switches, the
ring's V-to-I gate and the route. Fitted as wired with the earlier 19.5 um capacitor,
the node's C2 read 0.926 / 0.999 / 0.833 pF at tt / ss / ff, and the least phase
margin of bench bandwidth fell from 62.87 to 57.05 degrees at ss (commit 3f70d92).
The fit now reads the node as the top wires it, and C2's capacitor is 13 um, so the
node stays near 0.6 pF (Loop filter document).

Charge runs at the default tolerance
------------------------------------

At ngspice's default relative tolerance of 1e-3 the fit's pump deck moved a cycle's
charge by up to 1 fC between offsets 10 ps apart, and gave the charge at zero offset
the wrong sign at tt code 4. The earlier pump current, a line through offsets of
+250 and -250 ps, read 5 to 30 % above the DC table and stepped down from code 7 to
code 8 at ss for that reason. The charge runs now use 1e-4 with a 0.2 ns bound on
the time step, with which one ff run no longer reads an offset 20 ps long (Charge
pump document, section 5.4). Bench cp's own transients still run at 1e-3.

Bandwidth with the pump's gain near zero offset
-----------------------------------------------

The pump delivers more than its DC current per picosecond within 50 ps of zero
offset, where the loop locks: 1.25 to 1.47 times on the pump with fixed gate widths
(commit 701a8b0) and 1.44 to 1.59 times on the pump whose gates scale with the leg
(commit 378ef1b). With that slope as Icp, bench bandwidth read 5.92 MHz at ss
against 4.5 MHz (N = 14, band 2, code 10). The cause of the excess was not found.
R1 and C1 are now 0.7 and 1/0.7 of their values before (16.8 kOhm, 31.4 pF), which
keeps the zero. The loop equations on the fit of that run gave 3.82 MHz for it before
the change was simulated.

Steering drivers scaled with the leg
------------------------------------

In the third attempt at the pump's static offset, each leg's gate drivers were first
scaled with its current (inv_1 to inv_8, with nand2_2 and nor2_2 on legs 2 and 3).
The schematic's worst offset rose to 61.3 ps, and leg 0 of the extraction left
+0.17 fC (85 ps). Each drawn gate net carries 19 to 27 fF of wire and guard, more
than the gates it drives, so the scaled inverters gave unequal edges, and the larger
select gates loaded the shared UP and DN nets unevenly. Every leg keeps the same
inv_2, and only the steering and dummy gates scale (Static offset of the drawn pump,
try 3).

Coupled gate columns
--------------------

In the same attempt leg 2's gate column coupled 1.21 fF into leg 0's sink column,
1.3 um away over 28 um, and code 5 left 0.73 fC more than legs 0 and 2 apart. A leg's
two gate nets also passed its switched node unequally (0.26 fF apart), because their
tracks were packed differently in the two steering channels. A vss column now runs
beside every gate column (0.19 fF), and each leg's two gate nets run on adjacent
tracks at the same place in both channels (0.06 fF), so the codes add up within
0.03 fC at tt.

Tap wait with the larger C1
---------------------------

With C1 at 31.4 pF the step of the calibration preset to the high tap settles within
1 mV in 1.96 us at ss (bench loop_filter by signoff sim on commit 1eaadcc), where the
controller waited 80 cycles (1.6 us) before counting, so a span read at ss would have
counted the ring short of the tap. The figure was read from the bench's print before
any loop run used it. Each tap read and the vmid preset now wait 112 cycles (2.24 us).

Model pump with the slope near zero throughout
----------------------------------------------

With the behavioural pump scaled to the slope near zero at every pulse width, bench
loop's model_agreement read 22.1 % at ss against 20 % (signoff sim on commit
1eaadcc). The model's first three corrections of the late run were 81, 86 and 75 ps a
cycle against the transistors' 48, 61 and 67 ps, because the long pulses of a 2 ns
step carry the far slope on transistors. The model's pump now carries the far slope
and adds the excess for the first 50 ps of each one-sided pulse, and the same bench at
ss reads 12.84 % (signoff sim loop at ss on commit 9498d0c), with first corrections of
66, 73 and 66 ps.

Model bench schedule
--------------------

Bench model requested the first ratio step at 20.5 us after reset and ran each relock
for 4 us. The 112-cycle tap wait ends the cold start about 1.9 us later, so at ff the
loop had held lock 0.225 us when the drift case began, and a relock of 3.04 us left
0.965 us of held lock before the step back, under the 1 us the bench requires
(signoff sim model at ff on commits 9498d0c and ec411a6). A relock between 3 and 4 us,
inside the 4 us limit, therefore stopped the bench. The first request is now at 23 us,
and each relock run lasts 5 us.

End band with the one-count clearance
-------------------------------------

With the span verdict's one-count clearance applied to end bands as well, the search
for N = 16 in bench model's ratio walk at ss chose band 0 and set cal_fail, so the
bias went off and the walk failed (signoff sim model at ss on commit ec411a6). 800 MHz
lies at the edge of band 0 there, where adjacent bands overlap by only 1.94 % between
the taps (Design review, R29). The clearance exists so that a request for the
calibrated ratio is taken in band, and it cost an end band the target on its tap,
beyond which no band lies. An end band now keeps its whole span, tap counts included.
