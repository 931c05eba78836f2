`timescale 1ns / 1fs

// Self-checking bench: mimvane_logic closing its loops around mimvane_model, one case a run (+case=NAME).
// Every run ends with one line `result LABEL pass`, or `fail` followed by what failed.
module logic_tb;
  import model_parameters::*;

  // limits from the architecture
  localparam real LockLimitS = 20e-6;
  localparam real TimingLimitS = 8e-12;
  localparam real SettleS = 1e-6;
  localparam real WindowS = 3e-6;
  localparam real EventAtS = 30e-6;
  localparam real StatusDelayS = 1e-6;
  localparam int TrimLow = 2;
  localparam int TrimHigh = 29;
  localparam int DtcLow = 8;
  localparam int DtcHigh = 55;
  localparam real CodeErrorLimit = 0.63;

  localparam logic [2:0] AddrBand = 3'd1;
  localparam logic [2:0] AddrStatus = 3'd5;
  localparam logic [4:0] StateDtcCoarse = 5'd5;

  logic       clkh;
  logic       div;
  logic       rst_n;
  logic       cmp;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [4:0] trim;
  logic [5:0] dtc;
  logic [3:0] cmp_trim;
  logic       inj_en;
  logic       sw;
  logic       tie;
  logic       lock;
  logic       lol;
  logic       cal_fail;
  real        timing_error_s;

  mimvane_model model (.*);
  mimvane_logic dut (.*);

  string case_name;
  string label;
  string failures;
  int    failure_count;

  // lock history
  real   released_s;
  real   first_lock_s;
  real   last_lock_s;
  real   last_unlock_s;
  int    lock_rises;
  int    lock_falls;
  int    restarts;
  bit    cal_fail_seen;
  int    first_band;
  int    first_trim;
  int    first_dtc;

  // timing error over a window (inside lock, with injection on)
  real   window_from_s;
  real   window_to_s;
  real   worst_error_s;
  int    window_pulses;

  function automatic void fail(string what);
    failure_count++;
    failures = {failures, " ", what};
  endfunction

  // status

  always @(posedge lock) begin
    lock_rises++;
    last_lock_s = `NOW_S;
    if (lock_rises == 1) begin
      first_lock_s = `NOW_S;
      first_band   = band;
      first_trim   = trim;
      first_dtc    = dtc;
    end
  end

  always @(negedge lock) if (rst_n) begin
    lock_falls++;
    last_unlock_s = `NOW_S;
  end

  always @(negedge inj_en) if (rst_n && lock_rises > 0) restarts++;

  always @(posedge cal_fail) cal_fail_seen = 1;

  // The first microsecond after each lock is left out, because it carries injection's own pull-in.
  always @(posedge model.centre) begin
    if (`NOW_S >= window_from_s && `NOW_S <= window_to_s && lock === 1'b1 && inj_en === 1'b1
        && `NOW_S - last_lock_s >= SettleS) begin
      window_pulses++;
      if ($abs(model.timing_error_s) > worst_error_s) worst_error_s = $abs(model.timing_error_s);
    end
  end

  // same-sign runs of the un-chopped decisions while locked
  // A decision read at a clkh edge was made at the edge before, with the
  // swap the logic had set one edge earlier still.
  logic  sw_at_decision;
  logic  run_early;
  int    run_length;
  int    longest_run;
  int    locked_decisions;
  int    early_decisions;

  always @(posedge clkh) begin
    if (lock === 1'b1 && inj_en === 1'b1 && !$isunknown({cmp, sw_at_decision})) begin
      locked_decisions++;
      if ((cmp ^ sw_at_decision) == 1'b1) early_decisions++;
      if (run_length > 0 && (cmp ^ sw_at_decision) == run_early) run_length++;
      else run_length = 1;
      run_early = cmp ^ sw_at_decision;
      if (run_length > longest_run) longest_run = run_length;
    end else run_length = 0;
    sw_at_decision = sw;
  end

  // what ended each stretch of tracking
  int    run_restarts;
  int    travel_restarts;
  int    count_restarts;

  always @(posedge clkh)
    if (dut.sequencer.restart && dut.sequencer.state == 4'd8) begin
      if (dut.sequencer.run_limit) run_restarts++;
      else if (dut.sequencer.travel_limit) travel_restarts++;
      else if (dut.sequencer.lost_lock) count_restarts++;
    end

  function automatic string run_figures();
    return $sformatf("decisions %0d early_fraction %.4f longest_run %0d by_run %0d by_travel %0d by_count %0d",
                     locked_decisions, locked_decisions > 0 ? real'(early_decisions) / locked_decisions : 0.0,
                     longest_run, run_restarts, travel_restarts, count_restarts);
  endfunction

  // the DTC search's mean flip point before rounding, in codes
  real flip_mean;

  always @(posedge clkh)
    if (dut.sequencer.state == 4'd5 && dut.sequencer.dithering && dut.sequencer.vote_counts &&
        dut.sequencer.dtc_phase &&
        dut.sequencer.dither_count == dut.sequencer.DitherSettle + dut.sequencer.DitherDecisions - 1)
      flip_mean = real'(dut.sequencer.flip_sum) / (8.0 * dut.sequencer.DitherDecisions);

  // optional trace, one line per trace period
  real trace_s;
  initial if ($value$plusargs("trace_s=%f", trace_s)) forever begin
    #(trace_s * 1e9);
    $display("trace %8.3f us state %2d band %2d trim %2d dtc %2d cmp_trim %2d lock %b lol %b inj %b fail %b vctrl %.4f error_ps %.2f",
             `NOW_S * 1e6, reg_rdata[7:3], band, trim, dtc, cmp_trim, lock, lol, inj_en, cal_fail,
             model.vctrl_to, model.timing_error_s * 1e12);
  end

  // register bus

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge clkh);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1;
    @(negedge clkh);
    reg_we    = 0;
    reg_addr  = AddrStatus;
  endtask

  function automatic logic [4:0] sequencer_state();
    return reg_addr == AddrStatus ? reg_rdata[7:3] : 5'd0;
  endfunction

  // helpers

  task automatic wait_until(input real time_s);
    if (time_s > `NOW_S) #((time_s - `NOW_S) * 1e9);
  endtask

  // wait for lock up to deadline_s; returns 1 if lock is high by then
  task automatic wait_lock(input real deadline_s, output bit locked);
    locked = 0;
    while (`NOW_S < deadline_s && !locked) begin
      #(20.0);
      locked = lock === 1'b1;
    end
  endtask

  task automatic measure_window(input real from_s, input real length_s);
    window_from_s = from_s;
    window_to_s   = from_s + length_s;
    worst_error_s = 0.0;
    window_pulses = 0;
    wait_until(from_s + length_s);
    window_to_s = 0.0;
  endtask

  task automatic check_window(input string name);
    if (window_pulses == 0) fail($sformatf("%s:no_locked_injection", name));
    else if (worst_error_s > TimingLimitS) fail($sformatf("%s:timing_error_ps=%.2f", name, worst_error_s * 1e12));
  endtask

  task automatic check_codes();
    if (first_trim < TrimLow || first_trim > TrimHigh) fail($sformatf("trim=%0d", first_trim));
    if (first_dtc < DtcLow || first_dtc > DtcHigh) fail($sformatf("dtc=%0d", first_dtc));
  endtask

  // reset to lock, then a window of timing error; every case starts with it
  task automatic acquire(output bit locked);
    wait_lock(released_s + LockLimitS, locked);
    if (!locked) begin
      fail("no_lock_within_20us");
      return;
    end
    check_codes();
    measure_window(`NOW_S + SettleS, WindowS);
    check_window("first_lock");
  endtask

  // after an event at event_s, locked again limit_s later, and the error back inside its limit
  task automatic relock(input real event_s, input real limit_s, input string name);
    wait_until(event_s + limit_s);
    if (last_lock_s > event_s) $display("%s relock_us %.2f", name, (last_lock_s - event_s) * 1e6);
    if (lock !== 1'b1) begin
      fail($sformatf("%s:no_relock_within_%0dus", name, $rtoi(limit_s * 1e6 + 0.5)));
      return;
    end
    measure_window(last_lock_s + SettleS > `NOW_S ? last_lock_s + SettleS : `NOW_S, WindowS);
    check_window(name);
  endtask

  // cases

  // The lock time is printed even past the limit, up to +lock_wait_s, so that a slow lock gives a figure.
  task automatic case_lock();
    bit locked;
    acquire(locked);
    if (!locked) wait_lock(released_s + option("lock_wait_s", LockLimitS), locked);
    if (locked) $display("lock_time_us = %.4f", (first_lock_s - released_s) * 1e6);
  endtask

  // R4: flip points held at x.05 codes from the start of the DTC search
  task automatic case_flip_points();
    real align;
    real residual;
    real code_error;
    bit  locked;
    if (!$value$plusargs("align_code=%f", align)) $fatal(1, "logic_tb: +align_code missing");
    if (!$value$plusargs("residual_codes=%f", residual)) $fatal(1, "logic_tb: +residual_codes missing");
    while (sequencer_state() != StateDtcCoarse && `NOW_S < released_s + LockLimitS) #(20.0);
    if (sequencer_state() != StateDtcCoarse) begin
      fail("dtc_search_not_reached");
      return;
    end
    model.pulse.align_code = align;
    model.decision.residual_codes = residual;
    model.decision.residual_set = 1;
    wait_lock(released_s + LockLimitS, locked);
    if (!locked) begin
      fail("no_lock_within_20us");
      return;
    end
    code_error = first_dtc - align;
    $display("flip_points %.2f %.2f dtc %0d code_error %.3f mean_error %.3f", align + residual, align - residual,
             first_dtc, code_error, flip_mean - align);
    if ($abs(code_error) > CodeErrorLimit) fail($sformatf("code_error=%.3f", code_error));
  endtask

  // R5, D5: drift in tracking with at least one re-centre, lock back within 20 us each time
  task automatic case_drift();
    bit  locked;
    real drift_at_s;
    real drift_for_s;
    real end_s;
    real step_s;
    acquire(locked);
    if (!locked) return;
    drift_at_s  = option("drift_at_s", 0.0);
    drift_for_s = option("drift_for_s", 0.0);
    if (drift_at_s < `NOW_S || drift_for_s <= 0.0) $fatal(1, "logic_tb: drift must start after the first window");
    end_s = drift_at_s + drift_for_s + option("track_after_s", 200e-6);
    // every 20 us: locked with injection, or back in lock within 20 us of the last drop
    window_from_s = drift_at_s;
    window_to_s   = end_s;
    worst_error_s = 0.0;
    window_pulses = 0;
    step_s = 20e-6;
    while (`NOW_S < end_s) begin
      wait_until(`NOW_S + step_s);
      if (lock !== 1'b1 && `NOW_S - last_unlock_s > LockLimitS) begin
        fail($sformatf("unlocked_at_%.1fus", `NOW_S * 1e6));
        break;
      end
    end
    window_to_s = 0.0;
    $display("drift restarts %0d lock_falls %0d worst_error_ps %.2f %s", restarts, lock_falls, worst_error_s * 1e12,
             run_figures());
    if (restarts == 0) fail("no_recentre");
    if (worst_error_s > TimingLimitS) fail($sformatf("timing_error_ps=%.2f", worst_error_s * 1e12));
  endtask

  // R8: an event in tracking, then relock within 20 us and the error back inside its limit
  task automatic case_event(input string name);
    bit locked;
    acquire(locked);
    if (!locked) return;
    wait_until(EventAtS);
    if (name == "band_write") write_register(AddrBand, 8'(band ^ 4'd1));
    relock(EventAtS, LockLimitS, name);
  endtask

  // C1: CALPULSE mismatch, lock held
  task automatic case_hold();
    bit  locked;
    real hold_s;
    acquire(locked);
    if (!locked) return;
    hold_s = option("hold_s", 1e-3);
    window_from_s = `NOW_S;
    window_to_s   = first_lock_s + hold_s;
    worst_error_s = 0.0;
    window_pulses = 0;
    wait_until(first_lock_s + hold_s);
    window_to_s = 0.0;
    $display("hold restarts %0d lock_falls %0d worst_error_ps %.2f %s", restarts, lock_falls, worst_error_s * 1e12,
             run_figures());
    if (lock_falls > 0) fail($sformatf("lock_fell_%0d_times", lock_falls));
    check_window("hold");
  endtask

  // lock, then run on (supply ripple runs record CLK_OUT meanwhile)
  task automatic case_run_on();
    bit locked;
    acquire(locked);
    if (!locked) return;
    wait_until(option("run_until_s", 0.0));
    if (lock_falls > 0) fail($sformatf("lock_fell_%0d_times", lock_falls));
  endtask

  // C5: a new reference frequency that needs another band. The trim search in the old band must fail
  // first, so the limit is that search plus a whole acquisition.
  task automatic case_new_band();
    bit locked;
    acquire(locked);
    if (!locked) return;
    relock(option("ref_change_at_s", 0.0), 2.0 * LockLimitS, "new_band");
    if (band == first_band) fail("band_unchanged");
  endtask

  // C6: REF_IN stopped, lock low and lol high at once
  task automatic case_reference_stop();
    bit  locked;
    real stop_s;
    acquire(locked);
    if (!locked) return;
    stop_s = option("ref_stop_at_s", 0.0);
    wait_until(stop_s + StatusDelayS);
    if (lock !== 1'b0) fail("lock_held_without_reference");
    if (lol !== 1'b1) fail("no_lol_without_reference");
    if ($isunknown({lock, lol, cal_fail})) fail("flags_unknown_without_reference");
  endtask

  // a calibration that cannot succeed
  task automatic case_cal_fail();
    real limit_s;
    limit_s = option("fail_within_s", 200e-6);
    while (`NOW_S < released_s + limit_s && cal_fail !== 1'b1) #(100.0);
    if (cal_fail !== 1'b1) fail("no_cal_fail");
    if (lock_rises > 0) fail("locked");
  endtask

  // run

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_tb: +case=NAME missing");
    if (!$value$plusargs("label=%s", label)) label = case_name;
    failures      = "";
    failure_count = 0;
    lock_rises    = 0;
    lock_falls    = 0;
    restarts      = 0;
    run_length    = 0;
    run_restarts  = 0;
    travel_restarts = 0;
    count_restarts  = 0;
    longest_run   = 0;
    locked_decisions = 0;
    early_decisions  = 0;
    cal_fail_seen = 0;
    first_lock_s  = 0.0;
    last_lock_s   = 0.0;
    last_unlock_s = 0.0;
    window_to_s   = 0.0;
    window_from_s = 1.0;
    reg_addr      = AddrStatus;
    reg_wdata     = 0;
    reg_we        = 0;
    rst_n         = 0;
    released_s    = option("release_s", 200e-9);
    wait_until(released_s);
    rst_n = 1;

    if (case_name == "lock") case_lock();
    else if (case_name == "flip_points") case_flip_points();
    else if (case_name == "drift") case_drift();
    else if (case_name == "dropout" || case_name == "phase_step" || case_name == "band_write")
      case_event(case_name);
    else if (case_name == "hold") case_hold();
    else if (case_name == "run_on") case_run_on();
    else if (case_name == "new_band") case_new_band();
    else if (case_name == "reference_stop") case_reference_stop();
    else if (case_name == "cal_fail") case_cal_fail();
    else $fatal(1, "logic_tb: unknown case %s", case_name);

    if (case_name != "cal_fail" && cal_fail_seen) fail("cal_fail");
    if (fault_count() > 0) fail($sformatf("model_faults=%0d", fault_count()));
    if (failure_count == 0) $display("result %s pass", label);
    else $display("result %s fail%s", label, failures);
    $finish;
  end

endmodule
