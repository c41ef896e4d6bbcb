* ==============================================================================
* loop_filter.spice : second-order passive filter with hold preset
* ==============================================================================

.subckt loop_filter vctrl vmid hold vdd vss

* ------------------------------------------------------------------------------
* R1, 16.8 kOhm
* ------------------------------------------------------------------------------

* The pump delivers 1.45 to 1.6 times its DC current per picosecond near zero
* offset, so R1 and C1 are 0.7 and 1/0.7 of the loop's first values, which keeps
* the zero and brings the bandwidth at ss under 4.5 MHz.
* four 4.2 kOhm segments, 2 um wide for flicker noise and matching
xr1a   vctrl  r1a   vss  rppd w=2u l=32.34u
xr1b   r1a    r1b   vss  rppd w=2u l=32.34u
xr1c   r1b    r1c   vss  rppd w=2u l=32.34u
xr1d   r1c    c1    vss  rppd w=2u l=32.34u

* ------------------------------------------------------------------------------
* C1, 31.4 pF, and C2, 0.6 pF at the node
* ------------------------------------------------------------------------------

* 6.29 pF each, 64.7 um sides within the 75 um limit
xc1a   c1     vss  cap_cmim w=64.7u l=64.7u
xc1b   c1     vss  cap_cmim w=64.7u l=64.7u
xc1c   c1     vss  cap_cmim w=64.7u l=64.7u
xc1d   c1     vss  cap_cmim w=64.7u l=64.7u
xc1e   c1     vss  cap_cmim w=64.7u l=64.7u

* 0.26 pF, because C2 is the whole vctrl node. The idle pump (its follower's input
* pairs and the switch junctions), the ring's V-to-I gate and the top route add
* 0.30 to 0.33 pF at tt in the node's fit up to 10 MHz, so the node stays near 0.6 pF.
xc2    vctrl  vss  cap_cmim w=13u l=13u

* ------------------------------------------------------------------------------
* Hold switches
* ------------------------------------------------------------------------------

xinv   hold_bar hold vdd vss  sg13g2_inv_1

* PMOS kept narrow because its drain junction to the n-well leaks about
* 60 pA/um at 125 C into vctrl and C1, so the NMOS carries the preset.

* C1 switch, 450 Ohm at midrail and tt against the 7.4 kOhm vmid source
xhcn   c1     hold     vmid vss  sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xhcp   c1     hold_bar vmid vdd  sg13_lv_pmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* vctrl switch, 3.9 kOhm, sees only C2 and the ring input
xhvn   vctrl  hold     vmid vss  sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xhvp   vctrl  hold_bar vmid vdd  sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

xw_vctrl    vctrl    vss cparasitic c=8f
xw_c1       c1       vss cparasitic c=25f
xw_r1a      r1a      vss cparasitic c=2f
xw_r1b      r1b      vss cparasitic c=2f
xw_r1c      r1c      vss cparasitic c=2f
xw_hold_bar hold_bar vss cparasitic c=10f
xw_vmid     vmid     vss cparasitic c=6f

.ends loop_filter
