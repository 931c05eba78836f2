`timescale 1ns / 1ps

// Watches clkh from the DIV domain. A clkh-domain bit toggles every clkh
// edge, and when DIV sees it hold still for IdleCycles DIV cycles the
// reference is taken as lost. lost_clkh is set asynchronously from that
// flag and released two clkh edges after the DIV side has seen clkh again,
// so the clkh domain always sees it for at least one edge.
module reference_watchdog #(
    parameter int IdleCycles = 16
) (
    input  logic clkh,
    input  logic clkh_rst_n,
    input  logic div,
    input  logic div_rst_n,
    output logic lost_clkh
);

  logic       heartbeat;
  logic [2:0] heartbeat_sync;
  logic [4:0] idle;
  logic       lost;
  logic       lost_stage;

  always_ff @(posedge clkh or negedge clkh_rst_n)
    if (!clkh_rst_n) heartbeat <= 1'b0;
    else heartbeat <= ~heartbeat;

  // DIV side
  always_ff @(negedge div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      heartbeat_sync <= '0;
      idle           <= '0;
      lost           <= 1'b0;
    end else begin
      heartbeat_sync <= {heartbeat_sync[1:0], heartbeat};
      if (heartbeat_sync[2] != heartbeat_sync[1]) begin
        idle <= '0;
        lost <= 1'b0;
      end else if (idle == 5'(IdleCycles - 1)) lost <= 1'b1;
      else idle <= idle + 5'd1;
    end
  end

  // back into clkh
  // These two flops have no reset, because the synthesis flow takes only
  // one asynchronous control a flop. They fill with zeros in the clkh edges
  // that the reset synchroniser needs anyway.
  always_ff @(posedge clkh or posedge lost)
    if (lost) {lost_clkh, lost_stage} <= 2'b11;
    else {lost_clkh, lost_stage} <= {lost_stage, 1'b0};

endmodule
