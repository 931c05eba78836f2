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


def crossing_line(edges, start, stop, least):
    """Straight line through crossing time against crossing count, over the crossings from start to stop.

    The count is the index into edges, so lines fitted over different spans share it. A crossing lost or doubled
    inside the span would bend the line, so an interval off the span's median by a quarter of it raises.
    """
    inside = np.nonzero((edges >= start) & (edges <= stop))[0]
    if inside.size < max(least, 3):
        raise ValueError(f"{inside.size} tank crossings from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, {least} needed")
    gaps = np.diff(edges[inside])
    typical = float(np.median(gaps))
    if np.any(np.abs(gaps - typical) > typical / 4):
        raise ValueError(f"a crossing is missing or doubled between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return np.polyfit(inside, edges[inside], 1)


def kicks(crossing_times, centres, reference_period, tank_periods, guard=2):
    """Lasting shift of the tank's crossings at every pulse after the first, positive when they move later.

    crossing_times holds the crossings of both signs in order. Between two pulses the tank runs free, so in lock
    each pulse takes back what the tank drifted against the reference over the reference period before it, and the
    shift is reference_period - tank_periods * T. T is twice the slope of a line through crossing time against
    crossing count over the whole span between the two pulses, less `guard` tank periods at either end, where the
    pulse's own disturbance has died out.
    """
    edges = series("crossing_times", crossing_times, increasing=True)
    centres = series("centres", centres, increasing=True)
    reference_period = number("reference_period", reference_period)
    if reference_period <= 0:
        raise ValueError("reference_period must be positive")
    tank_periods = number("tank_periods", tank_periods)
    if tank_periods != int(tank_periods) or tank_periods - 2 * guard < 2:
        raise ValueError(f"{tank_periods:g} tank periods a pulse leave no quiet span with a guard of {guard}")
    tank_periods = int(tank_periods)
    if centres.size < 2:
        raise ValueError("two pulses or more are needed")
    period = reference_period / tank_periods
    if np.any(np.abs(np.diff(centres) - reference_period) > period / 4):
        raise ValueError("the pulses do not come once a reference period, so the loop is not in lock")
    shifts = []
    for previous, centre in zip(centres[:-1], centres[1:]):
        line = crossing_line(edges, previous + guard * period, centre - guard * period, 2 * (tank_periods - 2 * guard) - 1)
        shift = reference_period - 2 * tank_periods * line[0]
        if abs(shift) > period / 4:
            raise ValueError(f"the tank drifts {-shift * 1e12:.1f} ps from the reference between the pulses at"
                             f" {previous * 1e9:.3f} and {centre * 1e9:.3f} ns, so the loop is not in lock")
        shifts.append(shift)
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
    pulse gives the crossing the pulse found. selected holds the observed selected crossing of each pulse.
    """
    edges = series("crossing_times", crossing_times, increasing=True)
    centres = series("centres", centres, increasing=True)
    selected = series("selected", selected, increasing=True)
    if selected.size != centres.size:
        raise ValueError("one selected crossing per pulse is needed")
    half = float(np.median(np.diff(edges)))
    found = []
    for centre, crossing in zip(centres, selected):
        line = crossing_line(edges, centre - 2 * half * (guard + periods), centre - 2 * half * guard, periods * 2 - 1)
        index = int(np.argmin(np.abs(edges - crossing)))
        found.append(np.polyval(line, index) - centre)
    return np.array(found)
