"""Highest clock-path frequency, delays and currents from the speed bench."""

import numpy as np

from meas.edges import crossings

# oscillator deck ahead of the sweep, as in benches/speed.py
OSC_SETTLE_S = 6e-9
OSC_SWING_FROM_S = 6.5e-9
OSC_MIN_CYCLES = 6

# the stand-in must swing what the weakest band gives, to this share
SWING_TOLERANCE = 0.02

# Tank stand-in, as in benches/speed.py. It holds START_SHARE of the oscillator's top until
# HOLD_END_S, then climbs at RATE_HZ_PER_S (about 2 % per divider period) to STOP_SHARE of it.
# A path that works to the end reads a margin just under STOP_SHARE, the f_sweep_end_ghz figure.
START_SHARE = 0.97
STOP_SHARE = 1.10
HOLD_END_S = 3e-9
RATE_HZ_PER_S = 9e15
DIVIDE_RATIO = 32
PHASE_RATIO = 16

# periods are judged from here on, once the buffer's self-bias has settled
COUNT_FROM_S = 8e-9

# delays, duty cycles and currents are read over this time from COUNT_FROM_S, near the start frequency
READ_LENGTH_S = 16e-9

# a selpulse fall counts only if it crosses all three levels, as a share of vreg
PULSE_LEVELS = (0.2, 0.5, 0.8)

# the speed_margin row's 5 %
MARGIN_SHARE = 0.05

# SELPULSE has reached the rail once it is within this share of vreg
SETTLED_SHARE = 0.98


def oscillator_frequency(data, settle_s=OSC_SETTLE_S):
    """Mean frequency of the tank (op - on) after settle_s."""
    t = data["time"]
    rises = crossings(t, data["v(op)"] - data["v(on)"], 0.0, "rise")
    rises = rises[rises >= settle_s]
    if len(rises) < OSC_MIN_CYCLES + 1:
        raise ValueError(f"{max(len(rises) - 1, 0)} oscillator cycles after {settle_s} s, need {OSC_MIN_CYCLES}")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def oscillator_swing(data, start_s=OSC_SWING_FROM_S):
    """Smaller of the two tank nodes' peak swings in V after start_s, one side each."""
    t = data["time"]
    inside = t >= start_s
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"the oscillator run ends before {start_s} s")
    oscillator_frequency(data)
    return min(0.5 * float(np.ptp(data[name][inside])) for name in ("v(op)", "v(on)"))


class Plan:
    """Tank stand-in for an oscillator whose top is f_osc_max_hz."""

    def __init__(self, f_osc_max_hz):
        if not f_osc_max_hz > 0:
            raise ValueError(f"oscillator top {f_osc_max_hz} Hz")
        self.f_start_hz = round(START_SHARE * f_osc_max_hz, -6)
        self.f_stop_hz = round(STOP_SHARE * f_osc_max_hz, -6)
        self.hold_end_s = HOLD_END_S
        self.rate_hz_per_s = RATE_HZ_PER_S
        self.stop_s = HOLD_END_S + (self.f_stop_hz - self.f_start_hz) / RATE_HZ_PER_S

    def frequency(self, t):
        return self.f_start_hz + self.rate_hz_per_s * np.clip(np.asarray(t) - self.hold_end_s, 0, None)

    def phase(self, t):
        late = np.clip(np.asarray(t) - self.hold_end_s, 0, None)
        return self.f_start_hz * np.asarray(t) + 0.5 * self.rate_hz_per_s * late ** 2


def selpulse_falls(t, selpulse, vreg):
    """Falling crossings of selpulse at each of PULSE_LEVELS."""
    return [crossings(t, selpulse, share * vreg, "fall") for share in PULSE_LEVELS]


def divider_periods(t, tank, div, selpulse, vreg, start_s):
    """One entry per divider period that starts after start_s: (start, stop, tank cycles, pulses, frequency).

    Tank cycles are counted as the change of the tank's interpolated phase between the two divider
    edges, rounded. Counting crossings instead would read 33 once whenever the divider's delay
    grows past a whole tank cycle as the frequency rises. pulses is the number of selpulse falls
    in the period if that number is the same at every level of PULSE_LEVELS, and -1 otherwise,
    which marks a runt.
    """
    div_edges = crossings(t, div, 0.5 * vreg, "rise")
    div_edges = div_edges[div_edges >= start_s]
    if len(div_edges) < 2:
        raise ValueError(f"only {len(div_edges)} divider edges after {start_s} s")
    tank_edges = crossings(t, tank, 0.0, "rise")
    if len(tank_edges) < 2:
        raise ValueError("fewer than two tank crossings")
    div_edges = div_edges[(div_edges >= tank_edges[0]) & (div_edges <= tank_edges[-1])]
    if len(div_edges) < 2:
        raise ValueError("the tank crossings do not span two divider edges")
    phase = np.interp(div_edges, tank_edges, np.arange(len(tank_edges), dtype=float))
    falls = selpulse_falls(t, selpulse, vreg)

    periods = []
    for k in range(len(div_edges) - 1):
        begin, end = div_edges[k], div_edges[k + 1]
        cycles = phase[k + 1] - phase[k]
        counts = {int(np.count_nonzero((edges >= begin) & (edges < end))) for edges in falls}
        pulses = counts.pop() if len(counts) == 1 else -1
        periods.append((begin, end, int(round(cycles)), pulses, cycles / (end - begin)))
    return periods


