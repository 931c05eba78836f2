`timescale 1ns / 1fs

// Unity-gain buffer with its input offset
module ota #(
    parameter string Offset = "ota_a_offset_v"
) (
    input  real in_v,
    output real out_v
);
  import model_parameters::*;

  real offset_v;

  initial offset_v = option(Offset, 0.0);

  always @(in_v) out_v = in_v + offset_v;

endmodule
