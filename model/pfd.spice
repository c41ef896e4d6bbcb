* ==============================================================================
* pfd.spice : event-driven tri-state PFD with lock samplers
* ==============================================================================

* Delays are in ps from the fitted detector. The reset path carries the whole
* UP/DN overlap (reset), and each late sampler clocks td = late + reset + 10 ps after
* its input edge, so a bit is set once the phase error exceeds late.
.subckt pfd_model ref fb en up dn up_late dn_late vdd vss level=1.2 reset=457p late=660p

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

ain     [ref fb en] [dref dfb den]  adc_pfd
aone    one                         one_pfd
azero   zero                        zero_pfd

* ------------------------------------------------------------------------------
* Phase flip-flops and reset
* ------------------------------------------------------------------------------

aup     one  dref  zero  clear  dup  dup_n  ff_pfd
adn     one  dfb   zero  clear  ddn  ddn_n  ff_pfd
aboth   [dup ddn]    both         and_pfd
aoff    den          off          inv_pfd
aclear  [both off]   clear        or_pfd

* ------------------------------------------------------------------------------
* Lock samplers
* ------------------------------------------------------------------------------

aref_dl dref         ref_late     late_pfd
afb_dl  dfb          fb_late      late_pfd
aup_lt  dup  ref_late zero  off   lup  lup_n  ff_pfd
adn_lt  ddn  fb_late  zero  off   ldn  ldn_n  ff_pfd

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

aout    [dup ddn lup ldn] [up dn up_late dn_late]  dac_pfd

.model adc_pfd  adc_bridge(in_low={level/2 - 1m} in_high={level/2 + 1m} rise_delay=1p fall_delay=1p)
.model dac_pfd  dac_bridge(out_low=0 out_high={level} t_rise=20p t_fall=20p)
.model ff_pfd   d_dff(clk_delay=10p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model and_pfd  d_and(rise_delay={reset - 2p} fall_delay=1p)
.model or_pfd   d_or(rise_delay=1p fall_delay=1p)
.model inv_pfd  d_inverter(rise_delay=1p fall_delay=1p)
.model late_pfd d_buffer(rise_delay={late + reset + 10p} fall_delay={late + reset + 10p})
.model one_pfd  d_pullup
.model zero_pfd d_pulldown
.ends pfd_model
