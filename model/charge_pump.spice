* ==============================================================================
* charge_pump.spice : behavioural pump with fitted current per code and vctrl
* ==============================================================================

* The UP and DN currents follow a table against vctrl for each leg code: iupC_J and
* idnC_J are the currents at code C and table point vpJ, fitted to the transistor
* pump's own headroom. Each row is the DC sweep scaled to the charge slope of steady
* pulsing within 50 ps of zero offset at the code's lock point, because that slope and
* not the DC current is the gain the loop sees in lock. qC is the offset charge a
* cycle at code C, which flows while UP and DN overlap, as they do for the reset
* pulse (overlap) in every cycle.
.subckt charge_pump_model up dn leg0 leg1 leg2 leg3 en ibias vctrl vdd vss
+ overlap=457p ibias_vt=0.31 ibias_beta=1e-3
+ vp0=0.05 vp1=0.15 vp2=0.25 vp3=0.35 vp4=0.45 vp5=0.6 vp6=0.75 vp7=0.85 vp8=0.95 vp9=1.05 vp10=1.15
+ iup0_0=0 iup0_1=0 iup0_2=0 iup0_3=0 iup0_4=0 iup0_5=0 iup0_6=0 iup0_7=0 iup0_8=0 iup0_9=0 iup0_10=0
+ iup1_0=0 iup1_1=0 iup1_2=0 iup1_3=0 iup1_4=0 iup1_5=0 iup1_6=0 iup1_7=0 iup1_8=0 iup1_9=0 iup1_10=0
+ iup2_0=0 iup2_1=0 iup2_2=0 iup2_3=0 iup2_4=0 iup2_5=0 iup2_6=0 iup2_7=0 iup2_8=0 iup2_9=0 iup2_10=0
+ iup3_0=0 iup3_1=0 iup3_2=0 iup3_3=0 iup3_4=0 iup3_5=0 iup3_6=0 iup3_7=0 iup3_8=0 iup3_9=0 iup3_10=0
+ iup4_0=0 iup4_1=0 iup4_2=0 iup4_3=0 iup4_4=0 iup4_5=0 iup4_6=0 iup4_7=0 iup4_8=0 iup4_9=0 iup4_10=0
+ iup5_0=0 iup5_1=0 iup5_2=0 iup5_3=0 iup5_4=0 iup5_5=0 iup5_6=0 iup5_7=0 iup5_8=0 iup5_9=0 iup5_10=0
+ iup6_0=0 iup6_1=0 iup6_2=0 iup6_3=0 iup6_4=0 iup6_5=0 iup6_6=0 iup6_7=0 iup6_8=0 iup6_9=0 iup6_10=0
+ iup7_0=0 iup7_1=0 iup7_2=0 iup7_3=0 iup7_4=0 iup7_5=0 iup7_6=0 iup7_7=0 iup7_8=0 iup7_9=0 iup7_10=0
+ iup8_0=0 iup8_1=0 iup8_2=0 iup8_3=0 iup8_4=0 iup8_5=0 iup8_6=0 iup8_7=0 iup8_8=0 iup8_9=0 iup8_10=0
+ iup9_0=0 iup9_1=0 iup9_2=0 iup9_3=0 iup9_4=0 iup9_5=0 iup9_6=0 iup9_7=0 iup9_8=0 iup9_9=0 iup9_10=0
+ iup10_0=0 iup10_1=0 iup10_2=0 iup10_3=0 iup10_4=0 iup10_5=0 iup10_6=0 iup10_7=0 iup10_8=0 iup10_9=0 iup10_10=0
+ iup11_0=0 iup11_1=0 iup11_2=0 iup11_3=0 iup11_4=0 iup11_5=0 iup11_6=0 iup11_7=0 iup11_8=0 iup11_9=0 iup11_10=0
+ iup12_0=0 iup12_1=0 iup12_2=0 iup12_3=0 iup12_4=0 iup12_5=0 iup12_6=0 iup12_7=0 iup12_8=0 iup12_9=0 iup12_10=0
+ iup13_0=0 iup13_1=0 iup13_2=0 iup13_3=0 iup13_4=0 iup13_5=0 iup13_6=0 iup13_7=0 iup13_8=0 iup13_9=0 iup13_10=0
+ iup14_0=0 iup14_1=0 iup14_2=0 iup14_3=0 iup14_4=0 iup14_5=0 iup14_6=0 iup14_7=0 iup14_8=0 iup14_9=0 iup14_10=0
+ iup15_0=0 iup15_1=0 iup15_2=0 iup15_3=0 iup15_4=0 iup15_5=0 iup15_6=0 iup15_7=0 iup15_8=0 iup15_9=0 iup15_10=0
+ idn0_0=0 idn0_1=0 idn0_2=0 idn0_3=0 idn0_4=0 idn0_5=0 idn0_6=0 idn0_7=0 idn0_8=0 idn0_9=0 idn0_10=0
+ idn1_0=0 idn1_1=0 idn1_2=0 idn1_3=0 idn1_4=0 idn1_5=0 idn1_6=0 idn1_7=0 idn1_8=0 idn1_9=0 idn1_10=0
+ idn2_0=0 idn2_1=0 idn2_2=0 idn2_3=0 idn2_4=0 idn2_5=0 idn2_6=0 idn2_7=0 idn2_8=0 idn2_9=0 idn2_10=0
+ idn3_0=0 idn3_1=0 idn3_2=0 idn3_3=0 idn3_4=0 idn3_5=0 idn3_6=0 idn3_7=0 idn3_8=0 idn3_9=0 idn3_10=0
+ idn4_0=0 idn4_1=0 idn4_2=0 idn4_3=0 idn4_4=0 idn4_5=0 idn4_6=0 idn4_7=0 idn4_8=0 idn4_9=0 idn4_10=0
+ idn5_0=0 idn5_1=0 idn5_2=0 idn5_3=0 idn5_4=0 idn5_5=0 idn5_6=0 idn5_7=0 idn5_8=0 idn5_9=0 idn5_10=0
+ idn6_0=0 idn6_1=0 idn6_2=0 idn6_3=0 idn6_4=0 idn6_5=0 idn6_6=0 idn6_7=0 idn6_8=0 idn6_9=0 idn6_10=0
+ idn7_0=0 idn7_1=0 idn7_2=0 idn7_3=0 idn7_4=0 idn7_5=0 idn7_6=0 idn7_7=0 idn7_8=0 idn7_9=0 idn7_10=0
+ idn8_0=0 idn8_1=0 idn8_2=0 idn8_3=0 idn8_4=0 idn8_5=0 idn8_6=0 idn8_7=0 idn8_8=0 idn8_9=0 idn8_10=0
+ idn9_0=0 idn9_1=0 idn9_2=0 idn9_3=0 idn9_4=0 idn9_5=0 idn9_6=0 idn9_7=0 idn9_8=0 idn9_9=0 idn9_10=0
+ idn10_0=0 idn10_1=0 idn10_2=0 idn10_3=0 idn10_4=0 idn10_5=0 idn10_6=0 idn10_7=0 idn10_8=0 idn10_9=0 idn10_10=0
+ idn11_0=0 idn11_1=0 idn11_2=0 idn11_3=0 idn11_4=0 idn11_5=0 idn11_6=0 idn11_7=0 idn11_8=0 idn11_9=0 idn11_10=0
+ idn12_0=0 idn12_1=0 idn12_2=0 idn12_3=0 idn12_4=0 idn12_5=0 idn12_6=0 idn12_7=0 idn12_8=0 idn12_9=0 idn12_10=0
+ idn13_0=0 idn13_1=0 idn13_2=0 idn13_3=0 idn13_4=0 idn13_5=0 idn13_6=0 idn13_7=0 idn13_8=0 idn13_9=0 idn13_10=0
+ idn14_0=0 idn14_1=0 idn14_2=0 idn14_3=0 idn14_4=0 idn14_5=0 idn14_6=0 idn14_7=0 idn14_8=0 idn14_9=0 idn14_10=0
+ idn15_0=0 idn15_1=0 idn15_2=0 idn15_3=0 idn15_4=0 idn15_5=0 idn15_6=0 idn15_7=0 idn15_8=0 idn15_9=0 idn15_10=0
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
* Current table
* ------------------------------------------------------------------------------

