"""Fits of the loop model's parameters from block waveforms."""

import math

import numpy as np

BAND_BITS = 4


def fit_bands(measured):
    """Frequency of all 16 bands from a few, taking 1/f^2 as linear in each band bit.

    measured maps band code to Hz and must hold band 0 and every single-bit code, or other codes that fix the same
    five unknowns (1/f^2 at band 0 and each bit's weight).
    """
    if not measured:
        raise ValueError("no bands measured")
    codes = sorted(measured)
    if any(not 0 <= code < 1 << BAND_BITS for code in codes):
        raise ValueError(f"band codes must lie in 0 to {(1 << BAND_BITS) - 1}")
    frequencies = np.array([measured[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("band frequencies must be positive numbers")
    matrix = np.array([[1.0] + [code >> bit & 1 for bit in range(BAND_BITS)] for code in codes])
    if np.linalg.matrix_rank(matrix) < BAND_BITS + 1:
        raise ValueError("the measured bands do not fix every bit's weight")
    weights, *_ = np.linalg.lstsq(matrix, frequencies ** -2.0, rcond=None)
    bands = {}
    for code in range(1 << BAND_BITS):
        value = weights[0] + sum(weights[1 + bit] for bit in range(BAND_BITS) if code >> bit & 1)
        if value <= 0:
            raise ValueError(f"band {code} has no frequency in the fit")
        bands[code] = float(value ** -0.5)
    return bands


def shift_bands(bands, band, measured_hz):
    """All bands moved by one added capacitance, so that band lands on measured_hz."""
    if band not in bands:
        raise ValueError(f"band {band} was not fitted")
    if not measured_hz > 0:
        raise ValueError("the measured frequency must be positive")
    extra = measured_hz ** -2.0 - bands[band] ** -2.0
    shifted = {}
    for code, frequency in bands.items():
        value = frequency ** -2.0 + extra
        if value <= 0:
            raise ValueError(f"band {code} has no frequency after the shift")
        shifted[code] = float(value ** -0.5)
    return shifted


def scale_tuning(value, from_hz, to_hz):
    """A tuning slope measured at from_hz, carried to to_hz: a fixed capacitance step moves f by f^3 times a constant."""
    if not from_hz > 0 or not to_hz > 0:
        raise ValueError("frequencies must be positive")
    return value * (to_hz / from_hz) ** 3


def fit_gain(low_hz, centre_hz, high_hz, offset_v):
    """Gain at the centre and its second-order term from three points at -offset, 0 and +offset."""
    if not offset_v > 0:
        raise ValueError("the offset must be positive")
    if not low_hz < centre_hz < high_hz:
        raise ValueError("frequency must rise with the control voltage")
    gain = (high_hz - low_hz) / (2 * offset_v)
    quadratic = (high_hz + low_hz - 2 * centre_hz) / (2 * offset_v ** 2)
    return gain, quadratic


def trim_step(low_hz, high_hz, codes=31):
    """Mean frequency per trim code between code 0 and the top code."""
    step = (high_hz - low_hz) / codes
    if not step > 0:
        raise ValueError("frequency must rise with the trim code")
    return step


def sampler_zero(fit, reference_hz):
    """Delay after the sine's rising crossing at which the held value passes its mean on the rising slope."""
    _, _, phase = fit
    period = 1 / reference_hz
    zero = -phase / (2 * math.pi * reference_hz)
    return float((zero + period / 2) % period - period / 2)


def filter_response(times, events, fresh, share, vctrl, ratio, tau):
    """VCTRL at times from the share and filter model, started at times[0] from share and vctrl.

    At each event the share node takes ratio of the way to that event's fresh sample; VCTRL follows the share node
    with one time constant. Events and times must be in order.
    """
    times = np.asarray(times, dtype=float)
    out = np.empty_like(times)
    now = times[0]
    pending = [(time, value) for time, value in zip(events, fresh) if time > now]
    index = 0
    for position, time in enumerate(times):
        while index < len(pending) and pending[index][0] <= time:
            event, value = pending[index]
            vctrl = share + (vctrl - share) * math.exp(-(event - now) / tau)
            share += ratio * (value - share)
            now = event
            index += 1
        out[position] = share + (vctrl - share) * math.exp(-(time - now) / tau)
    return out


def share_ratio(before, after, fresh, least_v=0.05):
    """Median share of the fresh sample that the share node takes, over the sharings that move it least_v or more."""
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    fresh = np.asarray(fresh, dtype=float)
    if not before.shape == after.shape == fresh.shape:
        raise ValueError("before, after and fresh must be equal arrays")
    if not (np.all(np.isfinite(before)) and np.all(np.isfinite(after)) and np.all(np.isfinite(fresh))):
        raise ValueError("garbled share node values")
    moving = np.abs(fresh - before) >= least_v
    if np.count_nonzero(moving) < 3:
        raise ValueError(f"fewer than three sharings move the share node by {least_v * 1e3:.0f} mV or more")
    ratios = (after[moving] - before[moving]) / (fresh[moving] - before[moving])
    ratio = float(np.median(ratios))
    if not 0 < ratio < 1:
        raise ValueError(f"the share node takes {ratio:.3f} of each sample")
    return ratio


def fit_filter(times, vctrl, events, fresh, share, ratio=None):
    """filter_tau_s, and share_ratio unless it is given, that make the model's VCTRL follow the transistors' VCTRL.

    times and vctrl are the transistor waveform from the first point on; events are the charge-sharing instants and
    fresh the value each shares; share is the share node at times[0]. A coarse grid, then a finer one.
    """
    times = np.asarray(times, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if times.shape != vctrl.shape or len(times) < 10:
        raise ValueError("ten or more VCTRL points are needed")
    if not np.all(np.isfinite(vctrl)) or np.any(np.diff(times) <= 0):
        raise ValueError("garbled VCTRL waveform")
    if len(events) != len(fresh) or len([event for event in events if event > times[0]]) < 3:
        raise ValueError("three or more charge sharings are needed")
    # A filter capacitor far too large leaves VCTRL almost still; that must come out as a long time constant, so
    # the check is on the samples that drive it.
    later = np.asarray(fresh, dtype=float)[np.asarray(events, dtype=float) > times[0]]
    swing = max(np.ptp(vctrl), np.ptp(later))
    if np.ptp(later) < 10e-3:
        raise ValueError("the fresh samples do not move, so the filter cannot be fitted")

    def error(ratio, tau):
        model = filter_response(times, events, fresh, share, vctrl[0], ratio, tau)
        return float(np.sqrt(np.mean((model - vctrl) ** 2)))

    fixed = ratio is not None
    ratios = np.array([ratio]) if fixed else np.linspace(0.02, 0.98, 49)
    taus = np.geomspace(0.2e-9, 100e-6, 81)
    best = min((error(ratio, tau), ratio, tau) for ratio in ratios for tau in taus)
    for _ in range(3):
        _, ratio, tau = best
        if not fixed:
            ratios = np.clip(ratio + np.linspace(-1, 1, 21) * (ratios[1] - ratios[0]), 0.005, 0.995)
        taus = tau * np.geomspace(taus[0] / taus[1], taus[1] / taus[0], 21)
        best = min([best] + [(error(r, t), r, t) for r in ratios for t in taus])
    residual, ratio, tau = best
    if residual > 0.1 * swing:
        raise ValueError(f"the filter model misses VCTRL by {residual * 1e3:.1f} mV rms")
    return float(ratio), float(tau), residual


def injection_shift(theta, strength):
    """Crossing shift, in radians of the tank, for a pulse theta from the crossing (crossing after pulse positive)."""
    theta = np.asarray(theta, dtype=float)
    return np.arctan((1 - strength) * np.tan(theta)) - theta


def fit_injection(theta, jump):
    """Strength k that makes atan((1 - k) tan theta) - theta follow the measured jumps (both in radians)."""
    theta = np.asarray(theta, dtype=float)
    jump = np.asarray(jump, dtype=float)
    if theta.shape != jump.shape or len(theta) < 2:
        raise ValueError("two or more pulses are needed")
    if not np.all(np.isfinite(theta)) or not np.all(np.isfinite(jump)):
        raise ValueError("garbled pulse data")
    if np.any(np.abs(theta) >= math.pi / 2):
        raise ValueError("a pulse lies more than a quarter period from its crossing")
    if np.all(np.abs(theta) < 1e-3):
        raise ValueError("every pulse sits on its crossing, so the strength is not seen")
    if np.sum(theta * jump) >= 0:
        raise ValueError("the pulses push the crossings away from themselves")
    strengths = np.linspace(0.0, 1.0, 1001)
    errors = [float(np.sum((injection_shift(theta, strength) - jump) ** 2)) for strength in strengths]
    return float(strengths[int(np.argmin(errors))])


def line_at(times, indices, when):
    """Where a line through (index, time) points puts the crossing nearest to when, and the spacing."""
    times = np.asarray(times, dtype=float)
    if len(times) < 3:
        raise ValueError("three or more crossings are needed for a line")
    slope, intercept = np.polyfit(indices, times, 1)
    index = round((when - intercept) / slope)
    return intercept + slope * index, slope, index


def pulse_jump(crossings_s, pulse_s, before_s, gap_s, after_s):
    """Phase of the crossing against one pulse and the crossing's jump, both in seconds.

    crossings_s are the tank's differential zero crossings of both polarities. Lines through the crossings from
    before_s to gap_s ahead of the pulse, and from gap_s to after_s past it, are compared at the pulse.
    Returns (crossing minus pulse, jump, half period).
    """
    crossings_s = np.asarray(crossings_s, dtype=float)
    early = crossings_s[(crossings_s > pulse_s - before_s) & (crossings_s < pulse_s - gap_s)]
    late = crossings_s[(crossings_s > pulse_s + gap_s) & (crossings_s < pulse_s + after_s)]
    if len(early) < 3 or len(late) < 3:
        raise ValueError(f"too few crossings around the pulse at {pulse_s * 1e9:.3f} ns")
    first, half, _ = line_at(early, np.arange(len(early)), pulse_s)
    offset = round((late[0] - early[0]) / half)
    second, _, _ = line_at(late, offset + np.arange(len(late)), pulse_s)
    return float(first - pulse_s), float(second - first), float(half)


def delay_after(edges, reference_edges):
    """Each edge minus the latest reference edge before it."""
    edges = np.asarray(edges, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    if len(reference_edges) == 0 or len(edges) == 0:
        raise ValueError("no edges")
    index = np.searchsorted(reference_edges, edges) - 1
    if np.any(index < 0):
        raise ValueError("an edge comes before every reference edge")
    return edges - reference_edges[index]


def step_error(model_errors, transistor_errors, step_s):
    """Largest difference of two sampling-edge trajectories, cycle by cycle from the release, as a percentage of
    the step. Both must be read from the same reference edge. The model's run may be longer than the
    transistors' and is compared over their cycles only; a shorter one fails."""
    if not step_s > 0:
        raise ValueError("the step must be positive")
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    if model_errors.ndim != 1 or transistor_errors.ndim != 1:
        raise ValueError("a trajectory is one value per cycle")
    cycles = len(transistor_errors)
    if cycles < 3:
        raise ValueError("three or more transistor cycles are needed")
    if len(model_errors) < cycles:
        raise ValueError(f"the model ran {len(model_errors)} cycles where the transistors ran {cycles}")
    model_errors = model_errors[:cycles]
    if not np.all(np.isfinite(model_errors)) or not np.all(np.isfinite(transistor_errors)):
        raise ValueError("garbled trajectory")
    return float(np.max(np.abs(model_errors - transistor_errors)) / step_s * 100)
