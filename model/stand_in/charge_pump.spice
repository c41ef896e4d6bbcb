* ==============================================================================
* charge_pump.spice : behavioural pump, loop bring-up aid
* ==============================================================================

.subckt charge_pump up dn leg0 leg1 leg2 leg3 en ibias vctrl vdd vss
.param unit=2u
bpump vss vctrl i = unit*(u(v(leg0)-0.6) + 2*u(v(leg1)-0.6) + 4*u(v(leg2)-0.6) + 8*u(v(leg3)-0.6))
+ * u(v(en)-0.6) * (u(v(up)-0.6) - u(v(dn)-0.6))
rib ibias vss 10k
.ends charge_pump
