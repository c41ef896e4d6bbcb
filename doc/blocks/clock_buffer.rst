Output clock buffer
===================

1 Design
--------

The buffer gates the ring clock and drives the tile's 200 fF clock load. It is a
hand-written netlist of 62 sg13_lv transistors. The ring output enters an inverter of
the size of the first stage of sg13g2_buf_2, so the ring sees the same load as with the
earlier kit-cell buffer, and its output ``clk_early_n`` feeds the gate and two more
inverters. These make ``clk`` and ``clk_n``, which run every latch of the block.

clk_en comes from the logic on the reference clock, so two flip-flops on the ring clock
synchronise it. Each flip-flop is a master latch, transparent while the clock is low,
and a slave latch, transparent while it is high. Every latch is a transmission gate
into a storage node, an inverter and a keeper. The first flip-flop has clocked
keepers, so both of its loops regenerate at full strength when clk_en moves near a
rising edge. The other latches have weak keepers of 0.15 um by 1 um, which their data
overrides through the gate. The synchronised enable is ``sync2``.

The gate latch is transparent while the clock is low and holds ``sync2``. The gated
clock is the NOR of ``clk_early_n`` and the latch's inverted output, so it is the AND of
the clock and the latched enable and can only gain or lose whole pulses. Because
``clk_early_n`` is the earliest clock phase, the NOR is off before the gate latch opens
at a falling edge. At a rising edge the latch closes before ``sync2`` can change, so the
enable may arrive at any time within a full ring period.

A latch transparent while the clock is high follows the gate latch, and the two form a
flip-flop whose output ``held`` is ``sync2`` one cycle late. gate_closed is the NOR of
``sync2`` and ``held``, so it rises one cycle after the first pulse has been held back
and falls before the first pulse passes again. The logic can therefore change the band
once it sees gate_closed high. Note that gate_closed changes on the ring clock and must
be synchronised by the logic.

The gated clock passes through four inverters of the sizes of sg13g2_inv_2, inv_4,
inv_16 and three inv_16 in parallel, so the output is in phase with the gated clock and
held low while the gate is closed. The last stage is one device pair of 48 fingers
with the junctions of the three kit cells.

The latches have no reset, because the port list has none. Their state at power-up is
unknown, and it is flushed by three ring cycles with clk_en low. Every storage node has
a keeper, so if the ring stops, the synchroniser and gate_closed keep their last state
and no node floats.

The latches are listed below.

=========== ================ =========== =========== ==========
Latch       Transparent      Input       Output      Keeper
=========== ================ =========== =========== ==========
m1          clk low          clk_en      m1_n        clocked
s1          clk high         m1_n        sync1       clocked
m2          clk low          sync1       m2_n        weak
s2          clk high         m2_n        sync2       weak
gate        clk low          sync2       open_n      weak
held        clk high         open_n      held        weak
=========== ================ =========== =========== ==========

The keeper size comes from the latch write table (Sizing tables, section 5). A keeper
of 0.15 um by 1 um lets a one be written in 123 ps at tt and 165 ps at ss, against
491 ps and 402 ps for 0.3 um by 0.5 um.

2 Ports
-------

The ports are listed below.

============ ====== ==================================================================
Port         Dir    Function
============ ====== ==================================================================
in           in     Ring clock, full swing
clk_en       in     High lets the clock through, from the logic on the reference clock
out          out    Tile clock into 200 fF, held low while the gate is closed
gate_closed  out    High while out is held low by the gate, changes on the ring clock
vdd, vss     supply 1.2 V supply and ground
============ ====== ==================================================================

3 Figures
---------

The figures below are from the schematic with junction areas and wire loads, made by
``signoff sim signoff/pll.toml clock_buffer --corner CORNER`` at commit baeffe6. in is
an 800 MHz source with 50 ps edges through a sg13g2_inv_1 and a sg13g2_inv_2, and
clk_en comes through the same pair. out drives a 200 fF capacitor, and gate_closed
drives a sg13g2_inv_1 and 10 fF of route.

