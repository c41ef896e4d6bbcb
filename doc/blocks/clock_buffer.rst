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

The ring sees the buffer's input through the same first stage as before. Driven by an
ideal source with 50 ps edges at tt, ``in`` takes 3.30 fF of charge on a rising edge
and 3.08 fF on a falling edge, against 3.30 fF and 3.24 fF for the kit-cell buffer
(schematic, commit baeffe6). Bench vco with this buffer (commit baeffe6, one corner
at a time) gave the figures below, against the CI run of commit f5357c3 with the
kit-cell buffer. Each entry gives commit f5357c3 first and commit baeffe6 second.

============== ======= ================= ================= =================
Row            Unit    tt                ss                ff
============== ======= ================= ================= =================
range_low      MHz     279.69 / 279.69   246.92 / 246.95   320.05 / 320.01
range_high     MHz     1195.68 / 1195.67 889.64 / 889.67   1574.63 / 1574.63
band_overlap   %       30.55 / 30.56     9.36 / 9.37       52.05 / 52.07
ring_drift     ppm/us  0.17 / 0.35       0.56 / 0.34       0.30 / 0.20
============== ======= ================= ================= =================

The band frequencies at vmid moved by at most 0.15 MHz at tt. ring_drift is read from
two drift runs whose time step follows each band's frequency in the table. At tt with
the kit-cell buffer, the band 15 run on this run's step (97.45 ps against 97.48 ps) reads
+0.27 ppm/us where the CI run read -0.17 ppm/us, so a step change of 0.03 % moves
the figure by more than the buffer does. On the same steps the kit-cell buffer gives
-0.06 and +0.27 ppm/us on bands 0 and 15, and this buffer +0.24 and +0.35 ppm/us.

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
because the first latch closes on ``clk_n`` three inverters after ``in``, and a falling
clk_en passes the gate's NMOS until ``clk_n`` is low. The instants were found with the
bench's deck and a clk_en that steps its edges by 6 ps from 20 ps before to 160 ps after
a ring edge at the pins, each edge held for eight ring cycles (run outside the bench at
commit baeffe6, schematic). An edge later than the instant below is taken by the next
ring edge. Each instant lies between the two offsets given, which gave different counts.

================================ ====== ========== ========== ==========
Edge                             Unit   tt         ss         ff
================================ ====== ========== ========== ==========
clk_en rising, this buffer       ps     41 to 47   58 to 64   28 to 34
clk_en falling, this buffer      ps     88 to 94   130 to 135 61 to 67
clk_en rising, kit-cell buffer   ps     -9 to -4   -18 to -12 -10 to -4
clk_en falling, kit-cell buffer  ps     1 to 7     1 to 6     5 to 11
================================ ====== ========== ========== ==========

The ring cycles from a clk_en edge at the pin therefore come out as follows. This
buffer gives an enable latency of 2 or 3 cycles, a disable latency of 1 or 2, and
gate_closed 2 or 3 edges after clk_en falls and 1 or 2 after it rises. The kit-cell
buffer gave 3 or 4, 1 or 2, 2 or 3 and 2 or 3, and its enable latency of 4 came only for
an edge within the few picoseconds before the ring edge, which the bench's eleven
phases do not reach. Every run of the sweep gave no glitch and no gate_closed error. The
delay from ``in`` to a rising ``out`` is 302, 426 and 217 ps at tt, ss and ff, against
381, 536 and 274 ps.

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
bench vco drift run, band 0    219.5 s   157.6 s   175631 / 166340
bench vco drift run, band 15   135.5 s   103.5 s
bench clock_buffer at tt       61.3 s    30.1 s    89387 / 87551 (gating run)
ten cycles, whole IP at tt     266.1 s   254.0 s   39165 / 40030
============================== ========= ========= ===================================

The drift runs are the two 2 us decks of bench vco at tt, taken from the run at commit
baeffe6. The two kit-cell runs were run side by side, and the two runs of this buffer
side by side five minutes later. Both versions take 27035 time points on band 0, on
the fixed step of the drift deck. A second kit-cell run of band 0, made later for its
iteration count, took 211.4 s.

The ten-cycle run is the early run of bench loop's ten transistor cycles at tt (every
block on transistors and the pump extracted, 203 ns), taken from the CI run of commit
f5357c3 with only the clock_buffer subcircuit swapped, and both versions were run side
by side. There the buffer is 62 of the deck's 1,297 sg13_lv transistors against 146 of
1,381, counted in its netlist, and the run is 4.5 % shorter. Its fb edges moved by at
most 10.6 ps over the ten cycles, and the supply power was 2.229 mW against 2.221 mW.
The buffer came up from the operating point with the gate open, where the kit-cell
buffer came up closed and opened after its flush, so out made 162 rising edges against
160.
