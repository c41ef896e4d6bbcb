* ==============================================================================
* bias.spice : ideal bias stand-in, loop bring-up aid
* ==============================================================================

.subckt bias en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd vss
icp  vdd ibias_cp  10u
ivco vdd ibias_vco 20u
bmid vpreset vss v = v(vdd)*(0.5 - 0.125*u(v(preset_lo) - v(vdd)/2) + 0.125*u(v(preset_hi) - v(vdd)/2))
.ends bias
