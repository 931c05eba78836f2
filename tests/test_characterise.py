import math

import numpy as np
import pytest

from meas.characterise import (
    delay_after,
    filter_response,
    fit_bands,
    fit_filter,
    fit_gain,
    fit_injection,
    injection_shift,
    pulse_jump,
    sampler_zero,
    scale_tuning,
    share_ratio,
    shift_bands,
    step_error,
    trim_step,
)
from meas.presets import fit_sampler

# 1/f^2 at band 0 and the weight of each band bit, for a tank that spans about 2.95 to 3.47 GHz
BASE = 3.0e9 ** -2
WEIGHTS = (-1.2e-21, -2.3e-21, -4.9e-21, -9.4e-21)


def band_hz(code):
    return (BASE + sum(weight for bit, weight in enumerate(WEIGHTS) if code >> bit & 1)) ** -0.5


def test_fit_bands_gives_every_band_from_five():
    bands = fit_bands({code: band_hz(code) for code in (0, 1, 2, 4, 8)})
    assert sorted(bands) == list(range(16))
    for code in range(16):
        assert bands[code] == pytest.approx(band_hz(code), rel=1e-9)
    assert bands[15] > bands[8] > bands[0]


def test_fit_bands_uses_any_codes_that_fix_the_bits():
    bands = fit_bands({code: band_hz(code) for code in (15, 14, 13, 11, 7, 3)})
    assert bands[0] == pytest.approx(band_hz(0), rel=1e-9)
    assert bands[9] == pytest.approx(band_hz(9), rel=1e-9)


def test_fit_bands_refuses_missing_or_garbled_points():
    with pytest.raises(ValueError):
        fit_bands({code: band_hz(code) for code in (0, 1, 2, 4)})
    with pytest.raises(ValueError):
        fit_bands({0: band_hz(0), 1: -3e9, 2: band_hz(2), 4: band_hz(4), 8: band_hz(8)})
    with pytest.raises(ValueError):
        fit_bands({0: band_hz(0), 1: float("nan"), 2: band_hz(2), 4: band_hz(4), 8: band_hz(8)})
    with pytest.raises(ValueError):
        fit_bands({})
    with pytest.raises(ValueError):
        fit_bands({16: 3e9, 0: 3e9, 1: 3e9, 2: 3e9, 4: 3e9})


def test_shift_bands_adds_one_capacitance():
    bands = {code: band_hz(code) for code in range(16)}
    shifted = shift_bands(bands, 8, band_hz(8) - 20e6)
    assert shifted[8] == pytest.approx(band_hz(8) - 20e6, rel=1e-12)
    extra = shifted[8] ** -2 - band_hz(8) ** -2
    assert shifted[0] ** -2 - band_hz(0) ** -2 == pytest.approx(extra, rel=1e-9)
    # the same capacitance moves a higher band further
    assert band_hz(15) - shifted[15] > band_hz(0) - shifted[0] > 0
    with pytest.raises(ValueError):
        shift_bands(bands, 16, 3e9)


def test_scale_tuning_goes_with_the_cube():
    assert scale_tuning(80e6, 3.0e9, 3.3e9) == pytest.approx(80e6 * 1.1 ** 3)
    assert scale_tuning(80e6, 3.3e9, 3.0e9) == pytest.approx(80e6 / 1.1 ** 3)
    with pytest.raises(ValueError):
        scale_tuning(80e6, 0.0, 3e9)


def test_fit_gain_recovers_slope_and_curvature():
    def curve(volts):
        return 3.2e9 + 85e6 * volts - 30e6 * volts ** 2

    gain, quadratic = fit_gain(curve(-0.32), curve(0.0), curve(0.32), 0.32)
    assert gain == pytest.approx(85e6)
    assert quadratic == pytest.approx(-30e6)
    with pytest.raises(ValueError):
        fit_gain(curve(0.32), curve(0.0), curve(-0.32), 0.32)
    with pytest.raises(ValueError):
        fit_gain(curve(-0.32), curve(0.0), curve(0.32), 0.0)


def test_trim_step_is_per_code():
    assert trim_step(3.18e9, 3.18e9 + 31 * 1.6e6) == pytest.approx(1.6e6)
    with pytest.raises(ValueError):
        trim_step(3.2e9, 3.1e9)


def test_sampler_zero_has_the_sign_of_a_late_crossing():
    def held(time, delay):
        return 0.64 + 0.31 * math.sin(2 * math.pi * 100e6 * (time - delay))

    times = (-1.5e-9, -0.5e-9, 0.5e-9, 1.5e-9)
    late = fit_sampler(times, [held(time, 170e-12) for time in times], 100e6)
    early = fit_sampler(times, [held(time, -230e-12) for time in times], 100e6)
    assert sampler_zero(late, 100e6) == pytest.approx(170e-12, abs=1e-15)
    assert sampler_zero(early, 100e6) == pytest.approx(-230e-12, abs=1e-15)


