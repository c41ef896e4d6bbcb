// =============================================================================
// leg_table.sv : pump leg codes from the base, ratio and span
// =============================================================================

`timescale 1ns / 1ps

module leg_table (
  input  logic        clk, rst_n,
  input  logic        cfg_we,
  input  logic [3:0]  cfg_addr, cfg_data,
  input  logic [3:0]  band,
  input  logic [4:0]  ratio,
  input  logic [11:0] recip,
  output logic [3:0]  legs
);

  `include "leg_table_reset.svh"

  logic [3:0]  base [16];
  logic [21:0] product;
  logic [9:0]  code;

  // -------------------------------------------------------------------------
  // Writable base codes
  // -------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int b = 0; b < 16; b++)
        base[b] <= leg_base_reset(4'(b));
    end else if (cfg_we) begin
      base[cfg_addr] <= cfg_data;
    end

  // -------------------------------------------------------------------------
  // Base x N over the measured span
  // -------------------------------------------------------------------------

  assign product = 22'(base[band]) * 22'(ratio) * 22'(recip) + 22'(1 << (RECIP_SHIFT - 1));
  assign code    = 10'(product >> RECIP_SHIFT);

  assign legs = code < 10'd1  ? 4'd1  :
                code > 10'd15 ? 4'd15 : code[3:0];

endmodule
