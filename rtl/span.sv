// =============================================================================
// span.sv : measured tuning span, in-band test and gain reciprocal
// =============================================================================

`timescale 1ns / 1ps

module span (
  input  logic        clk, rst_n,
  input  logic        load,
  input  logic [7:0]  count_low, count_high,
  input  logic [4:0]  ratio,
  input  logic [4:0]  request_ratio,
  output logic        ready,
  output logic [11:0] recip,
  output logic        in_band
);

  `include "leg_table_reset.svh"

  localparam int DIVIDE_STEPS = 17;

  logic [12:0] low_product, high_product, width;
  logic [4:0]  calibrated;
  logic [16:0] quotient;
  logic [12:0] remainder;
  logic [13:0] trial;
  logic [4:0]  step;
  logic        busy;
  logic [12:0] width_next;

  // ---------------------------------------------------------------------------
  // Products at the two taps
  // ---------------------------------------------------------------------------

  // A span that does not rise gives a zero width, which divides to the largest
  // reciprocal, but the sequencer never runs the pump on such a span.
  assign width_next = count_high > count_low ? 13'(count_high - count_low) * 13'(ratio) : '0;

  // ---------------------------------------------------------------------------
  // Reciprocal by restoring division, rounded
  // ---------------------------------------------------------------------------

  assign trial = {remainder, quotient[16]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      low_product  <= '0;
      high_product <= '0;
      width        <= '0;
      calibrated   <= 5'd16;
      quotient     <= '0;
      remainder    <= '0;
      step         <= '0;
      busy         <= 1'b0;
      ready        <= 1'b0;
      recip        <= RECIP_RESET;
    end else if (load) begin
      low_product  <= 13'(count_low) * 13'(ratio);
      high_product <= 13'(count_high) * 13'(ratio);
      width        <= width_next;
      calibrated   <= ratio;
      quotient     <= 17'(SPAN_NUMERATOR) + 17'(width_next >> 1);
      remainder    <= '0;
      step         <= 5'(DIVIDE_STEPS);
      busy         <= 1'b1;
      ready        <= 1'b0;
    end else if (busy) begin
      if (step != 5'd0) begin
        if (trial >= {1'b0, width}) begin
          remainder <= 13'(trial - {1'b0, width});
          quotient  <= {quotient[15:0], 1'b1};
        end else begin
          remainder <= 13'(trial);
          quotient  <= {quotient[15:0], 1'b0};
        end
        step <= step - 5'd1;
      end else begin
        busy  <= 1'b0;
        ready <= 1'b1;
        recip <= |quotient[16:12] ? 12'hfff : quotient[11:0];
      end
    end

  // ---------------------------------------------------------------------------
  // In-band test
  // ---------------------------------------------------------------------------

  // The target 64 x N' must clear each measured product by one count at the
  // calibration ratio, because either count may read one edge high or low.
  logic [13:0] target;

  assign target  = {3'b000, request_ratio, 6'd0};
  assign in_band = target >= 14'(low_product) + 14'(calibrated) &&
                   target + 14'(calibrated) <= 14'(high_product);

endmodule
