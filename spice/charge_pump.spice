* ==============================================================================
* charge_pump.spice : four-leg steering charge pump
* ==============================================================================

.subckt charge_pump up dn leg0 leg1 leg2 leg3 en ibias vctrl vdd vss

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------

* en low holds both phases on the dummy side
Xnand_up   up_n    up      en      vdd vss  sg13g2_nand2_2
Xnand_dn   dn_n    dn      en      vdd vss  sg13g2_nand2_2
Xinv_up    up_p    up_n            vdd vss  sg13g2_inv_2
Xinv_dn    dn_p    dn_n            vdd vss  sg13g2_inv_2

* An always-on TG stands in for the inverter on the other phase, so UP and UP_bar
* cross together. Its NMOS is narrowed to match the slow rise of inv_2.
XMdly_upn  up_n    vdd     up_d    vss  sg13_lv_nmos  w=0.8u  l=0.13u ng=1  as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMdly_upp  up_n    vss     up_d    vdd  sg13_lv_pmos  w=2.24u l=0.13u ng=2  as=0.7616p ad=0.7616p ps=5.84u pd=5.84u
XMdly_dnn  dn_n    vdd     dn_d    vss  sg13_lv_nmos  w=0.8u  l=0.13u ng=1  as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMdly_dnp  dn_n    vss     dn_d    vdd  sg13_lv_pmos  w=2.24u l=0.13u ng=2  as=0.7616p ad=0.7616p ps=5.84u pd=5.84u

* A leg is selected by its steering gates alone. One that is not selected keeps its
* vctrl TG off and its dummy TG on, so its current runs into dummy and its switched
* nodes never share charge with vctrl.
* A nand2 or nor2 selects the leg and an inv_2 drives the gate net, so both phases
* end in the same stage. With the nor2 driving a drawn gate net directly, its slow rise
* kept a vctrl NMOS on up to 240 ps less than the PMOS beside it (extracted, tt).
* Every leg keeps the same inv_2, because each drawn gate net carries 19 to 27 fF of
* wire and guard, more than the gates it drives. Drivers scaled with the leg (inv_1 to
* inv_8) left leg 0 +0.17 fC at the high edge, 85 ps (extracted, tt).
* The nand2 path gives the phase that turns the vctrl TG on, the nor2 path its complement.
Xsel_up0   pre_upb0  up_p   leg0     vdd vss  sg13g2_nand2_1
Xdrv_up0   sw_up0    pre_upb0        vdd vss  sg13g2_inv_2
Xsel_upb0  pre_up0   up_d   leg0_b   vdd vss  sg13g2_nor2_1
Xdrv_upb0  sw_upb0   pre_up0         vdd vss  sg13g2_inv_2
Xsel_dn0   pre_dnb0  dn_p   leg0     vdd vss  sg13g2_nand2_1
Xdrv_dn0   sw_dn0    pre_dnb0        vdd vss  sg13g2_inv_2
Xsel_dnb0  pre_dn0   dn_d   leg0_b   vdd vss  sg13g2_nor2_1
Xdrv_dnb0  sw_dnb0   pre_dn0         vdd vss  sg13g2_inv_2

Xsel_up1   pre_upb1  up_p   leg1     vdd vss  sg13g2_nand2_1
Xdrv_up1   sw_up1    pre_upb1        vdd vss  sg13g2_inv_2
Xsel_upb1  pre_up1   up_d   leg1_b   vdd vss  sg13g2_nor2_1
Xdrv_upb1  sw_upb1   pre_up1         vdd vss  sg13g2_inv_2
Xsel_dn1   pre_dnb1  dn_p   leg1     vdd vss  sg13g2_nand2_1
Xdrv_dn1   sw_dn1    pre_dnb1        vdd vss  sg13g2_inv_2
Xsel_dnb1  pre_dn1   dn_d   leg1_b   vdd vss  sg13g2_nor2_1
Xdrv_dnb1  sw_dnb1   pre_dn1         vdd vss  sg13g2_inv_2

Xsel_up2   pre_upb2  up_p   leg2     vdd vss  sg13g2_nand2_1
Xdrv_up2   sw_up2    pre_upb2        vdd vss  sg13g2_inv_2
Xsel_upb2  pre_up2   up_d   leg2_b   vdd vss  sg13g2_nor2_1
Xdrv_upb2  sw_upb2   pre_up2         vdd vss  sg13g2_inv_2
Xsel_dn2   pre_dnb2  dn_p   leg2     vdd vss  sg13g2_nand2_1
Xdrv_dn2   sw_dn2    pre_dnb2        vdd vss  sg13g2_inv_2
Xsel_dnb2  pre_dn2   dn_d   leg2_b   vdd vss  sg13g2_nor2_1
Xdrv_dnb2  sw_dnb2   pre_dn2         vdd vss  sg13g2_inv_2

