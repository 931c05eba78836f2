"""Timing error terms after calibration from the timing bench's decks."""

import math
import re
from dataclasses import dataclass

import numpy as np

from meas.edges import crossings

FREQUENCIES_HZ = (3.12e9, 3.28e9)

# The DTC code is the mean of two flip points found to a quarter step, rounded to a whole code:
# half a step for the rounding and an eighth for the flip points.
QUANTISATION_STEPS = 0.625

HOLD_AFTER_S = 0.8e-9
SLOPE_SPAN_S = 20e-12
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


@dataclass
class Terms:
    """Signed error terms in seconds; positive means the injection lands after the crossing."""

    replica: float
    sampler: float
    offset: float
    quantisation: float

    def as_ps(self):
        return {
            "replica": self.replica * 1e12,
            "sampler": self.sampler * 1e12,
            "offset": self.offset * 1e12,
            "quantisation": math.copysign(self.quantisation, self.replica + self.sampler + self.offset) * 1e12,
        }


def label(frequency_hz):
    """3.12e9 gives 3g12."""
    return f"{frequency_hz / 1e9:.2f}".replace(".", "g")


def signed_error(terms):
    """Sum of the terms, with the quantisation taking the sign that makes it worse."""
    values = (terms.replica, terms.sampler, terms.offset, terms.quantisation)
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a timing term is not finite")
    if terms.quantisation < 0:
        raise ValueError("the quantisation is a magnitude")
    total = terms.replica + terms.sampler + terms.offset
    return total + math.copysign(terms.quantisation, total)


def worst_error(all_terms):
    """Largest magnitude of the signed error over the frequencies."""
    if not all_terms:
        raise ValueError("no frequencies")
    return max(abs(signed_error(terms)) for terms in all_terms)


def residual_offset(flip_phase0_v, flip_phase1_v):
    """Mean of the two swap phases' flip points, each taken as cal minus pll at the flip."""
    if not (math.isfinite(flip_phase0_v) and math.isfinite(flip_phase1_v)):
        raise ValueError("a flip point is not finite")
    return 0.5 * (flip_phase0_v + flip_phase1_v)


def read_figures(text, names):
    """Values printed as 'name = number'; every name must be there exactly once and parse."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(found[name]):
            raise ValueError(f"{name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found


def pulse_train(instants_s, delays_s, high, width_s=150e-12, edge_s=40e-12):
    """PWL points for an inverting driver's input, so that its output pulses high and falls at instant + delay."""
    points = ["0 " + high]
    for instant, delay in zip(instants_s, delays_s):
        fall = instant + delay
        start = fall - width_s
        points += [f"{start - edge_s:.6e} {high}", f"{start:.6e} 0", f"{fall - edge_s:.6e} 0", f"{fall:.6e} {high}"]
    return " ".join(points)


def phase_train(instants_s, period_s, high, edge_s=40e-12):
    """PWL points for an inverting driver's input, so that ph is high around even instants and low around odd ones."""
    points = [f"0 {high}"]
    level = high
    for instant in instants_s:
        toggle = instant - period_s / 2
        after = "0" if level == high else high
        points += [f"{toggle:.6e} {level}", f"{toggle + edge_s:.6e} {after}"]
        level = after
    return " ".join(points)


def _value_at(t, y, when):
    if when < t[0] or when > t[-1]:
        raise ValueError(f"{when:.4g} s is outside the waveform")
    return float(np.interp(when, t, y))


def _slope_at(t, y, when):
    return (_value_at(t, y, when + SLOPE_SPAN_S) - _value_at(t, y, when - SLOPE_SPAN_S)) / (2 * SLOPE_SPAN_S)


