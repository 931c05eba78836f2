import math

import numpy as np

import pytest

from meas.presets import lock_voltage, pick_band


def test_pick_band_nearest_in_both_orders():
    assert pick_band({7: 3.17e9, 8: 3.21e9}, 3.2e9) == 8
    assert pick_band({7: 3.19e9, 8: 3.25e9}, 3.2e9) == 7


def test_pick_band_needs_bands():
    with pytest.raises(ValueError):
        pick_band({}, 3.2e9)


def test_lock_voltage_interpolates_and_extrapolates():
    curve = [(-0.32, 3.16e9), (0.0, 3.19e9), (0.32, 3.24e9)]
    assert lock_voltage(curve, 3.19e9) == pytest.approx(0.0)
    assert lock_voltage(curve, 3.215e9) == pytest.approx(0.16)
    assert lock_voltage(curve, 3.175e9) == pytest.approx(-0.16)
    assert lock_voltage(curve, 3.29e9) == pytest.approx(0.64)
    assert lock_voltage(list(reversed(curve)), 3.215e9) == pytest.approx(0.16)


def test_lock_voltage_refuses_a_falling_curve():
    with pytest.raises(ValueError):
        lock_voltage([(0.0, 3.2e9), (0.3, 3.1e9)], 3.15e9)


def held(mean, amplitude, delay, time, frequency=100e6):
    return mean + amplitude * math.sin(2 * math.pi * frequency * (time + delay))


def test_fit_sampler_recovers_gain_level_and_delay():
    from meas.presets import fit_sampler, sampling_time

    times = (-300e-12, 0.0, 300e-12)
    values = [held(0.72, 0.43, 170e-12, time) for time in times]
    fit = fit_sampler(times, values, 100e6)
    assert fit[0] == pytest.approx(0.72, abs=1e-9)
    assert fit[1] == pytest.approx(0.43, abs=1e-9)
    assert sampling_time(0.72, fit, 100e6) == pytest.approx(-170e-12, abs=1e-15)
    later = sampling_time(0.72 + 0.43 * math.sin(0.2), fit, 100e6)
    assert later == pytest.approx(0.2 / (2 * math.pi * 100e6) - 170e-12, abs=1e-15)


def test_fit_sampler_in_any_order_and_sign():
    from meas.presets import fit_sampler, sampling_time

    times = (400e-12, -250e-12, 50e-12)
    values = [held(0.75, 0.5, -40e-12, time) for time in times]
    fit = fit_sampler(times, values, 100e6)
    assert sampling_time(0.75, fit, 100e6) == pytest.approx(40e-12, abs=1e-15)
    assert sampling_time(1.3, fit, 100e6) is None


def test_fit_sampler_needs_three_distinct_points():
    from meas.presets import fit_sampler

    with pytest.raises(ValueError):
        fit_sampler((1e-10, 2e-10), (0.7, 0.8), 100e6)
    with pytest.raises(ValueError):
        fit_sampler((1e-10, 1e-10, 2e-10), (0.7, 0.7, 0.8), 100e6)


def test_check_control_keeps_the_window():
    from meas.presets import check_control

    check_control(0.75 + 0.31, 0.75, 0.32)
    check_control(0.75 - 0.31, 0.75, 0.32)
    with pytest.raises(ValueError, match="outside VCM"):
        check_control(3.10, 0.75, 0.32)
    with pytest.raises(ValueError):
        check_control(0.75 - 0.33, 0.75, 0.32)
    with pytest.raises(ValueError):
        check_control(float("nan"), 0.75, 0.32)


def test_pick_band_searches_every_band():
    bands = {band: 2.9e9 + band * 0.04e9 for band in range(16)}
    assert pick_band(bands, 3.29e9) == 10
    assert pick_band(bands, 3.115e9) == 5
    assert pick_band(dict(reversed(list(bands.items()))), 3.5e9) == 15


def test_held_level_reads_the_kept_level_after_the_pedestal():
    from meas.presets import held_level

    # tracks up to 0.85 V until 150 ps after the edge, then keeps 0.81 V
    t = [0.0, 1.0e-9, 1.15e-9, 1.2e-9, 3e-9]
    side = [0.7, 0.80, 0.85, 0.81, 0.81]
    assert held_level(t, side, side, [1.5] * 5, 1.0e-9, 0.75) == pytest.approx(0.81)
    assert held_level(t, side, side, [1.5] * 5, 1.0e-9, 0.75, after_s=100e-12) == pytest.approx(0.8333, abs=1e-4)


def test_held_level_takes_the_tracking_side():
    from meas.presets import held_level

    t = [0.0, 1e-9, 2e-9]
    side_a, side_b = [0.7, 0.7, 0.7], [0.8, 0.8, 0.8]
    assert held_level(t, side_a, side_b, [1.5, 1.5, 1.5], 0.5e-9, 0.75) == pytest.approx(0.7)
    assert held_level(t, side_a, side_b, [0.0, 0.0, 0.0], 0.5e-9, 0.75) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        held_level(t, side_a, side_b, [0.0, 0.0, 0.0], 1.95e-9, 0.75)
    with pytest.raises(ValueError):
        held_level(t, side_a, [0.8, float("nan"), 0.8], [0.0, 0.0, 0.0], 0.5e-9, 0.75)


def test_sine_slope_of_a_known_sine():
    from meas.presets import sine_slope

    t = np.linspace(0, 20e-9, 20001)
    sine = 0.75 + 0.5 * np.sin(2 * math.pi * 100e6 * t)
    assert sine_slope(t, sine, 10e-9) == pytest.approx(0.5 * 2 * math.pi * 100e6, rel=1e-3)
    assert sine_slope(t, sine, 5e-9) == pytest.approx(-0.5 * 2 * math.pi * 100e6, rel=1e-3)
    with pytest.raises(ValueError):
        sine_slope(t, sine, 20e-9)


def test_searched_code_moves_the_right_way():
    from meas.presets import lock_offset, searched_code

    # 3.14e8 V/s and 5 ps a code: 15.7 mV low is 10 codes later
    assert lock_offset(0.7, 0.7157, 3.14e8) == pytest.approx(50e-12, rel=1e-3)
    assert searched_code(30, 0.7, 0.7157, 3.14e8, 5e-12) == 40
    assert searched_code(30, 0.7157, 0.7, 3.14e8, 5e-12) == 20
    assert searched_code(60, 0.7, 0.7157, 3.14e8, 5e-12) == 63
    assert searched_code(3, 0.7157, 0.7, 3.14e8, 5e-12) == 0
    with pytest.raises(ValueError):
        searched_code(30, 0.7, 0.7157, -3.14e8, 5e-12)
    with pytest.raises(ValueError):
        searched_code(30, 0.7, 0.7157, 3.14e8, 0.0)
