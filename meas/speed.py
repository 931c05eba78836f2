"""Highest clock-path frequency, delays and currents from the speed bench."""

import numpy as np

from meas.edges import crossings

# oscillator deck ahead of the sweep, as in benches/speed.py
OSC_SETTLE_S = 6.5e-9
OSC_SWING_FROM_S = 7.5e-9
OSC_MIN_CYCLES = 6

# the stand-in must swing what the weakest band gives, to this share
SWING_TOLERANCE = 0.02

# tank stand-in timing, as in benches/speed.py
F_START_HZ = 3.0e9
HOLD_END_S = 5e-9
RATE_HZ_PER_S = 8e15
DIVIDE_RATIO = 32
PHASE_RATIO = 8

# periods are judged from here on, once the buffer's self-bias has settled
COUNT_FROM_S = 12e-9

# delays, duty cycle and currents are read around 3.2 GHz
F_READ_HZ = 3.2e9
READ_HALF_WIDTH_S = 3e-9
SELPULSE_HALF_WIDTH_S = 5e-9

# a selpulse fall counts only if it crosses all three levels, as a share of vreg
PULSE_LEVELS = (0.2, 0.5, 0.8)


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


def read_time(f_hz=F_READ_HZ):
    return HOLD_END_S + (f_hz - F_START_HZ) / RATE_HZ_PER_S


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


def selpulse_lags(t, ck, selpulse, vreg, periods, f_max_hz):
    """Delay in s from the last ck fall to the selpulse fall, for each good period up to f_max_hz."""
    ck_falls = crossings(t, ck, 0.5 * vreg, "fall")
    sel_falls = crossings(t, selpulse, 0.5 * vreg, "fall")
    delays = []
    for begin, end, _, pulses, frequency in periods:
        if pulses != 1 or frequency > f_max_hz:
            continue
        fall = sel_falls[(sel_falls >= begin) & (sel_falls < end)][0]
        earlier = ck_falls[ck_falls < fall]
        if len(earlier):
            delays.append(fall - earlier[-1])
    return delays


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
    vreg = float(np.median(data["v(vtb)"]))
    if vreg <= 0:
        raise ValueError("no supply voltage")
    level = 0.5 * vreg

    stand_in = float(np.median(data["v(vamp)"]))
    if abs(stand_in - osc_swing_v) > SWING_TOLERANCE * osc_swing_v:
        raise ValueError(f"the tank stand-in swings {stand_in:.4f} V a side, the oscillator {osc_swing_v:.4f} V")

    path = divider_periods(t, tank, data["v(div)"], data["v(selpulse)"], vreg, COUNT_FROM_S)
    f_path = max_working_frequency(path)
    phase = divider_periods(t, tank, data["v(divp)"], data["v(selp)"], vreg, COUNT_FROM_S)
    f_phase = max_working_frequency(phase, PHASE_RATIO)
    f_max = min(f_path, f_phase)
    lags = (selpulse_lags(t, ck, data["v(selpulse)"], vreg, path, f_max)
            + selpulse_lags(t, ck, data["v(selp)"], vreg, phase, f_max))
    if len(lags) < 2:
        raise ValueError(f"only {len(lags)} selpulse falls to compare")
    spread = max(lags) - min(lags)

    centre = read_time()
    window = (centre - READ_HALF_WIDTH_S, centre + READ_HALF_WIDTH_S)
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError("the run ends before the tank reaches 3.2 GHz")
    ck_delay = edge_delay(t, tank, "rise", ck, "rise", level, *window)
    ck_fall_delay = edge_delay(t, tank, "fall", ck, "fall", level, *window)

    # Both copies see the same ck. Where neither passes a pulse near 3.2 GHz the delay is left out.
    near = (centre - SELPULSE_HALF_WIDTH_S, centre + SELPULSE_HALF_WIDTH_S)
    follows = []
    for name in ("v(selpulse)", "v(selp)"):
        try:
            follows.append(follow_delay(t, ck, data[name], level, "fall", *near))
        except ValueError:
            pass

    results = {
        "f_osc_max_ghz": f_osc_max_hz / 1e9,
        "osc_swing_v": osc_swing_v,
        "f_max_ghz": f_max / 1e9,
        "f_max_path_ghz": f_path / 1e9,
        "f_max_phase_ghz": f_phase / 1e9,
        "margin_pct": margin_pct(f_max, f_osc_max_hz),
        "ck_delay_ps": ck_delay * 1e12,
        "selpulse_delay_ps": (ck_fall_delay + follows[0]) * 1e12 if follows else None,
        "selpulse_spread_ps": spread * 1e12,
        "ck_duty_pct": 100.0 * duty_cycle(t, ck, level, *window),
        "ck_swing_pct": 100.0 * float(np.max(ck[inside]) - np.min(ck[inside])) / vreg,
        "i_tank_buffer_ma": mean_current(t, data["i(vtb)"], *window) * 1e3,
        "i_div32_ma": mean_current(t, data["i(vdiv)"], *window) * 1e3,
        "i_csl_ma": mean_current(t, data["i(vcsl)"], *window) * 1e3,
    }
    return {name: value for name, value in results.items() if value is not None}
