`timescale 1ns / 1ps

// Background tracking of the injection time. Every clkh edge reads the
// comparator's decision from the previous edge, removes the chopping with
// the swap state that decision was made in, and toggles the swap. The
// decisions are summed, and at +Threshold or -Threshold the DTC code moves
// one step (up when the injection is early, down when late) and the sum
// clears.
module dtc_tracker #(
    parameter int Threshold = 4096
) (
    input  logic       clkh,
    input  logic       rst_n,
    input  logic       load,
    input  logic       en,
    input  logic       cmp,
    input  logic [5:0] preset,
    output logic       sw,
    output logic [5:0] dtc
);

  localparam int Width = $clog2(Threshold) + 2;
  localparam logic signed [Width-1:0] Limit = Width'(Threshold);

  logic                    sw_at_decision;
  logic                    armed;
  logic signed [Width-1:0] sum;
  logic                    early;
  logic signed [Width-1:0] sum_next;
  logic                    step_up;
  logic                    step_down;

  // decision in swap-free terms
  // cmp is high when the comparator's inp > inn. With sw low that means
  // vct_pll > vct_cal, so an early injection reads the same in both phases.
  assign early = cmp ^ sw_at_decision;

  always_comb begin
    sum_next  = early ? sum + Width'(1) : sum - Width'(1);
    step_up   = sum_next == Limit;
    step_down = sum_next == -Limit;
  end

  // swap history
  // This runs even while en is low, so the first decision after a freeze
  // is un-chopped with the swap state it was really made in.
  always_ff @(posedge clkh or negedge rst_n) begin
    if (!rst_n) begin
      sw_at_decision <= 1'b0;
      armed          <= 1'b0;
    end else begin
      sw_at_decision <= sw;
      armed          <= !load;
    end
  end

  // swap and accumulator
  // The first edge after reset or load is skipped, because the comparator
  // latch may still hold a decision made before the swap was ours.
  always_ff @(posedge clkh or negedge rst_n) begin
    if (!rst_n) begin
      sw  <= 1'b0;
      sum <= '0;
    end else if (load) begin
      sw  <= 1'b0;
      sum <= '0;
    end else if (en) begin
      sw <= ~sw;
      if (armed) sum <= (step_up || step_down) ? '0 : sum_next;
    end
  end

  // DTC code
  // preset is loaded asynchronously on reset, so it must be stable while
  // rst_n is low. Simulation reloads it only on rst_n falling and on clkh
  // rising. load takes it synchronously.
  always_ff @(posedge clkh or negedge rst_n) begin
    if (!rst_n) dtc <= preset;
    else if (load) dtc <= preset;
    else if (en && armed) begin
      if (step_up && dtc != 6'd63) dtc <= dtc + 6'd1;
      else if (step_down && dtc != 6'd0) dtc <= dtc - 6'd1;
    end
  end

endmodule
