* ==============================================================================
* ring_vco.spice : three-stage current-starved ring with 16 bands
* ==============================================================================

.subckt ring_vco vctrl band0 band1 band2 band3 ibias en out vdd vss

* ------------------------------------------------------------------------------
* Fixed share
* ------------------------------------------------------------------------------

* Fixed share of 3.3 x ibias, which keeps the ring up at 0.35 V where the
* V-to-I is weak. The 13 um copy gives the share of the earlier 0.5 um pair.
xmb    ibias   ibias   vss     vss  sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmf    sum     fixed   vss     vss  sg13_lv_nmos w=13u l=2u ng=3 as=4.42p ad=4.42p ps=26.68u pd=26.68u

* The bias block's flicker is filtered on the share's gate, near 100 kHz with
* 260 kOhm and 5.5 pF, well below the loop bandwidth. The vctrl path stays
* unfiltered, so the loop's phase margin does not see this pole.
xrf    ibias   fixed   vss          rppd w=0.5u l=500u
xcf    vss     fixed   vss     vss  sg13_lv_nmos w=50u l=10u ng=5 as=17.0p ad=17.0p ps=100.7u pd=100.7u

* ------------------------------------------------------------------------------
* Filter bypass at start-up
* ------------------------------------------------------------------------------

* Once ibias rises, xtn discharges the timer node in about 0.3 us, and the
* gates across xrf stay closed until then, so the filter charges at the bias
* block's speed rather than in several time constants. xtp has its gate on
* ibias, so it is weak against xtn while the bias runs and recharges the timer
* once ibias falls. The gates then close and the filter capacitor follows
* ibias, which xmb pulls to vss.
xtn    timer   ibias   vss     vss  sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtp    timer   ibias   vdd     vdd  sg13_lv_pmos w=0.3u l=4u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xtc    timer   vdd     cap_cmim w=26u l=26u

* xtr recharges the timer whenever the bias is off, where xtp alone needs about
* 3 us at ss, so a restart finds the bypass ready. At minimum length it closes
* the bypass within 11 ns of en falling at ss, and it is off while the bias runs.
xtr    timer   en      vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtin1  fast_n  timer   vdd     vss  sg13g2_inv_1
xtin2  fast    fast_n  vdd     vss  sg13g2_inv_1
xsn    ibias   fast    fixed   vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsp    ibias   fast_n  fixed   vdd  sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* V-to-I and references
* ------------------------------------------------------------------------------

* gm/ID 8.4 at 8 uA/um (about 64 uA at vmid), table gmid_nmos_tt L=1u
xmv    sum     vctrl   source  vss  sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 2.1 kOhm, so the V-to-I carries about half of the ring current at vmid and
* kappa stays near 0.4 /V at ss, where the ring follows its current least
xrv    source  vss     vss          rppd w=0.5u l=4u

* The summing diode runs at gm/ID 12 (1.9 uA/um at vmid, table gmid_pmos_tt
* L=0.5u) and drops about 0.55 V at 0.85 V, so the V-to-I device stays saturated
* over the whole window.
xma    sum     sum     vdd     vdd  sg13_lv_pmos w=64u l=0.5u ng=16 as=21.76p ad=21.76p ps=128.7u pd=128.7u
xmc    nbias   sum     vdd     vdd  sg13_lv_pmos w=64u l=0.5u ng=16 as=21.76p ad=21.76p ps=128.7u pd=128.7u
* starving references at gm/ID 6 (31 uA/um at vmid, table gmid_nmos_tt L=0.5u)
xmnd   nbias   nbias   vss     vss  sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnc   pbias   nbias   vss     vss  sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* gm/ID 5.6 at 10 uA/um, table gmid_pmos_tt L=0.5u
xmpd   pbias   pbias   vdd     vdd  sg13_lv_pmos w=12u l=0.5u ng=3 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

