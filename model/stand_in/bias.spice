* ==============================================================================
* bias.spice : ideal bias stand-in, loop bring-up aid
* ==============================================================================

.subckt bias en ibias_cp ibias_vco vmid vdd vss
icp  vdd ibias_cp  10u
ivco vdd ibias_vco 20u
bmid vmid vss v = v(vdd)/2
.ends bias
