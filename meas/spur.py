"""Reference spur from the spur bench's sampler run and oscillator runs."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from meas.edges import crossings, read_wrdata

REFERENCE_HZ = 100e6
RIPPLE_CYCLES = 4
RESAMPLE_POINTS = 4096
OFFSET_S = 8e-12
OFFSET_RANGE_S = (3e-12, 15e-12)
GAIN_WINDOW_S = (6e-9, 12e-9)
KICK_SETTLE_S = 0.5e-9
MIN_CYCLES = 10
MIN_STEP_V = 0.005
FLOOR = 1e-12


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


def gain(low, high, window=GAIN_WINDOW_S):
    """Oscillator gain in Hz/V and the mean control voltage from the runs at two control voltages."""
    points = []
    for run in (low, high):
        t = run["time"]
        inside = (t >= window[0]) & (t <= window[1])
        points.append((float(np.mean(run["v(vctrl)"][inside])),
                       frequency(t, run["v(tp)"] - run["v(tn)"], *window)))
    (v_low, f_low), (v_high, f_high) = points
    if v_high - v_low < MIN_STEP_V:
        raise ValueError(f"control voltages {v_low:.4f} and {v_high:.4f} V are too close for a gain")
    return (f_high - f_low) / (v_high - v_low), (v_low + v_high) / 2, (f_low + f_high) / 2


def pulse_centre(run):
    """Centre of the first low pulse on the injector's switch gate."""
    gate = run["v(xinj.g)"]
    level = (gate.max() + gate.min()) / 2
    if gate.max() - gate.min() < 0.5:
        raise ValueError("the switch gate shows no pulse")
    falls = crossings(run["time"], gate, level, "fall")
    rises = crossings(run["time"], gate, level, "rise")
    if len(falls) == 0:
        raise ValueError("the switch gate never falls")
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        raise ValueError("the switch gate never returns")
    return (falls[0] + rises[0]) / 2


def kick(reference, kicked, frequency_hz, offset=OFFSET_S):
    """Phase moved by one injection whose centre lies `offset` after the crossing, in rad.

    The pulse lands near the offset, not on it, so the measured shift is scaled to the offset.
    Returns the phase, the injection strength (shift over offset) and where the pulse landed.
    """
    centre = pulse_centre(kicked)
    t_ref = reference["time"]
    t_kick = kicked["time"]
    edges_ref = crossings(t_ref, reference["v(tp)"] - reference["v(tn)"], 0.0, "rise", hysteresis=0.1)
    edges_kick = crossings(t_kick, kicked["v(tp)"] - kicked["v(tn)"], 0.0, "rise", hysteresis=0.1)
    before = edges_ref[edges_ref <= centre]
    if len(before) == 0:
        raise ValueError("no crossing before the pulse")
    landed = centre - before[-1]
    if not OFFSET_RANGE_S[0] <= landed <= OFFSET_RANGE_S[1]:
        raise ValueError(f"the pulse centre lies {landed * 1e12:.2f} ps after the crossing")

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
    return 2 * math.pi * frequency_hz * strength * offset, strength, landed


def fm_sideband(kvco, amplitude, fm):
    """Each sideband of narrow-band FM, relative to the carrier: beta/2 with beta = Kvco A / fm."""
    return abs(kvco) * amplitude / fm / 2


def kick_sideband(dphi):
    """Each sideband at fref of a phase kicked by dphi once per reference period.

    Between kicks the phase drifts back at a steady rate, so it is a sawtooth of peak-to-peak
    dphi. Its fundamental has an amplitude of dphi/pi, and the sidebands dphi/(2 pi). Reading
    the kick as a sine of peak dphi instead would give dphi/2, which we print as a bound.
    """
    return abs(dphi) / (2 * math.pi)


def dbc(amplitude):
    return 20 * math.log10(max(amplitude, FLOOR))


def spur(kvco, ripple_ref, ripple_half, dphi, fref=REFERENCE_HZ):
    """Sidebands at fref and fref/2 in dBc and the worse of the two.

    At fref the ripple's FM and the kick's PM are added in amplitude, as if in phase.
    """
    at_ref = fm_sideband(kvco, ripple_ref, fref) + kick_sideband(dphi)
    at_half = fm_sideband(kvco, ripple_half, fref / 2)
    return {
        "ref_dbc": dbc(max(at_ref, at_half)),
        "fref_dbc": dbc(at_ref),
        "half_dbc": dbc(at_half),
        "ripple_fref_dbc": dbc(fm_sideband(kvco, ripple_ref, fref)),
        "kick_dbc": dbc(kick_sideband(dphi)),
        "kick_bound_dbc": dbc(abs(dphi) / 2),
    }


def figures(directory):
    directory = Path(directory)
    samplers = read_wrdata(directory / "samplers.dat")
    low = read_wrdata(directory / "osc_low.dat")
    high = read_wrdata(directory / "osc_high.dat")
    kicked = read_wrdata(directory / "osc_kick.dat")
    for name, run, vectors in (("samplers", samplers, ("v(vctrl)",)),
                               ("osc_low", low, ("v(tp)", "v(tn)", "v(vctrl)")),
                               ("osc_high", high, ("v(tp)", "v(tn)", "v(vctrl)", "v(xinj.g)")),
                               ("osc_kick", kicked, ("v(tp)", "v(tn)", "v(vctrl)", "v(xinj.g)"))):
        for vector in vectors:
            if vector not in run:
                raise ValueError(f"{name}: missing vector {vector}")

    ripple_ref, ripple_half = ripple(samplers["time"], samplers["v(vctrl)"])
    kvco, vcontrol, f0 = gain(low, high)
    dphi, strength, landed = kick(high, kicked, f0)
    result = spur(kvco, ripple_ref, ripple_half, dphi)
    window = samplers["time"] >= samplers["time"][-1] - RIPPLE_CYCLES / REFERENCE_HZ
    result.update({
        "ripple_fref_mv": ripple_ref * 1e3,
        "ripple_half_mv": ripple_half * 1e3,
        "vctrl_locked_v": float(np.mean(samplers["v(vctrl)"][window])),
        "vctrl_gain_v": vcontrol,
        "kvco_mhz_v": kvco / 1e6,
        "frequency_ghz": f0 / 1e9,
        "injection_strength": strength,
        "kick_landed_ps": landed * 1e12,
        "kick_mrad": dphi * 1e3,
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
