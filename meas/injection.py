"""Where the injection pulse lands on the tank in the closed loop, and what each pulse does to it."""

import math

import numpy as np

from meas.edges import crossings

TANK_PERIOD_S = 1 / 3.2e9
TANK_HYSTERESIS_V = 0.05
HELD_CYCLES = 10


def series(name, values, increasing=False):
    """values as a finite one-dimensional float array, strictly increasing if asked."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} has a non-finite value")
    if increasing and np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is out of order")
    return array


def number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is missing or not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def trace(t, y, name):
    t = series("time", t, increasing=True)
    y = series(name, y)
    if t.size != y.size or t.size < 2:
        raise ValueError(f"time and {name} must have the same length, two samples or more")
    return t, y


def pulse_centres(t, gate, threshold):
    """Half-swing centre, (fall + rise) / 2 at threshold, of every low pulse on the switch gate.

    A pulse cut by either end of the data is dropped.
    """
    t, gate = trace(t, gate, "gate")
    threshold = number("threshold", threshold)
    falls = crossings(t, gate, threshold, "fall")
    rises = crossings(t, gate, threshold, "rise")
    centres = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size:
            centres.append((fall + later[0]) / 2)
    if not centres:
        raise ValueError("the gate shows no complete low pulse")
    return np.array(centres)


def tank_crossings(t, differential, hysteresis=TANK_HYSTERESIS_V):
    """Rising and falling zero crossings of v(tp) - v(tn).

    A crossing counts only once the tank has been hysteresis beyond zero on the other side, so
    noise near zero does not double it.
    """
    t, differential = trace(t, differential, "differential")
    hysteresis = number("hysteresis", hysteresis)
    rising = crossings(t, differential, 0.0, "rise", hysteresis=hysteresis)
    falling = crossings(t, differential, 0.0, "fall", hysteresis=hysteresis)
    if rising.size < 2 or falling.size < 2:
        raise ValueError("the tank crosses zero fewer than two times each way")
    return rising, falling


def nearest(times, targets):
    """Index into the sorted times of the entry nearest each target."""
    if times.size == 1:
        return np.zeros(np.size(targets), dtype=int)
    index = np.clip(np.searchsorted(times, targets), 1, times.size - 1)
    before, after = times[index - 1], times[index]
    return np.where(targets - before <= after - targets, index - 1, index)


def selected_crossings(select_falls, crossings_of_sign, path_delay):
    """For each SELPULSE fall, the tank crossing of the selected sign nearest select_fall - path_delay.

    The delay must be known within a quarter tank period, so a crossing further than that from
    where it is expected is an error.
    """
    falls = series("select_falls", select_falls, increasing=True)
    edges = series("crossings_of_sign", crossings_of_sign, increasing=True)
    if edges.size < 2:
        raise ValueError("fewer than two tank crossings")
    path_delay = number("path_delay", path_delay)
    period = float(np.median(np.diff(edges)))
    expected = falls - path_delay
    picked = edges[nearest(edges, expected)]
    miss = np.abs(picked - expected)
    if miss.max() > period / 4:
        raise ValueError(f"a selected crossing lies {miss.max() * 1e12:.1f} ps from where the path delay puts it")
    return picked


def injection_offsets(centres, selected, tank_period=TANK_PERIOD_S):
    """Per reference cycle, the selected crossing minus the pulse centre (positive when the crossing is later)."""
    centres = series("centres", centres, increasing=True)
    selected = series("selected", selected, increasing=True)
    tank_period = number("tank_period", tank_period)
    index = nearest(selected, centres)
    offsets = selected[index] - centres
    if np.any(np.abs(offsets) > tank_period / 2):
        cycle = int(np.argmax(np.abs(offsets) > tank_period / 2))
        raise ValueError(f"the pulse of cycle {cycle} has no selected crossing within half a tank period")
    if np.any(np.diff(index) == 0):
        raise ValueError("two pulses share one selected crossing")
    return offsets


def held_sign(centres, rising, falling, selected_sign, cycles=HELD_CYCLES):
    """Sign of the tank crossing nearest each pulse (+1 rising, -1 falling), and whether the lock holds.

    The second value is False when the pulses of the last `cycles` cycles do not mostly hold a
    crossing of selected_sign, a tie included. Fewer pulses than that raise.
    """
    centres = series("centres", centres, increasing=True)
    rising = series("rising", rising, increasing=True)
    falling = series("falling", falling, increasing=True)
    if selected_sign not in (1, -1):
        raise ValueError("selected_sign must be +1 (rising) or -1 (falling)")
    if centres.size < cycles:
        raise ValueError(f"{centres.size} pulses, {cycles} needed")
    to_rising = np.abs(rising[nearest(rising, centres)] - centres)
    to_falling = np.abs(falling[nearest(falling, centres)] - centres)
    signs = np.where(to_rising <= to_falling, 1, -1)
    return signs, bool(np.sum(signs[-cycles:] == selected_sign) > cycles / 2)


def captured(first_offset, tank_period=TANK_PERIOD_S):
    """True when the first pulse after release lands within a quarter tank period of the selected crossing."""
    first_offset = number("first_offset", first_offset)
    if number("tank_period", tank_period) <= 0:
        raise ValueError("tank_period must be positive")
    return bool(abs(first_offset) <= tank_period / 4)


def kicks(crossing_times, centres, periods=3, guard=2):
    """Shift of the tank's crossings across each pulse, positive when they move later.

    crossing_times holds the crossings of both signs in order. A straight line through crossing
    time against crossing count is fitted over `periods` tank periods on each side of the pulse,
    starting `guard` periods away from it, where the pulse's own disturbance has passed. Both
    lines are read at the (fractional) count at which the line before the pulse reaches its centre.
    """
    edges = series("crossing_times", crossing_times, increasing=True)
    centres = series("centres", centres, increasing=True)
    if edges.size < 4:
        raise ValueError("fewer than four tank crossings")
    half = float(np.median(np.diff(edges)))
    count = np.arange(edges.size)
    shifts = []
    reach = 2 * half * (guard + periods)
    for centre in centres:
        # The counts carry across the pulse, so a crossing lost or doubled anywhere in between would read as a kick.
        span = edges[(edges >= centre - reach) & (edges <= centre + reach)]
        if np.any(np.abs(np.diff(span) - half) > half / 4):
            raise ValueError(f"a crossing is missing or doubled near the pulse at {centre * 1e9:.3f} ns")
        lines = []
        for start, stop in ((-guard - periods, -guard), (guard, guard + periods)):
            inside = (edges >= centre + 2 * half * start) & (edges <= centre + 2 * half * stop)
            if inside.sum() < periods * 2 - 1:
                raise ValueError(f"the pulse at {centre * 1e9:.3f} ns has too few crossings around it")
            lines.append(np.polyfit(count[inside], edges[inside], 1))
        before, after = lines
        shifts.append(np.polyval(after, (centre - before[1]) / before[0]) - centre)
    return np.array(shifts)


def timing_offset(e, kick, K):
    """The injection's offset D from the loop's own crossing: D = e (beta + K - beta K) / K.

    e is the crossing minus the pulse centre as the pulse finds it, and kick the crossing's shift
    across the pulse (positive later), so beta = -kick / e is positive for a pulse that pulls the
    crossing towards itself. K is the type-I path's share of an error removed per reference period.
    """
    e, kick, K = number("e", e), number("kick", kick), number("K", K)
    if K <= 0:
        raise ValueError(f"loop gain {K:.3g} must be positive")
    if e == 0:
        raise ValueError("no residual, so no injection strength")
    beta = -kick / e
    if not 0 < beta <= 1:
        raise ValueError(f"the pulse removes {beta:.3g} of the residual, outside (0, 1]")
    return e * (beta + K - beta * K) / K



def found_offsets(crossing_times, centres, selected, periods=3, guard=2):
    """The offset each pulse finds: the selected crossing as the crossings before the pulse place it, minus the centre.

    The crossing observed next to a pulse has already been moved by it, so the line through the crossings before the
    pulse, as in kicks, gives the crossing the pulse found. selected holds the observed selected crossing of each pulse.
    """
    edges = series("crossing_times", crossing_times, increasing=True)
    centres = series("centres", centres, increasing=True)
    selected = series("selected", selected, increasing=True)
    if selected.size != centres.size:
        raise ValueError("one selected crossing per pulse is needed")
    half = float(np.median(np.diff(edges)))
    count = np.arange(edges.size)
    found = []
    for centre, crossing in zip(centres, selected):
        inside = (edges >= centre - 2 * half * (guard + periods)) & (edges <= centre - 2 * half * guard)
        if inside.sum() < periods * 2 - 1:
            raise ValueError(f"the pulse at {centre * 1e9:.3f} ns has too few crossings before it")
        line = np.polyfit(count[inside], edges[inside], 1)
        index = int(np.argmin(np.abs(edges - crossing)))
        found.append(np.polyval(line, index) - centre)
    return np.array(found)
