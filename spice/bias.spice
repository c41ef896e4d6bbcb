* ==============================================================================
* bias.spice : beta-multiplier bias with start-up and preset taps
* ==============================================================================

.subckt bias en preset_lo preset_hi ibias_cp ibias_vco vpreset vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

xinv   en_bar en vdd vss  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

* PMOS mirror, gm/ID 8 at 5 uA, table gmid_pmos_tt L=2u
xp1    ng    pg  vdd   vdd  sg13_lv_pmos w=4u  l=2u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xp2    pg    pg  vdd   vdd  sg13_lv_pmos w=4u  l=2u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* K = 4, gm/ID 10 (xn1) and 17 (xn2) at 5 uA, table gmid_nmos_tt L=2u
xn1    ng    ng  vss   vss  sg13_lv_nmos w=2u  l=2u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xn2    pg    ng  src   vss  sg13_lv_nmos w=8u  l=2u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* 19.3 kOhm sets 5 uA a branch at tt
xrs    src   vss vss  rppd w=1u l=75u

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

* two and four units of the mirror, 10 uA and 20 uA
xocp   ibias_cp  pg vdd vdd  sg13_lv_pmos w=8u  l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xovco  ibias_vco pg vdd vdd  sg13_lv_pmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* Weak pull-up of 0.3 uA that xsense overrides once ng is up, so xkick
* injects only while the core is off.
xpull  kick  en_bar vdd vdd  sg13_lv_pmos w=0.3u l=20u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xsense kick  ng     vss vss  sg13_lv_nmos w=2u   l=1u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkick  pg    kick   ng  vss  sg13_lv_nmos w=1u   l=1u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Shut-down
* ------------------------------------------------------------------------------

xoffp  pg    en     vdd vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffn  ng    en_bar vss vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffk  kick  en_bar vss vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffm  vmid  en_bar vss vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Preset divider
* ------------------------------------------------------------------------------

* Eight equal 3.7 kOhm units, 40 uA, taps at 3/8, 1/2 and 5/8 of VDD. Equal
* units keep the tap ratios exact whatever the rppd head resistance. The
* header and footer are matched near 200 Ohm each to keep vmid within 2 mV of
* VDD/2, and they shrink the tap span by about 1.5 %.
xhead  top       en_bar vdd vdd  sg13_lv_pmos w=10u l=0.13u ng=2 as=3.40p ad=3.40p ps=20.68u pd=20.68u
xr1    top       hi_1   vss  rppd w=1u l=14.25u
xr2    hi_1      hi_2   vss  rppd w=1u l=14.25u
xr3    hi_2      tap_hi vss  rppd w=1u l=14.25u
xr4    tap_hi    vmid   vss  rppd w=1u l=14.25u
xr5    vmid      tap_lo vss  rppd w=1u l=14.25u
xr6    tap_lo    lo_2   vss  rppd w=1u l=14.25u
xr7    lo_2      lo_1   vss  rppd w=1u l=14.25u
xr8    lo_1      foot   vss  rppd w=1u l=14.25u
xfoot  foot      en     vss vss  sg13_lv_nmos w=3u  l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u

* ------------------------------------------------------------------------------
* Preset selector
* ------------------------------------------------------------------------------

xinv_lo  preset_lo_bar  preset_lo            vdd vss  sg13g2_inv_1
xinv_hi  preset_hi_bar  preset_hi            vdd vss  sg13g2_inv_1
xnor_mid select_mid     preset_lo preset_hi  vdd vss  sg13g2_nor2_1
xinv_mid select_mid_bar select_mid           vdd vss  sg13g2_inv_1

* About 300 Ohm at tt on each level against its 7 kOhm divider source. Only
* the NMOS conducts at the low tap and only the PMOS at the high tap, so the
* other device of those gates is kept at the minimum finger.
xsln   tap_lo  preset_lo      vpreset vss  sg13_lv_nmos w=8u  l=0.13u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xslp   tap_lo  preset_lo_bar  vpreset vdd  sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xsmn   vmid    select_mid     vpreset vss  sg13_lv_nmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xsmp   vmid    select_mid_bar vpreset vdd  sg13_lv_pmos w=24u l=0.13u ng=6 as=8.16p ad=8.16p ps=48.68u pd=48.68u
xshn   tap_hi  preset_hi      vpreset vss  sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xshp   tap_hi  preset_hi_bar  vpreset vdd  sg13_lv_pmos w=24u l=0.13u ng=6 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

xw_en_bar        en_bar         vss cparasitic c=9f
xw_ng            ng             vss cparasitic c=7f
xw_pg            pg             vss cparasitic c=12f
xw_src           src            vss cparasitic c=3f
xw_kick          kick           vss cparasitic c=3f
xw_top           top            vss cparasitic c=3f
xw_foot          foot           vss cparasitic c=3f
xw_hi_1          hi_1           vss cparasitic c=2f
xw_hi_2          hi_2           vss cparasitic c=2f
xw_lo_2          lo_2           vss cparasitic c=2f
xw_lo_1          lo_1           vss cparasitic c=2f
xw_tap_hi        tap_hi         vss cparasitic c=3f
xw_vmid          vmid           vss cparasitic c=3f
xw_tap_lo        tap_lo         vss cparasitic c=3f
xw_vpreset       vpreset        vss cparasitic c=5f
xw_select_mid    select_mid     vss cparasitic c=2f
xw_select_bar    select_mid_bar vss cparasitic c=2f
xw_preset_lo_bar preset_lo_bar  vss cparasitic c=2f
xw_preset_hi_bar preset_hi_bar  vss cparasitic c=2f
xw_ibias_cp      ibias_cp       vss cparasitic c=5f
xw_ibias_vco     ibias_vco      vss cparasitic c=5f

.ends bias
