* ==============================================================================
* bias.spice : behavioural bias currents and preset level
* ==============================================================================

.subckt bias_model en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd vss
+ icp=10u ivco=20u rmid=7.4k

bon    on    vss v = u(v(en, vss) - v(vdd, vss)/2)
ron    on    vss 1meg

* currents sourced from vdd, as the PMOS mirror outputs do
bcp    vdd   ibias_cp  i = {icp}*v(on)
bvco   vdd   ibias_vco i = {ivco}*v(on)

* selected divider tap, 3/8, 1/2 or 5/8 of VDD, as a Thevenin source
blo    lo    vss v = u(v(preset_lo, vss) - v(vdd, vss)/2)
bhi    hi    vss v = u(v(preset_hi, vss) - v(vdd, vss)/2)
rlo    lo    vss 1meg
rhi    hi    vss 1meg
bmid   mid   vss v = v(vdd, vss)*(0.5 - 0.125*v(lo) + 0.125*v(hi))*v(on)
rmid   mid   vpreset {rmid}

.ends bias_model