def filter_case(ratio, tau):
    events = 15e-9 + 10e-9 * np.arange(8)
    fresh = 0.65 + 0.1 * np.sin(np.arange(8))
    times = np.arange(14e-9, 95e-9, 0.25e-9)
    return times, filter_response(times, events, fresh, 0.55, 0.52, ratio, tau), events, fresh


def test_filter_response_steps_and_follows():
    times = np.array([0.0, 1e-9, 1e-9 + 1e-15, 11e-9])
    out = filter_response(times, [1e-9], [1.0], 0.0, 0.0, 0.5, 10e-9)
    assert out[0] == 0.0
    assert out[1] == pytest.approx(0.0)
    assert out[3] == pytest.approx(0.5 * (1 - math.exp(-1)), rel=1e-3)


def test_fit_filter_recovers_ratio_and_tau():
    for ratio, tau in ((0.37, 7e-9), (0.74, 14e-9)):
        times, vctrl, events, fresh = filter_case(ratio, tau)
        found_ratio, found_tau, residual = fit_filter(times, vctrl, events, fresh, 0.55)
        assert found_ratio == pytest.approx(ratio, rel=0.03)
        assert found_tau == pytest.approx(tau, rel=0.05)
        assert residual < 1e-4


def test_fit_filter_sees_a_thousandfold_capacitor():
    times, vctrl, events, fresh = filter_case(0.37, 7e-6)
    _, tau, _ = fit_filter(times, vctrl, events, fresh, 0.55)
    assert tau > 1e-6
    _, tau, _ = fit_filter(times, vctrl, events, fresh, 0.55, ratio=0.37)
    assert tau == pytest.approx(7e-6, rel=0.05)


def test_fit_filter_with_a_given_ratio_fits_only_the_time_constant():
    times, vctrl, events, fresh = filter_case(0.48, 11e-9)
    ratio, tau, _ = fit_filter(times, vctrl, events, fresh, 0.55, ratio=0.48)
    assert ratio == 0.48
    assert tau == pytest.approx(11e-9, rel=0.03)
    _, wrong, _ = fit_filter(times, vctrl, events, fresh, 0.55, ratio=0.24)
    assert wrong != pytest.approx(11e-9, rel=0.1)


def test_share_ratio_from_the_steps():
    before = np.array([0.50, 0.60, 0.70, 0.64, 0.69])
    fresh = np.array([0.70, 0.80, 0.50, 0.66, 0.45])
    after = before + 0.48 * (fresh - before)
    assert share_ratio(before, after, fresh) == pytest.approx(0.48)
    # the small step is left out, whatever it shows
    after[3] = 0.9
    assert share_ratio(before, after, fresh) == pytest.approx(0.48)
    with pytest.raises(ValueError):
        share_ratio(before[:3], after[:3], before[:3] + 0.01)
    with pytest.raises(ValueError):
        share_ratio(before, before - 0.3 * (fresh - before), fresh)
    with pytest.raises(ValueError):
        share_ratio(before, np.full(5, float("nan")), fresh)


def test_fit_filter_refuses_still_samples_or_a_garbled_wave():
    times, vctrl, events, fresh = filter_case(0.37, 7e-9)
    with pytest.raises(ValueError):
        fit_filter(times, vctrl, events, np.full_like(fresh, 0.6), 0.55)
    broken = vctrl.copy()
    broken[5] = float("nan")
    with pytest.raises(ValueError):
        fit_filter(times, broken, events, fresh, 0.55)
    with pytest.raises(ValueError):
        fit_filter(times, vctrl, events[:2], fresh[:2], 0.55)


def test_injection_shift_pulls_the_crossing_towards_the_pulse():
    assert injection_shift(0.3, 0.35) < 0
    assert injection_shift(-0.3, 0.35) > 0
    assert injection_shift(1e-4, 0.35) == pytest.approx(-0.35e-4, rel=1e-3)
    # far from the crossing the pulse mostly takes amplitude
    assert abs(injection_shift(1.4, 0.35)) < abs(injection_shift(0.7, 0.35))


def test_fit_injection_recovers_the_strength():
    theta = np.array([1.1, 0.9, 0.7, 0.55, -0.4])
    for strength in (0.21, 0.35):
        assert fit_injection(theta, injection_shift(theta, strength)) == pytest.approx(strength, abs=1e-3)


