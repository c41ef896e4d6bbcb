// =============================================================================
// tb_reset.sv : pll_ctrl outputs after reset from an unknown state
// =============================================================================

`timescale 1ns / 1ps

module tb_reset;

  logic       clk_ref = 1'b0, rst_n;
  logic [4:0] n_target = 5'd12;
  logic       n_req = 1'b0, cfg_we = 1'b0, fb_stop = 1'b0;
  logic [3:0] cfg_addr = '0, cfg_data = '0;
  logic       fb, up_late, dn_late, gate_closed, ring, clk_out;
  logic [3:0] band, legs, p;
  logic       s, ratio_load, div_rst, hold, preset_lo, preset_hi, cp_en, clk_en, bias_en;
  logic       locked, cal_done, cal_fail;

  pll_ctrl dut (.*);

  loop_model model (.clk_ref, .band, .legs, .p, .s, .ratio_load, .div_rst, .hold,
                    .preset_lo, .preset_hi, .cp_en, .clk_en, .bias_en, .fb_stop, .fb,
                    .up_late, .dn_late, .gate_closed, .ring, .clk_out);

  always #10 clk_ref = ~clk_ref;

  int unknowns = 0, wrong = 0;

  // ---------------------------------------------------------------------------
  // Output checks
  // ---------------------------------------------------------------------------

  task automatic count_unknowns(input string when);
    logic [31:0] outputs;
    outputs = {band, legs, p, s, ratio_load, div_rst, hold, preset_lo, preset_hi, cp_en,
               clk_en, bias_en, locked, cal_done, cal_fail};
    for (int k = 0; k < 32; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknowns++;
    $display("outputs %s: band %b legs %b p %b s %b ratio_load %b div_rst %b hold %b",
             when, band, legs, p, s, ratio_load, div_rst, hold);
    $display("outputs %s: preset_lo %b preset_hi %b cp_en %b", when, preset_lo, preset_hi,
             cp_en);
    $display("outputs %s: clk_en %b bias_en %b locked %b cal_done %b cal_fail %b",
             when, clk_en, bias_en, locked, cal_done, cal_fail);
  endtask

  task automatic expect_reset_values;
    if (band !== 4'd8 || hold !== 1'b1 || preset_lo !== 1'b0 || preset_hi !== 1'b0 ||
        cp_en !== 1'b0 || clk_en !== 1'b0 ||
        locked !== 1'b0 || cal_done !== 1'b0 || cal_fail !== 1'b0 || div_rst !== 1'b1 ||
        bias_en !== 1'b1) begin
      wrong++;
      $display("reset values differ from band 8, hold, div_rst and bias_en high, the rest low");
    end
  endtask

  // ---------------------------------------------------------------------------
  // Power-up with every flop unknown, then a reset while running
  // ---------------------------------------------------------------------------

  initial begin
    for (int b = 0; b < 16; b++) model.band_mhz[b] = 790.0 - 28.0 * b;
    rst_n = 1'b0;
    #(400);
    count_unknowns("in reset");
    expect_reset_values();
    rst_n = 1'b1;
    #(100);
    count_unknowns("after release");
    #(20000);
    rst_n = 1'b0;
    #(400);
    count_unknowns("in a second reset");
    expect_reset_values();
    $display("reset_value_errors = %0d", wrong);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