def sampler_pair(wave, suffix, half, cycles_ps):
    """Held difference (cal minus pll) against the measured delay of the calibration sampler's fall.

    cycles_ps gives the nominal delay of each reference cycle in order, None for a settling cycle. The held difference at equal
    instants comes from the zero-delay cycles, corrected by the slope for the drivers' own skew, and
    averaged over both ping-pong sides. The slope is that of ref_s at the loop sampler's instants.
    """
    t = wave["time"]
    names = {
        "ref": f"v(ref_s{suffix})", "sel": f"v(selpulse{suffix})", "cal": f"v(calpulse{suffix})",
        "ph": f"v(ph{suffix})",
        "pll_a": f"v(xsampling{suffix}.xrspd.capa)", "pll_b": f"v(xsampling{suffix}.xrspd.capb)",
        "cal_a": f"v(xsampling{suffix}.xrspdcal.capa)", "cal_b": f"v(xsampling{suffix}.xrspdcal.capb)",
    }
    for name in names.values():
        if name not in wave:
            raise ValueError(f"the pair waveform has no {name}")
    sel_falls = crossings(t, wave[names["sel"]], half, "fall")
    cal_falls = crossings(t, wave[names["cal"]], half, "fall")
    if len(sel_falls) != len(cycles_ps) or len(cal_falls) != len(cycles_ps):
        raise ValueError(f"{len(sel_falls)} and {len(cal_falls)} sampling edges, expected {len(cycles_ps)}")

    records = []
    for nominal, sel_fall, cal_fall in zip(cycles_ps, sel_falls, cal_falls):
        if nominal is None:
            continue
        side = "a" if _value_at(t, wave[names["ph"]], sel_fall) > half else "b"
        held = max(sel_fall, cal_fall) + HOLD_AFTER_S
        difference = _value_at(t, wave[names[f"cal_{side}"]], held) - _value_at(t, wave[names[f"pll_{side}"]], held)
        slope = _slope_at(t, wave[names["ref"]], sel_fall)
        records.append((nominal, cal_fall - sel_fall, difference, slope, side))

    zero = [record for record in records if record[0] == 0]
    if {record[4] for record in zero} != {"a", "b"}:
        raise ValueError("the zero-delay cycles do not cover both sides")
    slope = float(np.mean([record[3] for record in zero]))
    if not slope > 0:
        raise ValueError("the loop sampler does not sample a rising slope")
    difference = float(np.mean([record[2] - record[3] * record[1] for record in zero]))

    delays, curve = [], []
    for nominal in sorted({record[0] for record in records if record[0] != 0} | {0}):
        group = [record for record in records if record[0] == nominal]
        delays.append(float(np.mean([record[1] for record in group])))
        curve.append(float(np.mean([record[2] for record in group])))
    return {"slope": slope, "difference": difference, "delays": delays, "curve": curve}


def monotonic(delays_s, curve_v):
    """Whether the held difference rises with the delay, and its smallest slope between neighbours (V/s)."""
    delays = np.asarray(delays_s, dtype=float)
    curve = np.asarray(curve_v, dtype=float)
    if delays.shape != curve.shape or len(delays) < 2:
        raise ValueError("two points or more are needed")
    order = np.argsort(delays)
    slopes = np.diff(curve[order]) / np.diff(delays[order])
    if not np.all(np.isfinite(slopes)):
        raise ValueError("two points share a delay")
    return bool(np.all(slopes > 0)), float(slopes.min())


def dtc_step(t, trig, out, half):
    """Largest step to either neighbour of the middle code, from three edges after a settling edge."""
    starts = crossings(t, trig, half, "rise")
    ends = crossings(t, out, half, "rise")
    if len(starts) != 4:
        raise ValueError(f"{len(starts)} DTC input edges, expected 4")
    delays = []
    for start in starts[1:]:
        later = ends[ends > start]
        if len(later) == 0:
            raise ValueError(f"no DTC output edge after {start:.4g} s")
        delays.append(later[0] - start)
    steps = np.diff(delays)
    if np.any(steps <= 0):
        raise ValueError("the DTC delay does not rise with the code")
    return float(steps.max())


