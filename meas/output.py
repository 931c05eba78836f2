"""Forwarded clock's duty cycle, swing, band, frequency and output buffer current from the output bench."""

import os
import sys
from pathlib import Path

import numpy as np

from meas.edges import crossings, read_wrdata
from meas.osc import code

SETTLE_S = 12e-9
MIN_CYCLES = 10
HYSTERESIS = 0.05
PERIOD_TOLERANCE = 0.25
BAND_BITS = [f"v(band{k})" for k in range(4)]
VECTORS = ["time", "v(clk_out)", "v(vreg)", "i_outbuf"] + BAND_BITS


def cycles(t, clock, threshold, settle_s=SETTLE_S):
    """Rising edges after settle_s and the one falling edge inside each cycle between them."""
    margin = HYSTERESIS * threshold
    rises = crossings(t, clock, threshold, "rise", margin)
    falls = crossings(t, clock, threshold, "fall", margin)
    rises = rises[rises >= settle_s]
    if len(rises) < MIN_CYCLES + 1:
        count = max(len(rises) - 1, 0)
        raise ValueError(f"{count} whole cycles of clk_out after {settle_s} s, need {MIN_CYCLES}")
    periods = np.diff(rises)
    uneven = np.abs(periods / np.median(periods) - 1) > PERIOD_TOLERANCE
    if uneven.any():
        raise ValueError(f"{int(uneven.sum())} cycles of clk_out differ from the median period by over {PERIOD_TOLERANCE:.0%}")
    inside = []
    for start, stop in zip(rises[:-1], rises[1:]):
        found = falls[(falls > start) & (falls < stop)]
        if len(found) != 1:
            raise ValueError(f"{len(found)} falling edges in the cycle from {start:.4e} s")
        inside.append(found[0])
    return rises, np.array(inside)


def figures(data, settle_s=SETTLE_S):
    for name in VECTORS:
        if name not in data:
            raise ValueError(f"missing vector {name}")
    t = data["time"]
    clock = data["v(clk_out)"]
    vreg = float(np.mean(data["v(vreg)"][t >= settle_s]))
    if not vreg > 0:
        raise ValueError(f"vreg is {vreg} V")

    rises, falls = cycles(t, clock, vreg / 2, settle_s)
    periods = np.diff(rises)
    duty = float(np.sum(falls - rises[:-1]) / np.sum(periods))

    swings = []
    for start, stop in zip(rises[:-1], rises[1:]):
        cycle = (t >= start) & (t <= stop)
        swings.append(np.ptp(clock[cycle]))

    # i_outbuf is the current drawn from the buffer's own supply, so it must come out positive.
    # A zero or negative mean means the source's sign or the bench's wiring is wrong.
    window = (t >= rises[0]) & (t <= rises[-1])
    current = float(np.trapezoid(data["i_outbuf"][window], t[window]) / np.ptp(t[window]))
    if not current > 0:
        raise ValueError(f"output buffer current is {current} A, a supply current must be positive")

    return {
        "duty_pct": 100 * duty,
        "duty_error_pct": 100 * abs(duty - 0.5),
        "swing_pct": 100 * float(min(swings)) / vreg,
        "band": code(data, BAND_BITS),
        "frequency_ghz": (len(rises) - 1) / (rises[-1] - rises[0]) / 1e9,
        "current_ma": current * 1e3,
        "cycles": len(periods),
    }


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise SystemExit("SIGNOFF_DIR is not set")
    for name, value in figures(read_wrdata(Path(directory) / "output.dat")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
