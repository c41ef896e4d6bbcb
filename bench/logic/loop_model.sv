// =============================================================================
// loop_model.sv : behavioural ring, divider, PFD, pump, filter and gate
// =============================================================================

`timescale 1ns / 1ps

module loop_model (
  input  logic       clk_ref,
  input  logic [3:0] band, legs, p,
  input  logic       s, ratio_load, div_rst, hold, preset_lo, preset_hi,
  input  logic       cp_en, clk_en, bias_en,
  input  logic       fb_stop,
  output logic       fb, up_late, dn_late, gate_closed,
  output logic       ring, clk_out
);

  // ---------------------------------------------------------------------------
  // Parameters, set by the testbench before reset
  // ---------------------------------------------------------------------------

  localparam real STEP_NS    = 0.05;
  localparam real ICP_UNIT   = 2.0e-6;
  localparam real R1         = 24.0e3;
  localparam real C1         = 22.0e-12;
  localparam real VDD        = 1.2;
  localparam real PFD_RESET  = 0.35;
  localparam real PRESET_TAU = 200.0;   // C1 through the hold switch and the tap's source

  real band_mhz [16];
  real scale     = 1.0;
  real kappa     = 0.3;
  real vmid      = 0.6;
  real late_ns   = 0.66;
  real start_ns  = 0.0;
  bit  late_stuck = 1'b0;

  // ---------------------------------------------------------------------------
  // Pump charge between steps
  // ---------------------------------------------------------------------------

  logic up, dn;
  real  current, charge, segment_start;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    current = 0.0;
    charge = 0.0;
    segment_start = 0.0;
  end

  always @(up or dn or cp_en or legs) begin
    charge        = charge + current * ($realtime - segment_start);
    segment_start = $realtime;
    current       = (cp_en === 1'b1) ? ICP_UNIT * legs * (real'(up) - real'(dn)) : 0.0;
  end

  // ---------------------------------------------------------------------------
  // Filter and ring phase
  // ---------------------------------------------------------------------------

  real  vc1, vctrl, frequency_mhz, phase, next_half, last_phase, fraction, level;
  logic ring_state;

  // A ring with an unknown band code still runs, so the model takes the
  // slowest band until the code is known.
  function automatic real band_frequency(input logic [3:0] code);
    if ((^code) === 1'bx) return band_mhz[15];
    return band_mhz[code];
  endfunction

  initial begin
    vc1        = 0.6;
    vctrl      = 0.6;
    phase      = 0.0;
    next_half  = 0.5;
    ring_state = 1'b0;
    ring       = 1'b0;
    frequency_mhz = 0.0;

    // start_ns is written by the testbench at time zero, so it is read later.
    #(1.0);
    #(start_ns);
    $display("note ring starts at %0.3f ns", $realtime);
    forever begin
      #(STEP_NS);
      charge        = charge + current * ($realtime - segment_start);
      segment_start = $realtime;
      level = (preset_lo === 1'b1) ? 0.375 * VDD : (preset_hi === 1'b1) ? 0.625 * VDD : vmid;
      if (hold !== 1'b0) vc1 = vc1 + (level - vc1) * (1.0 - $exp(-STEP_NS / PRESET_TAU));
      else               vc1 = vc1 + charge * 1.0e-9 / C1;
      vctrl  = vc1 + R1 * charge / STEP_NS;
      charge = 0.0;
      if (vctrl < 0.0) vctrl = 0.0;
      if (vctrl > VDD) vctrl = VDD;
      if (vc1 < 0.0)   vc1 = 0.0;
      if (vc1 > VDD)   vc1 = VDD;

      // The ring runs at its band's frequency as soon as bias_en is high. The
      // netlist re-arms its start-up bypass during any time with the bias off,
      // so a restart after a short time off needs no wait here either.
      frequency_mhz = (bias_en === 1'b1)
                      ? band_frequency(band) * scale * $exp(kappa * (vctrl - vmid)) : 0.0;
      last_phase = phase;
      phase      = phase + frequency_mhz * 1.0e-3 * STEP_NS;
      if (phase >= next_half) begin
        fraction   = (next_half - last_phase) / (phase - last_phase);
        ring_state = ~ring_state;
        ring      <= #(fraction * STEP_NS) ring_state;
        next_half  = next_half + 0.5;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Divider, loading P and S at a reload after the toggle
  // ---------------------------------------------------------------------------

  logic [4:0] remaining, active_ratio;
  logic [1:0] load_sync;
  logic       load_seen, divided;

  always @(posedge ring or posedge div_rst)
    if (div_rst) begin
      remaining    <= 5'd0;
      divided      <= 1'b0;
      active_ratio <= {p, s};
      load_sync    <= {2{ratio_load}};
      load_seen    <= ratio_load;
    end else begin
      load_sync <= {load_sync[0], ratio_load};
      if (remaining <= 5'd1) begin
        if (load_sync[1] != load_seen) begin
          active_ratio <= {p, s};
          load_seen    <= load_sync[1];
          remaining    <= {p, s};
        end else begin
          remaining <= active_ratio;
        end
        divided <= 1'b1;
      end else begin
        remaining <= remaining - 5'd1;
        if (remaining - 5'd1 == {1'b0, active_ratio[4:1]}) divided <= 1'b0;
      end
    end

  assign fb = divided & !fb_stop;

  // ---------------------------------------------------------------------------
  // PFD and late samplers
  // ---------------------------------------------------------------------------

  always @(posedge clk_ref) if (cp_en === 1'b1) up = 1'b1;
  always @(posedge fb)      if (cp_en === 1'b1) dn = 1'b1;
  always @(negedge cp_en) begin
    up = 1'b0;
    dn = 1'b0;
  end
  always @(up or dn)
    if (up && dn) begin
      #(PFD_RESET);
      up = 1'b0;
      dn = 1'b0;
    end

  initial begin
    up_late = 1'b0;
    dn_late = 1'b0;
  end
  always @(posedge clk_ref) begin
    #(late_ns);
    up_late = up | late_stuck;
  end
  always @(posedge fb) begin
    #(late_ns);
    dn_late = dn;
  end

  // ---------------------------------------------------------------------------
  // Output gate, flops unknown until flushed by the ring
  // ---------------------------------------------------------------------------

  logic sync1, sync2, sync3, enable_latch;

  always @(posedge ring) begin
    sync1 <= clk_en;
    sync2 <= sync1;
    sync3 <= sync2;
  end

  always @(ring or sync2) if (!ring) enable_latch = sync2;

  assign clk_out     = ring & (enable_latch === 1'b1);
  assign gate_closed = !(sync2 | sync3);

endmodule