Edges and power come from a run with clk_en high. Edges are taken from 10 to 90 % of the
supply, and the worst edge is given. Power is the block's own supply over the last eight
cycles and includes the charging of the load. The other figures come from a run in which
clk_en stays in each state for 8 1/11 ring periods, so its 23 edges land at 11 phases of
the ring clock. A glitch is a high or low pulse of out shorter than 90 % of a
half period, or an excursion that leaves one rail by 10 % of the supply and returns
without reaching 90 %. The latencies count ring cycles from the clk_en edge at the pin
and the worst case is given.

==================== ====== ====== ====== ====== ==========================================
Figure               Unit   tt     ss     ff     Meaning
==================== ====== ====== ====== ====== ==========================================
rise_ps              ps     45.2   63.0   32.7   out rise, 10 to 90 %
fall_ps              ps     40.0   56.8   29.5   out fall, 90 to 10 %
power_uw             uW     699    620    788    Supply power at 800 MHz into 200 fF
glitches                    0      0      0      Short pulses and runts on out
enable_cycles               3      3      3      Ring edges from clk_en rising up to and
                                                 including the first edge passed
disable_cycles              2      2      2      Ring edges still passed after clk_en falls
gate_closed_errors          0      0      0      out edges while gate_closed is high, and
                                                 off stretches in which it never rises
toggles                     23     23     23     clk_en edges in the gating run
==================== ====== ====== ====== ====== ==========================================

The edge limit of 100 ps and the power budget of 1.0 mW are met at every corner. The
load alone takes 230 uW at tt, and the output stages take most of the rest.

The clk_en phases are 114 ps apart, so deep metastability of the first flop is not
exercised by this bench. The corner crossings were not run.

4 Timing inside the block
-------------------------

The margins below were read from the gating run's deck with the internal nodes
written out, run outside the bench at commit baeffe6 (schematic). A latch input must
change only after the next latch has closed, which is when ``clk_n`` falls for a latch
that closes at the rising edge. The gate latch's output must change only while
``clk_early_n`` holds the NOR off.

====================================== ====== ====== ====== ====== =====================
Margin                                 Unit   tt     ss     ff     Meaning
====================================== ====== ====== ====== ====== =====================
clk rise to clk_n fall                 ps     42     63     30     Skew of the latch
                                                                   phases, 50 %
sync1 after clk_n falls, least         ps     57     82     40     Hold of m2
sync2 after clk_n falls, least         ps     90     127    65     Hold of the gate
                                                                   latch
open_n after clk falls, least          ps     136    187    98     NOR already off,
                                                                   hold of held
====================================== ====== ====== ====== ====== =====================

A clk_en edge is sampled later in the ring cycle than by the earlier kit-cell buffer,
because the first latch closes on ``clk_n`` three inverters after ``in``. In runs of the
gating deck at tt with both netlists at the same time, a clk_en edge 21 ps after the
ring edge at the pins was taken by that ring edge here, and by the next one in the
kit-cell buffer. Such an edge reaches out and gate_closed one ring cycle sooner. The
worst-case latencies above are those of the kit-cell buffer, and the ring-to-out delay at
tt is 302 ps against 381 ps.

5 Simulation cost
-----------------

The buffer has 62 transistors against 146 in the kit-cell version (three
sg13g2_dfrbp_1, sg13g2_lgcp_1, sg13g2_buf_2, sg13g2_tiehi, sg13g2_nor2_1 and the
inverter taper). The CPU times below are of one ngspice thread a deck, at commit
baeffe6 against the kit-cell netlist of commit d8d7d90. The ring deck is the landing
run of bench loop at tt (bias, ring_vco, prescaler and clock_buffer, two transients of
52 and 56 ns) taken from the CI run of commit f5357c3, with only the clock_buffer
subcircuit swapped, and both versions were run side by side. The two decks of bench
clock_buffer were run for each netlist one after the other, within two minutes.

============================== ========= ========= ===================================
Deck                           Kit cells This one  Iterations, kit cells / this one
============================== ========= ========= ===================================
ring deck, landing run at tt   23.0 s    16.9 s    18745 / 18739
bench clock_buffer at tt       61.3 s    30.1 s    89387 / 87551 (gating run)
============================== ========= ========= ===================================
