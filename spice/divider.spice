* ==============================================================================
* divider.spice : program and swallow counter, N = 2P + S
* ==============================================================================

* ------------------------------------------------------------------------------
* Flip-flops and latch of the divider
* ------------------------------------------------------------------------------

* Static master-slave flops on the block's shared ck and ckb. Every storage node
* has a clocked keeper, so the state holds with the ring stopped. qb is the slave
* node and may drive gate inputs only, never a pass gate.

* rising edge, reset low
.subckt divider_flop_r d q qb ck ckb rst rstb vdd vss
* master, open while ck is low
Xmtn  d    ckb   m     vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xmtp  d    ck    m     vdd  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xmgn  mb   m     mn    vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xmrn  mn   rstb  vss   vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xmgp  mb   m     vdd   vdd  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xmrp  mb   rstb  vdd   vdd  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xmkn  m    ck    mkn   vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xmdn  mkn  mb    vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xmkp  m    ckb   mkp   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xmdp  mkp  mb    vdd   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
* slave, open while ck is high
Xstn  mb   ck    qb    vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xstp  mb   ckb   qb    vdd  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xsgn  q    qb    vss   vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xsrn  q    rst   vss   vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xsgp  q    qb    sp    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xsrp  sp   rst   vdd   vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xskn  qb   ckb   skn   vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xsdn  skn  q     vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xskp  qb   ck    skp   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xsdp  skp  q     vdd   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
.ends divider_flop_r

* rising edge, reset high
.subckt divider_flop_s d q qb ck ckb rst rstb vdd vss
* master, open while ck is low
Xmtn  d    ckb   m     vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xmtp  d    ck    m     vdd  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xmgn  mb   m     vss   vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xmrn  mb   rst   vss   vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xmgp  mb   m     mp    vdd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xmrp  mp   rst   vdd   vdd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xmkn  m    ck    mkn   vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xmdn  mkn  mb    vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xmkp  m    ckb   mkp   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xmdp  mkp  mb    vdd   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
* slave, open while ck is high
Xstn  mb   ck    qb    vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xstp  mb   ckb   qb    vdd  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xsgn  q    qb    sn    vss  sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xsrn  sn   rstb  vss   vss  sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xsgp  q    qb    vdd   vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  as=0.170p   ad=0.170p   ps=1.68u  pd=1.68u
Xsrp  q    rstb  vdd   vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  as=0.170p   ad=0.170p   ps=1.68u  pd=1.68u
Xskn  qb   ckb   skn   vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xsdn  skn  q     vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xskp  qb   ck    skp   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xsdp  skp  q     vdd   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
.ends divider_flop_s

* rising edge, no reset
.subckt divider_flop d q qb ck ckb vdd vss
* master, open while ck is low
Xmtn  d    ckb   m     vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xmtp  d    ck    m     vdd  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xmgn  mb   m     vss   vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xmgp  mb   m     vdd   vdd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xmkn  m    ck    mkn   vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xmdn  mkn  mb    vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xmkp  m    ckb   mkp   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xmdp  mkp  mb    vdd   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
* slave, open while ck is high
Xstn  mb   ck    qb    vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xstp  mb   ckb   qb    vdd  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xsgn  q    qb    vss   vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  as=0.170p   ad=0.170p   ps=1.68u  pd=1.68u
Xsgp  q    qb    vdd   vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xskn  qb   ckb   skn   vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xsdn  skn  q     vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xskp  qb   ck    skp   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xsdp  skp  q     vdd   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
.ends divider_flop

* open while en is high, y is the inverse of d
.subckt divider_latch d y en enb vdd vss
Xtn   d    en    x     vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xtp   d    enb   x     vdd  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xgn   y    x     vss   vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xgp   y    x     vdd   vdd  sg13_lv_pmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xkn   x    enb   kn    vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xdn   kn   y     vss   vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xkp   x    en    kp    vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
Xdp   kp   y     vdd   vdd  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  as=0.102p   ad=0.102p   ps=1.28u  pd=1.28u
.ends divider_latch

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------