* Sources are 4.7 x the references, about 0.6 mA at vmid (tt). Switches at
* L=0.26u with Wp = 3 Wn, sized with the sources for band 0 above 840 MHz at
* vmid + 0.15 V (ss). Fingers are at most 4 um because the kit's PMOS model
* loses most of its current as one wide finger.
* stage 1
xps1   top1    pbias   vdd     vdd  sg13_lv_pmos w=56u l=0.5u ng=14 as=19.04p ad=19.04p ps=112.7u pd=112.7u
xp1    stage2  stage1  top1    vdd  sg13_lv_pmos w=18u l=0.26u ng=5 as=6.12p ad=6.12p ps=36.68u pd=36.68u
xn1    stage2  stage1  bottom1 vss  sg13_lv_nmos w=6u l=0.26u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xns1   bottom1 nbias   vss     vss  sg13_lv_nmos w=19u l=0.5u ng=5 as=6.46p ad=6.46p ps=38.68u pd=38.68u

* stage 2
xps2   top2    pbias   vdd     vdd  sg13_lv_pmos w=56u l=0.5u ng=14 as=19.04p ad=19.04p ps=112.7u pd=112.7u
xp2    stage3  stage2  top2    vdd  sg13_lv_pmos w=18u l=0.26u ng=5 as=6.12p ad=6.12p ps=36.68u pd=36.68u
xn2    stage3  stage2  bottom2 vss  sg13_lv_nmos w=6u l=0.26u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xns2   bottom2 nbias   vss     vss  sg13_lv_nmos w=19u l=0.5u ng=5 as=6.46p ad=6.46p ps=38.68u pd=38.68u

* stage 3
xps3   top3    pbias   vdd     vdd  sg13_lv_pmos w=56u l=0.5u ng=14 as=19.04p ad=19.04p ps=112.7u pd=112.7u
xp3    stage1  stage3  top3    vdd  sg13_lv_pmos w=18u l=0.26u ng=5 as=6.12p ad=6.12p ps=36.68u pd=36.68u
xn3    stage1  stage3  bottom3 vss  sg13_lv_nmos w=6u l=0.26u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xns3   bottom3 nbias   vss     vss  sg13_lv_nmos w=19u l=0.5u ng=5 as=6.46p ad=6.46p ps=38.68u pd=38.68u

* ------------------------------------------------------------------------------
* Capacitor bank
* ------------------------------------------------------------------------------

* Each unit is an NMOS with its source and drain on the ring node and its gate
* on a bank node driven to vdd (bit asserted) or vss. A unit that is off sits in
* accumulation, so the ring node sees only its overlap and junction, and no
* bank node is left floating in any band.

* band code, inverted once for the local drivers
xbp0   band_n0 band0   vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn0   band_n0 band0   vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp1   band_n1 band1   vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn1   band_n1 band1   vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp2   band_n2 band2   vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn2   band_n2 band2   vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp3   band_n3 band3   vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn3   band_n3 band3   vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Unit 0.5u x 4u, about 30 fF in inversion. The long gate keeps the overlap and
* junction of an off unit small against its on value. Driver PMOS scale with
* the unit, because the on unit couples the ring swing into its bank node.
* stage 1
xc1_0  stage1  bank1_0 stage1  vss  sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp1_0 bank1_0 band_n0 vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn1_0 bank1_0 band_n0 vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1_1  stage1  bank1_1 stage1  vss  sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp1_1 bank1_1 band_n1 vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn1_1 bank1_1 band_n1 vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1_2  stage1  bank1_2 stage1  vss  sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp1_2 bank1_2 band_n2 vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn1_2 bank1_2 band_n2 vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1_3  stage1  bank1_3 stage1  vss  sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdp1_3 bank1_3 band_n3 vdd     vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn1_3 bank1_3 band_n3 vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* stage 2
xc2_0  stage2  bank2_0 stage2  vss  sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp2_0 bank2_0 band_n0 vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn2_0 bank2_0 band_n0 vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc2_1  stage2  bank2_1 stage2  vss  sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp2_1 bank2_1 band_n1 vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn2_1 bank2_1 band_n1 vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc2_2  stage2  bank2_2 stage2  vss  sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp2_2 bank2_2 band_n2 vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn2_2 bank2_2 band_n2 vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc2_3  stage2  bank2_3 stage2  vss  sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdp2_3 bank2_3 band_n3 vdd     vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn2_3 bank2_3 band_n3 vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* stage 3
xc3_0  stage3  bank3_0 stage3  vss  sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp3_0 bank3_0 band_n0 vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn3_0 bank3_0 band_n0 vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc3_1  stage3  bank3_1 stage3  vss  sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp3_1 bank3_1 band_n1 vdd     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn3_1 bank3_1 band_n1 vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc3_2  stage3  bank3_2 stage3  vss  sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp3_2 bank3_2 band_n2 vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn3_2 bank3_2 band_n2 vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc3_3  stage3  bank3_3 stage3  vss  sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdp3_3 bank3_3 band_n3 vdd     vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn3_3 bank3_3 band_n3 vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Output squarer
* ------------------------------------------------------------------------------

