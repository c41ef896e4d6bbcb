* ==============================================================================
* pfd.spice : behavioural tri-state PFD, loop bring-up aid
* ==============================================================================

.subckt pfd ref fb en up dn up_late dn_late vdd vss
aadc  [ref fb en] [dref dfb den] adc_pfd
aone  one  pull_one
azero zero pull_zero

* flip-flops and reset
aup   one dref zero reset dup nup  dff_pfd
adn   one dfb  zero reset ddn ndn  dff_pfd
aboth [dup ddn] both and_pfd
aoff  den off inv_pfd
areset [both off] reset or_pfd
adac  [dup ddn] [up dn] dac_pfd

* late bits not modelled
rlu up_late vss 1meg
rld dn_late vss 1meg

.model adc_pfd   adc_bridge(in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p)
.model dac_pfd   dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model dff_pfd   d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=10p fall_delay=10p)
.model and_pfd   d_and(rise_delay=250p fall_delay=1p)
.model or_pfd    d_or(rise_delay=10p fall_delay=10p)
.model inv_pfd   d_inverter(rise_delay=10p fall_delay=10p)
.model pull_one  d_pullup
.model pull_zero d_pulldown
.ends pfd
