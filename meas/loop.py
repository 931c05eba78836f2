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
