* ==============================================================================
* pfd.spice : tri-state phase-frequency detector with lock samplers
* ==============================================================================

.subckt pfd ref fb en up dn up_late dn_late vdd vss

* ------------------------------------------------------------------------------
* Phase flip-flops
* ------------------------------------------------------------------------------

Xtie      d_high  vdd vss                           sg13g2_tiehi
Xff_up    q_up    qn_up  ref  d_high  rst_b vdd vss  sg13g2_dfrbp_1
Xff_dn    q_dn    qn_dn  fb   d_high  rst_b vdd vss  sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Reset path
* ------------------------------------------------------------------------------

* The inverter delays the release of reset so that the slower flop has cleared
* before the faster one ends it. The overlap is 0.46 ns at tt, most of it the flop's
* reset-to-Q of 244 ps (table delay_cells_tt).
Xrst_nand both_n  q_up  q_dn  vdd vss               sg13g2_nand2_1
Xrst_inv  both    both_n      vdd vss               sg13g2_inv_1
Xrst_gate rst_b   both    en  vdd vss               sg13g2_nor2b_1

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

* buf_2 keeps the pump's four inverter inputs and the route off the reset loop
Xbuf_up   up      q_up        vdd vss               sg13g2_buf_2
Xbuf_dn   dn      q_dn        vdd vss               sg13g2_buf_2

* ------------------------------------------------------------------------------
* Lock samplers
* ------------------------------------------------------------------------------

* four dlygate4sd3 give td = 1.42 ns at tt, 3.1 overlaps at tt, ss and ff
Xref_dl1  ref_d1   ref        vdd vss               sg13g2_dlygate4sd3_1
Xref_dl2  ref_d2   ref_d1     vdd vss               sg13g2_dlygate4sd3_1
Xref_dl3  ref_d3   ref_d2     vdd vss               sg13g2_dlygate4sd3_1
Xref_dl4  ref_late ref_d3     vdd vss               sg13g2_dlygate4sd3_1
Xfb_dl1   fb_d1    fb         vdd vss               sg13g2_dlygate4sd3_1
Xfb_dl2   fb_d2    fb_d1      vdd vss               sg13g2_dlygate4sd3_1
Xfb_dl3   fb_d3    fb_d2      vdd vss               sg13g2_dlygate4sd3_1
Xfb_dl4   fb_late  fb_d3      vdd vss               sg13g2_dlygate4sd3_1

Xlate_up  up_late qn_late_up ref_late q_up  en vdd vss  sg13g2_dfrbp_1
Xlate_dn  dn_late qn_late_dn fb_late  q_dn  en vdd vss  sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Xw_ref       ref       vss  cparasitic  c=3f
Xw_fb        fb        vss  cparasitic  c=3f
Xw_en        en        vss  cparasitic  c=7f
Xw_d_high    d_high    vss  cparasitic  c=4f
Xw_q_up      q_up      vss  cparasitic  c=5f
Xw_q_dn      q_dn      vss  cparasitic  c=5f
Xw_both_n    both_n    vss  cparasitic  c=1.4f
Xw_both      both      vss  cparasitic  c=1.4f
Xw_rst_b     rst_b     vss  cparasitic  c=5f
Xw_up        up        vss  cparasitic  c=2f
Xw_dn        dn        vss  cparasitic  c=2f
Xw_ref_d1    ref_d1    vss  cparasitic  c=1.4f
Xw_ref_d2    ref_d2    vss  cparasitic  c=1.4f
Xw_ref_d3    ref_d3    vss  cparasitic  c=1.4f
Xw_ref_late  ref_late  vss  cparasitic  c=2f
Xw_fb_d1     fb_d1     vss  cparasitic  c=1.4f
Xw_fb_d2     fb_d2     vss  cparasitic  c=1.4f
Xw_fb_d3     fb_d3     vss  cparasitic  c=1.4f
Xw_fb_late   fb_late   vss  cparasitic  c=2f
Xw_up_late   up_late   vss  cparasitic  c=2f
Xw_dn_late   dn_late   vss  cparasitic  c=2f

.ends pfd
