import math

import numpy as np
import pytest

from meas.edges import read_wrdata
from meas.supply import (
    follow,
    pulse_centres,
    residual,
    static_sensitivity,
    tone_fit,
    tone_phases,
    wrapped_difference,
)

CASES = __import__("pathlib").Path(__file__).parent / "cases"

TONES = tone_phases([1e6, 3e6, 10e6, 20e6], [0, 90, 180, 270])


def delays(times, responses, offset=400e-12, drift=0.0):
    """Delay per edge with the given (in-phase, quadrature) response to each tone."""
    values = offset + drift * (times - times[0])
    for (frequency, phase), (in_phase, quadrature) in zip(TONES, responses):
        angle = 2 * math.pi * frequency * times + phase
        values = values + in_phase * np.sin(angle) + quadrature * np.cos(angle)
    return values


def test_tone_fit_recovers_each_tone():
    times = 0.1e-6 + np.arange(100) * 10e-9
    responses = [(3e-12, 0.5e-12), (-2e-12, 0.0), (1e-12, -1.5e-12), (0.2e-12, 0.8e-12)]
    fit = tone_fit(times, delays(times, responses, drift=2e-6), TONES)
    for (frequency, _), (in_phase, quadrature) in zip(TONES, responses):
        assert fit[frequency][0] == pytest.approx(in_phase, abs=1e-15)
        assert fit[frequency][1] == pytest.approx(quadrature, abs=1e-15)


def test_tone_fit_sign_follows_the_ripple():
    times = np.arange(100) * 10e-9
    late = tone_fit(times, delays(times, [(1e-12, 0)] * 4), TONES)
    early = tone_fit(times, delays(times, [(-1e-12, 0)] * 4), TONES)
    assert late[1e6][0] > 0 > early[1e6][0]


def test_tone_fit_refuses_too_few_samples():
    times = np.arange(10) * 10e-9
    with pytest.raises(ValueError):
        tone_fit(times, delays(times, [(1e-12, 0)] * 4), TONES)


def test_tone_fit_refuses_a_window_shorter_than_a_tone():
    times = np.arange(50) * 10e-9
    with pytest.raises(ValueError):
        tone_fit(times, delays(times, [(1e-12, 0)] * 4), TONES)


def test_tone_fit_refuses_nan():
    times = np.arange(100) * 10e-9
    values = delays(times, [(1e-12, 0)] * 4)
    values[7] = np.nan
    with pytest.raises(ValueError):
        tone_fit(times, values, TONES)


def test_tone_phases_refuse_repeated_tones():
    with pytest.raises(ValueError):
        tone_phases([1e6, 1e6], [0, 90])


def test_follow_pairs_each_edge_with_the_one_before():
    leading = np.array([0.0, 10.0, 20.0, 30.0])
    trailing = np.array([1.5, 11.0, 22.0, 31.0])
    begin, end = follow(leading, trailing, 0.0, 5.0)
    assert np.allclose(end - begin, [1.5, 1.0, 2.0, 1.0])


def test_follow_takes_the_nearest_leading_edge_either_side():
    leading = np.array([0.0, 10.0, 20.0])
    trailing = np.array([9.0, 18.5])
    begin, end = follow(leading, trailing, -5.0, 5.0)
    assert np.allclose(end - begin, [-1.0, -1.5])


def test_follow_drops_edges_outside_the_window():
    begin, end = follow(np.array([0.0, 10.0]), np.array([3.0, 19.0]), 0.0, 5.0)
    assert np.allclose(end, [3.0])


def test_follow_refuses_no_edges():
    with pytest.raises(ValueError):
        follow(np.array([]), np.array([1.0]), 0.0, 1.0)


def test_pulse_centres_are_midpoints():
    centres = pulse_centres(np.array([1.0, 11.0]), np.array([1.04, 11.06]))
    assert np.allclose(centres, [1.02, 11.03])


def test_pulse_centres_refuse_a_missing_rise():
    with pytest.raises(ValueError):
        pulse_centres(np.array([1.0, 2.0]), np.array([3.0]))


def test_static_sensitivity_sign_and_size():
    assert static_sensitivity(3.20e9, 3.21e9, 0.05) == pytest.approx(2e8)
    assert static_sensitivity(3.21e9, 3.20e9, 0.05) == pytest.approx(-2e8)
    with pytest.raises(ValueError):
        static_sensitivity(1.0, 2.0, 0.0)


def test_wrapped_difference_across_the_period():
    assert wrapped_difference(310e-12, 2e-12, 312e-12) == pytest.approx(4e-12)
    assert wrapped_difference(2e-12, 310e-12, 312e-12) == pytest.approx(-4e-12)


def test_garbled_ripple_data_fails():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "supply_ripple_garbled.txt")


def test_residual_is_zero_for_an_exact_fit_and_sees_noise():
    times = np.arange(100) * 10e-9
    values = delays(times, [(1e-12, 0.2e-12)] * 4, drift=1e-6)
    assert residual(times, values, TONES, tone_fit(times, values, TONES)) < 1e-16
    noisy = values + np.where(np.arange(100) % 2, 0.1e-12, -0.1e-12)
    assert residual(times, noisy, TONES, tone_fit(times, noisy, TONES)) == pytest.approx(0.1e-12, rel=0.1)
