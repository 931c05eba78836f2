"""Phase noise and jitter from device noise densities, impulse sensitivities and the loop's per-cycle response.

Spectra are one-sided. Timing noise is in s^2/Hz, phase noise in dBc/Hz.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


def read_spectrum(path):
    """Frequency and one-sided power density from an ngspice noise spectrum (wrdata, V or A per root Hz)."""
    from pathlib import Path

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["frequency", "onoise_spectrum"]:
        raise ValueError(f"{path}: not a noise spectrum with frequency and onoise_spectrum")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected 2")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    table = np.array(rows)
    frequency, density = _check_spectrum(table[:, 0], table[:, 1] ** 2)
    return frequency, density


def _check_spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("frequency and density must be equal one-dimensional arrays of two points or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)):
        raise ValueError("the spectrum must be finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise ValueError("a noise density cannot be negative")
    return frequency, density


def integrate(frequency, density, low, high):
    """Integral of a density from low to high, on a log-log interpolation of the points given."""
    frequency, density = _check_spectrum(frequency, density)
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9):
        raise ValueError(f"the spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz,"
                         f" not {low:.3g} to {high:.3g} Hz")
    grid = np.geomspace(low, min(high, frequency[-1]), 2000)
    floor = max(density.max() * 1e-30, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, floor))))
    return float(np.trapezoid(values, grid))


def resample(frequency, density, offsets):
    """Density at the offsets, log-log interpolated; the offsets must lie inside the spectrum."""
    frequency, density = _check_spectrum(frequency, density)
    offsets = np.asarray(offsets, dtype=float)
    if offsets.min() < frequency[0] or offsets.max() > frequency[-1] * (1 + 1e-9):
        raise ValueError("offsets outside the spectrum")
    floor = max(density.max() * 1e-30, 1e-300)
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(density, floor))))


def sampled(frequency, density, sample_hz, offsets):
    """Spectrum of a noise read once per sample period, at offsets up to half the sample rate.

    The part below half the sample rate is kept as it is; everything above folds down as a white floor.
    """
    frequency, density = _check_spectrum(frequency, density)
    offsets = np.asarray(offsets, dtype=float)
    nyquist = sample_hz / 2
    if offsets.max() > nyquist * (1 + 1e-9):
        raise ValueError("offsets beyond half the sample rate")
    if frequency[-1] <= nyquist:
        raise ValueError("the spectrum must reach beyond half the sample rate")
    folded = integrate(frequency, density, nyquist, frequency[-1]) * 2 / sample_hz
    return resample(frequency, density, offsets) + folded


def edge_noise(frequency, voltage_density, slope_v_s, sample_hz, offsets):
    """Timing noise of an edge that crosses a noisy node at slope_v_s, once per sample period (s^2/Hz)."""
    if not slope_v_s > 0:
        raise ValueError("the slope must be positive")
    return sampled(frequency, voltage_density, sample_hz, offsets) / slope_v_s**2


def ramp_noise(frequency, current_density, current_a, ramp_s, sample_hz, offsets):
    """Timing noise of a capacitor ramp that trips after ramp_s on current_a carrying current_density (A^2/Hz).

    The charge noise is the current noise integrated over the ramp, so each density is weighted by
    (sin(pi f T) / (pi f))^2 and divided by the current squared.
    """
    if not current_a > 0 or not ramp_s > 0:
        raise ValueError("current and ramp time must be positive")
    frequency, current_density = _check_spectrum(frequency, current_density)
    window = (np.sin(np.pi * frequency * ramp_s) / (np.pi * frequency)) ** 2
    return sampled(frequency, current_density * window / current_a**2, sample_hz, offsets)


def white(variance, sample_hz, offsets):
    """A per-sample variance as a flat density up to half the sample rate."""
    if variance < 0 or not sample_hz > 0:
        raise ValueError("variance and sample rate must be positive")
    return np.full(len(np.asarray(offsets)), 2 * variance / sample_hz)


def crystal(offsets, level_dbc, at_hz, floor_dbc):
    """Phase noise of a crystal oscillator: 20 dB a decade from level_dbc at at_hz down to a floor (dBc/Hz)."""
    offsets = np.asarray(offsets, dtype=float)
    if np.any(offsets <= 0):
        raise ValueError("offsets must be positive")
    if floor_dbc >= level_dbc:
        raise ValueError("the floor must lie below the close-in level")
    linear = 10 ** (level_dbc / 10) * (at_hz / offsets) ** 2 + 10 ** (floor_dbc / 10)
    return 10 * np.log10(linear)


def phase_to_time(phase_noise_dbc, carrier_hz):
    """Timing noise (s^2/Hz) of a carrier with the given phase noise."""
    return 2 * 10 ** (np.asarray(phase_noise_dbc, dtype=float) / 10) / (2 * math.pi * carrier_hz) ** 2


def time_to_phase(time_density, carrier_hz):
    """Phase noise (dBc/Hz) at the carrier from timing noise (s^2/Hz)."""
    linear = np.maximum(np.asarray(time_density, dtype=float), 1e-300) * (2 * math.pi * carrier_hz) ** 2 / 2
    return 10 * np.log10(linear)


def kick_steps(edges, kick_times, settle_cycles=2):
    """Phase of each kick in the cycle and the lasting time shift it caused, from one kicked oscillator.

    edges are the oscillator's rising crossings. They are fitted as a clock whose period may drift slowly (a cubic
    in the edge count, for an amplitude still settling) and whose phase steps once after each kick; the edges
    within settle_cycles after a kick are left out. Returns (phase in rad after the last rising crossing, shift
    in s with later positive, period in s).
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    if len(kicks) < 2 or np.any(np.diff(kicks) <= 0):
        raise ValueError("two kicks or more, in order, are needed")
    if len(edges) < 4 or np.any(np.diff(edges) <= 0):
        raise ValueError("too few or unordered edges")
    period = float(np.median(np.diff(edges)))
    if kicks[0] < edges[0] + 3 * period or kicks[-1] > edges[-1] - (settle_cycles + 1) * period:
        raise ValueError("three edges before the first kick and settled edges after the last are needed")
    if np.any(np.diff(kicks) < (settle_cycles + 1) * period):
        raise ValueError("kicks closer than the settling time")

    after = np.searchsorted(kicks, edges)
    settling = np.zeros(len(edges), dtype=bool)
    for kick in kicks:
        settling |= (edges > kick) & (edges <= kick + settle_cycles * period)
    count = np.arange(len(edges)) / len(edges)
    columns = [np.ones(len(edges)), count, count**2, count**3]
    for index in range(len(kicks)):
        columns.append((after > index).astype(float))
    matrix = np.column_stack(columns)[~settling]
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, edges[~settling], rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("a kick has no settled edge after it")
    # the mean slope of the cubic, per edge
    slope = coefficients[1] + 2 * coefficients[2] * count.mean() + 3 * coefficients[3] * (count**2).mean()
    period = float(slope) / len(edges)
    phases = []
    for kick in kicks:
        last = edges[edges <= kick][-1]
        phases.append(2 * math.pi * ((kick - last) / period % 1.0))
    return np.array(phases), coefficients[4:], period


