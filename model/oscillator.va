// ==============================================================================
// oscillator.va : ring oscillator and N divider as one phase integrator
// ==============================================================================

`include "disciplines.vams"
`include "constants.vams"

module oscillator(vctrl, band0, band1, band2, band3, ibias, p0, p1, p2, p3, s, rst,
                  pump_en, fb, phase, shift, vdd, vss);
  input vctrl, band0, band1, band2, band3, p0, p1, p2, p3, s, rst, pump_en, shift;
  inout ibias, vdd, vss;
  output fb, phase;
  electrical vctrl, band0, band1, band2, band3, ibias, p0, p1, p2, p3, s, rst, pump_en;
  electrical fb, phase, shift, vdd, vss;
  electrical phi;

  // ----------------------------------------------------------------------------
  // Tuning curves
  // ----------------------------------------------------------------------------

  // Each band holds ln f (lf) and its slope kappa (kp, 1/V) at five vctrl points
  // from vlow in steps of vstep, which span the tuning window. The curve between
  // them is a cubic Hermite. Outside the window the frequency stays at its end
  // value, so that a ratio the ring can't reach is never locked by the model.
  parameter real vlow  = 0.35;
  parameter real vstep = 0.125;
  parameter real lf0_0 = 20.0, lf0_1 = 20.0, lf0_2 = 20.0, lf0_3 = 20.0, lf0_4 = 20.0;
  parameter real lf1_0 = 20.0, lf1_1 = 20.0, lf1_2 = 20.0, lf1_3 = 20.0, lf1_4 = 20.0;
  parameter real lf2_0 = 20.0, lf2_1 = 20.0, lf2_2 = 20.0, lf2_3 = 20.0, lf2_4 = 20.0;
  parameter real lf3_0 = 20.0, lf3_1 = 20.0, lf3_2 = 20.0, lf3_3 = 20.0, lf3_4 = 20.0;
  parameter real lf4_0 = 20.0, lf4_1 = 20.0, lf4_2 = 20.0, lf4_3 = 20.0, lf4_4 = 20.0;
  parameter real lf5_0 = 20.0, lf5_1 = 20.0, lf5_2 = 20.0, lf5_3 = 20.0, lf5_4 = 20.0;
  parameter real lf6_0 = 20.0, lf6_1 = 20.0, lf6_2 = 20.0, lf6_3 = 20.0, lf6_4 = 20.0;
  parameter real lf7_0 = 20.0, lf7_1 = 20.0, lf7_2 = 20.0, lf7_3 = 20.0, lf7_4 = 20.0;
  parameter real lf8_0 = 20.0, lf8_1 = 20.0, lf8_2 = 20.0, lf8_3 = 20.0, lf8_4 = 20.0;
  parameter real lf9_0 = 20.0, lf9_1 = 20.0, lf9_2 = 20.0, lf9_3 = 20.0, lf9_4 = 20.0;
  parameter real lf10_0 = 20.0, lf10_1 = 20.0, lf10_2 = 20.0, lf10_3 = 20.0, lf10_4 = 20.0;
  parameter real lf11_0 = 20.0, lf11_1 = 20.0, lf11_2 = 20.0, lf11_3 = 20.0, lf11_4 = 20.0;
  parameter real lf12_0 = 20.0, lf12_1 = 20.0, lf12_2 = 20.0, lf12_3 = 20.0, lf12_4 = 20.0;
  parameter real lf13_0 = 20.0, lf13_1 = 20.0, lf13_2 = 20.0, lf13_3 = 20.0, lf13_4 = 20.0;
  parameter real lf14_0 = 20.0, lf14_1 = 20.0, lf14_2 = 20.0, lf14_3 = 20.0, lf14_4 = 20.0;
  parameter real lf15_0 = 20.0, lf15_1 = 20.0, lf15_2 = 20.0, lf15_3 = 20.0, lf15_4 = 20.0;
  parameter real kp0_0 = 0.3, kp0_1 = 0.3, kp0_2 = 0.3, kp0_3 = 0.3, kp0_4 = 0.3;
  parameter real kp1_0 = 0.3, kp1_1 = 0.3, kp1_2 = 0.3, kp1_3 = 0.3, kp1_4 = 0.3;
  parameter real kp2_0 = 0.3, kp2_1 = 0.3, kp2_2 = 0.3, kp2_3 = 0.3, kp2_4 = 0.3;
  parameter real kp3_0 = 0.3, kp3_1 = 0.3, kp3_2 = 0.3, kp3_3 = 0.3, kp3_4 = 0.3;
  parameter real kp4_0 = 0.3, kp4_1 = 0.3, kp4_2 = 0.3, kp4_3 = 0.3, kp4_4 = 0.3;
  parameter real kp5_0 = 0.3, kp5_1 = 0.3, kp5_2 = 0.3, kp5_3 = 0.3, kp5_4 = 0.3;
  parameter real kp6_0 = 0.3, kp6_1 = 0.3, kp6_2 = 0.3, kp6_3 = 0.3, kp6_4 = 0.3;
  parameter real kp7_0 = 0.3, kp7_1 = 0.3, kp7_2 = 0.3, kp7_3 = 0.3, kp7_4 = 0.3;
  parameter real kp8_0 = 0.3, kp8_1 = 0.3, kp8_2 = 0.3, kp8_3 = 0.3, kp8_4 = 0.3;
  parameter real kp9_0 = 0.3, kp9_1 = 0.3, kp9_2 = 0.3, kp9_3 = 0.3, kp9_4 = 0.3;
  parameter real kp10_0 = 0.3, kp10_1 = 0.3, kp10_2 = 0.3, kp10_3 = 0.3, kp10_4 = 0.3;
  parameter real kp11_0 = 0.3, kp11_1 = 0.3, kp11_2 = 0.3, kp11_3 = 0.3, kp11_4 = 0.3;
  parameter real kp12_0 = 0.3, kp12_1 = 0.3, kp12_2 = 0.3, kp12_3 = 0.3, kp12_4 = 0.3;
  parameter real kp13_0 = 0.3, kp13_1 = 0.3, kp13_2 = 0.3, kp13_3 = 0.3, kp13_4 = 0.3;
  parameter real kp14_0 = 0.3, kp14_1 = 0.3, kp14_2 = 0.3, kp14_3 = 0.3, kp14_4 = 0.3;
  parameter real kp15_0 = 0.3, kp15_1 = 0.3, kp15_2 = 0.3, kp15_3 = 0.3, kp15_4 = 0.3;

  // ----------------------------------------------------------------------------
  // Divider, edges and bias load
  // ----------------------------------------------------------------------------

  parameter real latency  = 1.85e-9;  // rst fall to the first fb rise
  parameter real phase0   = 0.0;      // fb phase at t = 0, in fb cycles
  parameter real width    = 0.006;    // fb edge width, fraction of a cycle
  parameter real tref     = 20e-9;    // reference period
  parameter real tfirst   = 10e-9;    // first reference mid-edge
  parameter real finest   = 2e-12;    // time step at an edge
  parameter integer falling = 1;      // steps also shrink towards falling fb edges
  parameter real overlap  = 0.0;      // later edge to the pump pulse end, 0 for none
  parameter real tail     = 40e-12;   // time after an edge or pulse end held at ramp
  parameter real ramp     = 5e-12;    // time step over the pump's 20 ps pulse ramps
  parameter real ibias_vt   = 0.35;
  parameter real ibias_beta = 1e-3;

  // Charge scale of the phase node, so that its currents sit near the circuit's own
  parameter real qscale = 1e-12;

  integer band, ratio, segment;
  real level, x, lf, rate, rst_on, target, pin, vov, to_fb, to_ref, since_fb, since_ref, step;

  analog function real curve;
    input x, l0, l1, l2, l3, l4, k0, k1, k2, k3, k4;
    real x, l0, l1, l2, l3, l4, k0, k1, k2, k3, k4;
    real u, ya, yb, ka, kb, vhigh;
    integer i;
    begin
      vhigh = vlow + 4*vstep;
      if (x <= vlow)
        curve = l0;
      else if (x >= vhigh)
        curve = l4;
      else begin
        i = floor((x - vlow)/vstep);
        if (i > 3) i = 3;
        case (i)
          0: begin ya = l0; yb = l1; ka = k0; kb = k1; end
          1: begin ya = l1; yb = l2; ka = k1; kb = k2; end
          2: begin ya = l2; yb = l3; ka = k2; kb = k3; end
          default: begin ya = l3; yb = l4; ka = k3; kb = k4; end
        endcase
        u = (x - vlow)/vstep - i;
        curve = (2*u*u*u - 3*u*u + 1)*ya + (u*u*u - 2*u*u + u)*vstep*ka
              + (3*u*u - 2*u*u*u)*yb + (u*u*u - u*u)*vstep*kb;
      end
    end
  endfunction

  analog begin
    level = V(vdd, vss)/2;

    // codes
    band  = (V(band0, vss) > level) + 2*(V(band1, vss) > level)
          + 4*(V(band2, vss) > level) + 8*(V(band3, vss) > level);
    ratio = 2*((V(p0, vss) > level) + 2*(V(p1, vss) > level)
          + 4*(V(p2, vss) > level) + 8*(V(p3, vss) > level)) + (V(s, vss) > level);
    if (ratio < 1) ratio = 1;

    // frequency of the selected band
    x = min(max(V(vctrl, vss), 0.0), 2*level);
    if      (band ==  0) lf = curve(x, lf0_0, lf0_1, lf0_2, lf0_3, lf0_4, kp0_0, kp0_1, kp0_2, kp0_3, kp0_4);
    else if (band ==  1) lf = curve(x, lf1_0, lf1_1, lf1_2, lf1_3, lf1_4, kp1_0, kp1_1, kp1_2, kp1_3, kp1_4);
    else if (band ==  2) lf = curve(x, lf2_0, lf2_1, lf2_2, lf2_3, lf2_4, kp2_0, kp2_1, kp2_2, kp2_3, kp2_4);
    else if (band ==  3) lf = curve(x, lf3_0, lf3_1, lf3_2, lf3_3, lf3_4, kp3_0, kp3_1, kp3_2, kp3_3, kp3_4);
    else if (band ==  4) lf = curve(x, lf4_0, lf4_1, lf4_2, lf4_3, lf4_4, kp4_0, kp4_1, kp4_2, kp4_3, kp4_4);
    else if (band ==  5) lf = curve(x, lf5_0, lf5_1, lf5_2, lf5_3, lf5_4, kp5_0, kp5_1, kp5_2, kp5_3, kp5_4);
    else if (band ==  6) lf = curve(x, lf6_0, lf6_1, lf6_2, lf6_3, lf6_4, kp6_0, kp6_1, kp6_2, kp6_3, kp6_4);
    else if (band ==  7) lf = curve(x, lf7_0, lf7_1, lf7_2, lf7_3, lf7_4, kp7_0, kp7_1, kp7_2, kp7_3, kp7_4);
    else if (band ==  8) lf = curve(x, lf8_0, lf8_1, lf8_2, lf8_3, lf8_4, kp8_0, kp8_1, kp8_2, kp8_3, kp8_4);
    else if (band ==  9) lf = curve(x, lf9_0, lf9_1, lf9_2, lf9_3, lf9_4, kp9_0, kp9_1, kp9_2, kp9_3, kp9_4);
    else if (band == 10) lf = curve(x, lf10_0, lf10_1, lf10_2, lf10_3, lf10_4, kp10_0, kp10_1, kp10_2, kp10_3, kp10_4);
    else if (band == 11) lf = curve(x, lf11_0, lf11_1, lf11_2, lf11_3, lf11_4, kp11_0, kp11_1, kp11_2, kp11_3, kp11_4);
    else if (band == 12) lf = curve(x, lf12_0, lf12_1, lf12_2, lf12_3, lf12_4, kp12_0, kp12_1, kp12_2, kp12_3, kp12_4);
    else if (band == 13) lf = curve(x, lf13_0, lf13_1, lf13_2, lf13_3, lf13_4, kp13_0, kp13_1, kp13_2, kp13_3, kp13_4);
    else if (band == 14) lf = curve(x, lf14_0, lf14_1, lf14_2, lf14_3, lf14_4, kp14_0, kp14_1, kp14_2, kp14_3, kp14_4);
    else                 lf = curve(x, lf15_0, lf15_1, lf15_2, lf15_3, lf15_4, kp15_0, kp15_1, kp15_2, kp15_3, kp15_4);
    // shift moves ln f, for supply and temperature drift after calibration
    rate = exp(lf + V(shift, vss))/ratio;

    // phase in fb cycles
    // While rst is high the phase waits one divider latency short of the next fb
    // edge. At the operating point it is pinned at phase0, because the phase node
    // has no DC path of its own.
    rst_on = 0.5 + 0.5*tanh((V(rst, vss) - level)/0.02);
    if ($abstime > 0) begin
      target = 1 - latency*rate;
      pin    = 1e12*rst_on;
    end else begin
      target = rst_on*(1 - latency*rate) + (1 - rst_on)*phase0;
      pin    = 1e12;
    end
    I(phi) <+ qscale*(ddt(V(phi)) - ($abstime > 0 ? (1 - rst_on)*rate : 0.0));
    I(phi) <+ qscale*pin*(V(phi) - target);

    // outputs
    V(fb, vss)    <+ level*(1 + tanh(sin(`M_TWO_PI*V(phi))/width));
    V(phase, vss) <+ V(phi);

    // bias input, a square-law diode
    vov = V(ibias, vss) - ibias_vt;
    I(ibias, vss) <+ 0.5*ibias_beta*(vov > 0 ? vov*vov : 0.0) + 1e-9*V(ibias, vss);

    // edge steps
    // Each step is at most half the time left to the next fb edge or reference
    // edge, so the steps shrink towards an edge and the PFD sees it to within
    // finest. A long step across the falling fb edge stopped transistor runs with
    // a time step too small, so falling edges are approached too where falling is
    // set. Only rising edges reach a behavioural PFD and the logic.
    since_fb  = (V(phi) - floor(V(phi)))/rate;
    since_ref = $abstime - tfirst - tref*floor(($abstime - tfirst)/tref);
    if (falling)
      to_fb = (0.5 - 0.5*(2*V(phi) - floor(2*V(phi))))/rate;
    else
      to_fb = (1 - (V(phi) - floor(V(phi))))/rate;
    to_ref = tref - since_ref;
    step = 0.5*min(to_fb, to_ref);

    // pump pulse steps
    // The behavioural pump's pulses ramp in and out without breakpoints, so the
    // steps are held at ramp for tail after every rising edge, where a pulse starts,
    // and for tail after overlap past it, where the pulse ends if that edge was the
    // later one. The steps halve towards each pulse end as they do towards an edge.
    // While pump_en is low the PFD makes no pulses and the steps are left free.
    if (overlap > 0 && V(pump_en, vss) > level) begin
      if (since_fb < tail || since_ref < tail)
        step = min(step, ramp);
      if (since_fb < overlap)
        step = min(step, 0.5*(overlap - since_fb));
      else if (since_fb < overlap + tail)
        step = min(step, ramp);
      if (since_ref < overlap)
        step = min(step, 0.5*(overlap - since_ref));
      else if (since_ref < overlap + tail)
        step = min(step, ramp);
    end
    $bound_step(max(finest, step));
  end
endmodule
