`timescale 1ns / 1fs

// VREG ripple, vreg(t) = vreg_v + ripple_v sin(2 pi ripple_hz t), from ripple_at_s on
module supply (
    output real ripple_v,
    output real ripple_hz
);
  import model_parameters::*;

  real amplitude_v;
  real start_s;

  initial begin
    amplitude_v = option("ripple_v", 0.0);
    ripple_hz   = option("ripple_hz", 1e6);
    start_s     = option("ripple_at_s", 0.0);
    ripple_v    = 0.0;
    if (amplitude_v < 0.0 || amplitude_v > 0.05)
      fault($sformatf("ripple of %g V is outside 0 to 50 mV", amplitude_v));
    if (amplitude_v > 0.0 && sensitivity_label(ripple_hz) == "")
      $fatal(1, "model: no supply sensitivities at %g Hz (1, 3, 10 or 20 MHz)", ripple_hz);
    #(start_s * 1e9 + 0.003);
    ripple_v = amplitude_v;
  end

endmodule
