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
  output logic       s, ratio_load, div_rst, hold, preset_lo, preset_hi,
  output logic       cp_en, clk_en, bias_en,
  output logic       locked, cal_done, cal_fail);

  // ---------------------------------------------------------------------------
  // Timing
  // ---------------------------------------------------------------------------

  localparam int BIAS_CYCLES   = 64;
  localparam int SETTLE_CYCLES = 8;
  localparam int PRESET_CYCLES = 112;
  localparam int WINDOW_CYCLES = 64;
  localparam int DONE_TIMEOUT  = 32;
  localparam int RELOCK_LIMIT  = 200;
  localparam int BIAS_OFF      = 200;
  localparam logic [7:0]  TARGET      = 8'd64;
  localparam logic [3:0]  RESET_BAND  = 4'd8;
  localparam logic [4:0]  RESET_RATIO = 5'd16;

  typedef enum logic [2:0] {
    BIAS, DRAIN, SETTLE, WINDOW, COLLECT, CENTRE, RUN, FAIL
  } state_t;

  typedef enum logic [1:0] {MID, LOW, HIGH} tap_t;

  state_t      state;
  logic [10:0] timer;
  logic [1:0]  bit_index;
  logic        comparing;
  logic [3:0]  code, trial;
  logic [3:0]  first_band;
  logic [7:0]  first_count;
  tap_t        tap;
  logic        presetting;
  logic [7:0]  search_count, count_low, count_high;
  logic        span_missed, span_load;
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

  logic [3:0]  band_next, legs_next;
  logic [11:0] recip;
  logic        lost, span_ready, in_band;

  span measured (.clk(clk_ref), .rst_n, .load(span_load), .count_low, .count_high,
                 .ratio, .request_ratio, .ready(span_ready), .recip, .in_band);

  leg_table table_legs (.clk(clk_ref), .rst_n, .cfg_we, .cfg_addr, .cfg_data,
                        .band(band_next), .ratio, .recip, .legs(legs_next));

  lock_detect detector (.clk(clk_ref), .rst_n, .enable(cp_en), .clear(clear_lock),
                        .up_late(up_late_sync), .dn_late(dn_late_sync),
                        .locked, .lost);

  // ---------------------------------------------------------------------------
  // Decisions
  // ---------------------------------------------------------------------------

  logic       valid_target, arrived, timed_out, fast;
  logic [7:0] count_now, distance_now, distance_first;
  logic [3:0] chosen_band;
  logic [7:0] chosen_count;
  logic [6:0] settle_limit;
  logic       span_sound, reachable, spanned, end_band;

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

  // A tap read, and the first trial after the loop ran, waits eight time
  // constants of C1 through the hold switch, because vctrl may start VDD/4 away.
  assign settle_limit = (tap != MID || presetting) ? 7'(PRESET_CYCLES - 1)
                                                   : 7'(SETTLE_CYCLES - 1);

  // The vmid count must lie strictly between the tap counts, or a window was
  // misread, for example while fb stopped. The target must clear each tap count
  // by one, as in the in-band test, so a loop started on a reachable span takes
  // a request for its own ratio in band. An end band is kept while the target
  // lies inside its span, tap counts included, because no band lies beyond it.
  assign span_sound = !span_missed && count_low < search_count && search_count < count_high;
  assign reachable  = count_low < TARGET && TARGET < count_high;
  assign spanned    = count_low <= TARGET && TARGET <= count_high;
  assign end_band   = trial == 4'd0 || trial == 4'd15;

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
      tap           <= MID;
      presetting    <= 1'b0;
      search_count  <= '0;
      count_low     <= '0;
      count_high    <= '0;
      span_missed   <= 1'b0;
      span_load     <= 1'b0;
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
      span_load     <= 1'b0;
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
              retried       <= 1'b0;
              ratio         <= request_ratio;
              ratio_changed <= request_ratio != ratio;
            end
            cp_en     <= 1'b0;
            cal_done  <= 1'b0;
            cal_fail  <= 1'b0;
            bit_index   <= 2'd3;
            comparing   <= 1'b0;
            code        <= '0;
            trial       <= RESET_BAND;
            tap         <= MID;
            span_missed <= 1'b0;
            tag         <= ~tag;
            state       <= SETTLE;
          end
        end

        SETTLE:
          if (timer == 11'(settle_limit)) begin
            presetting <= 1'b0;
            window     <= 1'b1;
            state      <= WINDOW;
            timer      <= '0;
          end

        WINDOW:
          if (timer == 11'(WINDOW_CYCLES - 1)) begin
            window <= 1'b0;
            state  <= COLLECT;
            timer  <= '0;
          end

        // successive approximation, the neighbour compared, then the two taps
        COLLECT:
          if (arrived || timed_out) begin
            timer <= '0;
            tag   <= ~tag;
            state <= SETTLE;

            if (tap == LOW) begin
              count_low   <= count_now;
              span_missed <= !arrived;
              tap         <= HIGH;
            end else if (tap == HIGH) begin
              count_high  <= count_now;
              span_missed <= span_missed || !arrived;
              span_load   <= 1'b1;
              tap         <= MID;
              state       <= CENTRE;
            end else if (!comparing) begin
              if (bit_index != 2'd0) begin
                code      <= fast ? trial : code;
                trial     <= (fast ? trial : code) | (4'd1 << (bit_index - 2'd1));
                bit_index <= bit_index - 2'd1;
              end else if (fast && trial == 4'd15) begin
                finish(4'd15, count_now);
              end else begin
                comparing   <= 1'b1;
                first_band  <= trial;
                first_count <= count_now;
                trial       <= fast ? trial + 4'd1 : code;
              end
            end else begin
              finish(chosen_band, chosen_count);
            end
          end

        // vmid preset again while the span divides, then the verdict. A misread
        // span runs the search once more before it fails calibration.
        CENTRE:
          if (timer >= 11'(PRESET_CYCLES - 1) && span_ready) begin
            timer <= '0;
            if (request) begin
              state <= DRAIN;
            end else if (!span_sound || (!reachable && !end_band)) begin
              if (!retried) begin
                retried <= 1'b1;
                state   <= DRAIN;
              end else if (!span_sound) begin
                fail_calibration();
              end else begin
                start_loop();
              end
            end else if (!spanned) begin
              fail_calibration();
            end else begin
              start_loop();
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
              clk_en     <= 1'b0;
              request    <= 1'b1;
              presetting <= 1'b1;
              state      <= DRAIN;
            end
          end else if (lost || timer == 11'(RELOCK_LIMIT - 1)) begin
            clk_en     <= 1'b0;
            presetting <= 1'b1;
            state      <= DRAIN;
          end
        end

        // output off until a new request
        // A request restarts the bias only after BIAS_OFF cycles off. The ring
        // re-arms its start-up bypass from bias_en within nanoseconds, so the
        // wait is margin, and a reset restarts the bias at once.
        FAIL: begin
          retried <= 1'b0;
          if (timer == 11'(BIAS_OFF - 1)) timer <= timer;
          if (request && timer == 11'(BIAS_OFF - 1)) begin
            timer   <= '0;
            bias_en <= 1'b1;
            state   <= BIAS;
          end
        end

        default: state <= BIAS;
      endcase
    end

  // The chosen band's count at vmid is kept, and its span measured next.
  task automatic finish(input logic [3:0] result, input logic [7:0] count);
    comparing    <= 1'b0;
    trial        <= result;
    search_count <= count;
    if (request) state <= DRAIN;
    else         tap   <= LOW;
  endtask

  task automatic fail_calibration;
    timer    <= '0;
    cal_fail <= 1'b1;
    bias_en  <= 1'b0;
    div_rst  <= 1'b1;
    state    <= FAIL;
  endtask

  task automatic start_loop;
    cal_done <= 1'b1;
    cp_en    <= 1'b1;
    state    <= RUN;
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

  // The taps are chosen only inside the span reads, where hold is high, and
  // fall to vmid at once on a reset.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      preset_lo <= 1'b0;
      preset_hi <= 1'b0;
    end else begin
      preset_lo <= tap == LOW;
      preset_hi <= tap == HIGH;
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
