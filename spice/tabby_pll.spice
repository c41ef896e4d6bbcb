* ==============================================================================
* tabby_pll.spice : Tabby-Clock top, wiring the leaf blocks
* ==============================================================================

.subckt tabby_pll clk_ref clk_out band0 band1 band2 band3 leg0 leg1 leg2 leg3
+ p0 p1 p2 p3 s ratio_load div_rst hold preset_lo preset_hi cp_en clk_en bias_en
+ fb up_late dn_late gate_closed vctrl vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xbias   bias_en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd vss  bias

* ------------------------------------------------------------------------------
* Phase detector, pump and filter
* ------------------------------------------------------------------------------

xpfd    clk_ref fb cp_en up dn up_late dn_late vdd vss  pfd
xpump   up dn leg0 leg1 leg2 leg3 cp_en ibias_cp vctrl vdd vss  charge_pump
xfilter vctrl vpreset hold vdd vss  loop_filter

* ------------------------------------------------------------------------------
* Oscillator, dividers and output
* ------------------------------------------------------------------------------

xvco    vctrl band0 band1 band2 band3 ibias_vco bias_en ring vdd vss  ring_vco
xpre    ring mc clk_div vdd vss  prescaler
xdiv    clk_div p0 p1 p2 p3 s ratio_load div_rst mc fb vdd vss  divider
xbuf    ring clk_en clk_out gate_closed vdd vss  clock_buffer

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------

* 1 fF a fanout plus 0.2 fF/um of estimated route
xw_up        up        vss cparasitic c=5f
xw_dn        dn        vss cparasitic c=5f
xw_vctrl     vctrl     vss cparasitic c=8f
xw_vpreset   vpreset   vss cparasitic c=6f
xw_ibias_cp  ibias_cp  vss cparasitic c=8f
xw_ibias_vco ibias_vco vss cparasitic c=8f
xw_ring      ring      vss cparasitic c=6f
xw_mc        mc        vss cparasitic c=3f
xw_clk_div   clk_div   vss cparasitic c=4f
xw_fb        fb        vss cparasitic c=5f

.ends tabby_pll