.subckt divider clk p0 p1 p2 p3 s load rst mc fb vdd vss

* P is 4 to 8, so its low three bits count it modulo 8 and p3 is not read.

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------

* The flops take ck from the pin itself, so clk keeps most of the capacitance of
* the kit flops it replaced, 44.8 fF against 55.5 fF at tt with the wire load. ckb carries 36 gates and its wire, 48 ps at 20 fF
* (table delay_inv_tt, Wn=2.0u). Its fall lags ck by 96 ps at tt, 142 ps at ss and
* 66 ps at ff, short of the fastest clock-to-Q of 134, 189 and 94 ps (tables
* delay_flops), for a flop fed straight from another.
Xckbn   ckb    clk    vss    vss  sg13_lv_nmos  w=2.0u   l=0.13u  ng=2  as=0.680p   ad=0.680p   ps=4.68u  pd=4.68u
Xckbp   ckb    clk    vdd    vdd  sg13_lv_pmos  w=4.0u   l=0.13u  ng=2  as=1.360p   ad=1.360p   ps=8.68u  pd=8.68u

* rstb and rst_d each reach six flops, 48 ps at 10 fF (table delay_inv_tt, Wn=1.0u)
Xrstbn  rstb   rst    vss    vss  sg13_lv_nmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xrstbp  rstb   rst    vdd    vdd  sg13_lv_pmos  w=2.0u   l=0.13u  ng=2  as=0.680p   ad=0.680p   ps=4.68u  pd=4.68u
Xrstdn  rst_d  rstb   vss    vss  sg13_lv_nmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xrstdp  rst_d  rstb   vdd    vdd  sg13_lv_pmos  w=2.0u   l=0.13u  ng=2  as=0.680p   ad=0.680p   ps=4.68u  pd=4.68u

* ------------------------------------------------------------------------------
* Ratio load, toggle crossed from clk_ref
* ------------------------------------------------------------------------------

* seen resets high, so take is high under rst and the first reload after rst
* falls takes P and S from the inputs.
Xsync1  load   sync1  sync1_b  clk  ckb  vdd  vss  divider_flop
Xsync2  sync1  sync2  sync2_b  clk  ckb  rst_d  rstb  vdd  vss  divider_flop_r
Xseen   sync2  seen   seen_b   clk  ckb  rst_d  rstb  vdd  vss  divider_flop_s

* take = sync2 xor seen
Xtk1n   take   sync2    tk1    vss  sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xtk2n   tk1    seen     vss    vss  sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xtk3n   take   sync2_b  tk2    vss  sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xtk4n   tk2    seen_b   vss    vss  sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xtk1p   tk3    sync2    vdd    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xtk2p   tk3    seen     vdd    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xtk3p   take   sync2_b  tk3    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xtk4p   take   seen_b   tk3    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xtkbn   take_b take     vss    vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  as=0.170p   ad=0.170p   ps=1.68u  pd=1.68u
Xtkbp   take_b take     vdd    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u

* held P and S, inverted, open while take is high
* Latches keep the ring clock off the held code. The path from sync2 through a
* latch into the count flops must settle in one prescaler cycle, as the count
* path does, because take can open the latches one edge before a reload.
Xheld0  p0     held0_b  take  take_b  vdd  vss  divider_latch
Xheld1  p1     held1_b  take  take_b  vdd  vss  divider_latch
Xheld2  p2     held2_b  take  take_b  vdd  vss  divider_latch
Xhelds  s      held_sb  take  take_b  vdd  vss  divider_latch

* ------------------------------------------------------------------------------
* Program counter, counts up from the held ~P and reloads
* ------------------------------------------------------------------------------

* U counts up from 7 - P modulo 8 to 6, so U = 7 - C of a count C that runs
* down from P to 1. Reset leaves U at 5 (C = 2) with t low, so the first clock
* edge after reset raises fb.
Xu0     d0     u0     u0_q     clk  ckb  rst_d  rstb  vdd  vss  divider_flop_s
Xu1     d1     u1     u1_q     clk  ckb  rst_d  rstb  vdd  vss  divider_flop_r
Xu2     d2     u2     u2_q     clk  ckb  rst_d  rstb  vdd  vss  divider_flop_s

