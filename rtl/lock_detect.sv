// =============================================================================
// lock_detect.sv : lock and loss-of-lock counters
// =============================================================================

`timescale 1ns / 1ps

module lock_detect (
  input  logic clk, rst_n,
  input  logic enable,
  input  logic clear,
  input  logic up_late, dn_late,
  output logic locked,
  output logic lost
);

  localparam int LOCK_CYCLES = 32;
  localparam int LOSS_CYCLES = 4;
  localparam int FLUSH       = 3;

  logic [1:0] flush_count;
  logic [5:0] good_count;
  logic [2:0] bad_count;
  logic       late;

  assign late = up_late | dn_late;

  // Samples taken before the pump ran, or before a ratio change, are still in
  // the synchronisers, so the first FLUSH cycles are not counted.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      flush_count <= '0;
      good_count  <= '0;
      bad_count   <= '0;
      locked      <= 1'b0;
      lost        <= 1'b0;
    end else if (!enable || clear) begin
      flush_count <= '0;
      good_count  <= '0;
      bad_count   <= '0;
      locked      <= 1'b0;
      lost        <= 1'b0;
    end else if (flush_count != 2'(FLUSH)) begin
      flush_count <= flush_count + 2'd1;
      lost        <= 1'b0;
    end else begin
      lost <= 1'b0;

      if (!locked) begin
        good_count <= late ? '0 : good_count + 6'd1;
        if (!late && good_count == 6'(LOCK_CYCLES - 1)) begin
          locked    <= 1'b1;
          bad_count <= '0;
        end
      end else begin
        bad_count <= late ? bad_count + 3'd1 : '0;
        if (late && bad_count == 3'(LOSS_CYCLES - 1)) begin
          locked     <= 1'b0;
          lost       <= 1'b1;
          good_count <= '0;
        end
      end
    end

endmodule
