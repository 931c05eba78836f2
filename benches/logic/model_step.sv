`timescale 1ns / 1fs

// Model alone at preset codes and VCTRL, started with its sampling edge where the transistor loop's stood
module model_step;
  import model_parameters::*;

  logic [3:0] band;
  logic [4:0] trim;
  logic [5:0] dtc;
  logic [3:0] cmp_trim;
  logic       inj_en;
  logic       sw;
  logic       tie;
  logic       clkh;
  logic       div;
  logic       cmp;
  real        timing_error_s;

  int  cycles;
  int  edge_count;
  int  code;
  bit  injection;
  real error_s;

  mimvane_model model (.*);

  initial begin
    if (!$value$plusargs("band=%d", code)) $fatal(1, "model_step: +band missing");
    band = code;
    if (!$value$plusargs("trim=%d", code)) $fatal(1, "model_step: +trim missing");
    trim = code;
    if (!$value$plusargs("dtc=%d", code)) $fatal(1, "model_step: +dtc missing");
    dtc = code;
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_step: +cycles missing");
    injection  = $test$plusargs("injection");
    inj_en     = 0;
    cmp_trim   = 4'd8;
    tie        = 0;
    sw         = 0;
    edge_count = 0;
  end

  // chopping as in tracking; the DTC code stays at its preset
  always @(posedge clkh) sw <= ~sw;

  // The first edge is the hold, as in the transistor run: its sample shares at the next REFCLK, and the
  // injector is enabled after it, so cycle 0 is the first edge after the release.
  always @(negedge model.selpulse) begin
    error_s = `NOW_S - model.origin_s;
    if (error_s < -model.period_s / 2.0) error_s += model.period_s;
    if (edge_count == 0) begin
      $display("held_edge_ps = %.4f", error_s * 1e12);
      inj_en = injection;
    end else $display("cycle %0d edge_ps %.4f", edge_count - 1, error_s * 1e12);
    edge_count++;
    if (edge_count > cycles) begin
      $display("model_faults = %0d", fault_count());
      $finish;
    end
  end

endmodule
