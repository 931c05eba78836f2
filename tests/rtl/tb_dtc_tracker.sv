`timescale 1ns / 1ps

module tb_dtc_tracker;

  localparam real Period = 20.0;

  logic       clkh = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       load = 1'b0;
  logic       cmp = 1'b0;
  logic [5:0] preset = 6'd32;
  wire        sw;
  wire  [5:0] dtc;
  wire        wide_sw;
  wire  [5:0] wide_dtc;

  // vct_pll - vct_cal and the comparator offset, in uV
  int         difference = 0;
  int         offset = 0;

  int         offset_cases[4] = '{10000, -10000, 4000, -4000};

  int         passed = 0;
  int         failed = 0;
  bit         watch_x = 1'b0;

  // The product's threshold is 4096; 16 keeps the cases short.
  dtc_tracker #(
      .Threshold(16)
  ) dut (
      .clkh  (clkh),
      .rst_n (rst_n),
      .load  (load),
      .en    (en),
      .cmp   (cmp),
      .preset(preset),
      .sw    (sw),
      .dtc   (dtc)
  );

  // the product's threshold, on the same inputs
  dtc_tracker wide (
      .clkh  (clkh),
      .rst_n (rst_n),
      .load  (load),
      .en    (en),
      .cmp   (cmp),
      .preset(preset),
      .sw    (wide_sw),
      .dtc   (wide_dtc)
  );

  always #(Period / 2) clkh = ~clkh;

  // comparator behind the swap
  // It decides on the rising edge with the swap state then in force and
  // holds the result until the next rising edge, like the SR latch.
  always @(posedge clkh) cmp <= ((sw ? -difference : difference) + offset) > 0;

  // Icarus 13 gives $isunknown of a concatenation of nets as 1, so the
  // reduction XOR is used to spot X and Z instead.
  function automatic bit unknown_outputs();
    return (^{sw, dtc}) === 1'bx;
  endfunction

  task automatic check(input string what, input bit condition);
    if (condition) passed++;
    else begin
      failed++;
      if (failed <= 20) $display("FAIL %0t: %s (dtc=%b sw=%b)", $time, what, dtc, sw);
    end
  endtask

  // unknown outputs
  always @(negedge clkh or posedge clkh)
    if (watch_x && unknown_outputs()) check("outputs are known", 1'b0);

  task automatic edges(input int count);
    repeat (count) begin
      @(posedge clkh);
      #1;
    end
  endtask

  // restart from a preset code
  // Reset is asserted and released away from clkh edges, and the load is
  // checked before the next edge to prove it is asynchronous.
  task automatic restart(input logic [5:0] code);
    @(negedge clkh);
    preset = code;
    #2 rst_n = 1'b0;
    #1;
    check("reset loads preset", dtc == code);
    check("reset clears sw", sw == 1'b0);
    edges(2);
    @(negedge clkh);
    rst_n = 1'b1;
    watch_x = 1'b1;
  endtask

  // DTC code after a number of edges, one edge at a time
  task automatic expect_step_at(input int count, input logic [5:0] old_code, input logic [5:0] new_code,
                                input string what);
    edges(count - 1);
    check({what, ": no step before the last decision"}, dtc == old_code);
    edges(1);
    check({what, ": step on the last decision"}, dtc == new_code);
  endtask

  // reference model
  // Checks every edge of the random run against a plain integer model.
  int  model_code;
  int  model_sum;
  bit  model_sw;
  bit  model_sw_at_decision;
  bit  model_armed;
  bit  model_on = 1'b0;

  always @(posedge clkh or negedge rst_n)
    if (!rst_n) begin
      model_code = preset;
      model_sum = 0;
      model_sw = 1'b0;
      model_sw_at_decision = 1'b0;
      model_armed = 1'b0;
    end else begin
      bit early;
      early = cmp != model_sw_at_decision;
      model_sw_at_decision = model_sw;
      if (en) begin
        if (model_armed) begin
          model_sum += early ? 1 : -1;
          if (model_sum == 16) begin
            model_sum = 0;
            if (model_code < 63) model_code++;
          end else if (model_sum == -16) begin
            model_sum = 0;
            if (model_code > 0) model_code--;
          end
        end
        model_sw = !model_sw;
      end
      model_armed = 1'b1;
    end

  always @(negedge clkh)
    if (model_on && rst_n) check("matches the model", dtc == 6'(model_code) && sw == model_sw);

  initial begin
    int  random_steps;
    logic last_sw;

    // reset with the clock running
    en = 1'b1;
    difference = 5000;
    restart(6'd32);
    check("no X after reset", !unknown_outputs());

    // early injection steps up
    // The first edge after reset is skipped, so the 16th decision lands
    // on the 17th edge.
    last_sw = sw;
    edges(1);
    check("sw toggles", sw != last_sw);
    expect_step_at(16, 6'd32, 6'd33, "up");
    expect_step_at(16, 6'd33, 6'd34, "up again");

    // late injection steps down
    difference = -5000;
    restart(6'd32);
    edges(1);
    expect_step_at(16, 6'd32, 6'd31, "down");
    expect_step_at(16, 6'd31, 6'd30, "down again");

    // hold at 63, and the sum clears there
    difference = 5000;
    restart(6'd61);
    edges(1 + 16 * 2);
    check("reaches 63", dtc == 6'd63);
    edges(16 * 8);
    check("holds at 63", dtc == 6'd63);
    // The decision in flight is still early, so 17 late ones are needed.
    difference = -5000;
    edges(1);
    expect_step_at(17, 6'd63, 6'd62, "leaves 63");

    // hold at 0
    difference = -5000;
    restart(6'd2);
    edges(1 + 16 * 2);
    check("reaches 0", dtc == 6'd0);
    edges(16 * 8);
    check("holds at 0", dtc == 6'd0);
    difference = 5000;
    edges(1);
    expect_step_at(17, 6'd0, 6'd1, "leaves 0");

    // chopping cancels an offset larger than the difference
    foreach (offset_cases[i]) begin
      offset = offset_cases[i];
      difference = 3000;
      restart(6'd40);
      edges(400);
      check($sformatf("offset %0d uV moves nothing", offset), dtc == 6'd40);
    end
    offset = 10000;
    difference = 12000;
    restart(6'd40);
    edges(1 + 16);
    check("difference beyond the offset still steps", dtc == 6'd41);
    offset = 0;

    // enable freezes the code, the sum and sw
    difference = 5000;
    restart(6'd20);
    edges(1 + 10);
    @(negedge clkh);
    en = 1'b0;
    last_sw = sw;
    repeat (50) begin
      edges(1);
      check("frozen", dtc == 6'd20 && sw == last_sw);
    end
    @(negedge clkh);
    en = 1'b1;
    expect_step_at(6, 6'd20, 6'd21, "resumes with the sum kept");

    // decisions made during a freeze
    // The first edge after en rises reads a decision made with the frozen
    // sw, so the sum of 5 needs exactly 21 late decisions.
    edges(5);
    @(negedge clkh);
    en = 1'b0;
    difference = -5000;
    edges(7);
    @(negedge clkh);
    en = 1'b1;
    expect_step_at(5 + 16, 6'd21, 6'd20, "late decisions after a freeze");

    // asynchronous reset just after an edge
    @(posedge clkh);
    preset = 6'd9;
    #3 rst_n = 1'b0;
    #1;
    check("mid-cycle reset loads preset", dtc == 6'd9 && sw == 1'b0);
    #1 rst_n = 1'b1;

    // synchronous load
    // It takes the preset on the next edge, clears the sum and the swap,
    // and the edge after it is skipped like the one after reset.
    difference = 5000;
    restart(6'd32);
    edges(1 + 10);
    @(negedge clkh);
    preset = 6'd12;
    load = 1'b1;
    #1 check("load waits for the edge", dtc == 6'd32);
    edges(1);
    check("load takes the preset", dtc == 6'd12 && sw == 1'b0);
    edges(3);
    check("load holds", dtc == 6'd12 && sw == 1'b0);
    @(negedge clkh);
    load = 1'b0;
    edges(1);
    expect_step_at(16, 6'd12, 6'd13, "after load");

    // default threshold of 4096
    difference = 5000;
    restart(6'd32);
    edges(1);
    edges(4095);
    check("no step before 4096 decisions", wide_dtc == 6'd32);
    edges(1);
    check("step at 4096 decisions", wide_dtc == 6'd33);

    // random run against the model
    restart(6'd32);
    model_on = 1'b1;
    random_steps = 0;
    for (int cycle = 0; cycle < 40000; cycle++) begin
      logic [5:0] previous;
      @(negedge clkh);
      if (cycle % 700 == 0) offset = $urandom_range(4000) - 2000;
      if (cycle % 37 == 0) difference = $urandom_range(6000) - 3000;
      if (cycle % 251 == 0) en = $urandom_range(9) != 0;
      if (cycle % 9973 == 9972) begin
        preset = 6'($urandom_range(63));
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
      end
      previous = dtc;
      @(posedge clkh);
      #1;
      if (dtc != previous) random_steps++;
    end
    model_on = 1'b0;
    check($sformatf("random run stepped (%0d steps)", random_steps), random_steps > 20);

    watch_x = 1'b0;
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "dtc_tracker bench failed");
    $finish;
  end

endmodule
