// =============================================================================
// sync2.sv : two-flop synchroniser
// =============================================================================

`timescale 1ns / 1ps

module sync2 #(
  parameter logic RESET_VALUE = 1'b0
) (
  input  logic clk, rst_n,
  input  logic d,
  output logic q
);

  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {q, meta} <= {2{RESET_VALUE}};
    else        {q, meta} <= {meta, d};

endmodule
