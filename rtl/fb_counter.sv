// =============================================================================
// fb_counter.sv : fb edge counter for the band search
// =============================================================================

`timescale 1ns / 1ps

module fb_counter (
  input  logic       fb, rst_n,
  input  logic       window,
  input  logic       tag,
  output logic [7:0] count,
  output logic       done
);

  logic window_sync, tag_sync, window_seen, tag_seen;

  sync2 window_sync2 (.clk(fb), .rst_n, .d(window), .q(window_sync));
  sync2 tag_sync2    (.clk(fb), .rst_n, .d(tag),    .q(tag_sync));

  // A new tag clears the count even if fb stopped inside the last window, so
  // a resumed fb never adds to a stale count.
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      count       <= '0;
      done        <= 1'b0;
      window_seen <= 1'b0;
      tag_seen    <= 1'b0;
    end else begin
      window_seen <= window_sync;
      if (tag_sync != tag_seen) begin
        tag_seen <= tag_sync;
        count    <= '0;
      end else if (window_sync && count != 8'hff) begin
        count <= count + 8'd1;
      end
      if (window_seen && !window_sync)
        done <= ~done;
    end

endmodule
