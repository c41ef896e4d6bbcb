* ==============================================================================
* prescaler.spice : TSPC dual-modulus 2/3 prescaler
* ==============================================================================

.subckt prescaler in mc out vdd vss

* Every device is at the minimum length of 0.13u for speed. The flip-flops are
* true single-phase and keep their state on dynamic nodes, so the count holds
* only while the input clock runs.

* ------------------------------------------------------------------------------
* First flip-flop, next ab = NAND(ab, bb)
* ------------------------------------------------------------------------------

* input stage, series P at twice the N width for equal pull (id 173 against
* 353 uA/um at VGS 1.2 V, tables gmid_pmos_tt and gmid_nmos_tt L=0.13u)
Xm1a  p1  ab  vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u
Xm1b  p1  bb  vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u
Xm1c  x1  in  p1   vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u
Xm1d  x1  ab  n1   vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
Xm1e  n1  bb  vss  vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u

* precharged stage, pull-down twice the output-stage N so that y falls before
* the output stage can pull ab down at the rising clock edge
Xm1f  y1  in  vdd  vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
Xm1g  y1  x1  n2   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u
Xm1h  n2  in  vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u

* output stage, N kept at 0.5u to hold the clock-edge dip on ab near 0.15 V
Xm1i  ab  y1  vdd  vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
Xm1j  ab  y1  n3   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u
Xm1k  n3  in  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u

* ------------------------------------------------------------------------------
* Second flip-flop, next bb = NAND(a, mc)
* ------------------------------------------------------------------------------

* input stage, sized as in the first flip-flop
Xm2a  p4  a   vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u
Xm2b  p4  mc  vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u
Xm2c  x2  in  p4   vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u
Xm2d  x2  a   n4   vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u
Xm2e  n4  mc  vss  vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1  as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u

* precharged stage, sized as in the first flip-flop
Xm2f  y2  in  vdd  vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u  pd=2.28u
Xm2g  y2  x2  n5   vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u
Xm2h  n5  in  vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u

* output stage, sized as in the first flip-flop
Xm2i  bb  y2  vdd  vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  as=0.408p  ad=0.408p  ps=3.08u  pd=3.08u
Xm2j  bb  y2  n6   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u
Xm2k  n6  in  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u

* ------------------------------------------------------------------------------
* State inverter and output driver
* ------------------------------------------------------------------------------

* about 6 fF on a, 48 ps at 5 fF, table delay_inv_tt Wn=0.5u
Xm3a  a    ab  vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u
Xm3b  a    ab  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.170p  ad=0.170p  ps=1.68u  pd=1.68u
* divider clock net about 45 fF (nine flops, the ckb inverter and the wire), 76 ps at 20 fF, table delay_inv_tt Wn=1.0u
Xm4a  out  a   vdd  vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=1  as=0.680p  ad=0.680p  ps=4.68u  pd=4.68u
Xm4b  out  a   vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1  as=0.340p  ad=0.340p  ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Xw_x1   x1   vss  cparasitic  c=1.6f
Xw_y1   y1   vss  cparasitic  c=1.6f
Xw_ab   ab   vss  cparasitic  c=3.2f
Xw_x2   x2   vss  cparasitic  c=1.6f
Xw_y2   y2   vss  cparasitic  c=1.6f
Xw_bb   bb   vss  cparasitic  c=2.2f
Xw_a    a    vss  cparasitic  c=3.2f
Xw_out  out  vss  cparasitic  c=4.0f
Xw_p1   p1   vss  cparasitic  c=0.2f
Xw_n1   n1   vss  cparasitic  c=0.2f
Xw_n2   n2   vss  cparasitic  c=0.2f
Xw_n3   n3   vss  cparasitic  c=0.2f
Xw_p4   p4   vss  cparasitic  c=0.2f
Xw_n4   n4   vss  cparasitic  c=0.2f
Xw_n5   n5   vss  cparasitic  c=0.2f
Xw_n6   n6   vss  cparasitic  c=0.2f

.ends prescaler
