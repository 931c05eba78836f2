import math

import numpy as np
import pytest

from meas.noise import (
    BOLTZMANN,
    crystal,
    edge_noise,
    fourier_fit,
    increments,
    integrate,
    kick_steps,
    loop_responses,
    oscillator_noise,
    phase_to_time,
    ramp_noise,
    read_spectrum,
    sampled,
    time_to_phase,
    white,
)

CASES = __import__("pathlib").Path(__file__).parent / "cases"
FREQUENCY = np.geomspace(1e3, 30e9, 500)
OFFSETS = np.geomspace(10e3, 50e6, 200)


def test_integral_of_a_flat_density():
    assert integrate(FREQUENCY, np.full(500, 2e-18), 1e6, 11e6) == pytest.approx(2e-11, rel=1e-3)


def test_integral_outside_the_spectrum_fails():
    with pytest.raises(ValueError):
        integrate(FREQUENCY, np.full(500, 1.0), 100.0, 1e6)


def test_sampled_white_noise_keeps_its_variance():
    # 1 mV rms spread flat to 30 GHz, read once per 10 ns: the folded density holds the whole variance
    density = np.full(500, 1e-6 / 30e9)
    folded = sampled(FREQUENCY, density, 100e6, OFFSETS)
    assert folded.mean() * 50e6 == pytest.approx(1e-6, rel=0.01)


def test_edge_noise_divides_by_the_slope():
    density = np.full(500, 1e-6 / 30e9)
    slow = edge_noise(FREQUENCY, density, 1e9, 100e6, OFFSETS)
    fast = edge_noise(FREQUENCY, density, 2e9, 100e6, OFFSETS)
    # 1 mV at 1 mV/ps is 1 ps per edge
    assert math.sqrt(slow.mean() * 50e6) == pytest.approx(1e-12, rel=0.01)
    assert slow.mean() / fast.mean() == pytest.approx(4.0, rel=1e-6)
    with pytest.raises(ValueError):
        edge_noise(FREQUENCY, density, -1e9, 100e6, OFFSETS)


def test_ramp_noise_of_white_current():
    # white current S over a ramp T gives a charge variance S T / 2, so a timing variance S T / (2 I^2)
    current_density, current, ramp = 1e-23, 100e-6, 400e-12
    folded = ramp_noise(FREQUENCY, np.full(500, current_density), current, ramp, 100e6, OFFSETS)
    expected = current_density * ramp / 2 / current**2
    assert folded.mean() * 50e6 == pytest.approx(expected, rel=0.02)


def test_white_per_sample():
    assert white(1e-24, 100e6, OFFSETS).mean() * 50e6 == pytest.approx(1e-24)
    with pytest.raises(ValueError):
        white(-1.0, 100e6, OFFSETS)


def test_crystal_levels():
    levels = crystal(np.array([10e3, 100e3, 10e6]), -140, 10e3, -160)
    assert levels[0] == pytest.approx(-140, abs=0.05)
    assert levels[1] == pytest.approx(-157, abs=0.1)
    assert levels[2] == pytest.approx(-160, abs=0.01)
    with pytest.raises(ValueError):
        crystal(np.array([1e3]), -160, 10e3, -140)


def test_phase_and_time_round_trip():
    density = phase_to_time(np.array([-160.0]), 100e6)
    # -160 dBc/Hz over 50 MHz at 100 MHz is 0.159 ps rms
    assert math.sqrt(density[0] * 50e6) == pytest.approx(0.159e-12, rel=0.01)
    assert time_to_phase(density, 100e6)[0] == pytest.approx(-160.0)


def test_kick_steps_find_each_shift():
    period = 312.5e-12
    count = np.arange(200)
    kicks = 1e-9 + 6 * period + np.arange(10) * 4.6 * period + 20e-12
    shifts = np.array([0.3, -0.2, 0.5, 0.1, -0.4, 0.2, 0.0, 0.35, -0.1, 0.25]) * 1e-12
    edges = 1e-9 + count * period
    for kick, shift in zip(kicks, shifts):
        edges = edges + np.where(edges > kick + 2 * period, shift, 0.0)
    phases, found, fitted = kick_steps(edges, kicks)
    assert fitted == pytest.approx(period, rel=1e-6)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert phases[0] == pytest.approx(2 * math.pi * 20e-12 / period, abs=1e-3)


def test_kick_steps_see_through_a_settling_period():
    period = 312.5e-12
    count = np.arange(200)
    kicks = 1e-9 + 6 * period + np.arange(10) * 4.6 * period + 20e-12
    shifts = np.array([0.3, -0.2, 0.5, 0.1, -0.4, 0.2, 0.0, 0.35, -0.1, 0.25]) * 1e-12
    # the period shortens by 0.1 ps over the run
    edges = 1e-9 + count * period - 0.05e-12 * count**2 / 200
    for kick, shift in zip(kicks, shifts):
        edges = edges + np.where(edges > kick + 2 * period, shift, 0.0)
    _, found, fitted = kick_steps(edges, kicks)
    assert found == pytest.approx(shifts, abs=2e-16)
    assert fitted == pytest.approx(period - 0.05e-12, rel=1e-4)