def test_fit_injection_refuses_a_push_or_garbage():
    theta = np.array([0.9, 0.7, 0.55])
    with pytest.raises(ValueError):
        fit_injection(theta, -injection_shift(theta, 0.3))
    with pytest.raises(ValueError):
        fit_injection(theta[:1], injection_shift(theta[:1], 0.3))
    with pytest.raises(ValueError):
        fit_injection(np.array([0.9, 1.7]), np.array([-0.1, -0.1]))
    with pytest.raises(ValueError):
        fit_injection(np.array([0.9, float("nan")]), np.array([-0.1, -0.1]))


def test_pulse_jump_measures_phase_and_jump():
    half = 156e-12
    pulse = 5.0e-9
    before = np.arange(-20, 0) * half + pulse + 40e-12
    after = np.arange(0, 20) * half + pulse + 40e-12 - 9e-12
    offset, jump, spacing = pulse_jump(np.concatenate([before, after]), pulse, 1.5e-9, 0.1e-9, 2.0e-9)
    assert offset == pytest.approx(40e-12, abs=1e-15)
    assert jump == pytest.approx(-9e-12, abs=1e-15)
    assert spacing == pytest.approx(half)
    early = np.arange(-20, 20) * half + pulse - 60e-12
    shifted = np.where(early > pulse, early + 12e-12, early)
    offset, jump, _ = pulse_jump(shifted, pulse, 1.5e-9, 0.1e-9, 2.0e-9)
    assert offset == pytest.approx(-60e-12, abs=1e-15)
    assert jump == pytest.approx(12e-12, abs=1e-15)


def test_pulse_jump_needs_crossings_on_both_sides():
    with pytest.raises(ValueError):
        pulse_jump(np.arange(10) * 156e-12, 5e-9, 1.5e-9, 0.1e-9, 2e-9)


def test_delay_after_takes_the_latest_reference():
    reference = np.arange(10) * 312e-12
    assert delay_after([5 * 312e-12 + 80e-12], reference) == pytest.approx([80e-12])
    assert delay_after([5 * 312e-12 + 300e-12], reference) == pytest.approx([300e-12])
    with pytest.raises(ValueError):
        delay_after([-1e-12], reference)
    with pytest.raises(ValueError):
        delay_after([], reference)


# Sampling-edge trajectories read from one reference edge: the transistors settle 50 ps after it, the model at it
STEP = 50e-12
CYCLES = np.arange(20)
TRANSISTOR = 50e-12 + 12e-12 * 0.8 ** CYCLES
MODEL = 62e-12 * 0.6 ** CYCLES


def test_step_error_known_answer():
    # the gap peaks at cycle 9, 50 ps of settled offset plus what is left of the two decays
    largest = 50e-12 + 12e-12 * 0.8 ** 9 - 62e-12 * 0.6 ** 9
    assert step_error(MODEL, TRANSISTOR, STEP) == pytest.approx(largest / STEP * 100, rel=1e-9)
    assert step_error(TRANSISTOR, TRANSISTOR, STEP) == 0.0


def test_step_error_scales_and_keeps_no_sign():
    once = step_error(MODEL, TRANSISTOR, STEP)
    assert step_error(MODEL, TRANSISTOR, 2 * STEP) == pytest.approx(once / 2)
    assert step_error(2 * MODEL, 2 * TRANSISTOR, STEP) == pytest.approx(2 * once)
    assert step_error(TRANSISTOR, MODEL, STEP) == pytest.approx(once)
    assert step_error(-MODEL, -TRANSISTOR, STEP) == pytest.approx(once)
    # one cycle off in either direction is caught
    late = TRANSISTOR.copy()
    late[3] += 20e-12
    assert step_error(TRANSISTOR, late, STEP) == pytest.approx(40.0)
    assert step_error(late, TRANSISTOR, STEP) == pytest.approx(40.0)


def test_step_error_over_the_transistor_cycles():
    # a longer model run is compared over the transistors' cycles only, whatever it does after them
    longer = np.concatenate([TRANSISTOR[:9] + 3e-12, [1.0]])
    assert step_error(longer, TRANSISTOR[:9], STEP) == pytest.approx(6.0)
    with pytest.raises(ValueError):
        step_error(TRANSISTOR[:9], TRANSISTOR[:10], STEP)


