* ==============================================================================
* charge_pump.spice : behavioural pump with fitted current per leg code
* ==============================================================================

* iupC and idnC are the UP and DN currents at leg code C, and qC is the offset charge
* a cycle at that code. The offset charge flows while UP and DN overlap, which they
* do for the reset pulse (overlap) in every cycle.
.subckt charge_pump_model up dn leg0 leg1 leg2 leg3 en ibias vctrl vdd vss
+ overlap=457p ibias_vt=0.31 ibias_beta=1e-3
+ iup0=0 iup1=2u iup2=4u iup3=6u iup4=8u iup5=10u iup6=12u iup7=14u iup8=16u iup9=18u iup10=20u iup11=22u iup12=24u iup13=26u iup14=28u iup15=30u
+ idn0=0 idn1=2u idn2=4u idn3=6u idn4=8u idn5=10u idn6=12u idn7=14u idn8=16u idn9=18u idn10=20u idn11=22u idn12=24u idn13=26u idn14=28u idn15=30u
+ q0=0 q1=0 q2=0 q3=0 q4=0 q5=0 q6=0 q7=0 q8=0 q9=0 q10=0 q11=0 q12=0 q13=0 q14=0 q15=0

* ------------------------------------------------------------------------------
* Code and switches
* ------------------------------------------------------------------------------

bcode  code  vss v = u(v(leg0, vss) - v(vdd, vss)/2) + 2*u(v(leg1, vss) - v(vdd, vss)/2)
+                  + 4*u(v(leg2, vss) - v(vdd, vss)/2) + 8*u(v(leg3, vss) - v(vdd, vss)/2)
bon    on    vss v = u(v(en, vss) - v(vdd, vss)/2)
bup    upon  vss v = min(max(v(up, vss)/v(vdd, vss), 0), 1)
bdn    dnon  vss v = min(max(v(dn, vss)/v(vdd, vss), 0), 1)

* ------------------------------------------------------------------------------
* Currents into vctrl
* ------------------------------------------------------------------------------

biup   iup   vss v = pwl(v(code), 0,{iup0}, 1,{iup1}, 2,{iup2}, 3,{iup3}, 4,{iup4}, 5,{iup5}, 6,{iup6}, 7,{iup7}, 8,{iup8}, 9,{iup9}, 10,{iup10}, 11,{iup11}, 12,{iup12}, 13,{iup13}, 14,{iup14}, 15,{iup15})
bidn   idn   vss v = pwl(v(code), 0,{idn0}, 1,{idn1}, 2,{idn2}, 3,{idn3}, 4,{idn4}, 5,{idn5}, 6,{idn6}, 7,{idn7}, 8,{idn8}, 9,{idn9}, 10,{idn10}, 11,{idn11}, 12,{idn12}, 13,{idn13}, 14,{idn14}, 15,{idn15})
bq     q     vss v = pwl(v(code), 0,{q0}, 1,{q1}, 2,{q2}, 3,{q3}, 4,{q4}, 5,{q5}, 6,{q6}, 7,{q7}, 8,{q8}, 9,{q9}, 10,{q10}, 11,{q11}, 12,{q12}, 13,{q13}, 14,{q14}, 15,{q15})
bpump  vss   vctrl i = v(on)*(v(iup)*v(upon) - v(idn)*v(dnon) + v(q)/{overlap}*v(upon)*v(dnon))

* ------------------------------------------------------------------------------
* Bias input, a square-law diode
* ------------------------------------------------------------------------------

bbias  ibias vss i = 0.5*{ibias_beta}*(v(ibias, vss) > {ibias_vt} ? (v(ibias, vss) - {ibias_vt})**2 : 0) + 1n*v(ibias, vss)

* ------------------------------------------------------------------------------
* Internal loads
* ------------------------------------------------------------------------------

rcode  code  vss 1meg
ron    on    vss 1meg
rup    upon  vss 1meg
rdn    dnon  vss 1meg
riup   iup   vss 1meg
ridn   idn   vss 1meg
rq     q     vss 1meg

.ends charge_pump_model
