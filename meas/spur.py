"""Reference spur from the spur bench's sampler run and oscillator runs."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from meas.edges import crossings, read_wrdata
from meas.loop import read_code

REFERENCE_HZ = 100e6
MULTIPLIER = 32
RIPPLE_CYCLES = 4
RESAMPLE_POINTS = 4096
OFFSET_S = 8e-12
OFFSET_RANGE_S = (3e-12, 15e-12)
GAIN_WINDOW_S = (6e-9, 12e-9)
KICK_SETTLE_S = 0.5e-9
MIN_CYCLES = 10
MIN_STEP_V = 0.005
FLOOR = 1e-12

# hold range and reference slope
HOLD_OFFSETS = ("-0.32", "-0.16", "0", "0.16", "0.32")
HOLD_TOLERANCE_V = 0.01
SLOPE_CYCLES = 4
MIN_AMPLITUDE_V = 0.1
MAX_FIT_RESIDUAL = 0.1

# band probes
PROBE_BANDS = (4, 12)
PROBE_WINDOW_S = (3e-9, 6e-9)
PROBE_CYCLES = 6
BAND_TOLERANCE_HZ = 60e6


def ripple(t, v, fref=REFERENCE_HZ, cycles=RIPPLE_CYCLES):
    """Peak amplitudes of v at fref and fref/2 over the last `cycles` reference periods.

    What is left of the filter's settling is taken out first as a straight line through the
    means of the window's two halves, over which both components average to zero.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if cycles % 2:
        raise ValueError("the window needs an even number of reference periods for fref/2")
    span = cycles / fref
    if t.size < 2 or t[-1] - t[0] < span:
        raise ValueError(f"the run covers {t[-1] - t[0]:.3g} s, need {span:.3g} s")
    grid = np.linspace(t[-1] - span, t[-1], RESAMPLE_POINTS, endpoint=False)
    samples = np.interp(grid, t, v)
    half = RESAMPLE_POINTS // 2
    slope = (samples[half:].mean() - samples[:half].mean()) / (span / 2)
    samples = samples - slope * (grid - grid.mean())
    spectrum = np.fft.rfft(samples) / RESAMPLE_POINTS
    return 2 * abs(spectrum[cycles]), 2 * abs(spectrum[cycles // 2])


def frequency(t, difference, start, stop):
    edges = crossings(t, difference, 0.0, "rise", hysteresis=0.1)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < MIN_CYCLES + 1:
        raise ValueError(f"{max(len(edges) - 1, 0)} cycles between {start:.3g} and {stop:.3g} s, need {MIN_CYCLES}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def operating_point(run, window=GAIN_WINDOW_S):
    """Mean VCTRL, mean VCM and frequency of an oscillator run over the gain window."""
    t = run["time"]
    inside = (t >= window[0]) & (t <= window[1])
    return (float(np.mean(run["v(vctrl)"][inside])), float(np.mean(run["v(vcm)"][inside])),
            frequency(t, run["v(tp)"] - run["v(tn)"], *window))


def hold_gain(points, offsets=HOLD_OFFSETS, tolerance=HOLD_TOLERANCE_V):
    """Largest oscillator gain over the hold range, in Hz/V, and the gain at every point.

    points are (vctrl, vcm, frequency) of runs at the hold offsets from VCM. The gain at each
    point is the slope of a parabola through it and its two neighbours, so the ends of the range
    get their own slope rather than that of the segment next to them.
    """
    if len(points) != len(offsets):
        raise ValueError(f"{len(points)} hold runs, need {len(offsets)}")
    vctrl, vcm, hertz = (np.array(column, dtype=float) for column in zip(*points))
    if not np.all(np.isfinite(vctrl + vcm + hertz)):
        raise ValueError("a hold run has a non-finite operating point")
    error = np.abs(vctrl - vcm - np.array([float(offset) for offset in offsets]))
    if error.max() > tolerance:
        raise ValueError(f"a hold run sits {error.max() * 1e3:.1f} mV from its place in the hold range")
    if np.any(np.diff(vctrl) < MIN_STEP_V):
        raise ValueError("the hold runs' control voltages do not rise in steps")
    gains = np.gradient(hertz, vctrl, edge_order=2)
    if not (np.all(gains > 0) or np.all(gains < 0)):
        raise ValueError("the oscillator's gain changes sign over the hold range")
    return float(np.max(np.abs(gains))), gains


def reference_slope(t, v, fref=REFERENCE_HZ, cycles=SLOPE_CYCLES):
    """Slope of ref_s at its crossing in V/s, from a sine of the reference frequency fitted to the last cycles."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    span = cycles / fref
    if t.size < 2 or t[-1] - t[0] < span:
        raise ValueError(f"the run covers {t[-1] - t[0]:.3g} s, need {span:.3g} s")
    grid = np.linspace(t[-1] - span, t[-1], RESAMPLE_POINTS, endpoint=False)
    samples = np.interp(grid, t, v)
    phase = 2 * math.pi * fref * grid
    basis = np.column_stack([np.ones_like(grid), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    amplitude = math.hypot(coefficients[1], coefficients[2])
    if amplitude < MIN_AMPLITUDE_V:
        raise ValueError(f"ref_s swings {amplitude:.3g} V, too little for a sine")
    residual = float(np.sqrt(np.mean((samples - basis @ coefficients) ** 2)))
    if residual > MAX_FIT_RESIDUAL * amplitude:
        raise ValueError(f"ref_s is {residual / amplitude:.2f} of its amplitude off a sine")
    return 2 * math.pi * fref * amplitude


def loop_gain(kvco, slope, fosc, fref=REFERENCE_HZ):
    """Share of a timing error that the type-I path removes in one reference period: Kvco S Tref / fosc."""
    return abs(kvco) * slope / (fref * fosc)


def equilibrium_kick(strength, loop, offset=OFFSET_S):
    """Crossing shift of each pulse in lock, in s, for an injection `offset` off the loop's crossing.

    The injection (strength per pulse) and the type-I path (loop per period) pull against each
    other, and the crossing settles where each pulse takes back what the loop moves it in one period.
    """
    if not 0 < strength <= 1:
        raise ValueError(f"injection strength {strength:.3g} is outside (0, 1]")
    if not 0 < loop <= 1:
        raise ValueError(f"loop gain {loop:.3g} is outside (0, 1]")
    return strength * loop * offset / (strength + loop - strength * loop)


def pulse_edges(run):
    """Fall and rise of the first low pulse on the injector's switch gate, at its half swing."""
    gate = run["v(xinj.g)"]
    # The gate rests at vreg and overshoots on its rising edge, so half its resting level is vreg/2.
    level = float(np.median(gate)) / 2
    if gate.max() - gate.min() < 0.5:
        raise ValueError("the switch gate shows no pulse")
    falls = crossings(run["time"], gate, level, "fall")
    rises = crossings(run["time"], gate, level, "rise")
    if len(falls) == 0:
        raise ValueError("the switch gate never falls")
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        raise ValueError("the switch gate never returns")
    return falls[0], rises[0]


def trigger_held(run, fall, rise):
    """The trigger must stay high from before the pulse until it has ended.

    A trigger that falls while the injector's input stage is still switching leaves a runt on
    the switch gate, wider and later than the pulse the IP makes from REFCLK.
    """
    t = run["time"]
    trig = run["v(trig)"]
    high = trig.max()
    if high < 0.5:
        raise ValueError("the trigger never rises")
    rose = crossings(t, trig, high / 2, "rise")
    dropped = crossings(t, trig, high / 2, "fall")
    if len(rose) == 0 or rose[0] >= fall:
        raise ValueError("the trigger does not rise before the pulse")
    if np.any((dropped > rose[0]) & (dropped < rise)):
        raise ValueError("the trigger falls before the pulse ends")


def kick(reference, kicked, frequency_hz, offset=OFFSET_S):
    """Phase moved by one injection whose centre lies `offset` from the crossing, in rad.

    A positive offset puts the pulse after the rising crossing, a negative one before it. The
    pulse lands near the offset, not on it, so the measured shift is scaled to the offset.
    Returns the phase (its sign is the offset's), the injection strength (shift over offset),
    where the pulse landed and its width.
    """
    fall, rise = pulse_edges(kicked)
    trigger_held(kicked, fall, rise)
    centre = (fall + rise) / 2
    t_ref = reference["time"]
    t_kick = kicked["time"]
    edges_ref = crossings(t_ref, reference["v(tp)"] - reference["v(tn)"], 0.0, "rise", hysteresis=0.1)
    edges_kick = crossings(t_kick, kicked["v(tp)"] - kicked["v(tn)"], 0.0, "rise", hysteresis=0.1)
    if len(edges_ref) == 0:
        raise ValueError("the reference run has no crossing")
    landed = centre - edges_ref[np.argmin(abs(edges_ref - centre))]
    if np.sign(landed) != np.sign(offset) or not OFFSET_RANGE_S[0] <= abs(landed) <= OFFSET_RANGE_S[1]:
        raise ValueError(f"the pulse centre lies {landed * 1e12:.2f} ps from the crossing, "
                         f"aimed at {offset * 1e12:.2f} ps")

    after_ref = edges_ref[edges_ref > centre + KICK_SETTLE_S]
    after_kick = edges_kick[edges_kick > centre + KICK_SETTLE_S - 0.5 / frequency_hz]
    count = min(len(after_ref), len(after_kick))
    if count < 3:
        raise ValueError(f"{count} crossings after the pulse, need 3")
    pairs = [(a, after_kick[np.argmin(abs(after_kick - a))]) for a in after_ref[:count]]
    shift = float(np.mean([k - a for a, k in pairs]))
    if max(abs(k - a - shift) for a, k in pairs) > 0.25 / frequency_hz:
        raise ValueError("the crossings after the pulse do not pair up")
    strength = shift / landed
    if strength <= 0:
        raise ValueError(f"the pulse moved the crossing {shift * 1e12:.2f} ps, away from itself")
    return 2 * math.pi * frequency_hz * strength * offset, strength, landed, rise - fall


def kick_at_offset(after, before, offset=OFFSET_S):
    """Larger crossing shift of a pulse exactly `offset` after or before the crossing.

    after and before are (landed, shift) of the two measured pulses. The shift is taken as a
    straight line in the landing through both, so the pulse's effective centre, which can sit a
    few picoseconds from its half-swing centre, is kept. Returns the signed shift, the
    offset at which the line crosses zero and its slope, the injection strength.
    """
    (landed_after, shift_after), (landed_before, shift_before) = after, before
    if not landed_before < 0 < landed_after:
        raise ValueError("need one pulse after the crossing and one before it")
    slope = (shift_after - shift_before) / (landed_after - landed_before)
    if slope <= 0:
        raise ValueError("the injection does not pull the crossing towards the pulse")
    intercept = shift_after - slope * landed_after
    late, early = slope * offset + intercept, -slope * offset + intercept
    return max(late, early, key=abs), -intercept / slope, slope


def band_code(run):
    """Band code from the four band pins of a run, against half the highest pin level."""
    levels = [float(np.mean(run[f"v(band{bit})"])) for bit in range(4)]
    top = max(levels)
    return read_code(levels, top / 2) if top > 0.5 else 0


def probe_frequency(run):
    t = run["time"]
    edges = crossings(t, run["v(tp)"] - run["v(tn)"], 0.0, "rise", hysteresis=0.1)
    edges = edges[(edges >= PROBE_WINDOW_S[0]) & (edges <= PROBE_WINDOW_S[1])]
    if len(edges) < PROBE_CYCLES + 1:
        raise ValueError(f"{max(len(edges) - 1, 0)} cycles in the band probe, need {PROBE_CYCLES}")
    return PROBE_CYCLES / (edges[PROBE_CYCLES] - edges[0])


def band_position(f_low, f_high, target, bands=PROBE_BANDS):
    """Band code, not rounded, at which 1/f^2, a straight line through the two probes, meets target."""
    low, high = bands
    if f_low <= 0 or f_high <= 0 or f_low == f_high:
        raise ValueError(f"band probes of {f_low:.6g} and {f_high:.6g} Hz give no band step")
    return low + (high - low) * (target ** -2 - f_low ** -2) / (f_high ** -2 - f_low ** -2)


def nearest_band(f_low, f_high, target, bands=PROBE_BANDS):
    code = band_position(f_low, f_high, target, bands)
    return int(min(max(math.floor(code + 0.5), 0), 15))


def fm_sideband(kvco, amplitude, fm):
    """Each sideband of narrow-band FM, relative to the carrier: beta/2 with beta = Kvco A / fm."""
    return abs(kvco) * amplitude / fm / 2


def kick_sideband(dphi):
    """Each sideband at fref of a phase kicked by dphi once per reference period.

    In lock the oscillator drifts between pulses by exactly what each pulse takes back, so the
    phase is a sawtooth of peak-to-peak dphi. Its fundamental has an amplitude of dphi/pi, and
    each sideband of that narrow-band PM is half of it.
    """
    return abs(dphi) / (2 * math.pi)


def dbc(amplitude):
    return 20 * math.log10(max(amplitude, FLOOR))


def spur(kvco, ripple_ref, ripple_half, dphi, fref=REFERENCE_HZ):
    """Sidebands at fref and fref/2 in dBc and the worse of the two.

    dphi is the phase each pulse moves in lock. At fref the ripple's FM and the kick's PM are
    added in amplitude, as if in phase.
    """
    at_ref = fm_sideband(kvco, ripple_ref, fref) + kick_sideband(dphi)
    at_half = fm_sideband(kvco, ripple_half, fref / 2)
    return {
        "ref_dbc": dbc(max(at_ref, at_half)),
        "fref_dbc": dbc(at_ref),
        "half_dbc": dbc(at_half),
        "ripple_fref_dbc": dbc(fm_sideband(kvco, ripple_ref, fref)),
        "kick_dbc": dbc(kick_sideband(dphi)),
    }


def figures(directory):
    directory = Path(directory)
    holds = [f"hold_v{offset}" for offset in HOLD_OFFSETS]
    runs = {name: read_wrdata(directory / f"{name}.dat") for name in
            ["samplers", "band_probe_4", "band_probe_12", "osc_high", "osc_kick", "osc_kick_before"] + holds}
    oscillator = ("v(tp)", "v(tn)", "v(vctrl)", "v(xinj.g)", "v(trig)")
    pins = tuple(f"v(band{bit})" for bit in range(4))
    needs = {
        "samplers": ("v(vctrl)", "v(ref_s)"),
        "band_probe_4": ("v(tp)", "v(tn)") + pins,
        "band_probe_12": ("v(tp)", "v(tn)") + pins,
        "osc_high": oscillator + pins,
        "osc_kick": oscillator,
        "osc_kick_before": oscillator,
    }
    needs.update({name: ("v(tp)", "v(tn)", "v(vctrl)", "v(vcm)") + pins for name in holds})
    for name, vectors in needs.items():
        for vector in vectors:
            if vector not in runs[name]:
                raise ValueError(f"{name}: missing vector {vector}")

    # band
    target = MULTIPLIER * REFERENCE_HZ
    for name, code in (("band_probe_4", PROBE_BANDS[0]), ("band_probe_12", PROBE_BANDS[1])):
        if band_code(runs[name]) != code:
            raise ValueError(f"{name} ran in band {band_code(runs[name])}")
    f_probe_low = probe_frequency(runs["band_probe_4"])
    f_probe_high = probe_frequency(runs["band_probe_12"])
    band = band_code(runs["osc_high"])
    # The deck rounds its own crossing times, so a band within a hair of half way may go either way.
    position = min(max(band_position(f_probe_low, f_probe_high, target), 0.0), 15.0)
    if abs(band - position) > 0.55:
        raise ValueError(f"the runs used band {band}, the probes give band {position:.2f}")
    for name in holds:
        if band_code(runs[name]) != band:
            raise ValueError(f"{name} ran in band {band_code(runs[name])}, not {band}")

    samplers = runs["samplers"]
    ripple_ref, ripple_half = ripple(samplers["time"], samplers["v(vctrl)"])
    slope = reference_slope(samplers["time"], samplers["v(ref_s)"])
    kvco, gains = hold_gain([operating_point(runs[name]) for name in holds])
    f0 = frequency(runs["osc_high"]["time"], runs["osc_high"]["v(tp)"] - runs["osc_high"]["v(tn)"], *GAIN_WINDOW_S)
    if abs(f0 - target) > BAND_TOLERANCE_HZ:
        raise ValueError(f"band {band} runs at {f0 / 1e9:.4f} GHz, too far from {target / 1e9:.4f} GHz")
    _, strength_after, landed_after, width = kick(runs["osc_high"], runs["osc_kick"], f0, OFFSET_S)
    _, strength_before, landed_before, _ = kick(runs["osc_high"], runs["osc_kick_before"], f0, -OFFSET_S)
    shift, centre, strength = kick_at_offset((landed_after, strength_after * landed_after),
                                   (landed_before, strength_before * landed_before))

    # In lock the oscillator runs at exactly 32 fref. The ripple's FM takes the largest gain too, as a bound.
    loop = loop_gain(kvco, slope, target)
    settled = equilibrium_kick(strength, loop)
    dphi = 2 * math.pi * target * settled
    result = spur(kvco, ripple_ref, ripple_half, dphi)
    window = samplers["time"] >= samplers["time"][-1] - RIPPLE_CYCLES / REFERENCE_HZ
    result.update({
        "injection_strength": strength,
        "loop_gain": loop,
        "kvco_largest_mhz_v": kvco / 1e6,
        "kvco_hold_low_mhz_v": gains[0] / 1e6,
        "kvco_hold_high_mhz_v": gains[-1] / 1e6,
        "ref_s_slope_mv_ps": slope * 1e-9,
        "kick_ps": settled * 1e12,
        "kick_mrad": dphi * 1e3,
        "kick_stiff_ps": abs(shift) * 1e12,
        "ripple_fref_mv": ripple_ref * 1e3,
        "ripple_half_mv": ripple_half * 1e3,
        "vctrl_locked_v": float(np.mean(samplers["v(vctrl)"][window])),
        "band": band,
        "frequency_ghz": f0 / 1e9,
        "injection_strength_after": strength_after,
        "injection_strength_before": strength_before,
        "kick_landed_after_ps": landed_after * 1e12,
        "kick_landed_before_ps": landed_before * 1e12,
        "kick_width_ps": width * 1e12,
        "kick_centre_ps": centre * 1e12,
    })
    return result


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise SystemExit("SIGNOFF_DIR is not set")
    for name, value in figures(directory).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
