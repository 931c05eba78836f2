import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from meas import spur

CASES = Path(__file__).parent / "cases"
F0 = 3.2e9


def oscillator(frequency=F0, vctrl=0.75, shift_s=0.0, shift_after=None, pulse_at=None, stop=12e-9):
    """Synthetic oscillator run; after shift_after the crossings move shift_s later."""
    t = np.arange(0.0, stop, 0.5e-12)
    delay = np.zeros_like(t) if shift_after is None else np.where(t > shift_after, shift_s, 0.0)
    wave = 0.4 * np.sin(2 * np.pi * frequency * (t - delay))
    gate = np.full_like(t, 1.5)
    if pulse_at is not None:
        gate = 1.5 * np.clip((abs(t - pulse_at) - 20e-12) / 10e-12 + 0.5, 0.0, 1.0)
    return {"time": t, "v(tp)": 1.5 + wave, "v(tn)": 1.5 - wave, "v(vctrl)": np.full_like(t, vctrl), "v(xinj.g)": gate}


def samplers(ref_mv=2.0, half_mv=0.5, drift_mv_per_ns=0.3, stop=120e-9):
    t = np.arange(0.0, stop, 10e-12)
    v = (0.75 + ref_mv * 1e-3 * np.sin(2 * np.pi * 100e6 * t + 0.4)
         + half_mv * 1e-3 * np.cos(2 * np.pi * 50e6 * t) + drift_mv_per_ns * 1e-3 * t / 1e-9)
    return {"time": t, "v(vctrl)": v}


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


def test_kick_and_ripple_add_at_fref():
    result = spur.spur(200e6, 1e-3, 0.0, 2 * math.pi * 1e-3)
    assert result["fref_dbc"] == pytest.approx(20 * math.log10(2e-3), abs=0.01)
    assert result["kick_bound_dbc"] == pytest.approx(20 * math.log10(math.pi * 1e-3), abs=0.01)


def test_gain_from_two_runs():
    low = oscillator(frequency=3.195e9, vctrl=0.73)
    high = oscillator(frequency=3.205e9, vctrl=0.77)
    kvco, vcontrol, f0 = spur.gain(low, high)
    assert kvco == pytest.approx(250e6, rel=1e-3)
    assert vcontrol == pytest.approx(0.75)
    assert f0 == pytest.approx(3.2e9, rel=1e-5)


def test_gain_sign_follows_the_runs():
    low = oscillator(frequency=3.205e9, vctrl=0.73)
    high = oscillator(frequency=3.195e9, vctrl=0.77)
    assert spur.gain(low, high)[0] == pytest.approx(-250e6, rel=1e-3)


def test_gain_equal_controls_raise():
    with pytest.raises(ValueError):
        spur.gain(oscillator(vctrl=0.75), oscillator(vctrl=0.751))


def test_kick_strength_and_phase():
    period = 1 / F0
    crossing = 27 * period
    pulse = crossing + 8e-12
    reference = oscillator()
    kicked = oscillator(shift_s=2e-12, shift_after=pulse, pulse_at=pulse)
    dphi, strength, landed = spur.kick(reference, kicked, F0)
    assert landed == pytest.approx(8e-12, abs=0.3e-12)
    assert strength == pytest.approx(0.25, rel=0.03)
    assert dphi == pytest.approx(2 * math.pi * F0 * 2e-12, rel=0.03)


def test_kick_scaled_to_the_offset():
    period = 1 / F0
    pulse = 27 * period + 6e-12
    kicked = oscillator(shift_s=1.5e-12, shift_after=pulse, pulse_at=pulse)
    dphi, strength, landed = spur.kick(oscillator(), kicked, F0)
    assert strength == pytest.approx(0.25, rel=0.03)
    assert dphi == pytest.approx(2 * math.pi * F0 * 2e-12, rel=0.03)


def test_kick_far_from_crossing_raises():
    pulse = 27 / F0 + 60e-12
    kicked = oscillator(shift_s=1e-12, shift_after=pulse, pulse_at=pulse)
    with pytest.raises(ValueError):
        spur.kick(oscillator(), kicked, F0)


def test_kick_without_pulse_raises():
    with pytest.raises(ValueError):
        spur.kick(oscillator(), oscillator(), F0)


def bench_folder(folder):
    write(folder / "samplers.dat", samplers())
    write(folder / "osc_low.dat", oscillator(frequency=3.195e9, vctrl=0.73))
    write(folder / "osc_high.dat", oscillator(frequency=3.205e9, vctrl=0.77))
    pulse = 27 / 3.205e9 + 8e-12
    write(folder / "osc_kick.dat", oscillator(frequency=3.205e9, vctrl=0.77, shift_s=2e-12, shift_after=pulse,
                                              pulse_at=pulse))


def test_figures_from_a_folder(tmp_path):
    bench_folder(tmp_path)
    result = spur.figures(tmp_path)
    assert result["kvco_mhz_v"] == pytest.approx(250, rel=1e-3)
    assert result["ripple_fref_mv"] == pytest.approx(2.0, rel=0.02)
    assert result["ref_dbc"] == pytest.approx(max(result["fref_dbc"], result["half_dbc"]))


def test_missing_run_raises(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "osc_kick.dat").unlink()
    with pytest.raises(ValueError):
        spur.figures(tmp_path)


def test_garbled_run_raises(tmp_path):
    bench_folder(tmp_path)
    shutil.copy(CASES / "spur_garbled.dat", tmp_path / "samplers.dat")
    with pytest.raises(ValueError):
        spur.figures(tmp_path)


def test_missing_vector_raises(tmp_path):
    bench_folder(tmp_path)
    data = oscillator(frequency=3.195e9, vctrl=0.73)
    del data["v(vctrl)"]
    write(tmp_path / "osc_low.dat", data)
    with pytest.raises(ValueError):
        spur.figures(tmp_path)
