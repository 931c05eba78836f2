"""Sampling-edge error of the closed loop against the reference."""

import numpy as np


def nearest_crossings(sampling_edges, reference_edges):
    """Index of the reference crossing nearest to each sampling edge."""
    sampling_edges = np.asarray(sampling_edges, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    if len(reference_edges) < 2:
        raise ValueError("fewer than two reference crossings")
    if len(sampling_edges) == 0:
        raise ValueError("no sampling edges")
    if np.any(np.diff(reference_edges) <= 0):
        raise ValueError("reference crossings out of order")

    period = np.median(np.diff(reference_edges))
    outside = (sampling_edges < reference_edges[0] - period / 2) | (sampling_edges > reference_edges[-1] + period / 2)
    if np.any(outside):
        raise ValueError("sampling edges outside the reference's span")
    index = np.clip(np.searchsorted(reference_edges, sampling_edges), 1, len(reference_edges) - 1)
    before = reference_edges[index - 1]
    after = reference_edges[index]
    return np.where(sampling_edges - before <= after - sampling_edges, index - 1, index)


def sampling_errors(sampling_edges, reference_edges):
    """Each sampling edge minus the nearest reference crossing, in seconds."""
    index = nearest_crossings(sampling_edges, reference_edges)
    return np.asarray(sampling_edges, dtype=float) - np.asarray(reference_edges, dtype=float)[index]


def one_edge_per_cycle(sampling_edges, reference_edges):
    """True when consecutive sampling edges fall near consecutive reference crossings."""
    index = nearest_crossings(sampling_edges, reference_edges)
    return bool(np.all(np.diff(index) == 1))


def lock_error(errors, cycles=10):
    """Peak-to-peak drift of the sampling edge over the last cycles, in seconds."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < cycles:
        raise ValueError(f"only {len(errors)} sampling edges, {cycles} needed")
    last = errors[-cycles:]
    return float(last.max() - last.min())


def read_code(bit_levels, threshold):
    """Binary code from bit voltages listed LSB first."""
    if not bit_levels:
        raise ValueError("no bits")
    levels = [float(level) for level in bit_levels]
    if any(level != level for level in levels):
        raise ValueError("a bit level is not a number")
    return sum(1 << bit for bit, level in enumerate(levels) if level > threshold)


def toggles(t, y, threshold):
    """Number of times y crosses threshold either way."""
    from meas.edges import crossings

    return len(crossings(t, y, threshold, "rise")) + len(crossings(t, y, threshold, "fall"))


def inside_span(edges, reference_edges):
    """The edges that lie within half a period of the reference crossings' span."""
    edges = np.asarray(edges, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    if len(reference_edges) < 2:
        raise ValueError("fewer than two reference crossings")
    half = np.median(np.diff(reference_edges)) / 2
    return edges[(edges >= reference_edges[0] - half) & (edges <= reference_edges[-1] + half)]


def clock_ratio(clock_edges, reference_edges, cycles=10):
    """Frequency of a clock over the last cycles of the reference, as a multiple of the reference frequency."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    if len(reference_edges) < cycles + 1:
        raise ValueError(f"only {len(reference_edges)} reference crossings, {cycles + 1} needed")
    start, stop = reference_edges[-cycles - 1], reference_edges[-1]
    inside = clock_edges[(clock_edges >= start) & (clock_edges <= stop)]
    if len(inside) < 2:
        raise ValueError("fewer than two clock edges over the last reference cycles")
    clock_hz = (len(inside) - 1) / (inside[-1] - inside[0])
    return float(clock_hz * (stop - start) / cycles)


def cycle_mean(t, y, start, stop):
    """Time-weighted mean of y from start to stop."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or len(t) < 2:
        raise ValueError("t and y must be equal arrays of two samples or more")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"{start} to {stop} s lies outside the data")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]])
    return float(np.trapezoid(values, times) / (stop - start))


def tone_amplitude(t, y, frequency, start, stop, points_per_period=64):
    """Amplitude of the tone at frequency in y over whole periods from start, with the mean and a slope removed."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if frequency <= 0:
        raise ValueError("frequency must be positive")
    periods = int((stop - start) * frequency)
    if periods < 1:
        raise ValueError("the window is shorter than one period")
    stop = start + periods / frequency
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"{start} to {stop} s lies outside the data")
    count = periods * points_per_period
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    values = np.interp(grid, t, y)
    phase = 2 * np.pi * frequency * grid
    matrix = np.column_stack([np.ones(count), grid - grid.mean(), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return float(np.hypot(coefficients[2], coefficients[3]))


def read_figures(text, names):
    """Figures a deck printed as 'name = value' lines; every name must be there once, as a finite number."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if equals and name in names:
            if name in found:
                raise ValueError(f"{name} printed twice")
            try:
                found[name] = float(value.split()[0])
            except (ValueError, IndexError):
                raise ValueError(f"{name} is not a number: {value!r}") from None
            if found[name] != found[name] or abs(found[name]) == float("inf"):
                raise ValueError(f"{name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing: {', '.join(missing)}")
    return found


def trend(values, cycles=4):
    """Slope per cycle of a straight line through the last cycles' values, and their rms spread about it."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < cycles or cycles < 3:
        raise ValueError(f"{len(values)} values, {max(cycles, 3)} or more needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is not finite")
    last = values[-cycles:]
    slope, intercept = np.polyfit(np.arange(cycles), last, 1)
    spread = float(np.sqrt(np.mean((last - (slope * np.arange(cycles) + intercept)) ** 2)))
    return float(slope), spread


def settled_level(means):
    """Where a node settling geometrically from cycle to cycle will end, from its last three cycle means.

    A ratio of successive changes outside 0 to 0.9 is no geometric settling, and the last mean is returned as it is.
    """
    means = np.asarray(means, dtype=float)
    if means.ndim != 1 or len(means) < 3 or not np.all(np.isfinite(means)):
        raise ValueError("three or more finite cycle means are needed")
    first, second, last = means[-3:]
    if second == first:
        return float(last)
    ratio = (last - second) / (second - first)
    if not 0 < ratio < 0.9:
        return float(last)
    return float(last + (last - second) * ratio / (1 - ratio))
