`timescale 1ns / 1fs

// Sine reference at REF_IN. Rising crossings are announced one period ahead (next_rise_s), so that the
// reference buffer can place REFCLK before the crossing it leads. The samplers take the sine's phase from
// origin_s, the coming rising crossing (kept through a dropout), so a phase step shows from the crossing
// before the one it moves.
module reference_source (
    output logic present,
    output real  origin_s,
    output real  next_rise_s,
    output real  period_s,
    output real  vpp
);
  import model_parameters::*;

  real frequency_hz;
  real amplitude_vpp;
  real change_at_s;
  real frequency_after_hz;
  real step_at_s;
  real step_s;
  real dropout_at_s;
  real dropout_s;
  real stop_at_s;
  real crossing_s;
  real following_s;

  function automatic bit sounding(real time_s);
    if (time_s >= stop_at_s) return 0;
    return !(time_s >= dropout_at_s && time_s < dropout_at_s + dropout_s);
  endfunction

  function automatic real frequency_at(real time_s);
    return time_s >= change_at_s ? frequency_after_hz : frequency_hz;
  endfunction

  initial begin
    frequency_hz       = option("ref_hz", 100e6);
    amplitude_vpp      = option("ref_vpp", 1.0);
    change_at_s        = option("ref_change_at_s", 1.0);
    frequency_after_hz = option("ref_hz_after", frequency_hz);
    step_at_s          = option("ref_step_at_s", 1.0);
    step_s             = option("ref_step_s", 0.0);
    dropout_at_s       = option("ref_dropout_at_s", 1.0);
    dropout_s          = option("ref_dropout_s", 0.0);
    stop_at_s          = option("ref_stop_at_s", 1.0);
    crossing_s         = option("ref_first_rise_s", 5e-9);
    if (amplitude_vpp < 0.8 || amplitude_vpp > 1.2)
      fault($sformatf("reference amplitude %g Vpp is outside 0.8 to 1.2 Vpp", amplitude_vpp));
    if (frequency_hz <= 0.0 || frequency_after_hz <= 0.0) $fatal(1, "model: reference frequency must be positive");
    if (crossing_s <= 0.0) $fatal(1, "model: the first reference crossing must come after time zero");

    present  = 0;
    vpp      = amplitude_vpp;
    period_s = 1.0 / frequency_hz;
    origin_s = crossing_s;

    // let every listener reach its event control before the first announcement
    #0.001;
    forever begin
      if (sounding(crossing_s)) next_rise_s = crossing_s;
      #((crossing_s - `NOW_S) * 1e9);

      // this crossing
      present  = sounding(crossing_s);
      vpp      = present ? amplitude_vpp : 0.0;
      period_s = 1.0 / frequency_at(crossing_s);

      // the next one; a phase step moves every crossing after it (negative = reference earlier)
      following_s = crossing_s + period_s;
      if (step_at_s > crossing_s && step_at_s <= following_s) following_s += step_s;
      crossing_s = following_s;
      origin_s   = crossing_s;
    end
  end

endmodule
