`timescale 1ns / 1fs

// LC oscillator as a phase state, advanced analytically between events:
//   f(t) = band_hz[band] + trim_step_hz (trim - 16) + kvco (v - vcm) + kvco_quadratic (v - vcm)^2
//          + drift(t) + pushing_hz_v ripple(t)
// with v(t) = to + (from - to) exp(-(t - since) / filter_tau) from the loop filter. Differential zero
// crossings sit at every half-integer phase. Only every 16th rising crossing is scheduled (the divider and
// the selection need no others), and every rising crossing only when CLK_OUT is recorded.
module oscillator (
    input  logic [3:0] band,
    input  logic [4:0] trim,
    input  real        vctrl_from,
    input  real        vctrl_to,
    input  real        vctrl_since,
    input  logic       centre,
    input  logic       shorting,
    input  real        ripple_v,
    input  real        ripple_hz,
    output logic       crossing16,
    output logic       crossing1,
    output real        timing_error_s
);
  import model_parameters::*;

  real band_hz[16];
  real trim_step_hz;
  real kvco_hz_v;
  real quadratic_hz_v2;
  real vcm_v;
  real tau_s;
  real strength;
  real pushing_hz_v;
  real drift_hz_s;
  real drift_at_s;
  real drift_for_s;
  bit  every_cycle;

  // state at the anchor
  real anchor_s;
  real anchor_phase;
  real tuned_hz;
  real from_v;
  real to_v;
  real since_s;
  real pushed_v;
  real pushed_hz;
  real anchor_decay;
  real anchor_offset;

  logic   reschedule;
  longint next16;
  longint next1;
  int     generation16;
  int     generation1;
  int     fire16;
  int     fire1;

  // integral of the drift ramp (drift_hz_s for drift_for_s from drift_at_s, then held) from 0 to time_s
  function real drift_integral(real time_s);
    real x;
    x = time_s - drift_at_s;
    if (drift_hz_s == 0.0 || x <= 0.0) return 0.0;
    if (x <= drift_for_s) return drift_hz_s * x * x / 2.0;
    return drift_hz_s * drift_for_s * (drift_for_s / 2.0 + x - drift_for_s);
  endfunction

  function real ripple_integral(real time_s);
    if (pushed_v == 0.0) return 0.0;
    return -pushing_hz_v * pushed_v * $cos(2.0 * Pi * pushed_hz * time_s) / (2.0 * Pi * pushed_hz);
  endfunction

  // terms at the anchor, kept because every phase evaluation needs them
  function void cache();
    anchor_decay  = $exp(-(anchor_s - since_s) / tau_s);
    anchor_offset = drift_integral(anchor_s) + ripple_integral(anchor_s);
  endfunction

  function real frequency_at(real time_s);
    real d;
    real x;
    real drift;
    d = to_v - vcm_v + (from_v - to_v) * $exp(-(time_s - since_s) / tau_s);
    x = time_s - drift_at_s;
    drift = x <= 0.0 ? 0.0 : drift_hz_s * (x < drift_for_s ? x : drift_for_s);
    return tuned_hz + kvco_hz_v * d + quadratic_hz_v2 * d * d + drift
           + pushing_hz_v * pushed_v * $sin(2.0 * Pi * pushed_hz * time_s);
  endfunction

  // With d = a + b exp(-(t - since) / tau), the integrals of d and d^2 from the anchor are closed forms.
  function real phase_at(real time_s);
    real a;
    real b;
    real span;
    real decay;
    real change;
    a      = to_v - vcm_v;
    b      = from_v - to_v;
    span   = time_s - anchor_s;
    decay  = $exp(-(time_s - since_s) / tau_s);
    change = tau_s * (anchor_decay - decay);
    return anchor_phase + tuned_hz * span + kvco_hz_v * (a * span + b * change)
           + quadratic_hz_v2 * (a * a * span + 2.0 * a * b * change
                                + b * b * tau_s / 2.0 * (anchor_decay * anchor_decay - decay * decay))
           + drift_integral(time_s) + ripple_integral(time_s) - anchor_offset;
  endfunction

  // Time at which the phase reaches target, by secant-like steps at the anchor's frequency. The
  // frequency moves by parts per million within a divider cycle, so two or three steps reach a femtosecond.
  function real time_of(real target);
    real t;
    real step;
    real slope_hz;
    slope_hz = frequency_at(anchor_s);
    t = anchor_s + (target - anchor_phase) / slope_hz;
    for (int iteration = 0; iteration < 20; iteration++) begin
      step = (target - phase_at(t)) / slope_hz;
      t += step;
      if (step < 1e-16 && step > -1e-16) return t;
    end
    fault($sformatf("oscillator phase solve did not converge at phase %f", target));
    return t;
  endfunction

  function void anchor();
    real t;
    t = `NOW_S;
    anchor_phase = phase_at(t);
    anchor_s = t;
    cache();
  endfunction

  task automatic schedule();
    real now_s;
    real t;
    now_s = `NOW_S;
    t = time_of(16.0 * next16);
    generation16++;
    fire16 <= #((t > now_s ? t - now_s : 0.0) * 1e9) generation16;
    if (every_cycle) begin
      t = time_of(1.0 * next1);
      generation1++;
      fire1 <= #((t > now_s ? t - now_s : 0.0) * 1e9) generation1;
    end
  endtask

  function void tune();
    if ($isunknown(band) || $isunknown(trim)) begin
      fault($sformatf("oscillator codes unknown: band %b trim %b", band, trim));
      return;
    end
    tuned_hz = band_hz[band] + trim_step_hz * (real'(trim) - 16.0);
  endfunction

  initial begin
    for (int code = 0; code < 16; code++) band_hz[code] = bounded($sformatf("band_hz_%0d", code), 1e9, 5e9);
    trim_step_hz    = bounded("trim_step_hz", 0.1e6, 10e6);
    kvco_hz_v       = bounded("kvco_hz_v", 10e6, 500e6);
    quadratic_hz_v2 = bounded("kvco_quadratic_hz_v2", -500e6, 500e6);
    vcm_v           = bounded("vcm_v", 0.3, 1.2);
    tau_s           = bounded("filter_tau_s", 1e-12, 1e-4);
    strength        = bounded("injection_strength", 0.0, 0.95);
    pushing_hz_v    = bounded("pushing_hz_v", -1e9, 1e9);
    drift_hz_s      = option("drift_hz_per_s", 0.0);
    drift_at_s      = option("drift_at_s", 1.0);
    drift_for_s     = option("drift_for_s", 0.0);
    every_cycle     = 0;

    anchor_s     = 0.0;
    anchor_phase = option("start_phase", 0.3);
    from_v       = vcm_v;
    to_v         = vcm_v;
    since_s      = 0.0;
    crossing16   = 0;
    reschedule   = 0;
    crossing1    = 0;
    timing_error_s = 0.0;
    generation16 = 0;
    generation1  = 0;
    next16 = longint'($floor(anchor_phase / 16.0)) + 1;
    next1  = longint'($floor(anchor_phase)) + 1;
    tuned_hz = band_hz[8];
    #0.002;
    from_v  = vctrl_from;
    to_v    = vctrl_to;
    since_s = vctrl_since;
    pushed_v  = ripple_v;
    pushed_hz = ripple_hz;
    cache();
    tune();
    schedule();
  end

  // Retune on a code or control change; the old segment carries the phase up to now. The next crossings
  // are solved once per time step, after every input of that step has arrived (nonblocking toggle).
  always @(band or trim) if (`NOW_S > 0.0) begin
    anchor();
    tune();
    reschedule <= ~reschedule;
  end

  // The filter moves from, to and since together, so since alone marks a new segment. The copy waits for
  // the nonblocking toggle, when every port of the step has settled.
  always @(vctrl_since) if (`NOW_S > 0.0) begin
    anchor();
    reschedule <= ~reschedule;
  end

  // every crossing, for CLK_OUT, from +clk_out_from_s on
  initial if ($test$plusargs("clk_out=")) begin
    #(option("clk_out_from_s", 0.0) * 1e9 + 0.004);
    anchor();
    next1 = longint'($floor(anchor_phase)) + 1;
    every_cycle = 1;
    reschedule <= ~reschedule;
  end

  always @(ripple_v or ripple_hz) if (`NOW_S > 0.0) begin
    anchor();
    pushed_v  = ripple_v;
    pushed_hz = ripple_hz;
    cache();
    reschedule <= ~reschedule;
  end

  always @(reschedule) begin
    if (vctrl_since != since_s) begin
      from_v  = vctrl_from;
      to_v    = vctrl_to;
      since_s = vctrl_since;
      cache();
    end
    schedule();
  end

  always @(fire16) if (fire16 == generation16) begin
    crossing16 = ~crossing16;
    next16++;
    reschedule <= ~reschedule;
  end

  always @(fire1) if (fire1 == generation1) begin
    crossing1 = ~crossing1;
    next1++;
    reschedule <= ~reschedule;
  end

  // Injection: shorting the tank at theta from the nearest crossing of either polarity leaves the coil
  // current and scales the capacitor voltage by (1 - k), so the crossing moves by atan((1 - k) tan theta) - theta.
  real nearest;
  real theta;
  always @(posedge centre) begin
    anchor();
    nearest = $floor(2.0 * anchor_phase + 0.5) / 2.0;
    theta = 2.0 * Pi * (anchor_phase - nearest);
    timing_error_s = -theta / (2.0 * Pi * frequency_at(anchor_s));
    if (shorting === 1'b1) begin
      anchor_phase = nearest + $atan((1.0 - strength) * $tan(theta)) / (2.0 * Pi);
      reschedule <= ~reschedule;
    end else if (shorting !== 1'b0) fault("inj_en unknown at an injection pulse");
  end

endmodule
