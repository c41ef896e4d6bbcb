* ==============================================================================
* clock_buffer.spice : synchronised clock gate and output driver
* ==============================================================================

.subckt clock_buffer in clk_en out gate_closed vdd vss

* ------------------------------------------------------------------------------
* Clock phases
* ------------------------------------------------------------------------------

* first stage as the first stage of sg13g2_buf_2, so the ring sees the same load
xen    clk_early_n in          vss  vss  sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xep    clk_early_n in          vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p   ad=0.34p   ps=2.68u pd=2.68u

* clk and clk_n run every latch. The gate's NOR takes clk_early_n, so it is off
* before any latch opens. inv_2 size, 28 ps into 5 fF (table delay_cells_tt), for
* about 15 fF on each phase.
xcn    clk         clk_early_n vss  vss  sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u
xcp    clk         clk_early_n vdd  vdd  sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u
xcbn   clk_n       clk         vss  vss  sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u
xcbp   clk_n       clk         vdd  vdd  sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u

* ------------------------------------------------------------------------------
* Enable synchroniser
* ------------------------------------------------------------------------------

* First flop with clocked feedback, so both of its loops regenerate at full
* strength when clk_en moves near a rising edge.
* master, transparent while clk is low
xm1tn  clk_en      clk_n       m1   vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xm1tp  clk_en      clk         m1   vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xm1in  m1_n        m1          vss  vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xm1ip  m1_n        m1          vdd  vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xm1fn  m1          clk         m1fn vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xm1fnd m1fn        m1_n        vss  vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xm1fp  m1          clk_n       m1fp vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xm1fpd m1fp        m1_n        vdd  vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u

* slave, transparent while clk is high
xs1tn  m1_n        clk         s1   vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xs1tp  m1_n        clk_n       s1   vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xs1in  sync1       s1          vss  vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xs1ip  sync1       s1          vdd  vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xs1fn  s1          clk_n       s1fn vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xs1fnd s1fn        sync1       vss  vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xs1fp  s1          clk         s1fp vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xs1fpd s1fp        sync1       vdd  vdd  sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u

* Second flop with weak keepers, overridden through the transmission gate by the
* stage before. 0.15u x 1u writes a one in 123 ps (table delay_latch_tt), where
* 0.3u x 0.5u took 491 ps.
* master
xm2tn  sync1       clk_n       m2   vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xm2tp  sync1       clk         m2   vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xm2in  m2_n        m2          vss  vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xm2ip  m2_n        m2          vdd  vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xm2kn  m2          m2_n        vss  vss  sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.051p  ad=0.051p  ps=0.98u pd=0.98u
xm2kp  m2          m2_n        vdd  vdd  sg13_lv_pmos w=0.15u l=1u    ng=1 as=0.051p  ad=0.051p  ps=0.98u pd=0.98u

* slave, larger output for the gate latch and gate_closed
xs2tn  m2_n        clk         s2   vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xs2tp  m2_n        clk_n       s2   vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xs2in  sync2       s2          vss  vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xs2ip  sync2       s2          vdd  vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xs2kn  s2          sync2       vss  vss  sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.051p  ad=0.051p  ps=0.98u pd=0.98u
xs2kp  s2          sync2       vdd  vdd  sg13_lv_pmos w=0.15u l=1u    ng=1 as=0.051p  ad=0.051p  ps=0.98u pd=0.98u

* ------------------------------------------------------------------------------
* Glitch-free gate
* ------------------------------------------------------------------------------

* The latch is transparent while clk is low, so sync2 may arrive any time within
* a full period and the gated clock only ever loses or gains whole pulses. open_n
* drives the NOR and the held latch.
xgtn   sync2       clk_n       open   vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xgtp   sync2       clk         open   vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xgin   open_n      open        vss    vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xgip   open_n      open        vdd    vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xgkn   open        open_n      vss    vss  sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.051p  ad=0.051p  ps=0.98u pd=0.98u
xgkp   open        open_n      vdd    vdd  sg13_lv_pmos w=0.15u l=1u    ng=1 as=0.051p  ad=0.051p  ps=0.98u pd=0.98u

