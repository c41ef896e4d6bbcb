// ==============================================================================
// loop_filter.va : second-order passive filter with hold preset
// ==============================================================================

`include "disciplines.vams"

module loop_filter(vctrl, vmid, hold, vdd, vss);
  inout vctrl, vmid, vdd, vss;
  input hold;
  electrical vctrl, vmid, hold, vdd, vss;
  electrical c1;

  parameter real r1     = 16.8e3;
  parameter real c1_f   = 31.4e-12;
  // the whole vctrl node, with the pump and ring input wired to it
  parameter real c2_f   = 0.6e-12;
  parameter real r_hold_vctrl = 3.9e3;   // vctrl switch, on
  parameter real r_hold_c1    = 450;     // C1 switch, on
  parameter real r_off        = 1e12;    // either switch, off
  parameter real leak   = 1e-12;         // to vss, keeps both nodes defined at DC

  // A preset of zero or more pins vctrl and C1 at the operating point only.
  parameter real preset = -1;

  real on, g_vctrl, g_c1, pinned;

  analog begin
    on = 0.5 + 0.5*tanh((V(hold, vss) - V(vdd, vss)/2)/0.03);
    g_vctrl = on/r_hold_vctrl + (1 - on)/r_off;
    g_c1    = on/r_hold_c1 + (1 - on)/r_off;

    // R1 and C1 in series, C2 across them
    I(vctrl, c1) <+ V(vctrl, c1)/r1;
    I(c1, vss)   <+ c1_f*ddt(V(c1, vss)) + leak*V(c1, vss);
    I(vctrl, vss) <+ c2_f*ddt(V(vctrl, vss)) + leak*V(vctrl, vss);

    // hold switches to vmid
    I(vctrl, vmid) <+ g_vctrl*V(vctrl, vmid);
    I(c1, vmid)    <+ g_c1*V(c1, vmid);

    // operating-point preset
    pinned = (preset >= 0 && $abstime <= 0) ? 1.0 : 0.0;
    I(vctrl, vss) <+ pinned*(V(vctrl, vss) - preset);
    I(c1, vss)    <+ pinned*(V(c1, vss) - preset);
  end
endmodule
