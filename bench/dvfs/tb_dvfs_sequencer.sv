// =============================================================================
// tb_dvfs_sequencer.sv : sequencer against a stand-in lock
// =============================================================================

`timescale 1ns / 1ps

module tb_dvfs_sequencer;

  logic       clk_ref = 1'b0, rst_n = 1'b0, locked = 1'b0;
  logic [4:0] n_target, step;
  logic       n_req, done;

  dvfs_sequencer sequencer (.clk_ref, .rst_n, .locked, .n_target, .n_req, .step, .done);

  always #10 clk_ref = ~clk_ref;

  // lock cleared two cycles after each request and declared again 30 cycles later,
  // except that the fourth request is first answered by a lock that drops again
  int requests = 0;
  initial begin
    #35 rst_n = 1'b1;
    #500 locked = 1'b1;
    forever begin
      do @(posedge clk_ref); while (!n_req);
      requests++;
      $display("request %0d at %0.0f ns: N = %0d", requests, $realtime, n_target);
      repeat (2) @(posedge clk_ref);
      locked = 1'b0;
      if (requests == 4) begin
        repeat (10) @(posedge clk_ref);
        locked = 1'b1;
        repeat (5) @(posedge clk_ref);
        locked = 1'b0;
      end
      repeat (30) @(posedge clk_ref);
      locked = 1'b1;
    end
  end

  initial begin
    #40000;
    $display("done %0b after %0d requests", done, requests);
    $finish;
  end

endmodule