* vctrl is held inside the table, because a B-source pwl extrapolates past its ends
bx     x     vss v = min(max(v(vctrl, vss), {vp0}), {vp10})

* weight of each table point at x, a linear interpolation
bw0    w0    vss v = pwl(v(x), {vp0},1, {vp1},0, {vp2},0, {vp3},0, {vp4},0, {vp5},0, {vp6},0, {vp7},0, {vp8},0, {vp9},0, {vp10},0)
bw1    w1    vss v = pwl(v(x), {vp0},0, {vp1},1, {vp2},0, {vp3},0, {vp4},0, {vp5},0, {vp6},0, {vp7},0, {vp8},0, {vp9},0, {vp10},0)
bw2    w2    vss v = pwl(v(x), {vp0},0, {vp1},0, {vp2},1, {vp3},0, {vp4},0, {vp5},0, {vp6},0, {vp7},0, {vp8},0, {vp9},0, {vp10},0)
bw3    w3    vss v = pwl(v(x), {vp0},0, {vp1},0, {vp2},0, {vp3},1, {vp4},0, {vp5},0, {vp6},0, {vp7},0, {vp8},0, {vp9},0, {vp10},0)
bw4    w4    vss v = pwl(v(x), {vp0},0, {vp1},0, {vp2},0, {vp3},0, {vp4},1, {vp5},0, {vp6},0, {vp7},0, {vp8},0, {vp9},0, {vp10},0)
bw5    w5    vss v = pwl(v(x), {vp0},0, {vp1},0, {vp2},0, {vp3},0, {vp4},0, {vp5},1, {vp6},0, {vp7},0, {vp8},0, {vp9},0, {vp10},0)
bw6    w6    vss v = pwl(v(x), {vp0},0, {vp1},0, {vp2},0, {vp3},0, {vp4},0, {vp5},0, {vp6},1, {vp7},0, {vp8},0, {vp9},0, {vp10},0)
bw7    w7    vss v = pwl(v(x), {vp0},0, {vp1},0, {vp2},0, {vp3},0, {vp4},0, {vp5},0, {vp6},0, {vp7},1, {vp8},0, {vp9},0, {vp10},0)
bw8    w8    vss v = pwl(v(x), {vp0},0, {vp1},0, {vp2},0, {vp3},0, {vp4},0, {vp5},0, {vp6},0, {vp7},0, {vp8},1, {vp9},0, {vp10},0)
bw9    w9    vss v = pwl(v(x), {vp0},0, {vp1},0, {vp2},0, {vp3},0, {vp4},0, {vp5},0, {vp6},0, {vp7},0, {vp8},0, {vp9},1, {vp10},0)
bw10   w10   vss v = pwl(v(x), {vp0},0, {vp1},0, {vp2},0, {vp3},0, {vp4},0, {vp5},0, {vp6},0, {vp7},0, {vp8},0, {vp9},0, {vp10},1)

