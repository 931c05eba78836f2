`timescale 1ns / 1ps

// d_cosim top for dtc_tracker, one vector each way, first node on the MSB
module dtc_tracker_cosim (
    input  logic [9:0] in_bits,
    output logic [6:0] out_bits
);

  // in_bits = {clkh, rst_n, en, cmp, preset[5:0]}
  // out_bits = {sw, dtc[5:0]}
  dtc_tracker tracker (
      .clkh  (in_bits[9]),
      .rst_n (in_bits[8]),
      .load  (1'b0),
      .en    (in_bits[7]),
      .cmp   (in_bits[6]),
      .preset(in_bits[5:0]),
      .sw    (out_bits[6]),
      .dtc   (out_bits[5:0])
  );

endmodule
