`timescale 1ns / 1ps

// Asynchronous assertion, release after two edges of the clock
module reset_synchroniser #(
    parameter bit FallingEdge = 1'b0
) (
    input  logic clock,
    input  logic rst_n,
    output logic rst_sync_n
);

  logic stage;

  if (FallingEdge) begin : falling
    always_ff @(negedge clock or negedge rst_n)
      if (!rst_n) {rst_sync_n, stage} <= 2'b00;
      else {rst_sync_n, stage} <= {stage, 1'b1};
  end else begin : rising
    always_ff @(posedge clock or negedge rst_n)
      if (!rst_n) {rst_sync_n, stage} <= 2'b00;
      else {rst_sync_n, stage} <= {stage, 1'b1};
  end

endmodule
