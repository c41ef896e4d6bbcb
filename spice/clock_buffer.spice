* ==============================================================================
* clock_buffer.spice : synchronised clock gate and output driver
* ==============================================================================

.subckt clock_buffer in clk_en out gate_closed vdd vss

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------

* buf_2 keeps the ring's own load to one small gate
Xin_buf   clk     in              vdd vss              sg13g2_buf_2
Xtie      tie_hi                  vdd vss              sg13g2_tiehi

* ------------------------------------------------------------------------------
* Enable synchroniser
* ------------------------------------------------------------------------------

Xsync1    sync1   sync1_n  clk  clk_en  tie_hi  vdd vss  sg13g2_dfrbp_1
Xsync2    sync2   sync2_n  clk  sync1   tie_hi  vdd vss  sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Glitch-free gate
* ------------------------------------------------------------------------------

* The cell's latch is transparent while clk is low, so sync2 may arrive any time
* within a full period and the gated clock only ever loses or gains whole pulses.
Xgate     gclk    clk  sync2      vdd vss              sg13g2_lgcp_1

* ------------------------------------------------------------------------------
* Gate state
* ------------------------------------------------------------------------------

* held copies sync2 one cycle late, after the latch has acted on it. gate_closed
* rises only once the first pulse has been held back and falls before the first
* pulse passes again.
Xheld     held    held_n   clk  sync2   tie_hi  vdd vss  sg13g2_dfrbp_1
Xclosed   gate_closed  sync2  held    vdd vss          sg13g2_nor2_1

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------

* Taper of two to four per stage from the gate cell's weak output. Three inv_16
* in parallel give 63 ps rise into 200 fF at ss, where two gave 85 ps.
Xdrive1   drive1  gclk            vdd vss              sg13g2_inv_2
Xdrive2   drive2  drive1          vdd vss              sg13g2_inv_4
Xdrive3   drive3  drive2          vdd vss              sg13g2_inv_16
Xdrive4a  out     drive3          vdd vss              sg13g2_inv_16
Xdrive4b  out     drive3          vdd vss              sg13g2_inv_16
Xdrive4c  out     drive3          vdd vss              sg13g2_inv_16

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Xw_clk       clk          vss  cparasitic  c=8f
Xw_tie_hi    tie_hi       vss  cparasitic  c=5f
Xw_clk_en    clk_en       vss  cparasitic  c=2f
Xw_sync1     sync1        vss  cparasitic  c=2f
Xw_sync2     sync2        vss  cparasitic  c=5f
Xw_held      held         vss  cparasitic  c=2f
Xw_gclk      gclk         vss  cparasitic  c=2f
Xw_drive1    drive1       vss  cparasitic  c=2f
Xw_drive2    drive2       vss  cparasitic  c=3f
Xw_drive3    drive3       vss  cparasitic  c=8f
Xw_out       out          vss  cparasitic  c=4f
Xw_closed    gate_closed  vss  cparasitic  c=2f

.ends clock_buffer
