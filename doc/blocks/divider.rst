Divider
=======

1 Design
--------

The divider counts prescaler cycles and gives N = 2P + S input cycles from one rising
``fb`` edge to the next, with P from 4 to 8 and S of 0 or 1. It is a hand-written
netlist of 276 sg13_lv transistors, clocked by the prescaler output ``clk``. Nine
static flip-flops hold a 3-bit program count U, the terminal-count bit T, the swallow
bit, ``mc`` and the three flops that bring the ratio load toggle into the ``clk``
domain. Four static latches hold the P and S in use.

Every flip-flop is a master-slave pair of transmission-gate latches with a clocked
inverter as keeper on each storage node, so the state holds with the ring stopped and
no node is left dynamic. The master is open while ``clk`` is low and the slave while it
is high. A flop with a reset has a NAND2 and a NOR2 in place of the two inverters, so
that the reset forces both latches in either clock phase. The three flop kinds and the
latch are subcircuits of the same file, listed below with their transistor counts.

================ ============ ===================================================
Subcircuit       Transistors  Use
================ ============ ===================================================
divider_flop_r   20           Reset low: sync2, U bit 1, T
divider_flop_s   20           Reset high: seen, U bits 0 and 2
divider_flop     16           No reset: sync1, the swallow bit, ``mc``
divider_latch    8            Held P bits 0 to 2 and S, output inverted
================ ============ ===================================================

The flops take the true clock from the ``clk`` pin itself. One inverter of Wn = 2 um
makes ``ckb`` for all nine, so ``clk`` carries the flops' clock gates and keeps most of
the capacitance of the kit flops that the block replaced (section 4). A slave node (qb) drives only
gate inputs, never a pass gate, because charge sharing through a pass gate could upset
it.

P is at most 8, so the count runs modulo 8 and ``p3`` is not read. U counts up from
7 - P (modulo 8) to 6 and reloads, so U = 7 - C of a count C that runs down from P to
1, and the held latches give ~P without an inverter. T is set on the edge at which U
reaches 6 (C = 1), so ``fb`` is high for one prescaler cycle (2.5 ns at 800 MHz,
N = 16). The next edge is the reload. It loads U with the held ~P and the swallow bit
with the held S through transmission-gate multiplexers, and T falls. While U is 4 (C =
3) and the swallow bit is set, ``mc`` is high, so the prescaler divides the cycle in
which C is 2 by 3. The period from one ``fb`` rise to the next therefore holds one
cycle of 2 at count 1 and P - 1 cycles at counts P to 2, one of them lengthened by S. A
P of 0 to 3 or 9 to 15 would not give 2P + S, and pll_ctrl sends none (N is 8 to 16).

``mc`` comes straight from a flip-flop, so it changes once per prescaler cycle with no
glitch, and it has almost two input cycles to settle at the prescaler (prescaler
datasheet, section 1). ``fb`` is driven by an inverter from the slave node of T. That
node falls through the NMOS of the slave's pass gate as soon as ``clk`` rises, so
``fb`` rises 35 ps earlier than from the kit flop at tt (section 4). The paths run
from a count bit through one complex gate and a multiplexer into a master, and from
sync2 through the take gate and a held-code latch into the same multiplexer.
The last of the multiplexer outputs settles 873 ps after ``clk`` at ss (section 4),
against a prescaler cycle of 1.29 ns at the ss speed run.

2 Ports
-------

The ports are listed below.

============ ====== =================================================================
Port         Dir    Function
============ ====== =================================================================
clk          in     Prescaler output, rising edges counted
p0..p3       in     P, p0 is the LSB, 4 to 8 (p3 is not read)
s            in     S, 0 or 1
load         in     Ratio load toggle from pll_ctrl, each change loads p and s once
rst          in     High resets asynchronously, fb low while high
mc           out    Modulus control to the prescaler, high divides by 3
fb           out    Divider output, rising edge compared with the reference
vdd, vss     supply 1.2 V supply and ground
============ ====== =================================================================

3 Ratio load
------------

pll_ctrl runs on clk_ref, which has no fixed phase to ``clk`` out of lock. A new P and S
are therefore never sampled straight from the inputs. pll_ctrl sets p[3:0] and s, holds
them, and then inverts ``load``. The divider passes ``load`` through two flip-flops on
``clk`` and compares the second with a third (take = sync2 xor seen, an AOI22 on both
polarities). ``take`` is high for exactly one prescaler cycle after a change arrives,
and the held-code latches are open while it is high. The count keeps running on the
held P and S until the next reload, which loads both together.

A change of ``load`` settles the held code after the second ``clk`` edge that follows
it. A reload on the first or second edge after the toggle therefore keeps the old ratio,
and a reload from the third edge on takes the new one. A toggle within about 0.15 ns of
an edge may be counted from that edge or the next. The table below lists the timing
that pll_ctrl must meet.

