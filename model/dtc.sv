`timescale 1ns / 1fs

// DTC: REFCLK's rising edge delayed by code * dtc_step_s, plus ripple
module dtc (
    input  logic       refclk,
    input  logic [5:0] code,
    input  real        ripple_v,
    input  real        ripple_hz,
    output logic       delayed
);
  import model_parameters::*;

  real step_s;
  real in_phase;
  real quadrature;
  real delay_s;

  initial begin
    delayed = 0;
    step_s  = bounded("dtc_step_s", 1e-12, 20e-12);
  end

  always @(ripple_v or ripple_hz) begin
    in_phase   = sensitivity("dtc", "", ripple_v, ripple_hz);
    quadrature = sensitivity("dtc", "_q", ripple_v, ripple_hz);
  end

  always @(posedge refclk) begin
    if ($isunknown(code)) fault($sformatf("DTC code unknown: %b", code));
    else begin
      delay_s = code * step_s + ripple_delay(ripple_v, ripple_hz, in_phase, quadrature, `NOW_S);
      delayed <= #(delay_s * 1e9) 1'b1;
      delayed <= #(delay_s * 1e9 + 1.0) 1'b0;
    end
  end

endmodule