def max_working_frequency(periods, ratio=DIVIDE_RATIO):
    """Frequency of the last good period before the first one that miscounts or misses its pulse."""
    if not periods:
        raise ValueError("no divider periods")
    best = None
    for _, _, cycles, pulses, frequency in periods:
        if cycles != ratio or pulses != 1:
            break
        best = frequency
    if best is None:
        raise ValueError("the first divider period already fails")
    return best


def latest(edges, time):
    earlier = edges[edges < time]
    if not len(earlier):
        raise ValueError(f"no edge before {time} s")
    return earlier[-1]


def sampling_delays(t, tank, clock, slave, half, selpulse, vreg, periods, f_max_hz):
    """(frequency, delay) from the tank's falling crossing to each good selpulse fall up to f_max_hz.

    The delay spans more than a tank period, so it is followed back one stage at a time, each step
    shorter than the period of the edge it looks for: selpulse's fall to the latest fall of half,
    to the latest rising crossing of the divide-by-2's slave output (sp - sn), to the latest falling
    crossing of its clock (ck - ckb), to the latest falling crossing of the tank (p - n). The
    latches switch where ck and ckb cross, which can come well before ck's own half-swing point
    when ck does not reach the rails.
    """
    level = 0.5 * vreg
    tank_falls = crossings(t, tank, 0.0, "fall")
    ck_falls = crossings(t, clock, 0.0, "fall")
    slave_rises = crossings(t, slave, 0.0, "rise")
    half_falls = crossings(t, half, level, "fall")
    sel_falls = crossings(t, selpulse, level, "fall")
    delays = []
    for begin, end, _, pulses, frequency in periods:
        if pulses != 1 or frequency > f_max_hz:
            continue
        fall = sel_falls[(sel_falls >= begin) & (sel_falls < end)][0]
        edge = latest(tank_falls, latest(ck_falls, latest(slave_rises, latest(half_falls, fall))))
        delays.append((frequency, fall - edge))
    return delays


def selpulse_settling(t, selpulse, vreg, periods, f_limit_hz):
    """Worst settling time as a share of a quarter tank period, and the lowest peak, of the good pulses up to f_limit_hz.

    Settling runs from the 50 % rise to the first time selpulse is within SETTLED_SHARE of vreg. A
    pulse that never gets there counts as settling over its whole width.
    """
    rises = crossings(t, selpulse, 0.5 * vreg, "rise")
    falls = crossings(t, selpulse, 0.5 * vreg, "fall")
    settled = crossings(t, selpulse, SETTLED_SHARE * vreg, "rise")
    shares, peaks = [], []
    for begin, end, _, pulses, frequency in periods:
        if pulses != 1 or frequency > f_limit_hz:
            continue
        rise = rises[(rises >= begin) & (rises < end)]
        if not len(rise):
            continue
        fall = falls[falls > rise[0]]
        if not len(fall):
            continue
        inside = (t >= rise[0]) & (t <= fall[0])
        if np.count_nonzero(inside) < 2:
            continue
        high = settled[(settled >= rise[0]) & (settled < fall[0])]
        settle = (high[0] if len(high) else fall[0]) - rise[0]
        shares.append(settle * frequency * 4)
        peaks.append(float(np.max(selpulse[inside])))
    if not shares:
        raise ValueError(f"no whole selpulse below {f_limit_hz} Hz")
    return max(shares), min(peaks)


def edge_delay(t, reference, reference_edge, target, target_edge, level, start_s, stop_s):
    """Mean time from each zero crossing of reference to the next crossing of target at level."""
    references = crossings(t, reference, 0.0, reference_edge)
    references = references[(references >= start_s) & (references < stop_s)]
    targets = crossings(t, target, level, target_edge)
    delays = []
    for time in references:
        later = targets[targets > time]
        if len(later):
            delays.append(later[0] - time)
    if len(delays) < 3:
        raise ValueError(f"only {len(delays)} edge pairs between {start_s} and {stop_s} s")
    return float(np.mean(delays))


def follow_delay(t, leader, follower, level, edge, start_s, stop_s):
    """Mean time from the latest leader edge to each follower edge, both at level."""
    leads = crossings(t, leader, level, edge)
    follows = crossings(t, follower, level, edge)
    follows = follows[(follows >= start_s) & (follows < stop_s)]
    delays = []
    for time in follows:
        earlier = leads[leads < time]
        if len(earlier):
            delays.append(time - earlier[-1])
    if not delays:
        raise ValueError(f"no {edge} edges of the follower between {start_s} and {stop_s} s")
    return float(np.mean(delays))


