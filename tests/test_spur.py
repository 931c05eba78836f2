import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from meas import spur

CASES = Path(__file__).parent / "cases"
F0 = 3.2e9
VCM = 0.75
HOLD = (-0.32, -0.16, 0.0, 0.16, 0.32)


def oscillator(frequency=F0, vctrl=0.75, shift_s=0.0, shift_after=None, pulse_at=None, stop=12e-9,
               band=9, trigger_s=5e-9):
    """Synthetic oscillator run; after shift_after the crossings move shift_s later.

    The gate pulse is 40 ps wide at half swing, and the trigger rises 400 ps ahead of it and
    stays high for trigger_s.
    """
    t = np.arange(0.0, stop, 0.5e-12)
    delay = np.zeros_like(t) if shift_after is None else np.where(t > shift_after, shift_s, 0.0)
    wave = 0.4 * np.sin(2 * np.pi * frequency * (t - delay))
    gate = np.full_like(t, 1.5)
    trig = np.zeros_like(t)
    if pulse_at is not None:
        gate = 1.5 * np.clip((abs(t - pulse_at) - 20e-12) / 10e-12 + 0.5, 0.0, 1.0)
        rise = pulse_at - 400e-12
        trig = 1.5 * np.clip(np.minimum(t - rise, rise + trigger_s - t) / 30e-12 + 0.5, 0.0, 1.0)
    run = {"time": t, "v(tp)": 1.5 + wave, "v(tn)": 1.5 - wave, "v(vctrl)": np.full_like(t, vctrl),
           "v(vcm)": np.full_like(t, VCM), "v(xinj.g)": gate, "v(trig)": trig}
    run.update(pins(band, t))
    return run


def pins(band, t):
    return {f"v(band{bit})": np.full_like(t, 1.8 if band >> bit & 1 else 0.0) for bit in range(4)}


def probe(band, frequency):
    t = np.arange(0.0, 6e-9, 0.5e-12)
    wave = 0.4 * np.sin(2 * np.pi * frequency * t)
    run = {"time": t, "v(tp)": 1.5 + wave, "v(tn)": 1.5 - wave}
    run.update(pins(band, t))
    return run


def band_frequency(band, f_first=3.0e9, band_first=4, f_second=3.2e9, band_second=9):
    """1/f^2 as a straight line in the band code through two given bands."""
    slope = (f_second ** -2 - f_first ** -2) / (band_second - band_first)
    return (f_first ** -2 + slope * (band - band_first)) ** -0.5


def samplers(ref_mv=2.0, half_mv=0.5, drift_mv_per_ns=0.3, stop=120e-9, sine_v=0.6):
    t = np.arange(0.0, stop, 10e-12)
    v = (0.75 + ref_mv * 1e-3 * np.sin(2 * np.pi * 100e6 * t + 0.4)
         + half_mv * 1e-3 * np.cos(2 * np.pi * 50e6 * t) + drift_mv_per_ns * 1e-3 * t / 1e-9)
    return {"time": t, "v(vctrl)": v, "v(ref_s)": 0.63 + sine_v * np.sin(2 * np.pi * 100e6 * t - 0.3)}


def tuning(offset, centre_hz=3.2e9, gain=80e6, curve=40e6):
    """Frequency at VCM + offset: gain at VCM and curve in Hz/V^2, so the gain is gain + 2 curve offset."""
    return centre_hz + gain * offset + curve * offset ** 2


