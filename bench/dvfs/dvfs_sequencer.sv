// =============================================================================
// dvfs_sequencer.sv : ratio requests from 8 to 16 and back
// =============================================================================

`timescale 1ns / 1ps

module dvfs_sequencer #(
  parameter int FIRST        = 8,
  parameter int LAST         = 16,
  parameter int GUARD_CYCLES = 4,
  parameter int LOCKED_CYCLES = 25
) (
  input  logic       clk_ref, rst_n, locked,
  output logic [4:0] n_target,
  output logic       n_req,
  output logic [4:0] step,
  output logic       done
);

  localparam int STEPS = 2 * (LAST - FIRST);

  logic       rising;
  logic [7:0] timer;

  // Lock from before a request is ignored for a few cycles, because pll_ctrl
  // clears it only once it has taken the request.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      n_target <= 5'(FIRST);
      n_req    <= 1'b0;
      step     <= '0;
      done     <= 1'b0;
      rising   <= 1'b1;
      timer    <= '0;
    end else begin
      n_req <= 1'b0;

      if (done) begin
        timer <= '0;
      end else if (timer < 8'(GUARD_CYCLES)) begin
        timer <= timer + 8'd1;
      end else if (!locked) begin
        timer <= 8'(GUARD_CYCLES);
      end else if (timer < 8'(GUARD_CYCLES + LOCKED_CYCLES - 1)) begin
        timer <= timer + 8'd1;
      end else if (step == 5'(STEPS)) begin
        done <= 1'b1;
      end else begin
        // next ratio, one up or one down
        if (rising && n_target == 5'(LAST)) begin
          rising   <= 1'b0;
          n_target <= n_target - 5'd1;
        end else begin
          n_target <= rising ? n_target + 5'd1 : n_target - 5'd1;
        end
        n_req <= 1'b1;
        step  <= step + 5'd1;
        timer <= '0;
      end
    end

endmodule