Xsel_up3   pre_upb3  up_p   leg3     vdd vss  sg13g2_nand2_1
Xdrv_up3   sw_up3    pre_upb3        vdd vss  sg13g2_inv_2
Xsel_upb3  pre_up3   up_d   leg3_b   vdd vss  sg13g2_nor2_1
Xdrv_upb3  sw_upb3   pre_up3         vdd vss  sg13g2_inv_2
Xsel_dn3   pre_dnb3  dn_p   leg3     vdd vss  sg13g2_nand2_1
Xdrv_dn3   sw_dn3    pre_dnb3        vdd vss  sg13g2_inv_2
Xsel_dnb3  pre_dn3   dn_d   leg3_b   vdd vss  sg13g2_nor2_1
Xdrv_dnb3  sw_dnb3   pre_dn3         vdd vss  sg13g2_inv_2

Xinv_leg0  leg0_b  leg0            vdd vss  sg13g2_inv_1
Xinv_leg1  leg1_b  leg1            vdd vss  sg13g2_inv_1
Xinv_leg2  leg2_b  leg2            vdd vss  sg13g2_inv_1
Xinv_leg3  leg3_b  leg3            vdd vss  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* ibias enters the cascode gate node, so its 10 uA across Rcas (about 15 kOhm)
* holds the sinks 0.15 V above vss, wide-swing with no extra branch
XRcas      ibias   nbias   vss  rppd  w=0.5u l=29u
* five units of the legs below, so every sink copies the reference at its own Vds
XMref_c    nbias   ibias   ref_s   vss  sg13_lv_nmos  w=20u   l=1u    ng=5  as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMref      ref_s   nbias   vss     vss  sg13_lv_nmos  w=20u   l=4u    ng=5  as=6.8p ad=6.8p ps=40.68u pd=40.68u

* UP reference: two NMOS units into the PMOS diode, the same cascoded copy as the sinks
XMpref_c   pbias   ibias   pref_s  vss  sg13_lv_nmos  w=8u    l=1u    ng=2  as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMpref     pref_s  nbias   vss     vss  sg13_lv_nmos  w=8u    l=4u    ng=2  as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMpdiode   pbias   pbias   vdd     vdd  sg13_lv_pmos  w=16u   l=4u    ng=2  as=5.44p ad=5.44p ps=32.68u pd=32.68u

* ------------------------------------------------------------------------------
* Current legs
* ------------------------------------------------------------------------------

* Every leg stays biased at every code, with no enable switch on its gates. Switching
* the gates to the rails at a code change dumped their charge onto pbias and nbias,
* and the 12 cycles after a change from code 3 to 4 carried the wrong charge, the
* first two of the wrong sign (schematic, tt).
* Legs that are not selected cost their current into dummy, 28 uA at code 1.

* 2 uA unit W/L 8u/4u, 0.25 uA/um: gm/ID 12, vdsat 0.16 V (0.20 V at ss),
* table gmid_pmos_tt L=2u at the same W/L. L=4u for output resistance, no cascode
* because only 0.29 V is left above vctrl = 0.85 V at 1.14 V
XMsrc0     src0    pbias   vdd     vdd  sg13_lv_pmos  w=8u    l=4u    ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMsrc1     src1    pbias   vdd     vdd  sg13_lv_pmos  w=16u   l=4u    ng=2  as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMsrc2     src2    pbias   vdd     vdd  sg13_lv_pmos  w=32u   l=4u    ng=4  as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMsrc3     src3    pbias   vdd     vdd  sg13_lv_pmos  w=64u   l=4u    ng=8  as=21.76p ad=21.76p ps=128.7u pd=128.7u

* 2 uA unit W/L 4u/4u, 0.5 uA/um: gm/ID 14, vdsat 0.15 V, table gmid_nmos_tt L=2u
* at the same W/L. Long for matching (Avt 3.9 mV um)
XMsnk0     snk_s0  nbias   vss     vss  sg13_lv_nmos  w=4u    l=4u    ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMsnk1     snk_s1  nbias   vss     vss  sg13_lv_nmos  w=8u    l=4u    ng=2  as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMsnk2     snk_s2  nbias   vss     vss  sg13_lv_nmos  w=16u   l=4u    ng=4  as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMsnk3     snk_s3  nbias   vss     vss  sg13_lv_nmos  w=32u   l=4u    ng=8  as=10.88p ad=10.88p ps=64.68u pd=64.68u

