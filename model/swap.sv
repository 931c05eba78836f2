`timescale 1ns / 1fs

// Swap ahead of the OTAs: sw = 0 puts VCT_PLL on the a side, sw = 1 VCT_CAL; tie puts VCT_PLL on both
module swap (
    input  real  pll_v,
    input  real  cal_v,
    input  logic sw,
    input  logic tie,
    output real  a_v,
    output real  b_v
);
  always @(pll_v or cal_v or sw or tie) begin
    a_v = (tie === 1'b1 || sw === 1'b0) ? pll_v : cal_v;
    b_v = (tie === 1'b1 || sw === 1'b1) ? pll_v : cal_v;
  end

endmodule
