"""Oscillator band table, gain and swing from the osc bench."""

import csv
import os
import sys
from pathlib import Path

import numpy as np

from meas.edges import crossings, read_wrdata

SETTLE_S = 1.5e-9
MIN_CYCLES = 6
HOLD_V = 0.32
HOLD_TOLERANCE_V = 0.02
GAIN_SPAN_V = 0.06
TRIM_CODE = 16
BANDS = 16
GAIN_BAND = 8
BAND_BITS = [f"v(band{k})" for k in range(4)]
TRIM_BITS = [f"v(trim{k})" for k in range(5)]


def code(data, names):
    """Binary code from bit node voltages, LSB first; a bit between the rails is an error."""
    vreg = float(np.mean(data["v(vreg)"]))
    value = 0
    for k, name in enumerate(names):
        level = float(np.mean(data[name])) / vreg
        if 0.2 < level < 0.8:
            raise ValueError(f"{name} sits at {level:.2f} of vreg")
        value |= int(level >= 0.8) << k
    return value


def point(data, settle_s=SETTLE_S):
    """Figures of one run: codes, control voltage, frequency and swing after settle_s."""
    for name in ["time", "v(p)", "v(n)", "v(vreg)", "i(vreg)", "v(vctrl)", "v(vcm)"] + BAND_BITS + TRIM_BITS:
        if name not in data:
            raise ValueError(f"missing vector {name}")
    t = data["time"]
    differential = data["v(p)"] - data["v(n)"]
    rises = crossings(t, differential, 0.0, "rise")
    rises = rises[rises >= settle_s]
    if len(rises) < MIN_CYCLES + 1:
        raise ValueError(f"{len(rises) - 1 if len(rises) else 0} cycles after {settle_s} s, need {MIN_CYCLES}")

    cycles = (t >= rises[0]) & (t <= rises[-1])
    duration = rises[-1] - rises[0]

    def mean(y):
        return float(np.trapezoid(y[cycles], t[cycles]) / np.ptp(t[cycles]))

    return {
        "band": code(data, BAND_BITS),
        "trim": code(data, TRIM_BITS),
        "vctrl": mean(data["v(vctrl)"]),
        "vcm": mean(data["v(vcm)"]),
        "frequency": (len(rises) - 1) / duration,
        "amplitude": float(differential[cycles].max() - differential[cycles].min()) / 2,
        "node_max": float(max(data["v(p)"][cycles].max(), data["v(n)"][cycles].max())),
        "vctrl_ripple": float(np.ptp(data["v(vctrl)"][cycles])) / 2,
        "tank_dc": mean((data["v(p)"] + data["v(n)"]) / 2),
        "current": -mean(data["i(vreg)"]),
    }


def hold_ends(points, trim=TRIM_CODE):
    """Frequencies at vcm - 0.32 V and vcm + 0.32 V for every band, as {band: (bottom, top)}."""
    ends = {}
    for side, offset in enumerate((-HOLD_V, HOLD_V)):
        for p in points:
            if p["trim"] == trim and abs(p["vctrl"] - p["vcm"] - offset) < HOLD_TOLERANCE_V:
                ends.setdefault(p["band"], [None, None])[side] = p["frequency"]
    missing = [band for band in range(BANDS) if band not in ends or None in ends[band]]
    if missing:
        raise ValueError(f"bands {missing} lack a run at one end of the hold range")
    return {band: tuple(ends[band]) for band in range(BANDS)}


def band_figures(points):
    """Lowest and highest frequency in Hz and the smallest overlap of adjacent bands in Hz."""
    ends = hold_ends(points)
    overlaps = [ends[band][1] - ends[band + 1][0] for band in range(BANDS - 1)]
    return ends[0][0], ends[BANDS - 1][1], min(overlaps)


