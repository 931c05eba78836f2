`timescale 1ns / 1ps

// Reset test: unknown output bits of mimvane_logic after reset
module reset_test;

  localparam int Settle = 4;
  localparam int Counted = 400;

  logic       clkh = 1'b0;
  logic       div = 1'bz;
  logic       div_running = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'bx;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;
  wire  [7:0] reg_rdata;
  wire  [3:0] band;
  wire  [4:0] trim;
  wire  [5:0] dtc;
  wire  [3:0] cmp_trim;
  wire        inj_en, sw, tie, lock, lol, cal_fail;

  logic [33:0] outputs;
  int          unknown = 0;
  int          seed = 7;

  mimvane_logic dut (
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

  // clkh at 50 MHz, DIV near 100 MHz and unrelated to it
  always #10 clkh = ~clkh;
  always #4.93 if (div_running) div = div === 1'b1 ? 1'b0 : 1'b1;

  // a comparator that answers on clkh's rising edge once it is driven
  always @(posedge clkh) if (cmp !== 1'bx) cmp <= #0.1 $random(seed) % 2 != 0;

  // Each bit is compared on its own, because Icarus misreads $isunknown
  // of a concatenation of nets.
  task automatic count_unknown();
    outputs = {reg_rdata, band, trim, dtc, cmp_trim, inj_en, sw, tie, lock, lol, cal_fail};
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown++;
  endtask

  initial begin
    // reset with clkh running, DIV floating and cmp unknown
    repeat (6) @(posedge clkh);
    #3 rst_n = 1'b1;

    fork
      // cmp and DIV come up while the count runs
      begin
        repeat (20) @(posedge clkh);
        #2 cmp = 1'b0;
        repeat (10) @(posedge clkh);
        #1 div_running = 1'b1;
      end

      // count on both clkh edges, reading every register address in turn
      begin
        repeat (Settle) @(posedge clkh);
        repeat (Counted) begin
          @(negedge clkh);
          count_unknown();
          reg_addr = reg_addr + 3'd1;
          @(posedge clkh);
          #1 count_unknown();
        end
      end
    join

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