=============================================== =====================================
Rule                                            Value
=============================================== =====================================
p and s set                                     no later than the ``load`` change
p and s held after the ``load`` change          4 prescaler cycles (at most 11.25 ns
                                                at 800 MHz, under one clk_ref cycle)
Least time between two ``load`` changes         4 prescaler cycles
Latency from ``load`` to the new ratio          at most 3 prescaler cycles and one
                                                ``fb`` period
=============================================== =====================================

rst resets sync2, seen, U and T. seen resets high, so ``take`` is high under reset and
the latches follow p and s. U resets to 5 (C = 2) with T low and ``fb`` low. The first
``clk`` edge after rst falls raises ``fb`` and closes the latches, and the next edge
loads P and S. Every ``fb`` period after the first rising edge is then a full period of
2P + S, whatever ``load`` was during reset. sync1, the swallow bit and ``mc`` have no
reset. sync1 follows ``load`` while the prescaler runs under reset, and with ``load``
high it opens the latches once more in the cycle before the first reload, which loads
the same p and s. ``mc`` is low from the first ``clk`` edge under reset, because U = 5
decodes no swallow cycle, and the swallow bit is loaded at the first reload before it is
read. The prescaler has no reset and keeps running, so the first ``clk`` edge can come
anywhere within one prescaler cycle of the release (see section 4).

4 Figures
---------

