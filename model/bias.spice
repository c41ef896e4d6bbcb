* ==============================================================================
* bias.spice : behavioural bias currents and vmid
* ==============================================================================

.subckt bias_model en ibias_cp ibias_vco vmid vdd vss icp=10u ivco=20u rmid=7.4k

bon    on    vss v = u(v(en, vss) - v(vdd, vss)/2)
ron    on    vss 1meg

* currents sourced from vdd, as the PMOS mirror outputs do
bcp    vdd   ibias_cp  i = {icp}*v(on)
bvco   vdd   ibias_vco i = {ivco}*v(on)

* midrail divider, Thevenin source
bmid   mid   vss v = v(vdd, vss)/2*v(on)
rmid   mid   vmid {rmid}

.ends bias_model
