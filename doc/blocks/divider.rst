Divider
=======

1 Design
--------

The divider counts prescaler cycles and gives N = 2P + S input cycles from one rising
``fb`` edge to the next, with P from 4 to 8 and S of 0 or 1. It is built from kit
standard cells and clocked by the prescaler output ``clk``. Seven sg13g2_dfrbp_1 hold a
4-bit program count C, the terminal-count bit T, the swallow bit and ``mc``. Three more
flip-flops bring the ratio load toggle into the ``clk`` domain, and five sg13g2_dlhq_1
latches hold the P and S in use.

C counts down from the held P to 1, one step on each rising ``clk`` edge. T is set on
the edge at which C reaches 1, and ``fb`` is T through an inverter, so ``fb`` is high
for one prescaler cycle (2.5 ns at 800 MHz, N = 16). The next edge is the reload. It
loads C with the held P and the swallow bit with the held S, and T falls. While C is 3
and the swallow bit is set, ``mc`` is high, so the prescaler divides the cycle in which
C is 2 by 3. The period from one ``fb`` rise to the next therefore holds one cycle of 2
at count 1 and P - 1 cycles at counts P to 2, one of them lengthened by S. P must be at
least 4 for the swallow cycle to fall inside the count.

``mc`` comes straight from a flip-flop, so it changes once per prescaler cycle with no
glitch, and it has almost two input cycles to settle at the prescaler (prescaler
datasheet, section 1). The longest paths run from a count bit through nor3, xor2 and
mux2 to a flip-flop input, and from the second synchroniser flop through the xnor2 and
a held-code latch to the same mux2. Both must fit in one prescaler cycle.

2 Ports
-------

The ports are listed below.

============ ====== =================================================================
Port         Dir    Function
============ ====== =================================================================
clk          in     Prescaler output, rising edges counted
p0..p3       in     P, p0 is the LSB, 4 to 8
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
``clk`` and compares the second with a third. The compare output ``take`` is high for
exactly one prescaler cycle after a change arrives, and the held-code latches are open
while it is high. The count keeps running on the held P and S until the next reload,
which loads both together.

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

rst clears every flip-flop but leaves the latches alone. The third synchroniser flop is
stored inverted, so ``take`` is high under reset and the latches follow p and s. Bit 1
of C is also stored inverted, so reset leaves C at 2 with T low and ``fb`` low. The
first ``clk`` edge after rst falls raises ``fb`` and closes the latches, and the next
edge loads P and S. Every ``fb`` period after the first rising edge is then a full
period of 2P + S, whatever ``load`` was during reset. The prescaler has no reset and
keeps running, so the first ``clk`` edge can come anywhere within one prescaler cycle
of the release (see section 4).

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
``signoff sim signoff/pll.toml divider --corner CORNER``.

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
ring_top_mhz        MHz    1359   965    1843   Ring on band 0 with vctrl at VDD
count_errors_top           0      0      0      Periods on the ring not N ring cycles
periods_checked_top        4      3      6      fb periods checked on the ring
fmax_mhz            MHz    2170   1540   2950   Highest of 1.3 and 1.6 times
                                                ring_top_mhz at which N = 8 and 16
                                                divide correctly
fmax_over_top              1.60   1.60   1.60   fmax_mhz over ring_top_mhz, at least 1.3
latency_ns          ns     1.90   2.15   1.72   rst fall to first fb rise, mean of the
                                                four release phases
latency_min_ns      ns     0.96   1.22   0.78   Least of the four
latency_max_ns      ns     2.83   3.09   2.65   Greatest of the four
fb_edges_in_reset          0      0      0      fb rising edges while rst is high
power_prescaler_uw  uW     68.5   62.0   74.5   Prescaler supply at 800 MHz, N = 16
power_divider_uw    uW     148    130    171    Divider supply at 800 MHz, N = 16
power_uw            uW     216    192    245    Prescaler and divider together
cpu_s               s      229    208    249    CPU time of the bench
=================== ====== ====== ====== ====== ========================================

ring_top_mhz and the speed runs follow the ring netlist, so they move whenever the
ring is resized. fmax_mhz is 0 when the run at 1.3 times the ring's top fails. The
power budgets are 0.4 mW for the divider and 0.6 mW for the prescaler. The bench takes
about 3.5 to 4.2 minutes of CPU time a corner on one process.

5 Corner crossings
------------------

The bench was run once outside CI at two crossings of the specification's ranges, made
by ``signoff sim signoff/pll.toml divider --corner CORNER --at ...`` on the nearest
corner. These runs were made on the divider before the ratio load was added, with the
earlier bench, and have not been repeated on the present netlist. The table below lists
the results.

============= ==== ====== ===== ====== ============ ======== ========
Case          MOS  R, C   Temp  VDD    ratio_errors fmax_mhz power_uw
============= ==== ====== ===== ====== ============ ======== ========
ss cold       ss   wcs    -40   1.14   0            2000     159
ff hot low    ff   bcs    125   1.14   0            2000     171
============= ==== ====== ===== ====== ============ ======== ========
