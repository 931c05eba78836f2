`timescale 1ns / 1fs

// DIV = oscillator / 32, a square wave divider_delay_s after the crossing it counts
module divider (
    input  logic crossing16,
    output logic div
);
  import model_parameters::*;

  real delay_s;

  initial begin
    div     = 0;
    delay_s = bounded("divider_delay_s", 0.0, 2e-9);
  end

  always @(crossing16) div <= #(delay_s * 1e9) crossing16;

endmodule