def test_kick_steps_refuse_kicks_too_close():
    edges = np.arange(100) * 312.5e-12
    with pytest.raises(ValueError):
        kick_steps(edges, np.array([2e-9, 2.1e-9]))


def test_fourier_fit_reproduces_a_sine():
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    fit = fourier_fit(phases, 3 * np.sin(phases + 0.4), 2)
    assert fit(np.array([1.0]))[0] == pytest.approx(3 * math.sin(1.4))


def test_oscillator_noise_white_and_mean_parts():
    offsets = np.array([1e6])
    # constant sensitivity h and density S: white part h^2 S, slow part h^2 S
    noise = oscillator_noise(offsets, np.full(8, 2.0), np.full(8, 3.0), [np.full((8, 1), 5.0)])
    assert noise[0] == pytest.approx((4.0 * 3.0 + 4.0 * 5.0) / (2 * math.pi * 1e6) ** 2)
    # two independent slow sources add in power
    noise = oscillator_noise(offsets, np.full(8, 2.0), np.zeros(8), [np.full((8, 1), 5.0)] * 2)
    assert noise[0] == pytest.approx(2 * 4.0 * 5.0 / (2 * math.pi * 1e6) ** 2)
    # a sensitivity that averages to zero over a source with half-cycle symmetry takes nothing from it
    angle = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    noise = oscillator_noise(offsets, np.sin(angle), np.zeros(8), [(2 + np.cos(2 * angle))[:, None]])
    assert noise[0] == pytest.approx(0.0, abs=1e-30)
    # a source that only acts in half the cycle does take from it
    half = np.where(np.sin(angle) > 0, 1.0, 0.0)[:, None]
    assert oscillator_noise(offsets, np.sin(angle), np.zeros(8), [half])[0] > 0
    with pytest.raises(ValueError):
        oscillator_noise(offsets, np.ones(8), np.ones(7), [np.ones((8, 1))])


def test_injection_alone_is_a_first_order_filter():
    # No type-I path: x[n+1] = (1 - k) x[n] + k r[n], so white input passes with variance k / (2 - k)
    k = 0.25
    offsets = np.linspace(1.0, 50e6, 20001)
    responses = loop_responses(offsets, 100e6, 3.2e9, 0.0, 2e8, 0.5, 10e-9, k)
    gain = np.abs(responses["injected"]) ** 2
    assert np.trapezoid(gain, offsets) / 50e6 == pytest.approx(k / (2 - k), rel=1e-3)
    # a free-running error enters as its increments, which the injection removes at low offsets
    oscillator = np.abs(responses["oscillator"]) ** 2 * increments(np.ones(len(offsets)), offsets, 100e6)
    assert oscillator[0] < 1e-12
    assert oscillator[-1] == pytest.approx(4 * (1 - k) ** 2 / (2 - k) ** 2, rel=1e-3)


def test_type_one_path_tracks_the_reference_at_low_offsets():
    offsets = np.array([1e3, 30e6])
    responses = loop_responses(offsets, 100e6, 3.2e9, 85e6, 0.31 * 2 * math.pi * 100e6, 0.5, 9e-9, 0.0)
    assert abs(responses["sampled"][0]) == pytest.approx(1.0, rel=1e-3)
    assert abs(responses["sampled"][1]) < 0.2
    # a late sample must drive the output earlier: the loop's sign
    assert responses["sampled"][0].real > 0


def test_unstable_loop_fails():
    with pytest.raises(ValueError):
        loop_responses(np.array([1e6]), 100e6, 3.2e9, 85e9, 2e8, 0.5, 9e-9, 0.2)


def test_increments_vanish_at_low_offsets_and_double_at_half_rate():
    density = np.array([1.0, 1.0])
    result = increments(density, np.array([1.0, 50e6]), 100e6)
    assert result[0] < 1e-14
    assert result[1] == pytest.approx(4.0)


def test_kt_over_c_from_a_spectrum():
    # an RC low-pass of 1 kohm and 0.3 pF: 4kTR / (1 + (f/fc)^2) integrates to kT/C
    corner = 1 / (2 * math.pi * 1e3 * 0.3e-12)
    frequency = np.geomspace(1e3, 1e13, 4000)
    density = 4 * BOLTZMANN * 300 * 1e3 / (1 + (frequency / corner) ** 2)
    variance = integrate(frequency, density, frequency[0], frequency[-1])
    assert variance == pytest.approx(BOLTZMANN * 300 / 0.3e-12, rel=0.01)


def test_read_spectrum_squares_the_density():
    frequency, density = read_spectrum(CASES / "noise_spectrum.txt")
    assert frequency[0] == 1e3
    assert density[0] == pytest.approx(4e-18)


def test_garbled_spectrum_fails():
    with pytest.raises(ValueError):
        read_spectrum(CASES / "noise_spectrum_garbled.txt")


def test_missing_spectrum_fails():
    with pytest.raises(ValueError):
        read_spectrum(CASES / "no_such_spectrum.txt")
