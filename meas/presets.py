"""Preset codes and control voltage for the closed loop from short block runs."""

import math

import numpy as np


def pick_band(frequencies, target_hz):
    """Band whose frequency at vcm is nearest the target."""
    if not frequencies:
        raise ValueError("no bands measured")
    return min(frequencies, key=lambda band: abs(frequencies[band] - target_hz))


def lock_voltage(curve, target_hz):
    """Offset from vcm at which the oscillator reaches target_hz, by straight lines through (offset, Hz) points."""
    curve = sorted(curve)
    if len(curve) < 2:
        raise ValueError("two points or more are needed")
    if any(later[1] <= earlier[1] for earlier, later in zip(curve, curve[1:])):
        raise ValueError("frequency must rise with the control voltage")
    for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
        if target_hz <= f1 or (v1, f1) == curve[-1]:
            if target_hz >= f0 or (v0, f0) == curve[0]:
                return v0 + (target_hz - f0) * (v1 - v0) / (f1 - f0)
    raise ValueError("unreachable")


def fit_sampler(times_s, held_v, reference_hz):
    """Held level against selpulse's fall, as mean + amplitude * sin(2 pi f time + phase), from three or more points.

    Times count from the sampled sine's rising crossing. The fit is linear in (mean, amplitude cos phase, amplitude sin
    phase), so it needs no starting guess. Returns (mean_v, amplitude_v, phase_rad).
    """
    times = np.asarray(times_s, dtype=float)
    held = np.asarray(held_v, dtype=float)
    if times.shape != held.shape or len(times) < 3:
        raise ValueError("three or more points are needed")
    if len(np.unique(times)) < 3:
        raise ValueError("the selpulse falls must differ")
    omega = 2 * math.pi * reference_hz
    matrix = np.column_stack([np.ones_like(times), np.sin(omega * times), np.cos(omega * times)])
    (mean, in_phase, quadrature), *_ = np.linalg.lstsq(matrix, held, rcond=None)
    amplitude = math.hypot(in_phase, quadrature)
    if amplitude <= 0:
        raise ValueError("the held values do not follow the sine")
    return float(mean), amplitude, math.atan2(quadrature, in_phase)


def sampling_time(level_v, fit, reference_hz):
    """Selpulse fall, after the sine's rising crossing, at which the sampler holds level_v on the rising slope."""
    mean, amplitude, phase = fit
    if abs(level_v - mean) >= amplitude:
        return None
    return (math.asin((level_v - mean) / amplitude) - phase) / (2 * math.pi * reference_hz)


def check_control(vctrl, vcm, window):
    """Refuse a control voltage farther than window from vcm."""
    if not abs(vctrl - vcm) <= window:
        raise ValueError(
            f"VCTRL of {vctrl:.3f} V lies outside VCM +/- {window} V ({vcm - window:.3f} to {vcm + window:.3f} V)")


# The capacitor still follows the sine for about 150 ps after selpulse's mid-swing and then loses its switch's
# charge, 20 to 47 mV over the corners. Its share takes the level left after that, which has settled 0.5 ns on.
KEPT_AFTER_S = 500e-12


def held_level(t, side_a, side_b, ph, edge, threshold, after_s=KEPT_AFTER_S):
    """Level a ping-pong sampler keeps after its sampling edge: side A's capacitor while ph is high, B's otherwise."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= edge < edge + after_s <= t[-1]:
        raise ValueError(f"the sampling edge at {edge:.4e} s lies outside the data")
    arrays = [np.asarray(wave, dtype=float) for wave in (side_a, side_b, ph)]
    if any(wave.shape != t.shape or not np.all(np.isfinite(wave)) for wave in arrays):
        raise ValueError("garbled sampler data")
    side = arrays[0] if np.interp(edge, t, arrays[2]) > threshold else arrays[1]
    return float(np.interp(edge + after_s, t, side))


def sine_slope(t, sine, at, half_width=20e-12):
    """Slope of the sampled sine at one instant, from two points half_width either side."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= at - half_width < at + half_width <= t[-1]:
        raise ValueError(f"{at:.4e} s lies outside the data")
    early, late = np.interp([at - half_width, at + half_width], t, np.asarray(sine, dtype=float))
    return float((late - early) / (2 * half_width))


def lock_offset(held_v, target_v, slope_v_s):
    """Time from a sampling edge to the one at which the sampler would hold target_v."""
    if not slope_v_s > 0:
        raise ValueError("the sine must rise at the sampling edge")
    return (target_v - held_v) / slope_v_s


def searched_code(code, held_v, target_v, slope_v_s, step_s):
    """DTC code at which CALPULSE's sampler holds target_v, from its level at code and the DTC's step, within 0 to 63."""
    if not step_s > 0:
        raise ValueError("the DTC step must be positive")
    return int(min(63, max(0, math.floor(code + lock_offset(held_v, target_v, slope_v_s) / step_s + 0.5))))