* gclk = NOR(clk_early_n, open_n), sized as the output stage of sg13g2_lgcp_1
xnan   gclk        clk_early_n vss    vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xnbn   gclk        open_n      vss    vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xnap   gclk_p      clk_early_n vdd    vdd  sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u
xnbp   gclk        open_n      gclk_p vdd  sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.4256p ad=0.4256p ps=3u    pd=3u

* ------------------------------------------------------------------------------
* Gate state
* ------------------------------------------------------------------------------

* The gate latch is the master of held, a copy of sync2 one cycle late, taken
* after the latch has acted on it. gate_closed rises only once the first pulse
* has been held back and falls before the first pulse passes again.
xhtn   open_n      clk         held_n vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xhtp   open_n      clk_n       held_n vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xhin   held        held_n      vss    vss  sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xhip   held        held_n      vdd    vdd  sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xhkn   held_n      held        vss    vss  sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.051p  ad=0.051p  ps=0.98u pd=0.98u
xhkp   held_n      held        vdd    vdd  sg13_lv_pmos w=0.15u l=1u    ng=1 as=0.051p  ad=0.051p  ps=0.98u pd=0.98u

* gate_closed = NOR(sync2, held), as sg13g2_nor2_1
xqan   gate_closed sync2       vss    vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xqbn   gate_closed held        vss    vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xqap   closed_p    sync2       vdd    vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xqbp   gate_closed held        closed_p vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------

* Taper of two to four per stage as sg13g2_inv_2, inv_4, inv_16 and three inv_16
* in parallel, with the kit's junctions. The last stage gives 63 ps rise into
* 200 fF at ss, where two inv_16 gave 85 ps.
xd1n   drive1      gclk        vss    vss  sg13_lv_nmos w=1.48u  l=0.13u ng=2  as=0.5032p ad=0.2812p ps=4.32u pd=2.24u
xd1p   drive1      gclk        vdd    vdd  sg13_lv_pmos w=2.24u  l=0.13u ng=2  as=0.7616p ad=0.4256p ps=5.84u pd=3u
xd2n   drive2      drive1      vss    vss  sg13_lv_nmos w=2.96u  l=0.13u ng=4  as=0.7844p ad=0.5624p ps=6.56u pd=4.48u
xd2p   drive2      drive1      vdd    vdd  sg13_lv_pmos w=4.48u  l=0.13u ng=4  as=1.187p  ad=0.8512p ps=8.84u pd=6u
xd3n   drive3      drive2      vss    vss  sg13_lv_nmos w=11.84u l=0.13u ng=16 as=2.472p  ad=2.25p   ps=20u   pd=17.92u
xd3p   drive3      drive2      vdd    vdd  sg13_lv_pmos w=17.92u l=0.13u ng=16 as=3.741p  ad=3.405p  ps=26.84u pd=24u
xd4n   out         drive3      vss    vss  sg13_lv_nmos w=35.52u l=0.13u ng=48 as=7.416p  ad=6.75p   ps=60u   pd=53.76u
xd4p   out         drive3      vdd    vdd  sg13_lv_pmos w=53.76u l=0.13u ng=48 as=11.22p  ad=10.22p  ps=80.52u pd=72u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Xw_clk_early  clk_early_n  vss  cparasitic  c=3f
Xw_clk        clk          vss  cparasitic  c=8f
Xw_clk_n      clk_n        vss  cparasitic  c=8f
Xw_clk_en     clk_en       vss  cparasitic  c=2f
Xw_m1_n       m1_n         vss  cparasitic  c=1f
Xw_sync1      sync1        vss  cparasitic  c=2f
Xw_m2_n       m2_n         vss  cparasitic  c=1f
Xw_sync2      sync2        vss  cparasitic  c=5f
Xw_open_n     open_n       vss  cparasitic  c=3f
Xw_held       held         vss  cparasitic  c=2f
Xw_gclk       gclk         vss  cparasitic  c=2f
Xw_drive1     drive1       vss  cparasitic  c=2f
Xw_drive2     drive2       vss  cparasitic  c=3f
Xw_drive3     drive3       vss  cparasitic  c=8f
Xw_out        out          vss  cparasitic  c=4f
Xw_closed     gate_closed  vss  cparasitic  c=2f

.ends clock_buffer
