* ==============================================================================
* oscillator.spice : phase-integrating ring with divider, reload and output gate
* ==============================================================================

* The ratio reaches the oscillator through latches clocked by fb, so a new P and S
* take effect for the next whole fb period, as at the divider's reload. The latches
* start at the ratio given by p_init and s_init. The oscillator's own model card,
* osc_model, is written into each deck from the fit.
.subckt oscillator_divider vctrl band0 band1 band2 band3 ibias p0 p1 p2 p3 s load rst
+ clk_en fb gate_closed phase shift vdd vss
+ level=1.2 p_init=8 s_init=0 gate_delay=4n

* ------------------------------------------------------------------------------
* Reload latches
* ------------------------------------------------------------------------------

ain    [p0 p1 p2 p3 s fb clk_en] [dp0 dp1 dp2 dp3 ds dfb den]  adc_osc
alp0   dp0  dfb  zero  zero  lp0  lp0_n  reload0
alp1   dp1  dfb  zero  zero  lp1  lp1_n  reload1
alp2   dp2  dfb  zero  zero  lp2  lp2_n  reload2
alp3   dp3  dfb  zero  zero  lp3  lp3_n  reload3
als    ds   dfb  zero  zero  ls   ls_n   reload_s
azero  zero  zero_osc
aout   [lp0 lp1 lp2 lp3 ls] [rp0 rp1 rp2 rp3 rs]  dac_osc

* ------------------------------------------------------------------------------
* Oscillator and divider
* ------------------------------------------------------------------------------

nosc   vctrl band0 band1 band2 band3 ibias rp0 rp1 rp2 rp3 rs rst fb phase shift vdd vss
+      osc_model

* ------------------------------------------------------------------------------
* Output gate
* ------------------------------------------------------------------------------

* gate_closed follows clk_en low after the clock buffer's two synchroniser flops
agate  den   closed  gate_osc
agout  [closed] [gate_closed]  dac_osc
rload  load  vss  1meg

.model adc_osc  adc_bridge(in_low={level/2 - 1m} in_high={level/2 + 1m} rise_delay=1p fall_delay=1p)
.model dac_osc  dac_bridge(out_low=0 out_high={level} t_rise=20p t_fall=20p)
.model reload0  d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic={floor(p_init/1) - 2*floor(p_init/2)})
.model reload1  d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic={floor(p_init/2) - 2*floor(p_init/4)})
.model reload2  d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic={floor(p_init/4) - 2*floor(p_init/8)})
.model reload3  d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic={floor(p_init/8) - 2*floor(p_init/16)})
.model reload_s d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic={s_init})
.model gate_osc d_inverter(rise_delay={gate_delay} fall_delay={gate_delay})
.model zero_osc d_pulldown
.ends oscillator_divider
