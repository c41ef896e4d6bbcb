* ==============================================================================
* oscillator.spice : phase-integrating ring with divider, reload and output gate
* ==============================================================================

* A ratio_load toggle opens the held latches for one prescaler cycle after it has
* crossed (take), and the next fb edge, delayed by the reload, clocks the held
* code into the oscillator. Under rst the latches follow p and s. Both stages start
* at p_init and s_init. The oscillator's own model card, osc_model, is written into
* each deck from the fit. pump_en is the pump's enable, which only sets the
* oscillator's time steps.
.subckt oscillator_divider vctrl band0 band1 band2 band3 ibias p0 p1 p2 p3 s load rst
+ clk_en pump_en fb gate_closed phase shift vdd vss
+ level=1.2 p_init=8 s_init=0 gate_delay=4n cross=4n reload=2.5n

* ------------------------------------------------------------------------------
* Ratio load and reload
* ------------------------------------------------------------------------------

ain    [p0 p1 p2 p3 s fb clk_en load rst] [dp0 dp1 dp2 dp3 ds dfb den dload drst]  adc_osc
across dload      load_seen   cross_osc
aopen  load_seen  load_late   open_osc
atake  [load_seen load_late]  toggled  xor_osc
aor    [toggled drst]         take     or_osc
areld  dfb        reload_clk  reload_osc

ahp0   dp0  take  zero  zero  hp0  hp0_n  held0
ahp1   dp1  take  zero  zero  hp1  hp1_n  held1
ahp2   dp2  take  zero  zero  hp2  hp2_n  held2
ahp3   dp3  take  zero  zero  hp3  hp3_n  held3
ahs    ds   take  zero  zero  hs   hs_n   held_s
alp0   hp0  reload_clk  zero  zero  lp0  lp0_n  reload0
alp1   hp1  reload_clk  zero  zero  lp1  lp1_n  reload1
alp2   hp2  reload_clk  zero  zero  lp2  lp2_n  reload2
alp3   hp3  reload_clk  zero  zero  lp3  lp3_n  reload3
als    hs   reload_clk  zero  zero  ls   ls_n   reload_s
azero  zero  zero_osc
aout   [lp0 lp1 lp2 lp3 ls] [rp0 rp1 rp2 rp3 rs]  dac_osc

* ------------------------------------------------------------------------------
* Oscillator and divider
* ------------------------------------------------------------------------------

nosc   vctrl band0 band1 band2 band3 ibias rp0 rp1 rp2 rp3 rs rst pump_en fb phase shift vdd vss
+      osc_model

* ------------------------------------------------------------------------------
* Output gate
* ------------------------------------------------------------------------------

* gate_closed follows clk_en low after the clock buffer's two synchroniser flops
agate  den   closed  gate_osc
agout  [closed] [gate_closed]  dac_osc

.model adc_osc  adc_bridge(in_low={level/2 - 1m} in_high={level/2 + 1m} rise_delay=1p fall_delay=1p)
.model dac_osc  dac_bridge(out_low=0 out_high={level} t_rise=20p t_fall=20p)
.model held0    d_dlatch(data_delay=1p enable_delay=1p rise_delay=1p fall_delay=1p ic={floor(p_init/1) - 2*floor(p_init/2)})
.model held1    d_dlatch(data_delay=1p enable_delay=1p rise_delay=1p fall_delay=1p ic={floor(p_init/2) - 2*floor(p_init/4)})
.model held2    d_dlatch(data_delay=1p enable_delay=1p rise_delay=1p fall_delay=1p ic={floor(p_init/4) - 2*floor(p_init/8)})
.model held3    d_dlatch(data_delay=1p enable_delay=1p rise_delay=1p fall_delay=1p ic={floor(p_init/8) - 2*floor(p_init/16)})
.model held_s   d_dlatch(data_delay=1p enable_delay=1p rise_delay=1p fall_delay=1p ic={s_init})
.model reload0  d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic={floor(p_init/1) - 2*floor(p_init/2)})
.model reload1  d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic={floor(p_init/2) - 2*floor(p_init/4)})
.model reload2  d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic={floor(p_init/4) - 2*floor(p_init/8)})
.model reload3  d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic={floor(p_init/8) - 2*floor(p_init/16)})
.model reload_s d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic={s_init})
.model cross_osc  d_buffer(rise_delay={cross} fall_delay={cross})
.model open_osc   d_buffer(rise_delay={reload} fall_delay={reload})
.model reload_osc d_buffer(rise_delay={reload} fall_delay={reload})
.model xor_osc    d_xor(rise_delay=1p fall_delay=1p)
.model or_osc     d_or(rise_delay=1p fall_delay=1p)
.model gate_osc d_inverter(rise_delay={gate_delay} fall_delay={gate_delay})
.model zero_osc d_pulldown
.ends oscillator_divider