* Stages 2 and 3 carry a copy of the squarer input as a dummy load, so that
* the three stages see the same capacitance.
xqn1   square1 stage1  vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqp1   square1 stage1  vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqn2   square2 stage2  vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqp2   square2 stage2  vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqn3   square3 stage3  vss     vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqp3   square3 stage3  vdd     vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* drives the prescaler and clock_buffer inputs, about 15 fF with the route
xon    out     square1 vss     vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xop    out     square1 vdd     vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* 1 fF a fanout plus 0.2 fF/um
xw_vctrl   vctrl   vss cparasitic c=5f
xw_ibias   ibias   vss cparasitic c=6f
xw_fixed   fixed   vss cparasitic c=8f
xw_timer   timer   vss cparasitic c=2f
xw_fast    fast    vss cparasitic c=2f
xw_fast_n  fast_n  vss cparasitic c=2f
xw_source  source  vss cparasitic c=2f
xw_sum     sum     vss cparasitic c=5f
xw_nbias   nbias   vss cparasitic c=10f
xw_pbias   pbias   vss cparasitic c=10f
xw_band0   band0   vss cparasitic c=9f
xw_band1   band1   vss cparasitic c=9f
xw_band2   band2   vss cparasitic c=9f
xw_band3   band3   vss cparasitic c=9f
xw_band_n0 band_n0 vss cparasitic c=3f
xw_band_n1 band_n1 vss cparasitic c=3f
xw_band_n2 band_n2 vss cparasitic c=3f
xw_band_n3 band_n3 vss cparasitic c=3f
xw_stage1  stage1  vss cparasitic c=9f
xw_stage2  stage2  vss cparasitic c=9f
xw_stage3  stage3  vss cparasitic c=9f
xw_top1    top1    vss cparasitic c=1.6f
xw_top2    top2    vss cparasitic c=1.6f
xw_top3    top3    vss cparasitic c=1.6f
xw_bottom1 bottom1 vss cparasitic c=1.6f
xw_bottom2 bottom2 vss cparasitic c=1.6f
xw_bottom3 bottom3 vss cparasitic c=1.6f
xw_bank1_0 bank1_0 vss cparasitic c=2.6f
xw_bank1_1 bank1_1 vss cparasitic c=2.6f
xw_bank1_2 bank1_2 vss cparasitic c=2.6f
xw_bank1_3 bank1_3 vss cparasitic c=2.6f
xw_bank2_0 bank2_0 vss cparasitic c=2.6f
xw_bank2_1 bank2_1 vss cparasitic c=2.6f
xw_bank2_2 bank2_2 vss cparasitic c=2.6f
xw_bank2_3 bank2_3 vss cparasitic c=2.6f
xw_bank3_0 bank3_0 vss cparasitic c=2.6f
xw_bank3_1 bank3_1 vss cparasitic c=2.6f
xw_bank3_2 bank3_2 vss cparasitic c=2.6f
xw_bank3_3 bank3_3 vss cparasitic c=2.6f
xw_square1 square1 vss cparasitic c=2f
xw_square2 square2 vss cparasitic c=1f
xw_square3 square3 vss cparasitic c=1f
xw_out     out     vss cparasitic c=2f

.ends ring_vco