def fourier_fit(phases, values, harmonics):
    """Least-squares Fourier series of values over phase; returns a function of phase."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or len(phases) < 2 * harmonics + 2:
        raise ValueError("too few points for the harmonics")
    def basis(angle):
        angle = np.asarray(angle, dtype=float)
        columns = [np.ones_like(angle)]
        for order in range(1, harmonics + 1):
            columns += [np.cos(order * angle), np.sin(order * angle)]
        return np.column_stack(columns)
    matrix = basis(phases)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the phases do not cover the cycle")
    return lambda angle: basis(np.atleast_1d(angle)) @ coefficients


def oscillator_noise(offsets, sensitivity, white_density, slow_sources):
    """Free-running phase noise (rad^2/Hz, one-sided, at the offsets) from cyclostationary tank noise.

    sensitivity: phase shift per unit of differential charge (rad/C) at N equally spaced points of the cycle.
    white_density: the tank's differential noise current (A^2/Hz) at those points, near the oscillation frequency.
    slow_sources: for each independent source, an N x len(offsets) array of its differential noise current at
    the offsets. Its slow part turns into phase through the cycle's mean of sensitivity times its amplitude.
    """
    offsets = np.asarray(offsets, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white_density = np.asarray(white_density, dtype=float)
    if sensitivity.shape != white_density.shape or not len(slow_sources):
        raise ValueError("one white density per point and one slow source or more are needed")
    if np.any(white_density < 0):
        raise ValueError("a noise density cannot be negative")
    slow_part = np.zeros(len(offsets))
    for source in slow_sources:
        source = np.asarray(source, dtype=float)
        if source.shape != (len(sensitivity), len(offsets)):
            raise ValueError("each slow source needs one density per point of the cycle and offset")
        if np.any(source < 0):
            raise ValueError("a noise density cannot be negative")
        slow_part += np.mean(sensitivity[:, None] * np.sqrt(source), axis=0) ** 2
    white_part = np.mean(sensitivity**2 * white_density)
    return (white_part + slow_part) / (2 * math.pi * offsets) ** 2


def loop_responses(offsets, reference_hz, carrier_hz, kvco_hz_v, slope_v_s, share_ratio, filter_tau_s, strength):
    """H from each input of the per-cycle loop to the output's timing error, complex, at the offsets.

    Each reference cycle the sampler reads the output's error against the sampled reference (input 'sampled'),
    the share node takes share_ratio of it, the filter moves VCTRL towards the share node by
    1 - exp(-T / filter_tau_s), the oscillator runs a cycle on VCTRL plus its own noise ('oscillator', the
    increment of its free-running error, and 'control', noise on VCTRL in V), and the injection removes
    strength of the error against the injected reference ('injected').
    """
    period = 1 / reference_hz
    if not (0 <= strength < 1 and 0 < share_ratio <= 1 and filter_tau_s > 0 and slope_v_s > 0 and kvco_hz_v >= 0):
        raise ValueError("loop parameters out of range")
    gain = kvco_hz_v * period / carrier_hz
    a = 1 - math.exp(-period / filter_tau_s)
    s, k, g = share_ratio, strength, slope_v_s
    matrix = np.array([
        [(1 - k) * (1 - gain * a * s * g), -(1 - k) * gain * a * (1 - s), -(1 - k) * gain * (1 - a)],
        [s * g, 1 - s, 0.0],
        [a * s * g, a * (1 - s), 1 - a],
    ])
    if np.max(np.abs(np.linalg.eigvals(matrix))) >= 1:
        raise ValueError("the loop is unstable with these parameters")
    inputs = {
        "sampled": np.array([(1 - k) * gain * a * s * g, -s * g, -a * s * g]),
        "injected": np.array([k, 0.0, 0.0]),
        "oscillator": np.array([1 - k, 0.0, 0.0]),
        "control": np.array([-(1 - k) * gain, 0.0, 0.0]),
    }
    offsets = np.asarray(offsets, dtype=float)
    if offsets.max() > reference_hz / 2 * (1 + 1e-9):
        raise ValueError("offsets beyond half the reference frequency")
    z = np.exp(2j * math.pi * offsets * period)
    responses = {name: np.empty(len(offsets), dtype=complex) for name in inputs}
    identity = np.eye(3)
    for position, point in enumerate(z):
        # x[n+1] = A x[n] + B u[n], output x[0]: H(z) = C (z I - A)^-1 B
        resolvent = np.linalg.inv(point * identity - matrix)
        for name, column in inputs.items():
            responses[name][position] = (resolvent @ column)[0]
    return responses


def increments(time_density, offsets, reference_hz):
    """Spectrum of a free-running error's change over one reference period."""
    offsets = np.asarray(offsets, dtype=float)
    return 4 * np.sin(math.pi * offsets / reference_hz) ** 2 * np.asarray(time_density, dtype=float)