* currents of the running code at each table point
bu0    u0    vss v = pwl(v(code), 0,{iup0_0}, 1,{iup1_0}, 2,{iup2_0}, 3,{iup3_0}, 4,{iup4_0}, 5,{iup5_0}, 6,{iup6_0}, 7,{iup7_0}, 8,{iup8_0}, 9,{iup9_0}, 10,{iup10_0}, 11,{iup11_0}, 12,{iup12_0}, 13,{iup13_0}, 14,{iup14_0}, 15,{iup15_0})
bu1    u1    vss v = pwl(v(code), 0,{iup0_1}, 1,{iup1_1}, 2,{iup2_1}, 3,{iup3_1}, 4,{iup4_1}, 5,{iup5_1}, 6,{iup6_1}, 7,{iup7_1}, 8,{iup8_1}, 9,{iup9_1}, 10,{iup10_1}, 11,{iup11_1}, 12,{iup12_1}, 13,{iup13_1}, 14,{iup14_1}, 15,{iup15_1})
bu2    u2    vss v = pwl(v(code), 0,{iup0_2}, 1,{iup1_2}, 2,{iup2_2}, 3,{iup3_2}, 4,{iup4_2}, 5,{iup5_2}, 6,{iup6_2}, 7,{iup7_2}, 8,{iup8_2}, 9,{iup9_2}, 10,{iup10_2}, 11,{iup11_2}, 12,{iup12_2}, 13,{iup13_2}, 14,{iup14_2}, 15,{iup15_2})
bu3    u3    vss v = pwl(v(code), 0,{iup0_3}, 1,{iup1_3}, 2,{iup2_3}, 3,{iup3_3}, 4,{iup4_3}, 5,{iup5_3}, 6,{iup6_3}, 7,{iup7_3}, 8,{iup8_3}, 9,{iup9_3}, 10,{iup10_3}, 11,{iup11_3}, 12,{iup12_3}, 13,{iup13_3}, 14,{iup14_3}, 15,{iup15_3})
bu4    u4    vss v = pwl(v(code), 0,{iup0_4}, 1,{iup1_4}, 2,{iup2_4}, 3,{iup3_4}, 4,{iup4_4}, 5,{iup5_4}, 6,{iup6_4}, 7,{iup7_4}, 8,{iup8_4}, 9,{iup9_4}, 10,{iup10_4}, 11,{iup11_4}, 12,{iup12_4}, 13,{iup13_4}, 14,{iup14_4}, 15,{iup15_4})
bu5    u5    vss v = pwl(v(code), 0,{iup0_5}, 1,{iup1_5}, 2,{iup2_5}, 3,{iup3_5}, 4,{iup4_5}, 5,{iup5_5}, 6,{iup6_5}, 7,{iup7_5}, 8,{iup8_5}, 9,{iup9_5}, 10,{iup10_5}, 11,{iup11_5}, 12,{iup12_5}, 13,{iup13_5}, 14,{iup14_5}, 15,{iup15_5})
bu6    u6    vss v = pwl(v(code), 0,{iup0_6}, 1,{iup1_6}, 2,{iup2_6}, 3,{iup3_6}, 4,{iup4_6}, 5,{iup5_6}, 6,{iup6_6}, 7,{iup7_6}, 8,{iup8_6}, 9,{iup9_6}, 10,{iup10_6}, 11,{iup11_6}, 12,{iup12_6}, 13,{iup13_6}, 14,{iup14_6}, 15,{iup15_6})
bu7    u7    vss v = pwl(v(code), 0,{iup0_7}, 1,{iup1_7}, 2,{iup2_7}, 3,{iup3_7}, 4,{iup4_7}, 5,{iup5_7}, 6,{iup6_7}, 7,{iup7_7}, 8,{iup8_7}, 9,{iup9_7}, 10,{iup10_7}, 11,{iup11_7}, 12,{iup12_7}, 13,{iup13_7}, 14,{iup14_7}, 15,{iup15_7})
bu8    u8    vss v = pwl(v(code), 0,{iup0_8}, 1,{iup1_8}, 2,{iup2_8}, 3,{iup3_8}, 4,{iup4_8}, 5,{iup5_8}, 6,{iup6_8}, 7,{iup7_8}, 8,{iup8_8}, 9,{iup9_8}, 10,{iup10_8}, 11,{iup11_8}, 12,{iup12_8}, 13,{iup13_8}, 14,{iup14_8}, 15,{iup15_8})
bu9    u9    vss v = pwl(v(code), 0,{iup0_9}, 1,{iup1_9}, 2,{iup2_9}, 3,{iup3_9}, 4,{iup4_9}, 5,{iup5_9}, 6,{iup6_9}, 7,{iup7_9}, 8,{iup8_9}, 9,{iup9_9}, 10,{iup10_9}, 11,{iup11_9}, 12,{iup12_9}, 13,{iup13_9}, 14,{iup14_9}, 15,{iup15_9})
bu10   u10   vss v = pwl(v(code), 0,{iup0_10}, 1,{iup1_10}, 2,{iup2_10}, 3,{iup3_10}, 4,{iup4_10}, 5,{iup5_10}, 6,{iup6_10}, 7,{iup7_10}, 8,{iup8_10}, 9,{iup9_10}, 10,{iup10_10}, 11,{iup11_10}, 12,{iup12_10}, 13,{iup13_10}, 14,{iup14_10}, 15,{iup15_10})
bd0    d0    vss v = pwl(v(code), 0,{idn0_0}, 1,{idn1_0}, 2,{idn2_0}, 3,{idn3_0}, 4,{idn4_0}, 5,{idn5_0}, 6,{idn6_0}, 7,{idn7_0}, 8,{idn8_0}, 9,{idn9_0}, 10,{idn10_0}, 11,{idn11_0}, 12,{idn12_0}, 13,{idn13_0}, 14,{idn14_0}, 15,{idn15_0})
bd1    d1    vss v = pwl(v(code), 0,{idn0_1}, 1,{idn1_1}, 2,{idn2_1}, 3,{idn3_1}, 4,{idn4_1}, 5,{idn5_1}, 6,{idn6_1}, 7,{idn7_1}, 8,{idn8_1}, 9,{idn9_1}, 10,{idn10_1}, 11,{idn11_1}, 12,{idn12_1}, 13,{idn13_1}, 14,{idn14_1}, 15,{idn15_1})
bd2    d2    vss v = pwl(v(code), 0,{idn0_2}, 1,{idn1_2}, 2,{idn2_2}, 3,{idn3_2}, 4,{idn4_2}, 5,{idn5_2}, 6,{idn6_2}, 7,{idn7_2}, 8,{idn8_2}, 9,{idn9_2}, 10,{idn10_2}, 11,{idn11_2}, 12,{idn12_2}, 13,{idn13_2}, 14,{idn14_2}, 15,{idn15_2})
bd3    d3    vss v = pwl(v(code), 0,{idn0_3}, 1,{idn1_3}, 2,{idn2_3}, 3,{idn3_3}, 4,{idn4_3}, 5,{idn5_3}, 6,{idn6_3}, 7,{idn7_3}, 8,{idn8_3}, 9,{idn9_3}, 10,{idn10_3}, 11,{idn11_3}, 12,{idn12_3}, 13,{idn13_3}, 14,{idn14_3}, 15,{idn15_3})
bd4    d4    vss v = pwl(v(code), 0,{idn0_4}, 1,{idn1_4}, 2,{idn2_4}, 3,{idn3_4}, 4,{idn4_4}, 5,{idn5_4}, 6,{idn6_4}, 7,{idn7_4}, 8,{idn8_4}, 9,{idn9_4}, 10,{idn10_4}, 11,{idn11_4}, 12,{idn12_4}, 13,{idn13_4}, 14,{idn14_4}, 15,{idn15_4})
bd5    d5    vss v = pwl(v(code), 0,{idn0_5}, 1,{idn1_5}, 2,{idn2_5}, 3,{idn3_5}, 4,{idn4_5}, 5,{idn5_5}, 6,{idn6_5}, 7,{idn7_5}, 8,{idn8_5}, 9,{idn9_5}, 10,{idn10_5}, 11,{idn11_5}, 12,{idn12_5}, 13,{idn13_5}, 14,{idn14_5}, 15,{idn15_5})
bd6    d6    vss v = pwl(v(code), 0,{idn0_6}, 1,{idn1_6}, 2,{idn2_6}, 3,{idn3_6}, 4,{idn4_6}, 5,{idn5_6}, 6,{idn6_6}, 7,{idn7_6}, 8,{idn8_6}, 9,{idn9_6}, 10,{idn10_6}, 11,{idn11_6}, 12,{idn12_6}, 13,{idn13_6}, 14,{idn14_6}, 15,{idn15_6})
bd7    d7    vss v = pwl(v(code), 0,{idn0_7}, 1,{idn1_7}, 2,{idn2_7}, 3,{idn3_7}, 4,{idn4_7}, 5,{idn5_7}, 6,{idn6_7}, 7,{idn7_7}, 8,{idn8_7}, 9,{idn9_7}, 10,{idn10_7}, 11,{idn11_7}, 12,{idn12_7}, 13,{idn13_7}, 14,{idn14_7}, 15,{idn15_7})
bd8    d8    vss v = pwl(v(code), 0,{idn0_8}, 1,{idn1_8}, 2,{idn2_8}, 3,{idn3_8}, 4,{idn4_8}, 5,{idn5_8}, 6,{idn6_8}, 7,{idn7_8}, 8,{idn8_8}, 9,{idn9_8}, 10,{idn10_8}, 11,{idn11_8}, 12,{idn12_8}, 13,{idn13_8}, 14,{idn14_8}, 15,{idn15_8})
bd9    d9    vss v = pwl(v(code), 0,{idn0_9}, 1,{idn1_9}, 2,{idn2_9}, 3,{idn3_9}, 4,{idn4_9}, 5,{idn5_9}, 6,{idn6_9}, 7,{idn7_9}, 8,{idn8_9}, 9,{idn9_9}, 10,{idn10_9}, 11,{idn11_9}, 12,{idn12_9}, 13,{idn13_9}, 14,{idn14_9}, 15,{idn15_9})
bd10   d10   vss v = pwl(v(code), 0,{idn0_10}, 1,{idn1_10}, 2,{idn2_10}, 3,{idn3_10}, 4,{idn4_10}, 5,{idn5_10}, 6,{idn6_10}, 7,{idn7_10}, 8,{idn8_10}, 9,{idn9_10}, 10,{idn10_10}, 11,{idn11_10}, 12,{idn12_10}, 13,{idn13_10}, 14,{idn14_10}, 15,{idn15_10})