* The NMOS output conductance is poor (gm/gds 30 at L=2u), so the sinks are cascoded.
* 2 uA unit W/L 4u/1u: gm/ID 22, vdsat 0.12 V, table gmid_nmos_tt L=1u
XMcas0     snk0    ibias   snk_s0  vss  sg13_lv_nmos  w=4u    l=1u    ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcas1     snk1    ibias   snk_s1  vss  sg13_lv_nmos  w=8u    l=1u    ng=2  as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMcas2     snk2    ibias   snk_s2  vss  sg13_lv_nmos  w=16u   l=1u    ng=4  as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMcas3     snk3    ibias   snk_s3  vss  sg13_lv_nmos  w=32u   l=1u    ng=8  as=10.88p ad=10.88p ps=64.68u pd=64.68u

* ------------------------------------------------------------------------------
* Steering gates
* ------------------------------------------------------------------------------

* Equal NMOS and PMOS widths keep their injected charge opposite and alike.
* The widths scale with the leg current, so a leg's residue scales with its current
* and its offset in time is alike at every code. With 0.3u, 0.9u, 1.2u and 1.8u, leg 0
* alone left -0.19 fC over 2 uA at the low lock-window edge (96 ps, extracted, tt).

* leg 0, 2 uA: 0.3u, the least width that holds a contact in the drawn diffusion
XMup_o0n   src0    sw_up0  vctrl   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMup_o0p   src0    sw_upb0 vctrl   vdd  sg13_lv_pmos  w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMup_d0n   src0    sw_upb0 dummy   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMup_d0p   src0    sw_up0  dummy   vdd  sg13_lv_pmos  w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdn_o0n   snk0    sw_dn0  vctrl   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdn_o0p   snk0    sw_dnb0 vctrl   vdd  sg13_lv_pmos  w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdn_d0n   snk0    sw_dnb0 dummy   vss  sg13_lv_nmos  w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdn_d0p   snk0    sw_dn0  dummy   vdd  sg13_lv_pmos  w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u

* leg 1, 4 uA: 0.6u, twice leg 0
XMup_o1n   src1    sw_up1  vctrl   vss  sg13_lv_nmos  w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMup_o1p   src1    sw_upb1 vctrl   vdd  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMup_d1n   src1    sw_upb1 dummy   vss  sg13_lv_nmos  w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMup_d1p   src1    sw_up1  dummy   vdd  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdn_o1n   snk1    sw_dn1  vctrl   vss  sg13_lv_nmos  w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdn_o1p   snk1    sw_dnb1 vctrl   vdd  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdn_d1n   snk1    sw_dnb1 dummy   vss  sg13_lv_nmos  w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMdn_d1p   snk1    sw_dn1  dummy   vdd  sg13_lv_pmos  w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u

* leg 2, 8 uA: 1.2u, four times leg 0
XMup_o2n   src2    sw_up2  vctrl   vss  sg13_lv_nmos  w=1.2u  l=0.13u ng=1  as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMup_o2p   src2    sw_upb2 vctrl   vdd  sg13_lv_pmos  w=1.2u  l=0.13u ng=1  as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMup_d2n   src2    sw_upb2 dummy   vss  sg13_lv_nmos  w=1.2u  l=0.13u ng=1  as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMup_d2p   src2    sw_up2  dummy   vdd  sg13_lv_pmos  w=1.2u  l=0.13u ng=1  as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdn_o2n   snk2    sw_dn2  vctrl   vss  sg13_lv_nmos  w=1.2u  l=0.13u ng=1  as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdn_o2p   snk2    sw_dnb2 vctrl   vdd  sg13_lv_pmos  w=1.2u  l=0.13u ng=1  as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdn_d2n   snk2    sw_dnb2 dummy   vss  sg13_lv_nmos  w=1.2u  l=0.13u ng=1  as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMdn_d2p   snk2    sw_dn2  dummy   vdd  sg13_lv_pmos  w=1.2u  l=0.13u ng=1  as=0.408p ad=0.408p ps=3.08u pd=3.08u

