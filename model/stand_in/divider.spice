* ==============================================================================
* divider.spice : program counter stand-in, loop bring-up aid
* ==============================================================================

* Divides by P = 8 whatever the code, and only while rst is low.
.subckt divider clk p0 p1 p2 p3 s load rst mc fb vdd vss
aadc  [clk rst] [dclk drst] adc_div
arun  drst run inv_div
agate [dclk run] gated and_div
adiv  gated dfb div_div
adac  [dfb] [fb] dac_div
rmc mc vss 1k
.model adc_div adc_bridge(in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p)
.model inv_div d_inverter(rise_delay=10p fall_delay=10p)
.model and_div d_and(rise_delay=10p fall_delay=10p)
.model div_div d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=50p fall_delay=50p)
.model dac_div dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends divider
