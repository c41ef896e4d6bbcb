Prescaler
=========

1 Design
--------

The prescaler divides the ring clock by 2 or 3. It holds two true single-phase clock
(TSPC) flip-flops of sg13_lv devices at 0.13 um length, both clocked by ``in``. Each
flip-flop has a NAND gate merged into its input stage, followed by a precharged stage and
a clocked output stage, so each flip-flop's output takes the NAND of its two inputs on
the rising edge. With A as the first state bit and B as the second, the flip-flops hold
their inverses. The first computes NAND of the two inverses, which is A' = NOR(A, B),
and the second computes NAND(A, mc), which is B' = A AND mc. With mc low, B stays low and
A toggles, which divides by 2. With mc high, the states run 00, 10, 01 and
divide by 3. A is high for exactly one input cycle in either mode.

An inverter regenerates A from the first flip-flop's output node for the second
flip-flop, and a larger inverter drives ``out``. The rising edge of ``out`` therefore
follows the falling edge of A. mc is sampled on the input edge that ends the high phase
of A, which is the same edge that makes ``out`` rise, so mc has almost two input cycles
after a rising ``out`` edge to settle. The divider clocks on that edge.

The output stage of a TSPC flip-flop dips at the rising clock edge while its precharged
node is still falling. The precharged stage is given twice the pull-down of the output
stage, which holds the dip on the state node to about 0.15 V at tt, well short of the
next inverter's threshold. The flip-flops keep their state on dynamic nodes, so the
prescaler counts correctly only while its input clock runs.

Sizes and their reasons are given beside each device in the netlist. They were first
set from the kit's drive ratios and checked against the sizing tables (gm/ID and
inverter delay).

2 Ports
-------

The ports are listed below.

============ ====== =================================================================
Port         Dir    Function
============ ====== =================================================================
in           in     Ring clock, full swing
mc           in     Modulus control, high divides by 3 and low by 2
out          out    Prescaled clock to the divider, rising after A falls
vdd, vss     supply 1.2 V supply and ground
============ ====== =================================================================

3 Figures
---------

The prescaler shares the divider bench and always drives the divider as its load. In
the top run its input is the project's ring on band 0 with vctrl at VDD, fed by the
bias block, which is the fastest clock the prescaler can receive. The ring's rising
edges are counted in every ``fb`` period at N = 9 and N = 16. The speed runs then drive
``in`` from a 50 ps PULSE source through two sg13g2_inv_1 at 1.3 and 1.6 times the
ring's measured top frequency, at N = 8 and N = 16. The requirement is that the run at
1.3 times passes, which fmax_over_top of at least 1.3 shows.

The figures below are from the schematic with junction areas and wire loads, made by
``signoff sim signoff/pll.toml divider --corner CORNER``.

=================== ====== ====== ====== ====== ========================================
Figure              Unit   tt     ss     ff     Meaning
=================== ====== ====== ====== ====== ========================================
ring_top_mhz        MHz    1359   965    1843   Ring on band 0 with vctrl at VDD
count_errors_top           0      0      0      Periods on the ring not N ring cycles
periods_checked_top        4      3      6      fb periods checked on the ring
fmax_mhz            MHz    2170   1540   2950   Highest of 1.3 and 1.6 times
                                                ring_top_mhz at which N = 8 and 16
                                                divide correctly
fmax_over_top              1.60   1.60   1.60   fmax_mhz over ring_top_mhz, at least 1.3
power_prescaler_uw  uW     68.5   62.0   74.5   Prescaler supply at 800 MHz, N = 16
=================== ====== ====== ====== ====== ========================================

The ring figures follow the ring netlist and move whenever the ring is resized. The
prescaler passed at 1.6 times the top of the present ring at every corner without a
resize. The power budget of the prescaler is 0.6 mW.

The dynamic nodes were checked once outside the bench at the leakiest case, ff at 125 C
and 1.26 V. N = 8 and N = 16 still divided correctly with a 50 MHz input, far below the
ring's lowest band.

4 Corner crossings
------------------

The divider bench was run once outside CI at two crossings of the specification's
ranges, with ``--at`` on the nearest corner. The results are in the divider datasheet,
section 5. Neither case dropped an edge up to 2 GHz. Those runs were made with the
earlier bench, before the top run was added.
