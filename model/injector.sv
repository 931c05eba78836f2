`timescale 1ns / 1fs

// Pulse generator, tank short and CALPULSE replica. The pulse centre comes a fixed time after the DTC's
// edge, placed so that CALPULSE falls calpulse_code0_s + code * dtc_step_s after the source's crossing,
// and CALPULSE falls select_delay_s + replica_offset_s after the centre (the replica of the path from a
// tank crossing to SELPULSE's fall).
module injector (
    input  logic       delayed,
    input  logic       inj_en,
    input  logic [5:0] code,
    input  real        selpulse_fall_s,
    input  real        period_s,
    input  real        ripple_v,
    input  real        ripple_hz,
    output logic       centre,
    output logic       shorting,
    output logic       calpulse,
    output real        aligned_code
);
  import model_parameters::*;

  localparam real PulseS = 40e-12;

  real lead_s;
  real replica_s;
  real step_s;
  real align_code;
  real injector_i;
  real injector_q;
  real select_i;
  real select_q;
  real now_s;
  real centre_s;
  real fall_s;

  initial begin
    centre    = 0;
    shorting  = 0;
    calpulse  = 0;
    step_s    = value("dtc_step_s");
    replica_s = value("select_delay_s") + bounded("replica_offset_s", -50e-12, 50e-12)
                + option("replica_mismatch_s", 0.0);
    lead_s    = value("calpulse_code0_s") - value("refclk_delay_s") - replica_s;
    if (lead_s < 0.0) fault($sformatf("injection centre would come %g s before the DTC edge", -lead_s));
    // Test hook, set by a testbench: CALPULSE placed against the last SELPULSE so that it meets the
    // coming one at align_code (negative: off).
    align_code   = -1.0;
    aligned_code = 0.0;
  end

  always @(ripple_v or ripple_hz) begin
    injector_i = sensitivity("injector", "", ripple_v, ripple_hz);
    injector_q = sensitivity("injector", "_q", ripple_v, ripple_hz);
    select_i   = sensitivity("select", "", ripple_v, ripple_hz);
    select_q   = sensitivity("select", "_q", ripple_v, ripple_hz);
  end

  always @(posedge delayed) begin
    now_s = `NOW_S;
    if (align_code >= 0.0) centre_s = selpulse_fall_s + period_s + (code - align_code) * step_s - replica_s;
    else centre_s = now_s + lead_s;
    centre_s += ripple_delay(ripple_v, ripple_hz, injector_i, injector_q, centre_s);
    fall_s = centre_s + replica_s + ripple_delay(ripple_v, ripple_hz, select_i, select_q, centre_s);

    // DTC code at which CALPULSE would meet the coming SELPULSE (the last one a reference period on)
    aligned_code = code + (selpulse_fall_s + period_s - fall_s) / step_s;
    if (centre_s - PulseS / 2.0 < now_s) fault("injection centre scheduled in the past");
    else begin
      centre   <= #((centre_s - now_s) * 1e9) 1'b1;
      centre   <= #((centre_s - now_s + PulseS / 2.0) * 1e9) 1'b0;
      calpulse <= #((centre_s - now_s - PulseS / 2.0) * 1e9) 1'b1;
      calpulse <= #((fall_s - now_s) * 1e9) 1'b0;
    end
  end

  // the switch sees inj_en as it stands at the pulse
  always @(posedge centre) shorting = inj_en;

endmodule