def test_step_error_refuses_short_missing_or_garbled_runs():
    with pytest.raises(ValueError):
        step_error([1e-12, 2e-12], [1e-12, 2e-12], STEP)
    with pytest.raises(ValueError):
        step_error([], TRANSISTOR, STEP)
    with pytest.raises(ValueError):
        step_error(MODEL, [], STEP)
    with pytest.raises(ValueError):
        step_error([1e-12, float("nan"), 0, 0], [0, 0, 0, 0], STEP)
    with pytest.raises(ValueError):
        step_error([0, 0, 0, 0], [0, float("inf"), 0, 0], STEP)
    with pytest.raises(ValueError):
        step_error(["1e-12", "x", "0"], [0, 0, 0], STEP)
    with pytest.raises(ValueError):
        step_error(np.zeros((3, 2)), np.zeros((3, 2)), STEP)
    with pytest.raises(ValueError):
        step_error([0, 0, 0], [0, 0, 0], 0.0)


def test_parameter_file_round_trip_and_refusals(tmp_path):
    from model.characterise import PARAMETER_NAMES, read_parameters, write_parameters

    class Corner:
        name = "typical"

    values = {name: float(index) * 1e-3 for index, name in enumerate(PARAMETER_NAMES)}
    path = write_parameters(tmp_path / "parameters.txt", values, "Generated by a test", Corner())
    assert path.read_text().splitlines()[0] == "# Generated by a test"
    assert read_parameters(path) == pytest.approx(values)
    missing = dict(values)
    del missing["filter_tau_s"]
    with pytest.raises(ValueError, match="filter_tau_s"):
        write_parameters(tmp_path / "missing.txt", missing, "x", Corner())
    with pytest.raises(ValueError):
        write_parameters(tmp_path / "nan.txt", {**values, "share_ratio": float("nan")}, "x", Corner())
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("share_ratio 0.37\nfilter_tau_s\n")
    with pytest.raises(ValueError):
        read_parameters(garbled)


def clock_run(path, ck_delay_s=150e-12, latch_s=50e-12, convert_s=230e-12, gate_s=110e-12, vreg=1.5):
    """A clock group's run with one SELPULSE fall, its path longer than a tank period."""
    step, f = 1e-12, 3.2e9
    t = np.arange(0, 14e-9, step)
    shift = lambda wave, delay: np.concatenate([np.full(int(round(delay / step)), wave[0]), wave[:len(wave) - int(round(delay / step))]])
    tank = np.sin(2 * np.pi * f * t)
    ck = shift(np.where(tank > 0, vreg, 0.0), ck_delay_s)
    falls = np.cumsum(np.diff(ck, prepend=ck[0]) < 0)
    slave = shift(np.where(falls % 2 == 1, 0.3, -0.3), latch_s)
    half = shift(np.where(slave < 0, vreg, 0.0), convert_s)
    half_falls = t[1:][(half[1:] < vreg / 2) & (half[:-1] >= vreg / 2)]
    chosen = half_falls[half_falls > 8e-9][0]
    selpulse = np.where((t > chosen - 300e-12 + gate_s) & (t < chosen + gate_s), vreg, 0.0)
    div = np.where((t > 3e-9) & (t < 8e-9), vreg, 0.0)
    columns = {"time": t, "v(tp)": vreg + 0.2 * tank, "v(tn)": vreg - 0.2 * tank, "v(ck)": ck, "v(ckb)": vreg - ck,
               "v(half)": half, "v(xclock.xdiv.sp)": 1.3 + slave / 2, "v(xclock.xdiv.sn)": 1.3 - slave / 2,
               "v(div)": div, "v(selpulse)": selpulse, "v(refclk)": np.zeros_like(t), "v(vcm)": np.full_like(t, 0.7)}
    np.savetxt(path / "clock.txt", np.column_stack(list(columns.values())), header=" ".join(columns), comments="")


class FakeCorner:
    def __init__(self, folder, vreg=1.5):
        self.folder = folder
        self.vreg = vreg


def test_clock_delay_follows_the_path_back_over_a_period(tmp_path):
    from model.characterise import fit_clock_delays
    clock_run(tmp_path)
    # tank fall to ck 150 ps, latch 50 ps, converter 230 ps, gate 110 ps: 540 ps, more than the 312.5 ps period
    assert fit_clock_delays(FakeCorner(tmp_path), "clock")["select_delay_s"] == pytest.approx(540e-12, abs=3e-12)
    clock_run(tmp_path, convert_s=330e-12)
    assert fit_clock_delays(FakeCorner(tmp_path), "clock")["select_delay_s"] == pytest.approx(640e-12, abs=3e-12)


def test_clock_delay_needs_the_latch_output(tmp_path):
    from model.characterise import fit_clock_delays
    clock_run(tmp_path)
    text = (tmp_path / "clock.txt").read_text().replace("v(xclock.xdiv.sp)", "v(other)", 1)
    (tmp_path / "clock.txt").write_text(text)
    with pytest.raises(KeyError):
        fit_clock_delays(FakeCorner(tmp_path), "clock")