def duty_cycle(t, y, level, start_s, stop_s):
    """Mean share of each period that y spends above level, from rising edge to rising edge."""
    rises = crossings(t, y, level, "rise")
    rises = rises[(rises >= start_s) & (rises < stop_s)]
    falls = crossings(t, y, level, "fall")
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} falls between rising edges at {first} and {second} s")
        shares.append((inside[0] - first) / (second - first))
    if len(shares) < 3:
        raise ValueError(f"only {len(shares)} whole periods between {start_s} and {stop_s} s")
    return float(np.mean(shares))


def mean_current(t, current, start_s, stop_s):
    """Mean supply current in A drawn from a source whose branch current is current (ngspice sign)."""
    inside = (t >= start_s) & (t <= stop_s)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples between {start_s} and {stop_s} s")
    tt, ii = t[inside], current[inside]
    return float(-np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)) / (tt[-1] - tt[0]))


def margin_pct(f_max_hz, f_osc_max_hz):
    if f_max_hz <= 0 or f_osc_max_hz <= 0:
        raise ValueError("frequencies must be positive")
    return 100.0 * (f_max_hz / f_osc_max_hz - 1.0)


def figures(data, f_osc_max_hz, osc_swing_v):
    """Figures of the sweep, judged against the oscillator's own top frequency and smallest swing."""
    t = data["time"]
    tank = data["v(p)"] - data["v(n)"]
    ck = data["v(ck)"]
    half = data["v(half)"]
    vreg = float(np.median(data["v(vtb)"]))
    if vreg <= 0:
        raise ValueError("no supply voltage")
    level = 0.5 * vreg

    stand_in = float(np.median(data["v(vamp)"]))
    if abs(stand_in - osc_swing_v) > SWING_TOLERANCE * osc_swing_v:
        raise ValueError(f"the tank stand-in swings {stand_in:.4f} V a side, the oscillator {osc_swing_v:.4f} V")
    plan = Plan(f_osc_max_hz)
    if t[-1] < 0.99 * plan.stop_s:
        raise ValueError(f"the run ends at {t[-1]} s, the sweep at {plan.stop_s} s")

    path = divider_periods(t, tank, data["v(div)"], data["v(selpulse)"], vreg, COUNT_FROM_S)
    f_path = max_working_frequency(path)
    phase = divider_periods(t, tank, data["v(divp)"], data["v(selp)"], vreg, COUNT_FROM_S)
    f_phase = max_working_frequency(phase, PHASE_RATIO)
    f_max = min(f_path, f_phase)

    slave = data["slave"]
    clock = ck - data["v(ckb)"]
    delays = [delay for _, delay in
              sampling_delays(t, tank, clock, slave, half, data["v(selpulse)"], vreg, path, f_max)
              + sampling_delays(t, tank, clock, slave, half, data["v(selp)"], vreg, phase, f_max)]
    if len(delays) < 2:
        raise ValueError(f"only {len(delays)} selpulse falls to compare")
    # settling is judged up to the margin's frequency, above where the loop runs
    settle, peak = selpulse_settling(t, data["v(selpulse)"], vreg, path, min(f_max, f_osc_max_hz * (1 + MARGIN_SHARE)))

    window = (COUNT_FROM_S, COUNT_FROM_S + READ_LENGTH_S)
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError("the run ends before the read window")
    read = [period for period in path if window[0] <= period[0] < window[1] and period[3] == 1]
    if not read:
        raise ValueError("no good divider period in the read window")
    read_delay = sampling_delays(t, tank, clock, slave, half, data["v(selpulse)"], vreg, read[:1], np.inf)

    results = {
        "f_osc_max_ghz": f_osc_max_hz / 1e9,
        "osc_swing_v": osc_swing_v,
        "f_max_ghz": f_max / 1e9,
        "f_max_path_ghz": f_path / 1e9,
        "f_max_phase_ghz": f_phase / 1e9,
        "f_sweep_end_ghz": plan.f_stop_hz / 1e9,
        "margin_pct": margin_pct(f_max, f_osc_max_hz),
        "f_read_ghz": read_delay[0][0] / 1e9,
        "ck_delay_ps": edge_delay(t, tank, "rise", ck, "rise", level, *window) * 1e12,
        "selpulse_delay_ps": read_delay[0][1] * 1e12,
        "selpulse_spread_ps": (max(delays) - min(delays)) * 1e12,
        "selpulse_settle_pct": 100.0 * settle,
        "selpulse_peak_v": peak,
        "ck_duty_pct": 100.0 * duty_cycle(t, ck, level, *window),
        "half_duty_pct": 100.0 * duty_cycle(t, half, level, *window),
        "ck_swing_pct": 100.0 * float(np.max(ck[inside]) - np.min(ck[inside])) / vreg,
        "i_tank_buffer_ma": mean_current(t, data["i(vtb)"], *window) * 1e3,
        "i_div32_ma": mean_current(t, data["i(vdiv)"], *window) * 1e3,
        "i_csl_ma": mean_current(t, data["i(vcsl)"], *window) * 1e3,
    }
    return results
