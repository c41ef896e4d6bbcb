// =============================================================================
// tb_pll_ctrl.sv : self-checking pll_ctrl testbench around the loop model
// =============================================================================

`timescale 1ns / 1ps

module tb_pll_ctrl;

  // ---------------------------------------------------------------------------
  // Design and model
  // ---------------------------------------------------------------------------

  logic       clk_ref = 1'b0, rst_n;
  logic [4:0] n_target = 5'd8;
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

  // ---------------------------------------------------------------------------
  // Case parameters
  // ---------------------------------------------------------------------------

  string scenario, name;
  int    n1 = 8, n2 = 8, n3 = 8, expect_band = -1, phase_eighths = 0;
  int    walk [$];
  real   scale = 1.0, scale2 = 1.0, stop_from_us = 0.0, stop_to_us = 0.0;
  int    failures = 0;

  task automatic check(input string what, input bit ok, input string detail = "");
    $display("check %s %s %s", what, ok ? "pass" : "FAIL", detail);
    if (!ok) failures++;
  endtask

  task automatic read_parameters;
    real value;
    int  value_count;
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario");
    if (!$value$plusargs("case=%s", name)) name = scenario;
    for (int b = 0; b < 16; b++) begin
      if (!$value$plusargs($sformatf("f%0d=%%f", b), value))
        $fatal(1, "no band frequency f%0d", b);
      model.band_mhz[b] = value;
    end
    void'($value$plusargs("scale=%f", scale));
    void'($value$plusargs("scale2=%f", scale2));
    if ($value$plusargs("kappa=%f", value)) model.kappa = value;
    if ($value$plusargs("late_ns=%f", value)) model.late_ns = value;
    void'($value$plusargs("n1=%d", n1));
    void'($value$plusargs("n2=%d", n2));
    void'($value$plusargs("n3=%d", n3));
    void'($value$plusargs("expect_band=%d", expect_band));
    void'($value$plusargs("phase=%d", phase_eighths));
    void'($value$plusargs("stop_from_us=%f", stop_from_us));
    void'($value$plusargs("stop_to_us=%f", stop_to_us));
    if ($value$plusargs("walk_count=%d", value_count))
      for (int k = 0; k < value_count; k++) begin
        int n;
        if (!$value$plusargs($sformatf("w%0d=%%d", k), n)) $fatal(1, "no walk step w%0d", k);
        walk.push_back(n);
      end
    model.scale    = scale;
    model.start_ns = 20.0 * phase_eighths / 8.0 + 2.0;
  endtask

  // ---------------------------------------------------------------------------
  // Expected band and count
  // ---------------------------------------------------------------------------

  function automatic real expected_count(input int b, input int n);
    return 64.0 * model.band_mhz[b] * model.scale / (n * 50.0);
  endfunction

  // Bands whose count at vmid lies within one count of the nearest, because a
  // 64-cycle window reads either side of a fractional count.
  function automatic bit band_ok(input int b, input int n);
    real best = 1.0e9;
    for (int k = 0; k < 16; k++)
      if ($abs(expected_count(k, n) - 64.0) < best) best = $abs(expected_count(k, n) - 64.0);
    return $abs(expected_count(b, n) - 64.0) <= best + 1.0;
  endfunction

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------

  int  code_moves_open = 0, count_misses = 0, count_reads = 0, enable_rises = 0;
  bit  fb_was_stopped = 1'b0;

  always @(band or hold)
    if ($realtime > 1.0 && gate_closed !== 1'b1) begin
      code_moves_open++;
      $display("note band %0d hold %0b changed with the gate open at %0.1f ns",
               band, hold, $realtime);
    end

  always @(posedge clk_en) enable_rises++;

  int fail_rises = 0;
  always @(posedge cal_fail) fail_rises++;

  int preset_misuse = 0;
  always @(posedge clk_ref)
    if ((preset_lo === 1'b1 || preset_hi === 1'b1) && (hold !== 1'b1 || (preset_lo && preset_hi)))
      preset_misuse++;

  int timeouts = 0;
  always @(posedge clk_ref) if (dut.timed_out && !dut.arrived) timeouts++;

  always @(posedge fb_stop) fb_was_stopped = 1'b1;
  always @(posedge dut.window) fb_was_stopped = fb_stop;

  // A span read runs at a tap, VDD/8 either side of vmid.
  always @(posedge clk_ref)
    if (dut.arrived && !fb_was_stopped) begin
      real expected, offset;
      offset   = preset_lo ? -0.15 : preset_hi ? 0.15 : 0.0;
      expected = expected_count(dut.trial, dut.ratio) * $exp(model.kappa * offset);
      count_reads++;
      if ($abs(real'(dut.fb_count) - expected) > 1.5) begin
        count_misses++;
        $display("note band %0d read %0d against %0.2f", dut.trial, dut.fb_count, expected);
      end
    end

  // lock held off while the pump is disabled, and for 32 fresh samples after
  int locked_disabled = 0, cycles_enabled = 0;
  always @(posedge clk_ref) begin
    cycles_enabled = cp_en ? cycles_enabled + 1 : 0;
    if (locked === 1'b1 && (cp_en !== 1'b1 || cycles_enabled < 32)) locked_disabled++;
  end

  // output periods, a gap with the gate shut ends the run of periods
  real last_edge = -1.0, shortest = 1.0e9, longest_frequency = 0.0;
  bit  watching = 1'b0;

  always @(posedge clk_out) begin
    if (last_edge > 0.0 && watching) begin
      if ($realtime - last_edge < shortest) shortest = $realtime - last_edge;
    end
    last_edge = $realtime;
  end
  always @(posedge gate_closed) last_edge = -1.0;
  always @(posedge clk_en) watching = 1'b0;

  task automatic watch_periods;
    shortest  = 1.0e9;
    watching  = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Steps
  // ---------------------------------------------------------------------------

  task automatic start(input int n);
    n_target = 5'(n);
    rst_n = 1'b0;
    #(95);
    rst_n = 1'b1;
  endtask

  task automatic request(input int n);
    @(negedge clk_ref);
    n_target = 5'(n);
    n_req    = 1'b1;
    @(negedge clk_ref);
    n_req    = 1'b0;
  endtask

  task automatic wait_output(input real limit_us, output real taken_us);
    real begin_ns;
    begin_ns = $realtime;
    while (!(clk_en && locked) && $realtime - begin_ns < limit_us * 1000.0) @(posedge clk_ref);
    taken_us = ($realtime - begin_ns) / 1000.0;
  endtask

  task automatic expect_running(input int n, input string label, input int kept = -1);
    check({label, "_locked"}, locked === 1'b1 && clk_en === 1'b1 && cal_done === 1'b1 &&
          cal_fail === 1'b0,
          $sformatf("locked %b clk_en %b cal_done %b cal_fail %b", locked, clk_en,
                    cal_done, cal_fail));
    check({label, "_ratio"}, {p, s} == 5'(n), $sformatf("N = %0d", {p, s}));
    if (kept >= 0)
      check({label, "_band"}, band == 4'(kept), $sformatf("band %0d kept from %0d", band, kept));
    else if (expect_band >= 0)
      check({label, "_band"}, band == 4'(expect_band), $sformatf("band %0d", band));
    else
      check({label, "_band"}, band_ok(band, n),
            $sformatf("band %0d, count at vmid %0.2f", band, expected_count(band, n)));
    check({label, "_window"}, model.vc1 > 0.35 && model.vc1 < 0.85,
          $sformatf("vctrl %0.3f V", model.vc1));
  endtask

  task automatic settle_locked(input real us);
    #(us * 1000.0);
  endtask

  // ---------------------------------------------------------------------------
  // Scenarios
  // ---------------------------------------------------------------------------

  real taken, old_period;

  task automatic cold;
    start(n1);
    wait_output(60.0, taken);
    $display("figure lock_us = %0.2f", taken);
    settle_locked(2.0);
    expect_running(n1, "cold");
  endtask

  task automatic fail;
    start(n1);
    #(40000);
    check("fail_flag", cal_fail === 1'b1 && cal_done === 1'b0, $sformatf("cal_fail %b", cal_fail));
    check("fail_output_off", enable_rises == 0 && clk_en === 1'b0 && cp_en === 1'b0 &&
          last_edge < 0.0, $sformatf("clk_en rose %0d times", enable_rises));
  endtask

  task automatic in_band;
    int band_before, rises_before;
    cold();
    old_period = 1000.0 / (n1 * 50.0);
    band_before = band;
    rises_before = enable_rises;

    for (int step = 0; step < 2; step++) begin
      int n;
      n = step == 0 ? n2 : n3;
      request(n);
      watch_periods();
      #(100);
      check($sformatf("inband%0d_no_search", step), band == 4'(band_before) && hold === 1'b0 &&
            clk_en === 1'b1, $sformatf("band %0d hold %b", band, hold));
      wait_output(20.0, taken);
      $display("figure relock_%0d_us = %0.2f", step, taken);
      settle_locked(2.0);
      if (n > (step == 0 ? n1 : n2))
        $display("figure peak_mhz = %0.1f", 1000.0 / shortest);
      expect_running(n, $sformatf("inband%0d", step));
      check($sformatf("inband%0d_output_kept", step), enable_rises == rises_before,
            $sformatf("clk_en rose %0d times", enable_rises - rises_before));
    end
  endtask

  task automatic cross_band;
    cold();
    old_period = 1000.0 / (n1 * 50.0);
    watch_periods();
    request(n2);
    while (clk_en) @(posedge clk_ref);
    wait_output(60.0, taken);
    check("cross_periods", shortest >= 0.95 * old_period,
          $sformatf("shortest %0.4f ns against %0.4f ns", shortest, old_period));
    $display("figure cross_relock_us = %0.2f", taken);
    settle_locked(2.0);
    expect_running(n2, "cross");
  endtask

  task automatic after_fail;
    start(n1);
    #(40000);
    check("after_fail_flag", cal_fail === 1'b1, $sformatf("cal_fail %b", cal_fail));
    request(n2);
    wait_output(60.0, taken);
    settle_locked(2.0);
    expect_running(n2, "after_fail");
  endtask

  task automatic restart_after_fail;
    real failed_at;
    int  waited;
    start(n1);
    waited = 0;
    while (cal_fail !== 1'b1 && waited < 2000) begin
      @(posedge clk_ref);
      waited++;
    end
    check("restart_fail_flag", cal_fail === 1'b1 && bias_en === 1'b0,
          $sformatf("cal_fail %b bias_en %b", cal_fail, bias_en));
    failed_at = $realtime;
    request(n2);
    waited = 0;
    while (bias_en !== 1'b1 && waited < 2000) begin
      @(posedge clk_ref);
      waited++;
    end
    check("restart_bias_off", bias_en === 1'b1 && $realtime - failed_at >= 3990.0,
          $sformatf("bias off for %0.2f us", ($realtime - failed_at) / 1000.0));
    wait_output(60.0, taken);
    settle_locked(2.0);
    expect_running(n2, "restart_after_fail");
  endtask

  // A reset 0.5 us after cal_fail restarts the bias at once, and the first
  // trial of the new search must count the ring at its settled frequency.
  task automatic reset_after_fail;
    real failed_at, bias_at, first_expected;
    int  waited, first_count, first_band;
    start(n1);
    waited = 0;
    while (cal_fail !== 1'b1 && waited < 2000) begin
      @(posedge clk_ref);
      waited++;
    end
    check("reset_fail_flag", cal_fail === 1'b1 && bias_en === 1'b0,
          $sformatf("cal_fail %b bias_en %b", cal_fail, bias_en));
    failed_at = $realtime;

    #(500);
    n_target = 5'(n2);
    rst_n    = 1'b0;
    #(1);
    bias_at = $realtime;
    check("reset_bias_on", bias_en === 1'b1 && cal_fail === 1'b0,
          $sformatf("bias_en %b cal_fail %b in reset", bias_en, cal_fail));
    $display("figure bias_off_us = %0.2f", (bias_at - failed_at) / 1000.0);
    #(99);
    rst_n = 1'b1;

    waited = 0;
    while (dut.window !== 1'b1 && waited < 2000) begin
      @(posedge clk_ref);
      waited++;
    end
    $display("figure first_window_us = %0.2f", ($realtime - bias_at) / 1000.0);
    while (!dut.arrived && waited < 2000) begin
      @(posedge clk_ref);
      waited++;
    end
    first_count    = dut.fb_count;
    first_band     = dut.trial;
    first_expected = expected_count(first_band, dut.ratio);
    check("reset_first_trial", dut.arrived && $abs(real'(first_count) - first_expected) <= 1.5,
          $sformatf("band %0d read %0d against %0.2f", first_band, first_count, first_expected));
    wait_output(60.0, taken);
    settle_locked(2.0);
    expect_running(n2, "reset_after_fail");
  endtask

  // A request during the search that a misread span sent round again must get
  // its own retry, so its first misread span does not fail calibration.
  task automatic retry_then_request;
    int misreads = 0, waited;
    fork
      forever begin
        @(posedge preset_lo);
        if (misreads < 2) begin
          fb_stop = 1'b1;
          @(negedge preset_hi);
          fb_stop = 1'b0;
          misreads++;
        end
      end
    join_none
    start(n1);
    waited = 0;
    while (misreads < 1 && waited < 2000) begin
      @(posedge clk_ref);
      waited++;
    end
    #(4000);
    check("retry_searching", hold === 1'b1 && cal_fail === 1'b0 && cp_en === 1'b0,
          $sformatf("hold %b cal_fail %b cp_en %b", hold, cal_fail, cp_en));
    request(n2);
    wait_output(80.0, taken);
    settle_locked(2.0);
    check("retry_misreads", misreads == 2, $sformatf("%0d spans misread", misreads));
    check("retry_never_failed", fail_rises == 0, $sformatf("cal_fail rose %0d times", fail_rises));
    expect_running(n2, "retry_request");
  endtask

  task automatic during_search;
    start(n1);
    #(3000);
    request(n2);
    #(2000);
    check("during_search_busy", !clk_en && hold, $sformatf("clk_en %b hold %b", clk_en, hold));
    request(n3);
    wait_output(80.0, taken);
    settle_locked(2.0);
    expect_running(n3, "during_search");
  endtask

  task automatic loss;
    int rises_before;
    cold();
    old_period = 1000.0 / (n1 * 50.0);
    rises_before = enable_rises;
    watch_periods();
    model.scale = scale2;
    while (locked) @(posedge clk_ref);
    check("loss_detected", 1'b1, $sformatf("at %0.2f us", $realtime / 1000.0));
    while (clk_en) @(posedge clk_ref);
    wait_output(80.0, taken);
    check("loss_periods", shortest >= 0.95 * old_period,
          $sformatf("shortest %0.4f ns against %0.4f ns", shortest, old_period));
    settle_locked(2.0);
    expect_running(n1, "loss");
    check("loss_recalibrated", enable_rises == rises_before + 1,
          $sformatf("clk_en rose %0d times", enable_rises - rises_before));
  endtask

  task automatic reset_running;
    cold();
    old_period = 1000.0 / (n1 * 50.0);
    watch_periods();
    #(37);
    rst_n = 1'b0;
    #(200);
    rst_n = 1'b1;
    wait_output(60.0, taken);
    check("reset_periods", shortest >= 0.95 * old_period,
          $sformatf("shortest %0.4f ns against %0.4f ns", shortest, old_period));
    settle_locked(2.0);
    expect_running(n1, "reset");
  endtask

  task automatic stopped;
    fork
      begin
        #(stop_from_us * 1000.0);
        fb_stop = 1'b1;
        if (stop_to_us > stop_from_us) begin
          #((stop_to_us - stop_from_us) * 1000.0);
          fb_stop = 1'b0;
        end
      end
    join_none
    start(n1);
    if (stop_to_us <= stop_from_us) begin
      #(60000);
      check("dead_fail", cal_fail === 1'b1 && clk_en === 1'b0 && enable_rises == 0,
            $sformatf("cal_fail %b clk_en rose %0d times", cal_fail, enable_rises));
    end else begin
      wait_output(80.0, taken);
      settle_locked(2.0);
      expect_running(n1, "stopped");
    end
    check("stopped_timeouts", timeouts > 0, $sformatf("%0d windows timed out", timeouts));
  endtask

  // Every step the logic keeps in band must land inside the lock window.
  task automatic walk_steps;
    int accepted = 0, searched = 0, previous;
    real worst_offset = 0.0, worst_relock = 0.0;
    cold();
    previous = n1;
    foreach (walk[k]) begin
      int rises_before, band_before;
      rises_before = enable_rises;
      band_before  = band;
      request(walk[k]);
      #(100);
      if (clk_en === 1'b1 && hold === 1'b0) begin
        accepted++;
        wait_output(20.0, taken);
        settle_locked(2.0);
        $display("note step %0d to %0d in band, relock %0.2f us, vctrl %0.3f V",
                 previous, walk[k], taken, model.vc1);
        if (taken > worst_relock) worst_relock = taken;
        if ($abs(model.vc1 - model.vmid) > worst_offset) worst_offset = $abs(model.vc1 - model.vmid);
        check($sformatf("walk%0d_landing", k), $abs(model.vc1 - model.vmid) <= 0.15,
              $sformatf("%0d to %0d lands at %0.3f V", previous, walk[k], model.vc1));
        check($sformatf("walk%0d_output_kept", k), enable_rises == rises_before,
              $sformatf("clk_en rose %0d times", enable_rises - rises_before));
        expect_running(walk[k], $sformatf("walk%0d", k), band_before);
      end else begin
        searched++;
        $display("note step %0d to %0d searched", previous, walk[k]);
        wait_output(60.0, taken);
        settle_locked(2.0);
        expect_running(walk[k], $sformatf("walk%0d", k));
      end
      previous = walk[k];
    end
    $display("figure walk_in_band = %0d", accepted);
    $display("figure walk_searched = %0d", searched);
    $display("figure walk_worst_offset_v = %0.3f", worst_offset);
    $display("figure walk_worst_relock_us = %0.2f", worst_relock);
    check("walk_took_steps_in_band", accepted > 0, $sformatf("%0d of %0d", accepted, walk.size()));
  endtask

  // A relock held off by a late flag that never clears
  task automatic relock_limit;
    int  rises_before;
    real asked, dropped;
    cold();
    rises_before = enable_rises;
    request(n2);
    asked = $realtime;
    model.late_stuck = 1'b1;
    #(100);
    check("limit_in_band", clk_en === 1'b1 && hold === 1'b0,
          $sformatf("clk_en %b hold %b", clk_en, hold));
    while (clk_en === 1'b1 && $realtime - asked < 20000.0) @(posedge clk_ref);
    dropped = ($realtime - asked) / 1000.0;
    $display("figure relock_drop_us = %0.2f", dropped);
    check("limit_dropped", clk_en === 1'b0 && dropped > 3.9 && dropped < 4.2,
          $sformatf("clk_en fell %0.2f us after the request", dropped));
    model.late_stuck = 1'b0;
    #(200);
    check("limit_searching", hold === 1'b1 && cp_en === 1'b0 && cal_done === 1'b0,
          $sformatf("hold %b cp_en %b cal_done %b", hold, cp_en, cal_done));
    wait_output(60.0, taken);
    settle_locked(2.0);
    expect_running(n2, "limit");
    check("limit_enabled_once", enable_rises == rises_before + 1,
          $sformatf("clk_en rose %0d times", enable_rises - rises_before));
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  // Every wait above is bounded, and this one bounds the whole run.
  initial begin
    #(600000);
    check("watchdog", 1'b0, "the run reached 600 us");
    $display("result %s FAIL failures %0d", name, failures);
    $finish;
  end

  initial begin
    read_parameters();
    $display("case %s scenario %s", name, scenario);
    if      (scenario == "cold")          cold();
    else if (scenario == "fail")          fail();
    else if (scenario == "in_band")       in_band();
    else if (scenario == "cross_band")    cross_band();
    else if (scenario == "after_fail")    after_fail();
    else if (scenario == "restart_after_fail") restart_after_fail();
    else if (scenario == "reset_after_fail")   reset_after_fail();
    else if (scenario == "retry_request") retry_then_request();
    else if (scenario == "during_search") during_search();
    else if (scenario == "loss")          loss();
    else if (scenario == "reset_running") reset_running();
    else if (scenario == "stopped")       stopped();
    else if (scenario == "walk")          walk_steps();
    else if (scenario == "relock_limit")  relock_limit();
    else $fatal(1, "unknown scenario %s", scenario);

    check("codes_moved_with_gate_open", code_moves_open == 0,
          $sformatf("%0d changes", code_moves_open));
    check("counts_read", count_misses == 0 && (count_reads > 0 || fb_stop),
          $sformatf("%0d of %0d reads off", count_misses, count_reads));
    check("lock_while_disabled", locked_disabled == 0,
          $sformatf("%0d cycles locked with the pump off or fewer than 32 cycles on", locked_disabled));
    check("outputs_known", (^{band, legs, p, s, ratio_load, div_rst, hold, preset_lo,
                              preset_hi, cp_en, clk_en, bias_en, locked, cal_done,
                              cal_fail}) !== 1'bx,
          $sformatf("%b %b %b %b %b %b %b %b %b %b %b %b %b %b %b", band, legs, p, s,
                    ratio_load, div_rst, hold, preset_lo, preset_hi, cp_en, clk_en, bias_en,
                    locked, cal_done, cal_fail));
    check("presets_with_hold", preset_misuse == 0,
          $sformatf("%0d cycles with a tap chosen while hold was low, or both", preset_misuse));
    $display("result %s %s failures %0d", name, failures == 0 ? "pass" : "FAIL", failures);
    $finish;
  end

endmodule
