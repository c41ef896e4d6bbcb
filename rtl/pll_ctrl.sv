// =============================================================================
// pll_ctrl.sv : start-up, band search, lock and ratio control
// =============================================================================

`timescale 1ns / 1ps

module pll_ctrl (
  input  logic       clk_ref, rst_n,
  input  logic [4:0] n_target,   input logic n_req,
  input  logic       fb, up_late, dn_late, gate_closed,
  input  logic       cfg_we,     input logic [3:0] cfg_addr, cfg_data,
  output logic [3:0] band, legs, p,
  output logic       s, ratio_load, div_rst, hold, cp_en, clk_en, bias_en,
  output logic       locked, cal_done, cal_fail);

  // ---------------------------------------------------------------------------
  // Timing
  // ---------------------------------------------------------------------------

  localparam int BIAS_CYCLES   = 64;
  localparam int SETTLE_CYCLES = 8;
  localparam int WINDOW_CYCLES = 64;
  localparam int DONE_TIMEOUT  = 32;
  localparam int RELOCK_LIMIT  = 1024;
  localparam logic [7:0]  TARGET      = 8'd64;
  localparam logic [3:0]  RESET_BAND  = 4'd8;
  localparam logic [4:0]  RESET_RATIO = 5'd16;

  typedef enum logic [2:0] {
    BIAS, DRAIN, SETTLE, WINDOW, COLLECT, RUN, FAIL
  } state_t;

  state_t      state;
  logic [10:0] timer;
  logic [1:0]  bit_index;
  logic        comparing;
  logic [3:0]  code, trial;
  logic [3:0]  first_band;
  logic [7:0]  first_count;
  logic [12:0] band_product;
  logic [4:0]  ratio;
  logic        ratio_changed;
  logic        request;
  logic [4:0]  request_ratio;
  logic        window, tag;
  logic        codes_pending;
  logic        clear_lock;
  logic        retried;

  // ---------------------------------------------------------------------------
  // Synchronisers
  // ---------------------------------------------------------------------------

  logic up_late_sync, dn_late_sync, gate_sync, done_sync, done_seen;
  logic [7:0] fb_count;
  logic       fb_done;

  sync2 up_sync2   (.clk(clk_ref), .rst_n, .d(up_late), .q(up_late_sync));
  sync2 dn_sync2   (.clk(clk_ref), .rst_n, .d(dn_late), .q(dn_late_sync));
  sync2 done_sync2 (.clk(clk_ref), .rst_n, .d(fb_done), .q(done_sync));

  // The gate synchroniser is kept out of reset, because a reset while running
  // must still see the gate close before the codes change.
  sync2 gate_sync2 (.clk(clk_ref), .rst_n(1'b1), .d(gate_closed), .q(gate_sync));

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) done_seen <= 1'b0;
    else        done_seen <= done_sync;

  fb_counter counter (.fb, .rst_n, .window, .tag, .count(fb_count), .done(fb_done));

  // ---------------------------------------------------------------------------
  // Leg table and lock detector
  // ---------------------------------------------------------------------------

  logic [3:0] band_next, legs_next, half_width;
  logic       lost;

  leg_table table_legs (.clk(clk_ref), .rst_n, .cfg_we, .cfg_addr, .cfg_data,
                        .band(band_next), .ratio, .legs(legs_next), .half_width);

  lock_detect detector (.clk(clk_ref), .rst_n, .enable(cp_en), .clear(clear_lock),
                        .up_late(up_late_sync), .dn_late(dn_late_sync),
                        .locked, .lost);

  // ---------------------------------------------------------------------------
  // Decisions
  // ---------------------------------------------------------------------------

  `include "leg_table_reset.svh"

  logic       valid_target, arrived, timed_out, fast;
  logic [7:0] count_now, distance_now, distance_first;
  logic [3:0] chosen_band;
  logic [7:0] chosen_count;
  logic       chosen_fails;
  logic [3:0] chosen_half;
  logic       in_band;
  logic [12:0] target_product, margin_product;

  assign valid_target = n_target >= 5'd8 && n_target <= 5'd16;
  assign arrived      = state == COLLECT && done_sync != done_seen;
  assign timed_out    = state == COLLECT && timer == 11'(DONE_TIMEOUT - 1);

  // A window that closes with no fb edge never sends its done toggle, and it
  // reads as zero, so a stopped divider looks slow.
  assign count_now = arrived ? fb_count : 8'd0;
  assign fast      = count_now > TARGET;

  assign distance_now   = count_now > TARGET ? count_now - TARGET : TARGET - count_now;
  assign distance_first = first_count > TARGET ? first_count - TARGET : TARGET - first_count;

  // Ties keep the faster band, so a dead divider that reads zero in both
  // trials ends on band 0 and fails.
  always_comb
    if (distance_now < distance_first ||
        (distance_now == distance_first && trial < first_band)) begin
      chosen_band  = trial;
      chosen_count = count_now;
    end else begin
      chosen_band  = first_band;
      chosen_count = first_count;
    end

  // An end band is kept while its count lies within its half-width of the
  // target, so the loop can still lock inside the tuning window.
  assign chosen_half  = band_half_width(chosen_band);
  assign chosen_fails = (chosen_band == 4'd15 && chosen_count > TARGET + 8'(chosen_half)) ||
                        (chosen_band == 4'd0  && chosen_count < TARGET - 8'(chosen_half));

  // Predicted count for a new ratio is band_product / N, compared without a divider.
  assign target_product = 13'(TARGET) * 13'(request_ratio);
  assign margin_product = 13'(half_width) * 13'(request_ratio);
  assign in_band = (band_product >= target_product ? band_product - target_product
                                                   : target_product - band_product)
                   <= margin_product;

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      state         <= BIAS;
      timer         <= '0;
      bit_index     <= 2'd3;
      comparing     <= 1'b0;
      code          <= '0;
      trial         <= RESET_BAND;
      first_band    <= '0;
      first_count   <= '0;
      band_product  <= '0;
      ratio         <= RESET_RATIO;
      ratio_changed <= 1'b0;
      request       <= 1'b0;
      request_ratio <= RESET_RATIO;
      window        <= 1'b0;
      tag           <= 1'b0;
      clear_lock    <= 1'b0;
      retried       <= 1'b0;
      cp_en         <= 1'b0;
      clk_en        <= 1'b0;
      bias_en       <= 1'b1;
      div_rst       <= 1'b1;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
    end else begin
      ratio_changed <= 1'b0;
      clear_lock    <= 1'b0;
      timer         <= timer + 11'd1;

      if (n_req && valid_target) begin
        request       <= 1'b1;
        request_ratio <= n_target;
      end

      case (state)

        // bias start, then the first search at the requested ratio
        BIAS: begin
          bias_en <= 1'b1;
          div_rst <= 1'b1;
          if (codes_pending) begin
            timer <= '0;
          end else if (timer == 11'(BIAS_CYCLES - 1)) begin
            div_rst <= 1'b0;
            if (!(n_req && valid_target) && !request && valid_target) begin
              ratio         <= n_target;
              ratio_changed <= n_target != ratio;
            end
            state <= DRAIN;
            timer <= '0;
          end
        end

        // output gated before any code moves, lock cleared ahead of cp_en so
        // that locked never outlasts the pump
        DRAIN: begin
          clk_en     <= 1'b0;
          clear_lock <= 1'b1;
          timer      <= '0;
          if (gate_sync && !clk_en) begin
            if (request && !(n_req && valid_target)) begin
              request       <= 1'b0;
              ratio         <= request_ratio;
              ratio_changed <= request_ratio != ratio;
            end
            cp_en     <= 1'b0;
            cal_done  <= 1'b0;
            cal_fail  <= 1'b0;
            bit_index <= 2'd3;
            comparing <= 1'b0;
            code      <= '0;
            trial     <= RESET_BAND;
            tag       <= ~tag;
            state     <= SETTLE;
          end
        end

        SETTLE:
          if (timer == 11'(SETTLE_CYCLES - 1)) begin
            window <= 1'b1;
            state  <= WINDOW;
            timer  <= '0;
          end

        WINDOW:
          if (timer == 11'(WINDOW_CYCLES - 1)) begin
            window <= 1'b0;
            state  <= COLLECT;
            timer  <= '0;
          end

        // successive approximation, then the neighbour compared
        COLLECT:
          if (arrived || timed_out) begin
            timer <= '0;
            tag   <= ~tag;
            state <= SETTLE;

            if (!comparing) begin
              if (bit_index != 2'd0) begin
                code      <= fast ? trial : code;
                trial     <= (fast ? trial : code) | (4'd1 << (bit_index - 2'd1));
                bit_index <= bit_index - 2'd1;
              end else if (fast && trial == 4'd15) begin
                finish(4'd15, count_now, count_now > TARGET + 8'(band_half_width(4'd15)));
              end else begin
                comparing   <= 1'b1;
                first_band  <= trial;
                first_count <= count_now;
                trial       <= fast ? trial + 4'd1 : code;
              end
            end else begin
              finish(chosen_band, chosen_count, chosen_fails);
            end
          end

        // pump running, output enabled at the first lock
        RUN: begin
          retried <= 1'b0;
          if (locked) begin
            clk_en <= 1'b1;
            timer  <= '0;
          end

          if (request) begin
            request <= 1'b0;
            timer   <= '0;
            if (in_band) begin
              ratio         <= request_ratio;
              ratio_changed <= request_ratio != ratio;
              clear_lock    <= 1'b1;
            end else begin
              clk_en <= 1'b0;
              request <= 1'b1;
              state   <= DRAIN;
            end
          end else if (lost || timer == 11'(RELOCK_LIMIT - 1)) begin
            clk_en <= 1'b0;
            state  <= DRAIN;
          end
        end

        // output off until a new request
        FAIL: begin
          timer   <= '0;
          retried <= 1'b0;
          if (request) begin
            bias_en <= 1'b1;
            state   <= BIAS;
          end
        end

        default: state <= BIAS;
      endcase
    end

  // An inner band beyond its half-width means a trial was misread, for example
  // while fb stopped, so the search runs once more before the band is taken.
  task automatic finish(input logic [3:0] result, input logic [7:0] count,
                        input logic failed);
    logic [7:0] half;
    half      = 8'(band_half_width(result));
    comparing <= 1'b0;
    trial     <= result;
    if (request) begin
      state <= DRAIN;
    end else if (!retried && result != 4'd0 && result != 4'd15 &&
                 (count > TARGET + half || count < TARGET - half)) begin
      retried <= 1'b1;
      state   <= DRAIN;
    end else if (failed) begin
      cal_fail <= 1'b1;
      bias_en  <= 1'b0;
      div_rst  <= 1'b1;
      state    <= FAIL;
    end else begin
      cal_done     <= 1'b1;
      cp_en        <= 1'b1;
      band_product <= 13'(count) * 13'(ratio);
      state        <= RUN;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Analog codes
  // ---------------------------------------------------------------------------

  // band, legs and hold have no asynchronous reset. After a reset they keep
  // their value until the gate is seen closed, so the tile never receives a
  // clock from a band that moved under it.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)                      codes_pending <= 1'b1;
    else if (gate_sync && !clk_en)   codes_pending <= 1'b0;

  assign band_next = codes_pending ? RESET_BAND : trial;

  always_ff @(posedge clk_ref)
    if (codes_pending) begin
      if (gate_sync && !clk_en) begin
        band <= RESET_BAND;
        legs <= legs_next;
        hold <= 1'b1;
      end
    end else if (state != DRAIN) begin
      band <= band_next;
      legs <= legs_next;
      hold <= !(state == RUN);
    end

  // ---------------------------------------------------------------------------
  // Ratio
  // ---------------------------------------------------------------------------

  assign p = ratio[4:1];
  assign s = ratio[0];

  // P and S settle one cycle before the toggle that tells the divider to load them.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)             ratio_load <= 1'b0;
    else if (ratio_changed) ratio_load <= ~ratio_load;

endmodule
