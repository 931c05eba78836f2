`timescale 1ns / 1ps

// Sequencer cases against an ideal stand-in of the analog half
module tb_mimvane_logic;

  localparam real Pi = 3.14159265358979;

  // stand-in parameters (SI units, times in ns)
  real fref_hz = 100.0e6;
  real band0_hz = 2.92e9;
  real band_step_hz = 30.0e6;
  real trim_step_hz = 1.5e6;
  real kvco_hz_v = 85.0e6;
  real hold_v = 0.32;
  real amplitude_v = 0.31;
  real sample0_ns = 1.0;
  real calpulse0_ns = 0.892;
  real dtc_step_ns = 0.0045;
  real offset_v = 0.010;
  real cmp_trim_step_v = 0.0032;
  real noise_v = 0.0;
  real share = 0.5;
  real filter_ns = 26.0;

  logic       refclk = 1'b0;
  logic       ref_running = 1'b1;
  logic       clkh = 1'b0;
  logic       div = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic [2:0] reg_addr = 3'd5;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  wire  [7:0] reg_rdata;
  wire  [3:0] band;
  wire  [4:0] trim;
  wire  [5:0] dtc;
  wire  [3:0] cmp_trim;
  wire        inj_en, sw, tie, lock, lol, cal_fail;

  int passed = 0;
  int failed = 0;
  int seed = 11;

  mimvane_logic #(
      .TrackThreshold(16),
      .RunLimit      (64)
  ) dut (
      .clkh     (clkh),
      .div      (div),
      .rst_n    (rst_n),
      .cmp      (cmp),
      .reg_addr (reg_addr),
      .reg_wdata(reg_wdata),
      .reg_we   (reg_we),
      .reg_rdata(reg_rdata),
      .band     (band),
      .trim     (trim),
      .dtc      (dtc),
      .cmp_trim (cmp_trim),
      .inj_en   (inj_en),
      .sw       (sw),
      .tie      (tie),
      .lock     (lock),
      .lol      (lol),
      .cal_fail (cal_fail)
  );

  // stand-in
  function automatic real tref_ns();
    return 1.0e9 / fref_hz;
  endfunction

  function automatic real oscillator_hz();
    return band0_hz + band * band_step_hz + (real'(trim) - 16.0) * trim_step_hz;
  endfunction

  // control voltage from VCM that the band needs
  function automatic real needed_v();
    return (32.0 * fref_hz - oscillator_hz()) / kvco_hz_v;
  endfunction

  function automatic bit holds();
    return ref_running && needed_v() <= hold_v && needed_v() >= -hold_v;
  endfunction

  function automatic real slope_v_ns();
    return amplitude_v * 2.0 * Pi * fref_hz * 1.0e-9;
  endfunction

  // locked sampling instant, and beyond the hold range the rail it drives to
  function automatic real sample_ns();
    return sample0_ns + needed_v() / slope_v_ns();
  endfunction

  function automatic real ideal_code();
    return (sample_ns() - calpulse0_ns) / dtc_step_ns;
  endfunction

  always #(tref_ns() / 2.0) if (ref_running) refclk = ~refclk;
  always @(posedge refclk) #0.2 clkh = ~clkh;

  // DIV follows REFCLK in lock and runs free at the rail otherwise
  initial begin
    forever begin
      if (holds()) begin
        @(posedge refclk or negedge ref_running);
        if (ref_running) begin
          #0.3 div = 1'b1;
          #(tref_ns() / 2.0) div = 1'b0;
        end
      end else begin
        real rail_hz;
        rail_hz = oscillator_hz() + kvco_hz_v * (needed_v() > 0.0 ? hold_v : -hold_v);
        #(16.0e9 / rail_hz) div = 1'b1;
        #(16.0e9 / rail_hz) div = 1'b0;
      end
    end
  end

  // calibration sampler and filter, one share per reference cycle
  real vct_share = 0.0;
  real vct_cal = 0.0;
  always @(posedge refclk) begin
    vct_cal += (vct_share - vct_cal) * (1.0 - $exp(-tref_ns() / filter_ns));
    vct_share += share * (slope_v_ns() * (calpulse0_ns + dtc * dtc_step_ns) - vct_share);
  end

  // comparator behind the swap, deciding on clkh's rising edge
  always @(posedge clkh) begin
    real difference;
    real residual;
    difference = slope_v_ns() * sample_ns() - vct_cal;
    residual = offset_v - (real'(cmp_trim) - 7.5) * cmp_trim_step_v + noise_v * $dist_normal(seed, 0, 1000) / 1000.0;
    if (tie) cmp <= #0.1 residual > 0.0;
    else cmp <= #0.1 (sw ? -difference : difference) + residual > 0.0;
  end

  // mean flip point of the DTC search against the stand-in's own
  always @(posedge clkh)
    if (dut.sequencer.state == 4'd5 && dut.sequencer.dithering && dut.sequencer.vote_counts &&
        dut.sequencer.dtc_phase && dut.sequencer.dither_count == dut.sequencer.DitherSettle + dut.sequencer.DitherDecisions - 1) begin
      real estimate;
      estimate = real'(dut.sequencer.flip_sum) / (8.0 * dut.sequencer.DitherDecisions);
      check($sformatf("DTC search mean %.3f against %.3f", estimate, ideal_code()),
            estimate - ideal_code() <= 0.25 && estimate - ideal_code() >= -0.25);
    end

  // time in each state, printed for the first calibration
  real state_ns[10];
  real state_since_ns = 0.0;
  logic [3:0] state_before = 4'd0;

  always @(posedge clkh) begin
    if (dut.sequencer.state != state_before) begin
      state_ns[state_before] += $realtime - state_since_ns;
      state_since_ns = $realtime;
      state_before = dut.sequencer.state;
    end
  end

  // which rule dropped injection last
  bit restart_by_run = 1'b0;
  bit restart_by_travel = 1'b0;
  int drops = 0;
  int drops_before;
  int step_codes[2] = '{8, -8};

  always @(negedge inj_en) drops++;

  always @(posedge clkh)
    if (dut.sequencer.restart && dut.sequencer.state == 4'd8) begin
      restart_by_run = dut.sequencer.run_limit;
      restart_by_travel = dut.sequencer.travel_limit;
    end

  task automatic check(input string what, input bit condition);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %0t: %s (band=%0d trim=%0d dtc=%0d cmp_trim=%0d lock=%b lol=%b cal_fail=%b inj_en=%b)", $time,
               what, band, trim, dtc, cmp_trim, lock, lol, cal_fail, inj_en);
    end
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge clkh);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clkh);
    reg_we = 1'b0;
    reg_addr = 3'd5;
  endtask

  task automatic reset();
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
  endtask

  // time to lock, or -1 after the limit
  task automatic wait_lock(input real limit_us, output real lock_us);
    real started;
    started = $realtime;
    lock_us = -1.0;
    while ($realtime - started < limit_us * 1000.0) begin
      @(posedge clkh);
      if (lock) begin
        lock_us = ($realtime - started) / 1000.0;
        break;
      end
    end
  endtask

  task automatic check_calibrated(input string what);
    real error;
    error = real'(dtc) - ideal_code();
    $display("%s: band %0d, trim %0d, dtc %0d (ideal %.2f), cmp_trim %0d", what, band, trim, dtc, ideal_code(),
             cmp_trim);
    check({what, ": locked with injection"}, lock && inj_en && !cal_fail && !lol);
    check({what, ": band holds"}, holds());
    check({what, ": trim inside 2 to 29"}, trim >= 2 && trim <= 29);
    check({what, ": DTC inside 8 to 55"}, dtc >= 8 && dtc <= 55);
    check($sformatf("%s: DTC error %.2f codes", what, error), error <= 0.63 && error >= -0.63);
    check({what, ": state is tracking"}, reg_rdata[7:3] == 5'd8);
    reg_addr = 3'd6;
    #1 check({what, ": COUNT reads 128"}, reg_rdata == 8'd128);
    reg_addr = 3'd5;
  endtask

  initial begin
    real lock_us;
    real residual_v;

    // calibration from reset, both signs of offset
    for (int run = 0; run < 3; run++) begin
      offset_v = run == 0 ? 0.010 : run == 1 ? -0.0134 : 0.0051;
      fref_hz = run == 2 ? 98.3e6 : 100.0e6;
      reset();
      foreach (state_ns[index]) state_ns[index] = 0.0;
      wait_lock(25.0, lock_us);
      $display("run %0d: lock after %.2f us", run, lock_us);
      $display("run %0d: Start %.2f, Offset %.2f, Band %.2f, Trim %.2f, Dtc %.2f, Check %.2f, Lock %.2f us", run,
               state_ns[1] / 1e3, state_ns[2] / 1e3, state_ns[3] / 1e3, state_ns[4] / 1e3, state_ns[5] / 1e3,
               state_ns[6] / 1e3, state_ns[7] / 1e3);
      check($sformatf("run %0d: lock within 20 us", run), lock_us > 0.0 && lock_us < 20.0);
      residual_v = offset_v - (real'(cmp_trim) - 7.5) * cmp_trim_step_v;
      check($sformatf("run %0d: offset trimmed to %.2f mV", run, residual_v * 1e3),
            residual_v <= cmp_trim_step_v && residual_v >= -cmp_trim_step_v);
      #2000;
      check_calibrated($sformatf("run %0d", run));
    end

    // reference lost for 2 us
    // lock, lol and inj_en must follow from the DIV side with clkh stopped.
    ref_running = 1'b0;
    #400;
    check("reference lost: lock low", !lock);
    check("reference lost: lol high", lol);
    check("reference lost: injection off", !inj_en);
    #1600 ref_running = 1'b1;
    #200 check("reference back: lol held until relock", lol && !lock);
    wait_lock(20.0, lock_us);
    check($sformatf("reference back: relock in %.2f us", lock_us), lock_us > 0.0);
    #2000 check_calibrated("after reference loss");

    // band write in tracking
    write_register(3'd1, 8'd5);
    #1 check("band write: injection off", !inj_en && !lock);
    check("band write: state is trim search", reg_rdata[7:3] == 5'd4);
    wait_lock(40.0, lock_us);
    check($sformatf("band write: relock in %.2f us", lock_us), lock_us > 0.0);
    #2000 check_calibrated("after band write");

    // steps of the calibration path, both signs
    // Eight codes at once give a same-sign run that ends at 64 decisions,
    // four codes into the tracker's travel, and the trim search reruns.
    foreach (step_codes[index]) begin
      drops_before = drops;
      calpulse0_ns -= step_codes[index] * dtc_step_ns;
      repeat (200) if (drops == drops_before) @(posedge clkh);
      check($sformatf("step of %0d codes: injection drops on a same-sign run", step_codes[index]),
            drops != drops_before && restart_by_run && !restart_by_travel && !lock && lol);
      wait_lock(40.0, lock_us);
      check($sformatf("step of %0d codes: relock in %.2f us", step_codes[index], lock_us), lock_us > 0.0);
      #2000 check_calibrated($sformatf("after a step of %0d codes", step_codes[index]));
    end

    // slow drift of the calibration path
    // One code per 8 us is followed by the tracker with short runs, so the
    // 16-code travel limit ends it.
    drops_before = drops;
    for (int code = 0; code < 24 && drops == drops_before; code++) begin
      calpulse0_ns -= dtc_step_ns;
      repeat (400) if (drops == drops_before) @(posedge clkh);
    end
    check("drift: injection drops at the travel limit",
          drops != drops_before && restart_by_travel && !restart_by_run && !lock);
    wait_lock(40.0, lock_us);
    check($sformatf("drift: relock in %.2f us", lock_us), lock_us > 0.0);
    #2000 check_calibrated("after drift");

    // new reference frequency
    // The band no longer holds, the repeated trim search runs into its end
    // and the band search follows without a reset.
    fref_hz = 100.0e6;
    #3000;
    check("new frequency: lol and injection off", lol && !lock && !inj_en);
    wait_lock(60.0, lock_us);
    check($sformatf("new frequency: relock in %.2f us", lock_us), lock_us > 0.0);
    #2000 check_calibrated("after new frequency");

    // no band reaches the target
    fref_hz = 112.0e6;
    reset();
    wait_lock(100.0, lock_us);
    check("no band: never locks", lock_us < 0.0);
    check("no band: cal_fail", cal_fail && !inj_en);
    check("no band: state is fail", reg_rdata[7:3] == 5'd9);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "mimvane_logic bench failed");
    $finish;
  end

endmodule
