`timescale 1ns / 1fs

// Clocked comparator: at CLKH's rise, cmp = inp - inn + offset - trim step (code - 7.5) + noise > 0,
// held until the next rise
module comparator (
    input  logic       clkh,
    input  real        inp_v,
    input  real        inn_v,
    input  logic [3:0] trim,
    input  logic       sw,
    input  logic       tie,
    input  real        slope_v_s,
    output logic       cmp
);
  import model_parameters::*;

  localparam real ClockToOutputNs = 0.2;

  real    step_v;
  real    noise_v;
  real    sigma_v;
  real    offset_v;
  bit     residual_set;
  real    residual_codes;
  real    dtc_step_s;
  real    difference_v;
  integer seed;

  initial begin
    cmp            = 0;
    step_v         = bounded("cmp_trim_step_v", 0.5e-3, 10e-3);
    noise_v        = bounded("cmp_noise_v", 0.0, 5e-3);
    sigma_v        = bounded("offset_sigma_v", 0.0, 30e-3);
    dtc_step_s     = value("dtc_step_s");
    offset_v       = option("comparator_offset_v", 0.0);
    if ($test$plusargs("offset_sigmas=")) offset_v = option("offset_sigmas", 0.0) * sigma_v;
    residual_set   = 0;
    residual_codes = 0.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
  end

  always @(posedge clkh) begin
    if ($isunknown(trim) || $isunknown(sw) || $isunknown(tie))
      fault($sformatf("comparator controls unknown: trim %b sw %b tie %b", trim, sw, tie));
    difference_v = inp_v - inn_v + offset_v - step_v * (real'(trim) - 7.5)
                   + noise_v * $dist_normal(seed, 0, 1000000) / 1e6;

    // Test hook, set by a testbench once the offset trim is done: the offset left after the trim becomes
    // exactly residual_codes DTC codes at the present sampling slope.
    if (residual_set && tie === 1'b0)
      difference_v += residual_codes * dtc_step_s * slope_v_s - offset_v + step_v * (real'(trim) - 7.5);
    cmp <= #(ClockToOutputNs) difference_v > 0.0;
  end

endmodule
