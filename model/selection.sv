`timescale 1ns / 1fs

// SELPULSE falls select_delay_s after the crossing that DIV marks, once per divider cycle
module selection (
    input  logic crossing16,
    input  real  ripple_v,
    input  real  ripple_hz,
    output logic selpulse,
    output real  fall_s
);
  import model_parameters::*;

  localparam real WidthS = 150e-12;

  real delay_s;
  real in_phase;
  real quadrature;
  real edge_s;
  real now_s;

  initial begin
    selpulse = 0;
    fall_s   = 0.0;
    delay_s  = bounded("select_delay_s", 0.0, 2e-9);
  end

  always @(ripple_v or ripple_hz) begin
    in_phase   = sensitivity("select", "", ripple_v, ripple_hz);
    quadrature = sensitivity("select", "_q", ripple_v, ripple_hz);
  end

  always @(posedge crossing16) begin
    now_s  = `NOW_S;
    edge_s = now_s + delay_s;
    edge_s += ripple_delay(ripple_v, ripple_hz, in_phase, quadrature, edge_s);
    selpulse <= #((edge_s - now_s - WidthS) * 1e9) 1'b1;
    selpulse <= #((edge_s - now_s) * 1e9) 1'b0;
  end

  always @(negedge selpulse) fall_s = `NOW_S;

endmodule
