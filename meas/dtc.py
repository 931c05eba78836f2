"""DTC delay per code from the dtc bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

from meas.edges import crossings, read_wrdata

CODES = 64


def delays(t, refclk, out, supply):
    """Delay from each of the last 64 rising edges of refclk to the next rising edge of out."""
    level = 0.5 * float(np.median(supply))
    if not level > 0:
        raise ValueError("supply is not positive")
    starts = crossings(t, refclk, level, "rise")
    ends = crossings(t, out, level, "rise")
    if len(starts) < CODES:
        raise ValueError(f"{len(starts)} input edges, need {CODES}")
    starts = starts[-CODES:]
    result = []
    for start in starts:
        later = ends[ends > start]
        if len(later) == 0:
            raise ValueError(f"no output edge after the input edge at {start:.4g} s")
        result.append(later[0] - start)
    result = np.array(result)
    period = np.median(np.diff(starts))
    if np.any(result >= period):
        raise ValueError("an output edge belongs to a later input edge")
    return result


def figures(delay_s):
    """Range, largest and smallest adjacent step and code 0 delay, in ps."""
    delay = np.asarray(delay_s, dtype=float) * 1e12
    if delay.shape != (CODES,):
        raise ValueError(f"expected {CODES} delays, got {delay.shape}")
    steps = np.diff(delay)
    return {
        "range_ps": delay[-1] - delay[0],
        "step_max_ps": steps.max(),
        "step_min_ps": steps.min(),
        "delay0_ps": delay[0],
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_wrdata(folder / "dtc_wave.txt")
    for name in ("v(in)", "v(out)", "v(vreg)"):
        if name not in wave:
            raise ValueError(f"dtc_wave.txt has no {name}")
    delay = delays(wave["time"], wave["v(in)"], wave["v(out)"], wave["v(vreg)"])
    with open(folder / "dtc_delays.txt", "w") as table:
        table.write("code delay_ps\n")
        for code, value in enumerate(delay):
            table.write(f"{code} {value * 1e12:.3f}\n")
    for name, value in figures(delay).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"dtc: {error}", file=sys.stderr)
        sys.exit(1)
