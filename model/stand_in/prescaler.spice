* ==============================================================================
* prescaler.spice : divide-by-two stand-in, loop bring-up aid
* ==============================================================================

* Valid for S = 0 only, since mc is ignored.
.subckt prescaler in mc out vdd vss
aadc [in] [din] adc_pre
adiv din dout div_pre
adac [dout] [out] dac_pre
.model adc_pre adc_bridge(in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p)
.model div_pre d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=50p fall_delay=50p)
.model dac_pre dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends prescaler