def gain(points, band=GAIN_BAND, trim=TRIM_CODE):
    """Kvco in Hz/V from a line through the runs within 60 mV of vcm, and the lowest and
    highest ratio of a segment's slope over the hold range to it."""
    runs = sorted((p["vctrl"] - p["vcm"], p["frequency"]) for p in points if p["band"] == band and p["trim"] == trim)
    centre = [(x, f) for x, f in runs if abs(x) <= GAIN_SPAN_V]
    if len(centre) < 2:
        raise ValueError(f"band {band} has {len(centre)} runs near vcm, need 2")
    x, f = np.array(centre).T
    if np.ptp(x) <= 0:
        raise ValueError("runs near vcm share one control voltage")
    kvco = float(np.polyfit(x, f, 1)[0])
    if len(runs) < 3:
        raise ValueError(f"band {band} has {len(runs)} runs, need 3 for the gain ratio")
    x, f = np.array(runs).T
    slopes = np.diff(f) / np.diff(x)
    return kvco, float(slopes.min() / kvco), float(slopes.max() / kvco)


def find(points, band, trim=TRIM_CODE, offset=0.0):
    """The run of a band nearest vcm + offset."""
    runs = [p for p in points if p["band"] == band and p["trim"] == trim]
    if not runs:
        raise ValueError(f"no run in band {band} at trim {trim}")
    best = min(runs, key=lambda p: abs(p["vctrl"] - p["vcm"] - offset))
    if abs(best["vctrl"] - best["vcm"] - offset) > HOLD_TOLERANCE_V:
        raise ValueError(f"no run in band {band} near vcm {offset:+.2f} V")
    return best


def ripple_figures(points, still, band=GAIN_BAND, trim=TRIM_CODE):
    """VCTRL's ripple in the run at vcm, and the frequency shift it causes against the same run
    with VCTRL held still, in Hz and as a control voltage through Kvco."""
    if still["band"] != band or still["trim"] != trim:
        raise ValueError(f"the still run is band {still['band']} trim {still['trim']}, not {band} {trim}")
    if abs(still["vctrl"] - still["vcm"]) > HOLD_TOLERANCE_V:
        raise ValueError("the still run is not at vcm")
    moving = find(points, band, trim)
    shift = moving["frequency"] - still["frequency"]
    kvco = gain(points, band, trim)[0]
    return {
        "vctrl_ripple_mv": moving["vctrl_ripple"] * 1e3,
        "still_ripple_mv": still["vctrl_ripple"] * 1e3,
        "ripple_shift_mhz": shift / 1e6,
        "ripple_shift_mv": shift / kvco * 1e3,
    }


def write_table(points, path):
    rows = sorted(points, key=lambda p: (p["trim"], p["band"], p["vctrl"]))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "trim", "vctrl_v", "vcm_v", "frequency_ghz", "amplitude_v"])
        for p in rows:
            writer.writerow([p["band"], p["trim"], f"{p['vctrl']:.4f}", f"{p['vcm']:.4f}",
                             f"{p['frequency'] / 1e9:.6f}", f"{p['amplitude']:.4f}"])


def load_file(path):
    return point(read_wrdata(path))


def load(directory):
    files = sorted(Path(directory).glob("osc_*.dat"))
    if not files:
        raise ValueError(f"{directory}: no osc_*.dat runs")
    return [load_file(path) for path in files]


def figures(points):
    f_low, f_high, overlap = band_figures(points)
    kvco, ratio_min, ratio_max = gain(points)
    ends = hold_ends(points)
    middle = find(points, GAIN_BAND)
    return {
        "f_low_ghz": f_low / 1e9,
        "f_high_ghz": f_high / 1e9,
        "overlap_mhz": overlap / 1e6,
        "span_mhz": (ends[GAIN_BAND][1] - ends[GAIN_BAND][0]) / 1e6,
        "step_mhz": (ends[GAIN_BAND + 1][0] - ends[GAIN_BAND][0]) / 1e6,
        "kvco_mhz_v": kvco / 1e6,
        "kvco_ratio_min": ratio_min,
        "kvco_ratio_max": ratio_max,
        "amplitude_v": middle["amplitude"],
        "amplitude_min_v": min(p["amplitude"] for p in points),
        "node_max_v": max(p["node_max"] for p in points),
        "tank_dc_v": middle["tank_dc"],
        "supply_ma": middle["current"] * 1e3,
    }


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise SystemExit("SIGNOFF_DIR is not set")
    points = load(directory)
    still = load_file(Path(directory) / "still_b1000_v0.dat")
    write_table(points, Path(directory) / "osc_table.csv")
    for name, value in {**figures(points), **ripple_figures(points, still)}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
