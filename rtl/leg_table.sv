// =============================================================================
// leg_table.sv : pump leg codes by band and ratio
// =============================================================================

`timescale 1ns / 1ps

module leg_table (
  input  logic       clk, rst_n,
  input  logic       cfg_we,
  input  logic [3:0] cfg_addr, cfg_data,
  input  logic [3:0] band,
  input  logic [4:0] ratio,
  output logic [3:0] legs,
  output logic [3:0] half_width
);

  `include "leg_table_reset.svh"

  logic [3:0]  base [16];
  logic [7:0]  code;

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
  // Scale by N over the band's own ratio at vmid
  // -------------------------------------------------------------------------

  assign code = 8'((18'(base[band]) * 18'(ratio) * 18'(band_recip(band)) + 18'd512) >> 10);

  assign legs = code < 8'd1  ? 4'd1  :
                code > 8'd15 ? 4'd15 : code[3:0];

  assign half_width = band_half_width(band);

endmodule