* ------------------------------------------------------------------------------
* Currents into vctrl
* ------------------------------------------------------------------------------

biup   iup   vss v = v(u0)*v(w0) + v(u1)*v(w1) + v(u2)*v(w2) + v(u3)*v(w3) + v(u4)*v(w4) + v(u5)*v(w5) + v(u6)*v(w6) + v(u7)*v(w7) + v(u8)*v(w8) + v(u9)*v(w9) + v(u10)*v(w10)
bidn   idn   vss v = v(d0)*v(w0) + v(d1)*v(w1) + v(d2)*v(w2) + v(d3)*v(w3) + v(d4)*v(w4) + v(d5)*v(w5) + v(d6)*v(w6) + v(d7)*v(w7) + v(d8)*v(w8) + v(d9)*v(w9) + v(d10)*v(w10)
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
rupon  upon  vss 1meg
rdnon  dnon  vss 1meg
rx     x     vss 1meg
rw0    w0    vss 1meg
rw1    w1    vss 1meg
rw2    w2    vss 1meg
rw3    w3    vss 1meg
rw4    w4    vss 1meg
rw5    w5    vss 1meg
rw6    w6    vss 1meg
rw7    w7    vss 1meg
rw8    w8    vss 1meg
rw9    w9    vss 1meg
rw10   w10   vss 1meg
ru0    u0    vss 1meg
ru1    u1    vss 1meg
ru2    u2    vss 1meg
ru3    u3    vss 1meg
ru4    u4    vss 1meg
ru5    u5    vss 1meg
ru6    u6    vss 1meg
ru7    u7    vss 1meg
ru8    u8    vss 1meg
ru9    u9    vss 1meg
ru10   u10   vss 1meg
rd0    d0    vss 1meg
rd1    d1    vss 1meg
rd2    d2    vss 1meg
rd3    d3    vss 1meg
rd4    d4    vss 1meg
rd5    d5    vss 1meg
rd6    d6    vss 1meg
rd7    d7    vss 1meg
rd8    d8    vss 1meg
rd9    d9    vss 1meg
rd10   d10   vss 1meg
riup   iup   vss 1meg
ridn   idn   vss 1meg
rq     q     vss 1meg

.ends charge_pump_model
