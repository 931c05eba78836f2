`timescale 1ns / 1fs

// Reference sampler, charge sharing and RC filter. At the pulse's fall the held value is
//   level + amplitude (vpp / 1 V) sin(2 pi (t - origin - zero) / period)
// and at the next REFCLK rise (ping-pong phase change) the share node takes share_ratio of it. The output
// relaxes to the share node with filter_tau_s and is passed on as a segment (from, to, since).
module sampler_filter #(
    parameter string Preset = "vctrl_preset"
) (
    input  logic pulse,
    input  logic refclk,
    input  real  origin_s,
    input  real  period_s,
    input  real  vpp,
    output real  share_v,
    output real  held_v,
    output real  slope_v_s,
    output real  out_from,
    output real  out_to,
    output real  out_since
);
  import model_parameters::*;

  real level_v;
  real amplitude_v;
  real zero_s;
  real ratio;
  real tau_s;
  real vreg_v;
  real angle;
  real present_v;
  real now_s;
  bit  fresh;

  function automatic real output_at(real time_s);
    return out_to + (out_from - out_to) * $exp(-(time_s - out_since) / tau_s);
  endfunction

  initial begin
    level_v     = bounded("sampler_level_v", 0.0, 1.5);
    amplitude_v = bounded("sampler_amplitude_v", 0.05, 1.0);
    zero_s      = bounded("sampler_zero_s", -2e-9, 2e-9);
    ratio       = bounded("share_ratio", 0.01, 1.0);
    tau_s       = bounded("filter_tau_s", 1e-12, 1e-4);
    vreg_v      = value("vreg_v");
    share_v     = option(Preset, value("vcm_v"));
    held_v      = share_v;
    slope_v_s   = 0.0;
    out_from    = share_v;
    out_to      = share_v;
    out_since   = 0.0;
    fresh       = 0;
  end

  always @(negedge pulse) begin
    angle     = 2.0 * Pi * (`NOW_S - origin_s - zero_s) / period_s;
    held_v    = level_v + amplitude_v * vpp * $sin(angle);
    slope_v_s = amplitude_v * vpp * $cos(angle) * 2.0 * Pi / period_s;
    fresh     = 1;
  end

  always @(posedge refclk) if (fresh) begin
    now_s     = `NOW_S;
    present_v = output_at(now_s);
    share_v   = share_v + ratio * (held_v - share_v);
    out_from  = present_v;
    out_to    = share_v;
    out_since = now_s;
    fresh     = 0;
    if (present_v < 0.0 || present_v > vreg_v) fault($sformatf("filter output %g V is outside the rails", present_v));
  end

endmodule