def real_chain(wave, suffix, half, slave):
    """Oscillator frequency and the delay from the tank's falling differential crossing to selpulse's fall.

    The path runs through ckb's rise, the divider's slave output (slave, a column name) rising, and half's
    fall. The whole path is longer than a tank period, so the crossing is found by stepping back one
    stage at a time to the last edge of each signal ahead of the next one, each stage being shorter
    than that signal's period.
    """
    t = wave["time"]
    for name in (f"v(tp{suffix})", f"v(tn{suffix})", f"v(ckb{suffix})", f"v(half{suffix})", slave,
                 f"v(selpulse{suffix})"):
        if name not in wave:
            raise ValueError(f"the chain waveform has no {name}")
    differential = wave[f"v(tp{suffix})"] - wave[f"v(tn{suffix})"]
    tank = crossings(t, differential, 0.0, "fall", hysteresis=0.1)
    sel = crossings(t, wave[f"v(selpulse{suffix})"], half, "fall")
    if len(sel) == 0:
        raise ValueError(f"selpulse{suffix} never falls")
    late = tank[tank > t[-1] / 2]
    if len(late) < 4:
        raise ValueError(f"the oscillator {suffix} does not run")
    frequency = 1 / float(np.median(np.diff(late)))
    levels = wave[slave][t > t[-1] / 2]
    slave_mid = 0.5 * (float(levels.max()) + float(levels.min()))
    edge = sel[0]
    for name, level, kind in ((f"v(half{suffix})", half, "fall"), (slave, slave_mid, "rise"),
                              (f"v(ckb{suffix})", half, "rise")):
        found = crossings(t, wave[name], level, kind)
        found = found[found < edge]
        if len(found) == 0:
            raise ValueError(f"no {name} {kind} ahead of selpulse{suffix}")
        edge = found[-1]
    tank = tank[tank < edge]
    if len(tank) == 0:
        raise ValueError(f"no tank crossing before ckb{suffix}")
    return {"frequency": frequency, "delay": float(sel[0] - tank[-1])}


def replica_chain(wave, half, gate):
    """Delay from the injection pulse's half-swing centre at the switch gate to calpulse's fall."""
    t = wave["time"]
    for name in (gate, "v(calpulse)"):
        if name not in wave:
            raise ValueError(f"the chain waveform has no {name}")
    falls = crossings(t, wave[gate], half, "fall")
    if len(falls) == 0:
        raise ValueError("the switch gate never pulses")
    rises = crossings(t, wave[gate], half, "rise")
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        raise ValueError("the switch gate does not recover")
    centre = 0.5 * (falls[0] + rises[0])
    cal = crossings(t, wave["v(calpulse)"], half, "fall")
    cal = cal[cal > centre]
    if len(cal) == 0:
        raise ValueError("calpulse does not fall after the injection")
    return float(cal[0] - centre)


def switch_gate(netlist_text):
    """Gate net of the injector's tank switch, the device whose drain and source are p and n."""
    inside = False
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "injector"
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "Xx" and len(fields) > 4 and {fields[1], fields[3]} == {"p", "n"}:
            return fields[2]
    raise ValueError("no injector switch between p and n in the netlist")


def next_bands(bands, frequencies_hz):
    """Band nearest each target, by the band step seen between the two runs."""
    if len(bands) != 2 or len(frequencies_hz) != 2 or bands[0] == bands[1]:
        raise ValueError("two tanks in different bands are needed")
    step = (frequencies_hz[1] - frequencies_hz[0]) / (bands[1] - bands[0])
    if not step > 0:
        raise ValueError("the frequency does not rise with the band")
    # A band within 0.6 of a step of its target stays, because the steps are uneven and a closer
    # one may not exist.
    low, high = (
        band if abs(target - frequency) <= 0.6 * step else min(15, max(0, band + round((target - frequency) / step)))
        for band, frequency, target in zip(bands, frequencies_hz, FREQUENCIES_HZ)
    )
    # keep the two tanks apart, because the next step is read from their difference
    if low == high:
        low, high = (low, low + 1) if low < 15 else (14, 15)
    return low, high


def at_frequency(points, index, target_hz):
    """Delay of point index taken to target_hz along the straight line through both (Hz, s) points."""
    (f0, d0), (f1, d1) = points
    if f1 == f0:
        raise ValueError("the two tanks run at the same frequency")
    slope = (d1 - d0) / (f1 - f0)
    frequency, delay = points[index]
    return delay + slope * (target_hz - frequency)