The bench drives ``in`` of the prescaler from a 50 ps PULSE source through two
sg13g2_inv_1, feeds p, s, ``load`` and rst from kit inverters, and loads ``fb`` with
the clock pins of two sg13g2_dfrbp_1 (the PFD and the logic's band counter). At 800 MHz
one run steps N from 8 to 16. Each new P and S is set one prescaler cycle before its
toggle. The eight toggles fall from 0.4 to 4.25 prescaler cycles ahead of the reload
they aim at, in steps of 0.55 cycles, and every ratio runs for at least one whole
period. A period counts as a reload error when it is not the ratio that the rule of
section 3 allows at its reload, and as a ratio error when it is neither the ratio
before nor the ratio after the last toggle.

The top run feeds the prescaler from the project's ring on band 0 with vctrl at VDD,
the ring fed by the bias block. It starts at N = 9, which uses both moduli and the
shortest count, and loads N = 16 on a toggle. The ring's rising edges are counted in
every ``fb`` period. The speed runs then repeat N = 8 and N = 16 from the PULSE source
at 1.3 and 1.6 times the ring's measured top frequency. The latency run releases rst at
four phases spread over one prescaler cycle at N = 16 and 800 MHz, and counts ``fb``
edges while rst is high.

The figures below are from the schematic with junction areas and wire loads, made by
``signoff sim signoff/pll.toml divider --corner CORNER`` on commit e8443a4.

=================== ====== ====== ====== ====== ========================================
Figure              Unit   tt     ss     ff     Meaning
=================== ====== ====== ====== ====== ========================================
ratio_errors               0      0      0      Periods neither the ratio before nor
                                                after the last toggle
reload_errors              0      0      0      Periods other than the ratio the load
                                                rule allows
n_checked                  9      9      9      Ratios seen for a whole period, of 8 to
                                                16
periods_checked            13     13     13     fb periods checked at 800 MHz
ring_top_mhz        MHz    1359   966    1844   Ring on band 0 with vctrl at VDD
count_errors_top           0      0      0      Periods on the ring not N ring cycles
periods_checked_top        4      3      6      fb periods checked on the ring
fmax_mhz            MHz    2170   1550   2950   Highest of 1.3 and 1.6 times
                                                ring_top_mhz at which N = 8 and 16
                                                divide correctly
fmax_over_top              1.60   1.61   1.60   fmax_mhz over ring_top_mhz, at least 1.3
latency_ns          ns     1.85   2.11   1.68   rst fall to first fb rise, mean of the
                                                four release phases
latency_min_ns      ns     0.91   1.17   0.74   Least of the four
latency_max_ns      ns     2.79   3.04   2.62   Greatest of the four
fb_edges_in_reset          0      0      0      fb rising edges while rst is high
power_prescaler_uw  uW     62.8   56.8   67.6   Prescaler supply at 800 MHz, N = 16
power_divider_uw    uW     61.9   55.1   67.8   Divider supply at 800 MHz, N = 16
power_uw            uW     125    112    135    Prescaler and divider together
cpu_s               s      103    90     101    CPU time of the bench
=================== ====== ====== ====== ====== ========================================

ring_top_mhz and the speed runs follow the ring netlist, so they move whenever the
ring is resized. fmax_mhz is 0 when the run at 1.3 times the ring's top fails. The
power budgets are 0.4 mW for the divider and 0.6 mW for the prescaler.

The delays below were read outside the bench, from the bench's 800 MHz deck at N = 9,
16, 8 and 13 run with a 5 ps step, on the same netlist. The kit-cell divider that this
block replaced is given beside it from the same deck. The ``clk`` capacitance is the
charge the pin takes on a 100 ps rising edge over VDD, wire load included.

=================== ====== ====== ====== ====== ====== ====== ====== ================================
Figure              Unit   tt     ss     ff     kit tt kit ss kit ff Meaning
=================== ====== ====== ====== ====== ====== ====== ====== ================================
clk to fb rise      ps     253    370    178    288    407    201    50 % of clk to 50 % of fb
clk to mc rise      ps     137    200    95     265    373    185    Start of the swallow cycle
clk to mc fall      ps     221    322    151    240    343    171    End of the swallow cycle
next state settled  ps     596    873    404                         Last edge of the multiplexer
                                                                       outputs and the mc and T
                                                                       inputs after clk
=================== ====== ====== ====== ====== ====== ====== ====== ================================

At the speed run's 1550 MHz at ss the prescaler cycle is 1.29 ns, so the slowest
next-state node (the multiplexer of U bit 2) settles with 0.42 ns to spare. The fall of
``ckb`` lags the rise of ``clk`` by 96, 142 and 66 ps at tt, ss and ff (same deck, 1 ps
step). The fastest clock-to-Q of the three flops is 134, 189 and 94 ps (2 fF, sizing
tables delay_flops), 38, 48 and 29 ps more. This is the margin of a flop fed straight
from another, as in the synchroniser, before the master's pass gate closes. The
``clk`` pin takes 44.8 fF at tt against 55.5 fF for the kit-cell divider, 18 fF of wire
load included in both. The fit's ring decks and bench vco stand 30 fF for it.

The divider cuts CPU time wherever it is simulated on transistors. The decks below were
run in pairs at the same time at tt, each with the kit-cell divider and with this one,
outside signoff, on commit be93e2e, whose ``fb`` inverter had Wn = 0.5 um against
1.0 um now.

=============================================== ========== ========== =================
Deck                                            Kit cells  This block Time points
=============================================== ========== ========== =================
Fit's divider deck (divider latency, 59.6 ns)   59.6 s     43.2 s     2486 and 2481
Bench loop's late ten-cycle run (whole IP)      261.5 s    201.4 s    8718 and 8717
=============================================== ========== ========== =================

The divider latency of the fit's deck was 526 ps against 568 ps with the kit cells on
that commit.

Bench loop (``signoff sim signoff/pll.toml loop --corner C``, schematic with the extracted
pump) gave the figures below with this divider, at tt on commit be93e2e (``fb`` inverter
of Wn = 0.5 um) and at ss on commit e8443a4. The kit-cell figures are those of the CI run
of commit f5357c3, and at ss the same bench on the kit cells run on the same day gave the
same values. Note that model_agreement at ss is met with 0.7 % to spare, against 2.2 %
with the kit cells (failures, section 33).

=================== ====== ====== ====== ====== ====== =====================================
Figure              Unit   tt     kit tt ss     kit ss Run
=================== ====== ====== ====== ====== ====== =====================================
count_errors               0      0      0      0      Ten cycles on transistors
sign_errors                0      0      0      0      Ten cycles on transistors
static_phase_error  ps     -26.9  -26.83 -47.49 -47.49 Runs from lock at the lock points
lock_us             us     1.36   1.36   1.46   1.46   Step run
model_error_pct     %      12.82  12.18  19.3   17.81  Model against the ten cycles
power_mw            mW     2.185  2.276  1.954  2.033  Ten cycles on transistors
=================== ====== ====== ====== ====== ====== =====================================

Bench dvfs at tt on commit be93e2e walked the ratio from 8 to 16 and back on the model
fitted with this divider with no failure, 8 of the 16 steps taken in band and a peak
overshoot of 1.30 %, as in the CI run of commit f5357c3.

5 Corner crossings
------------------

The bench was run once outside CI at two crossings of the specification's ranges, made
by ``signoff sim signoff/pll.toml divider --corner CORNER --at ...`` on the nearest
corner. These runs were made on the kit-cell divider before the ratio load was added,
with the earlier bench, and have not been repeated on the present netlist. The table
below lists the results.

============= ==== ====== ===== ====== ============ ======== ========
Case          MOS  R, C   Temp  VDD    ratio_errors fmax_mhz power_uw
============= ==== ====== ===== ====== ============ ======== ========
ss cold       ss   wcs    -40   1.14   0            2000     159
ff hot low    ff   bcs    125   1.14   0            2000     171
============= ==== ====== ===== ====== ============ ======== ========