* u0_b = not u0, the next bit 0, and the complements for the gates
Xn0n    u0_b   u0       vss    vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  as=0.170p   ad=0.170p   ps=1.68u  pd=1.68u
Xn0p    u0_b   u0       vdd    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xu1bn   u1_b   u1       vss    vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  as=0.170p   ad=0.170p   ps=1.68u  pd=1.68u
Xu1bp   u1_b   u1       vdd    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xu2bn   u2_b   u2       vss    vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  as=0.170p   ad=0.170p   ps=1.68u  pd=1.68u
Xu2bp   u2_b   u2       vdd    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u

* n1 = u1 xor u0
Xn11n   n1     u1       n1a    vss  sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xn12n   n1a    u0       vss    vss  sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xn13n   n1     u1_b     n1b    vss  sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xn14n   n1b    u0_b     vss    vss  sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xn11p   n1c    u1       vdd    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xn12p   n1c    u0       vdd    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xn13p   n1     u1_b     n1c    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xn14p   n1     u0_b     n1c    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u

* n2 = u2 xor (u1 and u0) = not (u2 u1 u0 + u2_b (u1_b + u0_b))
Xn21n   n2     u2       n2a    vss  sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xn22n   n2a    u1       n2b    vss  sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xn23n   n2b    u0       vss    vss  sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xn24n   n2     u2_b     n2c    vss  sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xn25n   n2c    u1_b     vss    vss  sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xn26n   n2c    u0_b     vss    vss  sg13_lv_nmos  w=0.84u  l=0.13u  ng=1  as=0.2856p  ad=0.2856p  ps=2.36u  pd=2.36u
Xn21p   n2d    u2       vdd    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xn22p   n2d    u1       vdd    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xn23p   n2d    u0       vdd    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xn24p   n2     u2_b     n2d    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xn25p   n2     u1_b     n2e    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xn26p   n2e    u0_b     n2d    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u

* reload from the held ~P at the terminal count
Xl0an   held0_b  t      d0     vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xl0ap   held0_b  t_b    d0     vdd  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xl0bn   u0_b     t_b    d0     vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xl0bp   u0_b     t      d0     vdd  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xl1an   held1_b  t      d1     vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xl1ap   held1_b  t_b    d1     vdd  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xl1bn   n1       t_b    d1     vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xl1bp   n1       t      d1     vdd  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xl2an   held2_b  t      d2     vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xl2ap   held2_b  t_b    d2     vdd  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xl2bn   n2       t_b    d2     vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xl2bp   n2       t      d2     vdd  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u

* ------------------------------------------------------------------------------
* Terminal count and fb
* ------------------------------------------------------------------------------

* at_two = nor(u2_b, u1, u0_b), high at U = 5 (C = 2)
Xat1n   at_two u2_b     vss    vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xat2n   at_two u1       vss    vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xat3n   at_two u0_b     vss    vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xat1p   at1    u2_b     vdd    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xat2p   at2    u1       at1    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xat3p   at_two u0_b     at2    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u

* fb is driven from the slave node of T, which falls through the pass gate's
* NMOS as soon as ck rises. From the Q of a reset-high flop, fb rose 57 ps later
* than from the kit flop at tt.
Xterm   at_two t        fb_b   clk  ckb  rst_d  rstb  vdd  vss  divider_flop_r

* t_b for the reload pass gates, 78 ps at 10 fF (table delay_inv_tt, Wn=0.5u)
Xtn     t_b    t        vss    vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  as=0.170p   ad=0.170p   ps=1.68u  pd=1.68u
Xtp     t_b    t        vdd    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u

* fb drives two clock pins, the PFD's delay line and about 50 um of wire, 76 ps
* at 20 fF (table delay_inv_tt, Wn=1.0u). With Wn = 0.5u the ten transistor cycles
* at ss drifted about 40 ps from the kit-cell divider's in ten cycles.
Xfbn    fb     fb_b     vss    vss  sg13_lv_nmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xfbp    fb     fb_b     vdd    vdd  sg13_lv_pmos  w=2.0u   l=0.13u  ng=2  as=0.680p   ad=0.680p   ps=4.68u  pd=4.68u

