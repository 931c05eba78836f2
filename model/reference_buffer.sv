`timescale 1ns / 1fs

// REFCLK rises refclk_delay_s after the source's rising crossing (negative: before it), plus ripple
module reference_buffer (
    input  real  next_rise_s,
    input  real  period_s,
    input  real  ripple_v,
    input  real  ripple_hz,
    output logic refclk
);
  import model_parameters::*;

  real delay_s;
  real in_phase;
  real quadrature;
  real edge_s;
  real now_s;

  initial begin
    refclk  = 0;
    delay_s = value("refclk_delay_s");
    if (delay_s < -3e-9 || delay_s > 3e-9) fault($sformatf("refclk_delay_s = %g is outside +/-3 ns", delay_s));
  end

  always @(ripple_v or ripple_hz) begin
    in_phase   = sensitivity("refclk", "", ripple_v, ripple_hz);
    quadrature = sensitivity("refclk", "_q", ripple_v, ripple_hz);
  end

  always @(next_rise_s) begin
    edge_s = next_rise_s + delay_s;
    edge_s += ripple_delay(ripple_v, ripple_hz, in_phase, quadrature, edge_s);
    now_s = `NOW_S;
    if (edge_s < now_s) fault("REFCLK edge scheduled in the past");
    else begin
      refclk <= #((edge_s - now_s) * 1e9) 1'b1;
      refclk <= #((edge_s - now_s + period_s / 2.0) * 1e9) 1'b0;
    end
  end

endmodule
