`timescale 1ns / 1fs

// CLKH = REFCLK / 2
module half_rate_clock (
    input  logic refclk,
    output logic clkh
);
  initial clkh = 0;

  always @(posedge refclk) clkh <= ~clkh;

endmodule
