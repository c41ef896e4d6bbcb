* ==============================================================================
* divider.spice : program and swallow counter, N = 2P + S
* ==============================================================================

.subckt divider clk p0 p1 p2 p3 s load rst mc fb vdd vss

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

* inv_2 for ten reset pins and about 50 um of wire
Xrst    rstb     rst        vdd      vss      sg13g2_inv_2

* ------------------------------------------------------------------------------
* Ratio load, toggle crossed from clk_ref
* ------------------------------------------------------------------------------

* The third flop is stored inverted, so take is high under rst and the first
* reload after rst falls takes P and S from the inputs.
Xsync1  sync1    clk        load     rstb     vdd   vss  sg13g2_dfrbpq_1
Xsync2  sync2    sync2b     clk      sync1    rstb  vdd  vss  sg13g2_dfrbp_1
Xsync3  seen_b   clk        sync2b   rstb     vdd   vss  sg13g2_dfrbpq_1
Xtake   take     sync2      seen_b   vdd      vss   sg13g2_xnor2_1

* held P and S, open while take is high
* Latches keep the ring clock off the held code. The path from sync2 through a
* latch into the count flops must settle in one prescaler cycle, as the count
* path does, because take can open the latches one edge before a reload.
Xp1     p1b      p1         vdd      vss      sg13g2_inv_1
Xheld0  held0    p0         take     vdd      vss   sg13g2_dlhq_1
Xheld1  held1b   p1b        take     vdd      vss   sg13g2_dlhq_1
Xheld2  held2    p2         take     vdd      vss   sg13g2_dlhq_1
Xheld3  held3    p3         take     vdd      vss   sg13g2_dlhq_1
Xhelds  held_s   s          take     vdd      vss   sg13g2_dlhq_1

* ------------------------------------------------------------------------------
* Program counter, counts P down to 1 and reloads
* ------------------------------------------------------------------------------

* Bit 1 is stored inverted so that reset leaves the count at 2 and the first
* clock edge after reset raises fb.
* dfrbp_1 CLK to Q 199 ps at 5 fF (278 ps at ss), table delay_cells_tt, leaves
* the count path room in a 1 ns prescaler cycle
Xc0     c0       c0b        clk      d0       rstb  vdd  vss  sg13g2_dfrbp_1
Xc1     c1b      c1         clk      d1b      rstb  vdd  vss  sg13g2_dfrbp_1
Xc2     c2       c2b        clk      d2       rstb  vdd  vss  sg13g2_dfrbp_1
Xc3     c3       c3b        clk      d3       rstb  vdd  vss  sg13g2_dfrbp_1

* decrement
Xdec1   down1b   c1         c0       vdd      vss   sg13g2_xor2_1
Xbor2   borrow2  c1         c0       vdd      vss   sg13g2_nor2_1
Xdec2   down2    c2         borrow2  vdd      vss   sg13g2_xor2_1
Xbor3   borrow3  c2         c1       c0       vdd   vss  sg13g2_nor3_1
Xdec3   down3    c3         borrow3  vdd      vss   sg13g2_xor2_1

* reload from the held P at the terminal count
Xload0  d0       c0b        held0    t        vdd   vss  sg13g2_mux2_1
Xload1  d1b      down1b     held1b   t        vdd   vss  sg13g2_mux2_1
Xload2  d2       down2      held2    t        vdd   vss  sg13g2_mux2_1
Xload3  d3       down3      held3    t        vdd   vss  sg13g2_mux2_1

* ------------------------------------------------------------------------------
* Terminal count and fb
* ------------------------------------------------------------------------------

Xtwo    at_two   c3         c2       c1b      c0    vdd  vss  sg13g2_nor4_1
Xterm   t        tb         clk      at_two   rstb  vdd  vss  sg13g2_dfrbp_1

* inv_2 for two clock pins and about 50 um of wire, 28 ps at 5 fF, table delay_cells_tt
Xfb     fb       tb         vdd      vss      sg13g2_inv_2

* ------------------------------------------------------------------------------
* Swallow, reloaded with P
* ------------------------------------------------------------------------------

Xhold   ds       swallow    held_s   t        vdd   vss  sg13g2_mux2_1
Xsw     swallow  swallow_b  clk      ds       rstb  vdd  vss  sg13g2_dfrbp_1

* mc is high through the count of 3, so the count of 2 lasts three input cycles.
Xfour   at_four  c3         c2b      c1       c0    vdd  vss  sg13g2_nor4_1
Xsel    dm       at_four    swallow  vdd      vss   sg13g2_and2_1
Xmc     mc       mc_b       clk      dm       rstb  vdd  vss  sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Xw_clk      clk      vss  cparasitic  c=18f
Xw_rstb     rstb     vss  cparasitic  c=19f
Xw_c0       c0       vss  cparasitic  c=8.0f
Xw_c0b      c0b      vss  cparasitic  c=3.0f
Xw_c1       c1       vss  cparasitic  c=7.0f
Xw_c1b      c1b      vss  cparasitic  c=4.0f
Xw_c2       c2       vss  cparasitic  c=6.0f
Xw_c2b      c2b      vss  cparasitic  c=4.0f
Xw_c3       c3       vss  cparasitic  c=6.0f
Xw_down1b   down1b   vss  cparasitic  c=1.4f
Xw_borrow2  borrow2  vss  cparasitic  c=1.4f
Xw_down2    down2    vss  cparasitic  c=1.4f
Xw_borrow3  borrow3  vss  cparasitic  c=1.4f
Xw_down3    down3    vss  cparasitic  c=1.4f
Xw_p1b      p1b      vss  cparasitic  c=1.4f
Xw_d0       d0       vss  cparasitic  c=1.4f
Xw_d1b      d1b      vss  cparasitic  c=1.4f
Xw_d2       d2       vss  cparasitic  c=1.4f
Xw_d3       d3       vss  cparasitic  c=1.4f
Xw_at_two   at_two   vss  cparasitic  c=1.4f
Xw_t        t        vss  cparasitic  c=9.0f
Xw_tb       tb       vss  cparasitic  c=1.4f
Xw_ds       ds       vss  cparasitic  c=1.4f
Xw_swallow  swallow  vss  cparasitic  c=2.8f
Xw_at_four  at_four  vss  cparasitic  c=1.4f
Xw_dm       dm       vss  cparasitic  c=1.4f
Xw_mc       mc       vss  cparasitic  c=5.0f
Xw_sync1    sync1    vss  cparasitic  c=1.4f
Xw_sync2    sync2    vss  cparasitic  c=1.4f
Xw_sync2b   sync2b   vss  cparasitic  c=1.4f
Xw_seen_b   seen_b   vss  cparasitic  c=1.4f
Xw_take     take     vss  cparasitic  c=5.0f
Xw_held0    held0    vss  cparasitic  c=2.8f
Xw_held1b   held1b   vss  cparasitic  c=2.8f
Xw_held2    held2    vss  cparasitic  c=2.8f
Xw_held3    held3    vss  cparasitic  c=2.8f
Xw_held_s   held_s   vss  cparasitic  c=2.8f
Xw_fb       fb       vss  cparasitic  c=12f

.ends divider