* ------------------------------------------------------------------------------
* Swallow, reloaded with P
* ------------------------------------------------------------------------------

* stored inverted as sw_b
Xhsan   held_sb  t      ds     vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xhsap   held_sb  t_b    ds     vdd  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xhsbn   sw_b     t_b    ds     vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xhsbp   sw_b     t      ds     vdd  sg13_lv_pmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xsw     ds     sw_b     sw     clk  ckb  vdd  vss  divider_flop

* mc is high through U = 4 (C = 3), so the count of 2 lasts three input cycles.
* dm = (U = 3) and S = nor(u2, u1_b, u0_b, sw_b)
Xdm1n   dm     u2       vss    vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xdm2n   dm     u1_b     vss    vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xdm3n   dm     u0_b     vss    vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xdm4n   dm     sw_b     vss    vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  as=0.1428p  ad=0.1428p  ps=1.52u  pd=1.52u
Xdm1p   dm1    u2       vdd    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xdm2p   dm2    u1_b     dm1    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xdm3p   dm3    u0_b     dm2    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xdm4p   dm     sw_b     dm3    vdd  sg13_lv_pmos  w=1.0u   l=0.13u  ng=1  as=0.340p   ad=0.340p   ps=2.68u  pd=2.68u
Xmc     dm     mc       mc_b   clk  ckb  vdd  vss  divider_flop

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Xw_clk       clk       vss  cparasitic  c=18f
Xw_ckb       ckb       vss  cparasitic  c=18f
Xw_rstb      rstb      vss  cparasitic  c=10f
Xw_rst_d     rst_d     vss  cparasitic  c=10f
Xw_u0        u0        vss  cparasitic  c=6.0f
Xw_u0_b      u0_b      vss  cparasitic  c=6.0f
Xw_u1        u1        vss  cparasitic  c=6.0f
Xw_u1_b      u1_b      vss  cparasitic  c=4.0f
Xw_u2        u2        vss  cparasitic  c=6.0f
Xw_u2_b      u2_b      vss  cparasitic  c=4.0f
Xw_n1        n1        vss  cparasitic  c=1.4f
Xw_n2        n2        vss  cparasitic  c=1.4f
Xw_d0        d0        vss  cparasitic  c=1.4f
Xw_d1        d1        vss  cparasitic  c=1.4f
Xw_d2        d2        vss  cparasitic  c=1.4f
Xw_at_two    at_two    vss  cparasitic  c=1.4f
Xw_fb_b      fb_b      vss  cparasitic  c=1.4f
Xw_t         t         vss  cparasitic  c=9.0f
Xw_t_b       t_b       vss  cparasitic  c=4.0f
Xw_ds        ds        vss  cparasitic  c=1.4f
Xw_sw_b      sw_b      vss  cparasitic  c=2.8f
Xw_dm        dm        vss  cparasitic  c=1.4f
Xw_mc        mc        vss  cparasitic  c=5.0f
Xw_sync1     sync1     vss  cparasitic  c=1.4f
Xw_sync2     sync2     vss  cparasitic  c=1.4f
Xw_sync2_b   sync2_b   vss  cparasitic  c=1.4f
Xw_seen      seen      vss  cparasitic  c=1.4f
Xw_seen_b    seen_b    vss  cparasitic  c=1.4f
Xw_take      take      vss  cparasitic  c=5.0f
Xw_take_b    take_b    vss  cparasitic  c=5.0f
Xw_held0_b   held0_b   vss  cparasitic  c=2.8f
Xw_held1_b   held1_b   vss  cparasitic  c=2.8f
Xw_held2_b   held2_b   vss  cparasitic  c=2.8f
Xw_held_sb   held_sb   vss  cparasitic  c=2.8f
Xw_fb        fb        vss  cparasitic  c=12f

.ends divider
