Divider
=======

1 Design
--------

The divider counts prescaler cycles and gives N = 2P + S input cycles from one rising
``fb`` edge to the next, with P from 4 to 8 and S of 0 or 1. It is built from kit
standard cells and clocked by the prescaler output ``clk``. Seven sg13g2_dfrbp_1 hold a
4-bit program count C, the terminal-count bit T, the swallow bit and ``mc``.

C counts down from P to 1, one step on each rising ``clk`` edge. T is set on the edge
at which C reaches 1, and ``fb`` is T through an inverter, so ``fb`` is high for one
prescaler cycle (2.5 ns at 800 MHz, N = 16). The next edge is the reload. It loads C
with P and copies ``s`` into the swallow bit, and T falls. While C is 3 and the swallow
bit is set, ``mc`` is high, so the prescaler divides the cycle in which C is 2 by 3. The
period from one ``fb`` rise to the next therefore holds one cycle of 2 at count 1 and
P - 1 cycles at counts P to 2, one of them lengthened by S. P must be at least 4 for the
swallow cycle to fall inside the count.

``mc`` comes straight from a flip-flop, so it changes once per prescaler cycle with no
glitch, and it has almost two input cycles to settle at the prescaler (prescaler
datasheet, section 1). The longest path in the counter runs from a count bit through
nor3, xor2 and mux2 to a flip-flop input, and it must fit in one prescaler cycle.

rst is asynchronous and clears every flip-flop. Bit 1 of C is stored inverted, so reset
leaves C at 2 with T low and ``fb`` low. The first ``clk`` edge after rst falls raises
``fb``, and the next edge loads P and S. Every ``fb`` period after the first rising edge
is then a full period of 2P + S. The prescaler has no reset and keeps running, so the
first ``clk`` edge can come anywhere within one prescaler cycle of the release. The
latency from the release to the first ``fb`` edge is known to within that cycle (see
section 4).

2 Ports
-------

The ports are listed below.

============ ====== =================================================================
Port         Dir    Function
============ ====== =================================================================
clk          in     Prescaler output, rising edges counted
p0..p3       in     P, p0 is the LSB, 4 to 8
s            in     S, 0 or 1
rst          in     High resets asynchronously, fb low while high
mc           out    Modulus control to the prescaler, high divides by 3
fb           out    Divider output, rising edge compared with the reference
vdd, vss     supply 1.2 V supply and ground
============ ====== =================================================================

3 Changing N while running
--------------------------

P and S are sampled only at the reload, which is the first ``clk`` edge after ``fb``
rises. The count in progress is never changed, and a new P and S take effect together
for the whole ``fb`` period that starts at the preceding ``fb`` rise. The logic must
change p[3:0] and s together and hold them stable from 1 ns before to 0.5 ns after each
reload edge. In lock, ``fb`` rises within a few hundred picoseconds of the rising edge
of clk_ref, so registers that update p and s on the falling edge of clk_ref meet the
rule at every N. Out of lock the ``fb`` phase is arbitrary, and a change that meets a
reload can give one ``fb`` period of a mixed ratio.

The bench does not measure this window. It was checked once outside the bench at tt and
ss by changing N from 16 to 15 in 0.1 ns steps from 1 ns before to 0.6 ns after a reload
edge. Only a change 0.2 ns (tt) or 0.3 ns (ss) before the edge, timed at the input of
the driving inverter, gave a wrong period (34 and 11 input cycles). Every earlier change
took effect in that period and every later one in the next.

4 Figures
---------

The bench drives ``in`` of the prescaler from a 50 ps PULSE source through two
sg13g2_inv_1, feeds p, s and rst from kit inverters, and loads ``fb`` with the clock
pins of two sg13g2_dfrbp_1 (the PFD and the logic's band counter). At 800 MHz one run
steps N from 8 to 16, two ``fb`` periods each, and each change lands halfway between two
reloads, so the run also exercises the reload rule of section 3. Each period must hold
exactly the N loaded at its reload. The speed runs repeat N = 8 and N = 16 at 1.3, 1.6
and 2.0 GHz. The latency run releases rst at four phases spread over one prescaler
cycle at N = 16 and 800 MHz.

The figures below are from the schematic with junction areas and wire loads, made by
``signoff sim signoff/pll.toml divider --corner CORNER``.

================== ====== ====== ====== ====== ==========================================
Figure             Unit   tt     ss     ff     Meaning
================== ====== ====== ====== ====== ==========================================
ratio_errors              0      0      0      fb periods at 800 MHz not exactly N
                                               input cycles
n_checked                 9      9      9      Ratios checked, N = 8 to 16
periods_checked           18     18     18     fb periods checked at 800 MHz
fmax_mhz           MHz    2000   2000   2000   Highest swept input frequency at which
                                               N = 8 and N = 16 divide correctly
latency_ns         ns     1.85   2.10   1.68   rst fall to first fb rise, mean of the
                                               four release phases
latency_min_ns     ns     0.91   1.16   0.74   Least of the four
latency_max_ns     ns     2.78   3.03   2.61   Greatest of the four
power_prescaler_uw uW     60.0   55.1   65.8   Prescaler supply at 800 MHz, N = 16
power_divider_uw   uW     121    108    137    Divider supply at 800 MHz, N = 16
power_uw           uW     181    163    203    Prescaler and divider together
================== ====== ====== ====== ====== ==========================================

The sweep stops at 2 GHz, so fmax_mhz is a lower bound. The latency of an arbitrary
release lies within one prescaler cycle (2.5 ns at 800 MHz) above latency_min_ns, and
the four release phases, a quarter cycle apart, span three quarters of that cycle. The
power budgets are 0.4 mW for the divider and 0.6 mW for the prescaler. The bench takes
about 4 minutes of CPU time at tt (2 minutes on two processes).

5 Corner crossings
------------------

The bench was run once outside CI at two crossings of the specification's ranges, made
by ``signoff sim signoff/pll.toml divider --corner CORNER --at ...`` on the nearest
corner. The table below lists the results.

============= ==== ====== ===== ====== ============ ======== ========
Case          MOS  R, C   Temp  VDD    ratio_errors fmax_mhz power_uw
============= ==== ====== ===== ====== ============ ======== ========
ss cold       ss   wcs    -40   1.14   0            2000     159
ff hot low    ff   bcs    125   1.14   0            2000     171
============= ==== ====== ===== ====== ============ ======== ========
