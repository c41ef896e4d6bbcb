Output clock buffer
===================

1 Design
--------

The buffer gates the ring clock and drives the tile's 200 fF clock load. The ring
output enters through a sg13g2_buf_2, and that internal clock runs every cell of the
block. clk_en comes from the logic on the reference clock, so two sg13g2_dfrbp_1 in
series synchronise it to the ring clock. The synchronised enable drives the kit's
clock-gating cell sg13g2_lgcp_1. Its latch is transparent while the clock is low, and
its output is the AND of the clock and the latched enable, so the gated clock can only
gain or lose whole pulses. The enable may arrive at any time within a full ring period.

A third flop copies the synchronised enable one cycle later. gate_closed is the NOR of
the two, so it rises one cycle after the first pulse has been held back and falls
before the first pulse passes again. The logic can therefore change the band once it
sees gate_closed high. Note that gate_closed changes on the ring clock and must be
synchronised by the logic.

The gated clock passes through sg13g2_inv_2, sg13g2_inv_4 and sg13g2_inv_16 into three
sg13g2_inv_16 in parallel, so the output is in phase with the gated clock and held low
while the gate is closed.

The flops have no reset, because the port list has none. Their state at power-up is
unknown, and it is flushed by three ring cycles with clk_en low. If the ring stops, the
synchroniser and gate_closed keep their last state.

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
``signoff sim signoff/pll.toml clock_buffer --corner CORNER``. in is an 800 MHz source
with 50 ps edges through a sg13g2_inv_1 and a sg13g2_inv_2, and clk_en comes through
the same pair. out drives a 200 fF capacitor, and gate_closed drives a sg13g2_inv_1 and
10 fF of route.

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
rise_ps              ps     45.5   63.0   32.6   out rise, 10 to 90 %
fall_ps              ps     40.3   57.7   29.6   out fall, 90 to 10 %
power_uw             uW     741    656    838    Supply power at 800 MHz into 200 fF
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

The bench takes about one minute of CPU time at tt.