def write(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def test_ripple_amplitudes_through_drift():
    data = samplers(ref_mv=2.0, half_mv=0.5)
    at_ref, at_half = spur.ripple(data["time"], data["v(vctrl)"])
    assert at_ref * 1e3 == pytest.approx(2.0, rel=0.02)
    assert at_half * 1e3 == pytest.approx(0.5, rel=0.05)


def test_ripple_short_run_raises():
    data = samplers(stop=30e-9)
    with pytest.raises(ValueError):
        spur.ripple(data["time"], data["v(vctrl)"])


def test_fm_sideband_known_value():
    # 200 MHz/V and 1 mV at 100 MHz: beta = 2e-3, each sideband 1e-3, -60 dBc
    assert spur.dbc(spur.fm_sideband(200e6, 1e-3, 100e6)) == pytest.approx(-60.0, abs=0.01)
    assert spur.dbc(spur.fm_sideband(200e6, 1e-3, 50e6)) == pytest.approx(-53.98, abs=0.01)


def test_kick_sideband_known_value():
    assert spur.dbc(spur.kick_sideband(2 * math.pi * 0.01)) == pytest.approx(-40.0, abs=0.01)


def test_worst_sideband_both_orders():
    # ripple at fref/2 dominates
    result = spur.spur(200e6, 0.1e-3, 1e-3, 0.0)
    assert result["ref_dbc"] == pytest.approx(result["half_dbc"])
    assert result["half_dbc"] == pytest.approx(-53.98, abs=0.01)
    # ripple at fref dominates
    result = spur.spur(200e6, 1e-3, 0.1e-3, 0.0)
    assert result["ref_dbc"] == pytest.approx(result["fref_dbc"])
    assert result["fref_dbc"] == pytest.approx(-60.0, abs=0.01)


def test_kick_sideband_against_a_spectrum():
    # phase drifting up by dphi over each period and knocked back once per period
    dphi = 0.02
    points = 4096
    cycles = 8
    phase = dphi * ((np.arange(points * cycles) / points) % 1.0)
    spectrum = np.fft.fft(np.exp(1j * phase)) / phase.size
    upper, lower = abs(spectrum[cycles]), abs(spectrum[-cycles])
    assert upper == pytest.approx(spur.kick_sideband(dphi), rel=0.01)
    assert lower == pytest.approx(spur.kick_sideband(dphi), rel=0.01)


def test_kick_and_ripple_add_at_fref():
    result = spur.spur(200e6, 1e-3, 0.0, 2 * math.pi * 1e-3)
    assert result["fref_dbc"] == pytest.approx(20 * math.log10(2e-3), abs=0.01)
    assert result["kick_dbc"] == pytest.approx(-60.0, abs=0.01)


def hold_points(curve=40e6, gain=80e6, offsets=HOLD):
    return [spur.operating_point(oscillator(frequency=tuning(offset, gain=gain, curve=curve), vctrl=VCM + offset))
            for offset in offsets]


@pytest.mark.parametrize("curve", [40e6, -40e6])
def test_hold_gain_takes_the_steeper_end_both_orders(curve):
    # 80 MHz/V at VCM and 2 x 40 MHz/V^2 x 0.32 V more at one end: 105.6 MHz/V, not the
    # 99.2 MHz/V of the end segment
    kvco, gains = spur.hold_gain(hold_points(curve=curve))
    assert kvco == pytest.approx(105.6e6, rel=2e-3)
    steep = -1 if curve > 0 else 0
    assert gains[steep] == pytest.approx(105.6e6, rel=2e-3)
    assert gains[2] == pytest.approx(80e6, rel=2e-3)


def test_hold_gain_falling_tuning_is_a_magnitude():
    kvco, gains = spur.hold_gain(hold_points(gain=-80e6, curve=-40e6))
    assert kvco == pytest.approx(105.6e6, rel=2e-3)
    assert np.all(gains < 0)


def test_hold_gain_off_the_hold_range_raises():
    with pytest.raises(ValueError, match="hold range"):
        spur.hold_gain(hold_points(offsets=(-0.16, -0.08, 0.0, 0.08, 0.16)))


def test_hold_gain_missing_point_raises():
    with pytest.raises(ValueError):
        spur.hold_gain(hold_points()[:4])


def test_hold_gain_sign_change_raises():
    with pytest.raises(ValueError, match="sign"):
        spur.hold_gain(hold_points(gain=10e6, curve=200e6))


def test_reference_slope_of_a_known_sine():
    # 0.6 V at 100 MHz: 2 pi x 1e8 x 0.6 = 0.377 mV/ps
    data = samplers()
    assert spur.reference_slope(data["time"], data["v(ref_s)"]) == pytest.approx(3.7699e8, rel=1e-3)
    data = samplers(sine_v=0.3)
    assert spur.reference_slope(data["time"], data["v(ref_s)"]) == pytest.approx(1.885e8, rel=1e-3)


def test_reference_slope_flat_or_short_raises():
    data = samplers(sine_v=0.0)
    with pytest.raises(ValueError):
        spur.reference_slope(data["time"], data["v(ref_s)"])
    data = samplers(stop=30e-9)
    with pytest.raises(ValueError):
        spur.reference_slope(data["time"], data["v(ref_s)"])


def test_reference_slope_not_a_sine_raises():
    data = samplers()
    square = 0.63 + 0.6 * np.sign(np.sin(2 * np.pi * 100e6 * data["time"]))
    with pytest.raises(ValueError, match="sine"):
        spur.reference_slope(data["time"], square)


def test_loop_gain_known_value():
    # 100 MHz/V, 0.377 mV/ps, 10 ns over 3.2 GHz
    assert spur.loop_gain(100e6, 3.7699e8, 3.2e9) == pytest.approx(0.11781, rel=1e-4)
    assert spur.loop_gain(-100e6, 3.7699e8, 3.2e9) == pytest.approx(0.11781, rel=1e-4)


def test_equilibrium_kick_known_value():
    # 0.45 x 0.095 x 8 ps / (0.45 + 0.095 - 0.45 x 0.095)
    assert spur.equilibrium_kick(0.45, 0.095) == pytest.approx(0.681e-12, abs=0.01e-12)
    assert spur.equilibrium_kick(0.45, 0.095, 4e-12) == pytest.approx(0.3405e-12, abs=0.005e-12)


def test_equilibrium_kick_limits():
    # a stiff loop leaves the whole offset to the injection, a stiff injection gives K D
    assert spur.equilibrium_kick(0.45, 1.0) == pytest.approx(0.45 * 8e-12)
    assert spur.equilibrium_kick(1.0, 0.095) == pytest.approx(0.095 * 8e-12)


@pytest.mark.parametrize("strength, loop", [(0.0, 0.1), (-0.4, 0.1), (1.2, 0.1), (0.4, 0.0), (0.4, -0.1),
                                            (0.4, float("nan")), (float("nan"), 0.1)])
def test_equilibrium_kick_outside_range_raises(strength, loop):
    with pytest.raises(ValueError):
        spur.equilibrium_kick(strength, loop)


def test_kick_strength_and_phase():
    period = 1 / F0
    crossing = 27 * period
    pulse = crossing + 8e-12
    reference = oscillator()
    kicked = oscillator(shift_s=2e-12, shift_after=pulse, pulse_at=pulse)
    dphi, strength, landed, width = spur.kick(reference, kicked, F0)
    assert landed == pytest.approx(8e-12, abs=0.3e-12)
    assert strength == pytest.approx(0.25, rel=0.03)
    assert dphi == pytest.approx(2 * math.pi * F0 * 2e-12, rel=0.03)
    assert width == pytest.approx(40e-12, abs=0.5e-12)


def test_kick_before_the_crossing():
    # a pulse 8 ps early pulls the crossing 3 ps earlier
    pulse = 27 / F0 - 8e-12
    kicked = oscillator(shift_s=-3e-12, shift_after=pulse, pulse_at=pulse)
    dphi, strength, landed, _ = spur.kick(oscillator(), kicked, F0, -8e-12)
    assert landed == pytest.approx(-8e-12, abs=0.3e-12)
    assert strength == pytest.approx(0.375, rel=0.03)
    assert dphi == pytest.approx(-2 * math.pi * F0 * 3e-12, rel=0.03)


def test_kick_scaled_to_the_offset():
    period = 1 / F0
    pulse = 27 * period + 6e-12
    kicked = oscillator(shift_s=1.5e-12, shift_after=pulse, pulse_at=pulse)
    dphi, strength, landed, _ = spur.kick(oscillator(), kicked, F0)
    assert strength == pytest.approx(0.25, rel=0.03)
    assert dphi == pytest.approx(2 * math.pi * F0 * 2e-12, rel=0.03)


def test_kick_pushing_away_raises():
    pulse = 27 / F0 + 8e-12
    kicked = oscillator(shift_s=-2e-12, shift_after=pulse, pulse_at=pulse)
    with pytest.raises(ValueError, match="away"):
        spur.kick(oscillator(), kicked, F0)


def test_kick_on_the_wrong_side_raises():
    pulse = 27 / F0 + 8e-12
    kicked = oscillator(shift_s=2e-12, shift_after=pulse, pulse_at=pulse)
    with pytest.raises(ValueError, match="aimed"):
        spur.kick(oscillator(), kicked, F0, -8e-12)


def test_kick_with_a_short_trigger_raises():
    pulse = 27 / F0 + 8e-12
    kicked = oscillator(shift_s=2e-12, shift_after=pulse, pulse_at=pulse, trigger_s=200e-12)
    with pytest.raises(ValueError, match="trigger"):
        spur.kick(oscillator(), kicked, F0)


def test_kick_far_from_crossing_raises():
    pulse = 27 / F0 + 60e-12
    kicked = oscillator(shift_s=1e-12, shift_after=pulse, pulse_at=pulse)
    with pytest.raises(ValueError):
        spur.kick(oscillator(), kicked, F0)


def test_kick_without_pulse_raises():
    with pytest.raises(ValueError):
        spur.kick(oscillator(), oscillator(), F0)


def test_kick_at_offset_known_line():
    # shift = 0.4 (landed - 2 ps): -4 ps at -8 ps, 2.4 ps at +8 ps
    shift, centre, strength = spur.kick_at_offset((9e-12, 2.8e-12), (-7e-12, -3.6e-12))
    assert shift == pytest.approx(-4e-12, rel=1e-6)
    assert centre == pytest.approx(2e-12, rel=1e-6)
    assert strength == pytest.approx(0.4, rel=1e-6)


def test_kick_at_offset_both_orders():
    # the same line mirrored: the larger shift is now after the crossing
    shift, centre, _ = spur.kick_at_offset((7e-12, 3.6e-12), (-9e-12, -2.8e-12))
    assert shift == pytest.approx(4e-12, rel=1e-6)
    assert centre == pytest.approx(-2e-12, rel=1e-6)


def test_kick_at_offset_swapped_sides_raise():
    with pytest.raises(ValueError):
        spur.kick_at_offset((-7e-12, -3e-12), (8e-12, 3e-12))
    with pytest.raises(ValueError):
        spur.kick_at_offset((8e-12, -3e-12), (-8e-12, 3e-12))


def test_nearest_band_known_value():
    assert spur.nearest_band(band_frequency(4), band_frequency(12), 3.2e9) == 9
    assert spur.nearest_band(band_frequency(4), band_frequency(12), band_frequency(11.4)) == 11
    assert spur.nearest_band(band_frequency(4), band_frequency(12), band_frequency(11.6)) == 12


def test_nearest_band_falling_with_code():
    falling = dict(f_first=3.3e9, band_first=4, f_second=3.2e9, band_second=6)
    assert spur.nearest_band(band_frequency(4, **falling), band_frequency(12, **falling), 3.2e9) == 6


def test_nearest_band_clamps_to_the_bank():
    assert spur.nearest_band(band_frequency(4), band_frequency(12), 2.5e9) == 0
    assert spur.nearest_band(band_frequency(4), band_frequency(12), 4.0e9) == 15


def test_nearest_band_equal_probes_raise():
    with pytest.raises(ValueError):
        spur.nearest_band(3.2e9, 3.2e9, 3.2e9)


def test_band_code_from_pins():
    t = np.arange(0.0, 1e-9, 1e-12)
    assert spur.band_code(pins(9, t)) == 9
    assert spur.band_code(pins(6, t)) == 6


def bench_folder(folder, band=9, shift_after_s=2e-12, shift_before_s=-3e-12, f0=3.2e9, curve=40e6):
    write(folder / "samplers.dat", samplers())
    write(folder / "band_probe_4.dat", probe(4, band_frequency(4)))
    write(folder / "band_probe_12.dat", probe(12, band_frequency(12)))
    for offset, name in zip(HOLD, spur.HOLD_OFFSETS):
        write(folder / f"hold_v{name}.dat", oscillator(frequency=tuning(offset, centre_hz=f0, curve=curve),
                                                      vctrl=VCM + offset, band=band))
    write(folder / "osc_high.dat", oscillator(frequency=f0 + 5e6, vctrl=0.77, band=band))
    crossing = 27 / (f0 + 5e6)
    for name, pulse, shift in (("osc_kick", crossing + 8e-12, shift_after_s),
                               ("osc_kick_before", crossing - 8e-12, shift_before_s)):
        write(folder / f"{name}.dat", oscillator(frequency=f0 + 5e6, vctrl=0.77, shift_s=shift, shift_after=pulse,
                                                 pulse_at=pulse, band=band))


def test_figures_from_a_folder(tmp_path):
    bench_folder(tmp_path)
    result = spur.figures(tmp_path)
    assert result["kvco_largest_mhz_v"] == pytest.approx(105.6, rel=2e-3)
    assert result["ref_s_slope_mv_ps"] == pytest.approx(0.37699, rel=1e-3)
    assert result["ripple_fref_mv"] == pytest.approx(2.0, rel=0.02)
    assert result["band"] == 9
    assert result["injection_strength"] == pytest.approx(5e-12 / 16e-12, rel=0.03)
    assert result["injection_strength_after"] == pytest.approx(0.25, rel=0.03)
    assert result["injection_strength_before"] == pytest.approx(0.375, rel=0.03)
    # K = 105.6 MHz/V x 0.377 mV/ps x 10 ns / 3.2 GHz, kick = 0.3125 K 8 ps / (0.3125 + K - 0.3125 K)
    assert result["loop_gain"] == pytest.approx(0.12441, rel=3e-3)
    assert result["kick_ps"] == pytest.approx(0.7814, abs=0.02)
    assert result["kick_stiff_ps"] == pytest.approx(3.0, rel=0.03)
    assert result["kick_dbc"] == pytest.approx(20 * math.log10(3.2e9 * 0.7814e-12), abs=0.2)
    # plus 2 mV of ripple at 105.6 MHz/V and 100 MHz
    assert result["ref_dbc"] == pytest.approx(20 * math.log10(3.2e9 * 0.7814e-12 + 1.056e-3), abs=0.2)
    assert result["ref_dbc"] == pytest.approx(max(result["fref_dbc"], result["half_dbc"]))


@pytest.mark.parametrize("curve", [40e6, -40e6])
def test_figures_take_the_largest_gain_both_orders(tmp_path, curve):
    bench_folder(tmp_path, curve=curve)
    result = spur.figures(tmp_path)
    assert result["kvco_largest_mhz_v"] == pytest.approx(105.6, rel=2e-3)
    assert result["kick_ps"] == pytest.approx(0.7814, abs=0.02)


def test_figures_kick_follows_the_strength(tmp_path):
    # 4 and 6 ps at 8 ps either side: a strength of 0.625
    bench_folder(tmp_path, shift_after_s=4e-12, shift_before_s=-6e-12)
    result = spur.figures(tmp_path)
    assert result["injection_strength"] == pytest.approx(0.625, rel=0.03)
    assert result["kick_ps"] == pytest.approx(0.625 * 0.12441 * 8 / (0.625 + 0.12441 - 0.625 * 0.12441), abs=0.02)


def test_figures_band_near_half_way_accepted(tmp_path):
    # the probes put 3.2 GHz at band 8.48, and the deck's own rounding took 9
    steeper = dict(f_second=band_frequency(9.58))
    f_low, f_high = band_frequency(4, **steeper), band_frequency(12, **steeper)
    assert spur.band_position(f_low, f_high, 3.2e9) == pytest.approx(8.48, abs=0.005)
    bench_folder(tmp_path, band=9)
    write(tmp_path / "band_probe_4.dat", probe(4, f_low))
    write(tmp_path / "band_probe_12.dat", probe(12, f_high))
    assert spur.figures(tmp_path)["band"] == 9


def test_figures_band_not_the_probes_choice_raises(tmp_path):
    bench_folder(tmp_path, band=8)
    with pytest.raises(ValueError, match="band"):
        spur.figures(tmp_path)


def test_figures_far_from_the_target_raise(tmp_path):
    bench_folder(tmp_path, f0=3.3e9)
    with pytest.raises(ValueError, match="far"):
        spur.figures(tmp_path)


@pytest.mark.parametrize("name", ["osc_kick", "osc_kick_before", "band_probe_12", "hold_v0.32", "hold_v-0.32"])
def test_missing_run_raises(tmp_path, name):
    bench_folder(tmp_path)
    (tmp_path / f"{name}.dat").unlink()
    with pytest.raises(ValueError):
        spur.figures(tmp_path)


def test_garbled_run_raises(tmp_path):
    bench_folder(tmp_path)
    shutil.copy(CASES / "spur_garbled.dat", tmp_path / "samplers.dat")
    with pytest.raises(ValueError):
        spur.figures(tmp_path)


@pytest.mark.parametrize("vector", ["v(vctrl)", "v(trig)", "v(band2)"])
def test_missing_vector_raises(tmp_path, vector):
    bench_folder(tmp_path)
    data = oscillator(frequency=3.205e9, vctrl=0.77)
    del data[vector]
    write(tmp_path / "osc_high.dat", data)
    with pytest.raises(ValueError, match="missing"):
        spur.figures(tmp_path)


def test_missing_reference_sine_raises(tmp_path):
    bench_folder(tmp_path)
    data = samplers()
    del data["v(ref_s)"]
    write(tmp_path / "samplers.dat", data)
    with pytest.raises(ValueError, match="missing"):
        spur.figures(tmp_path)


def test_hold_run_without_vcm_raises(tmp_path):
    bench_folder(tmp_path)
    data = oscillator(frequency=tuning(0.16), vctrl=VCM + 0.16)
    del data["v(vcm)"]
    write(tmp_path / "hold_v0.16.dat", data)
    with pytest.raises(ValueError, match="missing"):
        spur.figures(tmp_path)


def test_hold_run_in_another_band_raises(tmp_path):
    bench_folder(tmp_path)
    write(tmp_path / "hold_v0.16.dat", oscillator(frequency=tuning(0.16), vctrl=VCM + 0.16, band=8))
    with pytest.raises(ValueError, match="band"):
        spur.figures(tmp_path)


def test_garbled_hold_run_raises(tmp_path):
    bench_folder(tmp_path)
    shutil.copy(CASES / "osc_garbled.dat", tmp_path / "hold_v0.dat")
    with pytest.raises(ValueError):
        spur.figures(tmp_path)
