`timescale 1ns / 1fs

// Analog half of Mimvane as real-number blocks, with the ports the logic sees
module mimvane_model (
    input  logic [3:0] band,
    input  logic [4:0] trim,
    input  logic [5:0] dtc,
    input  logic [3:0] cmp_trim,
    input  logic       inj_en,
    input  logic       sw,
    input  logic       tie,
    output logic       clkh,
    output logic       div,
    output logic       cmp,
    output real        timing_error_s
);
  import model_parameters::*;

  logic present;
  real  origin_s;
  real  next_rise_s;
  real  period_s;
  real  vpp;
  real  ripple_v;
  real  ripple_hz;
  logic refclk;
  logic crossing16;
  logic crossing1;
  logic selpulse;
  real  selpulse_fall_s;
  logic delayed;
  logic centre;
  logic shorting;
  logic calpulse;
  real  share_pll_v;
  real  share_cal_v;
  real  held_pll_v;
  real  held_cal_v;
  real  slope_pll_v_s;
  real  slope_cal_v_s;
  real  vctrl_from;
  real  vctrl_to;
  real  vctrl_since;
  real  vct_cal_from;
  real  vct_cal_to;
  real  vct_cal_since;
  real  a_v;
  real  b_v;
  real  inp_v;
  real  inn_v;
  real  aligned_code;

  initial check_all();

  supply power (.ripple_v, .ripple_hz);

  // reference path
  reference_source source (.present, .origin_s, .next_rise_s, .period_s, .vpp);
  reference_buffer buffer (.next_rise_s, .period_s, .ripple_v, .ripple_hz, .refclk);
  half_rate_clock halver (.refclk, .clkh);

  // oscillator, divider and selection
  oscillator tank (
      .band, .trim, .vctrl_from, .vctrl_to, .vctrl_since, .centre, .shorting, .ripple_v, .ripple_hz,
      .crossing16, .crossing1, .timing_error_s);
  divider divide (.crossing16, .div);
  selection select (.crossing16, .ripple_v, .ripple_hz, .selpulse, .fall_s(selpulse_fall_s));
  output_buffer clock_out (.crossing1, .ripple_v, .ripple_hz);

  // samplers and filters
  sampler_filter #(.Preset("vctrl_preset")) sampler_pll (
      .pulse(selpulse), .refclk, .origin_s, .period_s, .vpp, .share_v(share_pll_v), .held_v(held_pll_v),
      .slope_v_s(slope_pll_v_s), .out_from(vctrl_from), .out_to(vctrl_to), .out_since(vctrl_since));
  sampler_filter #(.Preset("vct_cal_preset")) sampler_cal (
      .pulse(calpulse), .refclk, .origin_s, .period_s, .vpp, .share_v(share_cal_v), .held_v(held_cal_v),
      .slope_v_s(slope_cal_v_s), .out_from(vct_cal_from), .out_to(vct_cal_to), .out_since(vct_cal_since));

  // injection path
  dtc delay_line (.refclk, .code(dtc), .ripple_v, .ripple_hz, .delayed);
  injector pulse (
      .delayed, .inj_en, .code(dtc), .selpulse_fall_s, .period_s, .ripple_v, .ripple_hz, .centre, .shorting,
      .calpulse, .aligned_code);

  // Calibration compares the share nodes, ahead of the filter resistors, as the circuit does.
  swap crossbar (.pll_v(share_pll_v), .cal_v(share_cal_v), .sw, .tie, .a_v, .b_v);
  ota #(.Offset("ota_a_offset_v")) buffer_a (.in_v(a_v), .out_v(inp_v));
  ota #(.Offset("ota_b_offset_v")) buffer_b (.in_v(b_v), .out_v(inn_v));
  comparator decision (.clkh, .inp_v, .inn_v, .trim(cmp_trim), .sw, .tie, .slope_v_s(slope_pll_v_s), .cmp);

endmodule