* leg 3, 16 uA: 2.4u, eight times leg 0
XMup_o3n   src3    sw_up3  vctrl   vss  sg13_lv_nmos  w=2.4u  l=0.13u ng=1  as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMup_o3p   src3    sw_upb3 vctrl   vdd  sg13_lv_pmos  w=2.4u  l=0.13u ng=1  as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMup_d3n   src3    sw_upb3 dummy   vss  sg13_lv_nmos  w=2.4u  l=0.13u ng=1  as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMup_d3p   src3    sw_up3  dummy   vdd  sg13_lv_pmos  w=2.4u  l=0.13u ng=1  as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMdn_o3n   snk3    sw_dn3  vctrl   vss  sg13_lv_nmos  w=2.4u  l=0.13u ng=1  as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMdn_o3p   snk3    sw_dnb3 vctrl   vdd  sg13_lv_pmos  w=2.4u  l=0.13u ng=1  as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMdn_d3n   snk3    sw_dnb3 dummy   vss  sg13_lv_nmos  w=2.4u  l=0.13u ng=1  as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMdn_d3p   snk3    sw_dn3  dummy   vdd  sg13_lv_pmos  w=2.4u  l=0.13u ng=1  as=0.816p ad=0.816p ps=5.48u pd=5.48u

* ------------------------------------------------------------------------------
* Dummy follower
* ------------------------------------------------------------------------------

* Two stages, so dummy stays within 3 mV of vctrl across the lock window and under
* the idle Iup - Idn of every code. The first stage is an NMOS and a PMOS pair in
* parallel, for the upper and lower halves of the range, summed on fx. Each pair's
* diode sits on its dummy input, so fx falls as vctrl rises. Tails are two units (4 uA).
* pair 8u/2u at 2 uA: gm/ID 21, table gmid_nmos_tt L=2u. Loads long for low offset.
XMfn_tail  fn_s    nbias   vss     vss  sg13_lv_nmos  w=8u    l=4u    ng=2  as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMfn_inp   fx      vctrl   fn_s    vss  sg13_lv_nmos  w=8u    l=2u    ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMfn_inm   fn_m    dummy   fn_s    vss  sg13_lv_nmos  w=8u    l=2u    ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMfn_ld1   fn_m    fn_m    vdd     vdd  sg13_lv_pmos  w=8u    l=4u    ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMfn_ld2   fx      fn_m    vdd     vdd  sg13_lv_pmos  w=8u    l=4u    ng=1  as=2.72p ad=2.72p ps=16.68u pd=16.68u

* pair 16u/2u at 2 uA: gm/ID 19, table gmid_pmos_tt L=2u
XMfp_tail  fp_s    pbias   vdd     vdd  sg13_lv_pmos  w=16u   l=4u    ng=2  as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMfp_inp   fx      vctrl   fp_s    vdd  sg13_lv_pmos  w=16u   l=2u    ng=2  as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMfp_inm   fp_m    dummy   fp_s    vdd  sg13_lv_pmos  w=16u   l=2u    ng=2  as=5.44p ad=5.44p ps=32.68u pd=32.68u

* Its mirror is a sink unit with its cascode at ibias, as in the legs, so both halves
* of the mirror see the same Vds although fx sits 0.4 V above fp_m.
XMfp_ld1   fp_c1   fp_m    vss     vss  sg13_lv_nmos  w=4u    l=4u    ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMfp_cas1  fp_m    ibias   fp_c1   vss  sg13_lv_nmos  w=4u    l=1u    ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMfp_ld2   fp_c2   fp_m    vss     vss  sg13_lv_nmos  w=4u    l=4u    ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMfp_cas2  fx      ibias   fp_c2   vss  sg13_lv_nmos  w=4u    l=1u    ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* Output stage at 16 uA, eight sink units. It can sink no more than that, which covers
* the idle Iup - Idn of all 15 units, since every leg runs into dummy when idle. It
* sources as much as a pulse needs.
* PMOS 16u/1u at 16 uA has the current a square of the pair's loads, so fx sits at fn_m.
XMf2       dummy   fx      vdd     vdd  sg13_lv_pmos  w=16u   l=1u    ng=2  as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMf2_ld    dummy   nbias   vss     vss  sg13_lv_nmos  w=32u   l=4u    ng=8  as=10.88p ad=10.88p ps=64.68u pd=64.68u

* 1.5 pF Miller capacitor and 5.7 kOhm nulling resistor: the loop crosses at 4.5 to
* 10 MHz with about 60 degrees of margin over the lock window at every corner
XCc        dummy   fz      cap_cmim  w=32u l=32u
XRz        fz      fx      vss  rppd  w=0.5u l=11u

* 0.5 pF holds dummy while a pulse moves the whole leg current off it
XCdummy    dummy   vss     cap_cmim  w=18u l=18u

.ends charge_pump
