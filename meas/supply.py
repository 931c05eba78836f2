"""Delay response of edges to tones on the supply."""

import math

import numpy as np


def tone_phases(frequencies_hz, phases_deg):
    """(frequency, phase in rad) pairs of tones written as sin(2 pi f t + phase)."""
    frequencies = [float(frequency) for frequency in frequencies_hz]
    phases = [float(phase) for phase in phases_deg]
    if not frequencies or len(frequencies) != len(phases):
        raise ValueError("one phase per tone is needed")
    if any(frequency <= 0 for frequency in frequencies) or len(set(frequencies)) != len(frequencies):
        raise ValueError("tone frequencies must be positive and distinct")
    return [(frequency, math.radians(phase)) for frequency, phase in zip(frequencies, phases)]


def tone_fit(times, values, tones):
    """In-phase and quadrature amplitude of each tone in values, with a mean and a slope removed.

    values ~ c0 + c1 t + sum(a sin(2 pi f t + phase) + b cos(2 pi f t + phase)) over the tones; returns {f: (a, b)}.
    a is the part that follows the tone; b leads it by a quarter period.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise ValueError("times and values must be equal one-dimensional arrays")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise ValueError("times and values must be finite")
    if len(times) < 4 * len(tones) + 4:
        raise ValueError(f"{len(times)} samples are too few for {len(tones)} tones")
    span = times[-1] - times[0]
    # evenly spaced samples stand for one more spacing than their span
    window = span * len(times) / (len(times) - 1)
    if span <= 0 or any(frequency * window < 0.999 for frequency, _ in tones):
        raise ValueError("the samples must span one period of every tone")

    columns = [np.ones_like(times), (times - times.mean()) / span]
    for frequency, phase in tones:
        angle = 2 * math.pi * frequency * times + phase
        columns += [np.sin(angle), np.cos(angle)]
    matrix = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the tones cannot be told apart in these samples")
    return {frequency: (float(coefficients[2 + 2 * index]), float(coefficients[3 + 2 * index]))
            for index, (frequency, _) in enumerate(tones)}


def residual(times, values, tones, fit):
    """Rms of what the tones of a fit, a mean and a slope leave of values."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    model = np.zeros_like(values)
    for frequency, phase in tones:
        in_phase, quadrature = fit[frequency]
        angle = 2 * math.pi * frequency * times + phase
        model += in_phase * np.sin(angle) + quadrature * np.cos(angle)
    left = values - model
    trend = np.polyval(np.polyfit(times - times.mean(), left, 1), times - times.mean())
    return float(np.sqrt(np.mean((left - trend) ** 2)))


def follow(leading, trailing, low, high):
    """Pairs each trailing edge with the latest leading edge at least low before it, kept if less than high before.

    Returns (begin, end) arrays of the kept pairs.
    """
    leading = np.asarray(leading, dtype=float)
    trailing = np.asarray(trailing, dtype=float)
    if high <= low:
        raise ValueError("high must exceed low")
    if len(leading) == 0 or len(trailing) == 0:
        raise ValueError("no edges to pair")
    if np.any(np.diff(leading) <= 0):
        raise ValueError("leading edges out of order")
    index = np.searchsorted(leading, trailing - low, side="right") - 1
    found = index >= 0
    begin = leading[np.clip(index, 0, None)]
    kept = found & (trailing - begin < high)
    if not kept.any():
        raise ValueError("no trailing edge follows a leading edge within the window")
    return begin[kept], trailing[kept]


def pulse_centres(falls, rises):
    """Midpoint of each low pulse, from its falling edge and the next rising edge."""
    falls = np.asarray(falls, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if len(falls) == 0 or len(rises) == 0:
        raise ValueError("no pulse edges")
    index = np.searchsorted(rises, falls, side="right")
    whole = index < len(rises)
    if not whole.any():
        raise ValueError("no pulse ends")
    falls = falls[whole]
    ends = rises[index[whole]]
    if len(falls) > 1 and np.any(ends[:-1] > falls[1:]):
        raise ValueError("a pulse has no rising edge before the next fall")
    return 0.5 * (falls + ends)


def static_sensitivity(low_value, high_value, step):
    """Change per unit from a run at each end of a step."""
    values = (float(low_value), float(high_value), float(step))
    if not all(math.isfinite(value) for value in values):
        raise ValueError("values must be finite")
    if step <= 0:
        raise ValueError("the step must be positive")
    return (values[1] - values[0]) / step


def wrapped_difference(low, high, period):
    """high - low, taken into (-period/2, period/2], for delays known only modulo a period."""
    if not period > 0:
        raise ValueError("the period must be positive")
    difference = (float(high) - float(low)) % period
    return difference - period if difference > period / 2 else difference
