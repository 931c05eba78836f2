"""Edge times and frequency from ngspice wrdata files."""

from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, keyed by vector name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")
    names = lines[0].split()
    if len(names) < 2 or names[0] != "time":
        raise ValueError(f"{path}: first line must name time and at least one vector")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two samples")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: time goes backwards")
    return {name: table[:, column] for column, name in enumerate(names)}


def crossings(t, y, level, edge, hysteresis=0.0):
    """Times at which y crosses level in the given direction, interpolated linearly.

    With hysteresis, a crossing counts only once y has been beyond level by that much the other way since the last one.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1 or len(t) < 2:
        raise ValueError("t and y must be equal one-dimensional arrays of two samples or more")

    above = y >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    if hysteresis > 0 and len(index):
        armed = y < level - hysteresis if edge == "rise" else y > level + hysteresis
        kept, ready = [], bool(armed[: index[0] + 1].any())
        for position, start in enumerate(index):
            if ready:
                kept.append(start)
                ready = False
            stop = index[position + 1] if position + 1 < len(index) else len(y) - 1
            ready = ready or bool(armed[start + 1 : stop + 1].any())
        index = np.array(kept, dtype=int)
    y0, y1 = y[index], y[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def frequency(t, y, level, skip_s=0.0, hysteresis=0.0):
    """Mean frequency in Hz from the rising crossings after skip_s."""
    times = crossings(t, y, level, "rise", hysteresis)
    times = times[times >= skip_s]
    if len(times) < 3:
        raise ValueError(f"only {len(times)} rising crossings after {skip_s} s")
    return (len(times) - 1) / (times[-1] - times[0])
