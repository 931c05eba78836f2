import math
from pathlib import Path

import numpy as np
import pytest

from meas import timing

CASES = Path(__file__).parent / "cases"
PS = 1e-12
STEP = 0.5e-12
HALF = 0.75


def ramp_pulses(t, rises, falls, high=1.5, edge=20e-12):
    """Pulses with linear edges whose 50 % points are at each rise and fall."""
    y = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        up = np.clip((t - rise) / edge + 0.5, 0, 1)
        down = np.clip((fall - t) / edge + 0.5, 0, 1)
        y = np.maximum(y, high * np.minimum(up, down))
    return y


# combining the terms

def test_signed_sum_takes_the_worse_quantisation():
    terms = timing.Terms(replica=3 * PS, sampler=-1 * PS, offset=0.5 * PS, quantisation=3 * PS)
    assert timing.signed_error(terms) == pytest.approx(5.5 * PS)
    early = timing.Terms(replica=-4 * PS, sampler=1 * PS, offset=0.0, quantisation=2 * PS)
    assert timing.signed_error(early) == pytest.approx(-5 * PS)
    assert early.as_ps()["quantisation"] == pytest.approx(-2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_frequencies_either_order(order):
    low = timing.Terms(replica=2 * PS, sampler=0.0, offset=0.0, quantisation=1 * PS)
    high = timing.Terms(replica=-5 * PS, sampler=-1 * PS, offset=0.0, quantisation=1 * PS)
    assert timing.worst_error([low, high][::order]) == pytest.approx(7 * PS)


def test_bad_terms_fail():
    with pytest.raises(ValueError):
        timing.signed_error(timing.Terms(replica=math.nan, sampler=0.0, offset=0.0, quantisation=0.0))
    with pytest.raises(ValueError):
        timing.signed_error(timing.Terms(replica=0.0, sampler=0.0, offset=0.0, quantisation=-1 * PS))
    with pytest.raises(ValueError):
        timing.worst_error([])


def test_residual_offset_is_the_mean_flip_point():
    assert timing.residual_offset(2.5e-3, -2.5e-3) == pytest.approx(0.0)
    assert timing.residual_offset(1e-3, 3e-3) == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        timing.residual_offset(math.inf, 0.0)


# reading the calibration deck

NAMES = ("cmp_trim", "flip_mv_phase0", "flip_mv_phase1")


def test_read_figures():
    found = timing.read_figures((CASES / "timing_calibration_log.txt").read_text(), NAMES)
    assert found == {"cmp_trim": 7, "flip_mv_phase0": 2.49023, "flip_mv_phase1": -1.875}


@pytest.mark.parametrize("case", ["timing_calibration_garbled.txt", "timing_calibration_cut.txt"])
def test_garbled_or_missing_figures_fail(case):
    with pytest.raises(ValueError):
        timing.read_figures((CASES / case).read_text(), NAMES)


def test_repeated_figure_fails():
    with pytest.raises(ValueError):
        timing.read_figures("cmp_trim = 7\ncmp_trim = 8\nflip_mv_phase0 = 1\nflip_mv_phase1 = 1\n", NAMES)


# sampler pair

def pair_wave(cycles, difference_v, slope_v_s=0.2e9, skew_s=0.0, frequency=100e6, kick=None):
    """Sampler pair waveforms: each cycle's capacitors hold ref_s at their own fall, cal offset by difference_v."""
    period = 1 / frequency
    amplitude = slope_v_s / (2 * math.pi * frequency)
    instants = [(k + 1) * period for k in range(len(cycles))]
    t = np.arange(0, instants[-1] + 2e-9, 1e-12)
    ref = 0.7 + amplitude * np.sin(2 * math.pi * frequency * t)
    sel_falls = np.array(instants)
    cal_falls = np.array([instant + (delay or 0) * PS + skew_s for instant, delay in zip(instants, cycles)])
    wave = {
        "time": t,
        "v(ref_s)": ref,
        "v(selpulse)": ramp_pulses(t, sel_falls - 150 * PS, sel_falls),
        "v(calpulse)": ramp_pulses(t, cal_falls - 150 * PS, cal_falls),
        "v(ph)": ramp_pulses(t, sel_falls[::2] - period / 2, sel_falls[::2] + period / 2),
    }
    for name in ("xrspd", "xrspdcal"):
        for side in "ab":
            wave[f"v(xsampling.{name}.cap{side})"] = np.full_like(t, 0.7)
    for k, (sel, cal) in enumerate(zip(sel_falls, cal_falls)):
        side = "a" if k % 2 == 0 else "b"
        window = (t > max(sel, cal) + 10 * PS) & (t < sel + period / 2)
        extra = kick(cycles[k]) if kick and cycles[k] is not None else 0.0
        pll = 0.7 + amplitude * math.sin(2 * math.pi * frequency * sel)
        held = 0.7 + amplitude * math.sin(2 * math.pi * frequency * cal) + difference_v + extra
        wave[f"v(xsampling.xrspd.cap{side})"][window] = pll
        wave[f"v(xsampling.xrspdcal.cap{side})"][window] = held
    return wave


CYCLES = [None, None, -100, -100, 0, 0, 100, 100]


def test_pair_known_difference_and_slope():
    pair = timing.sampler_pair(pair_wave(CYCLES, 1e-3), "", HALF, CYCLES)
    assert pair["slope"] == pytest.approx(0.2e9, rel=0.01)
    assert pair["difference"] == pytest.approx(1e-3, abs=5e-6)
    assert pair["delays"] == pytest.approx([-100 * PS, 0.0, 100 * PS], abs=0.5 * PS)
    assert pair["curve"] == pytest.approx([1e-3 - 20e-3, 1e-3, 1e-3 + 20e-3], abs=0.3e-3)
    # a higher calibration sample is nulled by sampling it earlier: the injection moves early
    assert -pair["difference"] / pair["slope"] == pytest.approx(-5 * PS, rel=0.02)


def test_pair_removes_driver_skew():
    pair = timing.sampler_pair(pair_wave(CYCLES, -0.5e-3, skew_s=3 * PS), "", HALF, CYCLES)
    assert pair["difference"] == pytest.approx(-0.5e-3, abs=5e-6)


def test_pair_missing_trace_fails():
    wave = pair_wave(CYCLES, 0.0)
    del wave["v(xsampling.xrspdcal.capb)"]
    with pytest.raises(ValueError):
        timing.sampler_pair(wave, "", HALF, CYCLES)


def test_pair_wrong_cycle_count_fails():
    with pytest.raises(ValueError):
        timing.sampler_pair(pair_wave(CYCLES, 0.0), "", HALF, CYCLES[:-1])


def test_monotonic_curve():
    delays = np.array([-100, -50, 0, 50, 100]) * PS
    flag, smallest = timing.monotonic(delays, delays * 0.2e9)
    assert flag
    assert smallest == pytest.approx(0.2e9)
    order = [3, 0, 4, 1, 2]
    assert timing.monotonic(delays[order], (delays * 0.2e9)[order]) == (flag, pytest.approx(smallest))


def test_coupled_pair_is_not_monotonic():
    # held difference from the timing bench at typical while the samplers still kicked each other
    delays = np.array([-100, -75, -50, -25, 0, 25, 50, 75, 100]) * PS
    curve = np.array([-17.04, -9.89, -0.25, 9.78, 0.0, -9.75, 0.13, 9.7, 16.75]) * 1e-3
    flag, smallest = timing.monotonic(delays, curve)
    assert not flag
    assert smallest < 0


# DTC and chains

def test_dtc_step_is_the_larger_neighbour():
    starts = 2e-9 + 10e-9 * np.arange(4)
    delays = np.array([100, 104, 110, 115]) * PS
    t = np.arange(0, 40e-9, 1e-12)
    trig = ramp_pulses(t, starts, starts + 5e-9)
    out = ramp_pulses(t, starts + delays, starts + 3e-9)
    assert timing.dtc_step(t, trig, out, HALF) == pytest.approx(6 * PS, abs=0.05 * PS)
    falling = ramp_pulses(t, starts + delays[::-1], starts + 3e-9)
    with pytest.raises(ValueError):
        timing.dtc_step(t, trig, falling, HALF)
    with pytest.raises(ValueError):
        timing.dtc_step(t, trig[: len(t) // 2], out[: len(t) // 2], HALF)


def chain_wave(frequency=3.2e9, sel_delay=450 * PS, gate_centre=5.0e-9, cal_delay=140 * PS):
    t = np.arange(0, 6e-9, STEP)
    period = 1 / frequency
    differential = 0.8 * np.sin(2 * math.pi * frequency * t)
    tank_falls = (np.arange(30) + 0.5) * period
    crossing = tank_falls[tank_falls > 4e-9][0]
    # ckb rises 130 ps after every falling crossing, the slave output rises 40 ps after every second
    # one, half falls 200 ps later, and selpulse follows the half fall that the selected crossing makes
    ckb_rises = tank_falls + 130 * PS
    slave_rises = ckb_rises[::2] + 40 * PS
    if not np.any(np.isclose(slave_rises, crossing + 170 * PS, rtol=0, atol=1 * PS)):
        slave_rises = ckb_rises[1::2] + 40 * PS
    half_falls = slave_rises + 200 * PS
    sel_fall = crossing + sel_delay
    wave = {
        "time": t,
        "v(tp0)": 1.5 + differential / 2,
        "v(tn0)": 1.5 - differential / 2,
        "v(ckb0)": ramp_pulses(t, ckb_rises, ckb_rises + 0.5 * period),
        "v(xdiv0.sp)": 1.2 + 0.3 * ramp_pulses(t, slave_rises, slave_rises + period) / 1.5,
        "v(half0)": ramp_pulses(t, half_falls - period, half_falls),
        "v(selpulse0)": ramp_pulses(t, [sel_fall - 300 * PS], [sel_fall]),
        "v(xinj.g1)": 1.5 - ramp_pulses(t, [gate_centre - 20 * PS], [gate_centre + 20 * PS]),
        "v(calpulse)": ramp_pulses(t, [gate_centre + cal_delay - 150 * PS], [gate_centre + cal_delay]),
    }
    return wave


def test_real_chain_known_delay():
    # the path is longer than a tank period, so the last crossing ahead of selpulse is the wrong one
    chain = timing.real_chain(chain_wave(), "0", HALF, "v(xdiv0.sp)")
    assert chain["frequency"] == pytest.approx(3.2e9, rel=1e-3)
    assert chain["delay"] == pytest.approx(450 * PS, abs=0.5 * PS)
    chain = timing.real_chain(chain_wave(sel_delay=390 * PS), "0", HALF, "v(xdiv0.sp)")
    assert chain["delay"] == pytest.approx(390 * PS, abs=0.5 * PS)


def test_replica_chain_known_delay():
    assert timing.replica_chain(chain_wave(), HALF, "v(xinj.g1)") == pytest.approx(140 * PS, abs=0.5 * PS)


def test_chain_missing_pulse_fails():
    wave = chain_wave()
    wave["v(selpulse0)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError):
        timing.real_chain(wave, "0", HALF, "v(xdiv0.sp)")
    wave = chain_wave()
    del wave["v(xdiv0.sp)"]
    with pytest.raises(ValueError):
        timing.real_chain(wave, "0", HALF, "v(xdiv0.sp)")
    wave = chain_wave()
    del wave["v(calpulse)"]
    with pytest.raises(ValueError):
        timing.replica_chain(wave, HALF, "v(xinj.g1)")


def test_bands_and_interpolation():
    assert timing.next_bands((6, 9), (3.0e9, 3.3e9)) == (7, 9)
    assert timing.next_bands((6, 9), (3.1e9, 3.26e9)) == (6, 9)
    assert timing.next_bands((0, 5), (3.1206e9, 3.2646e9)) == (0, 5)
    assert timing.next_bands((14, 15), (3.5e9, 3.6e9)) == (10, 12)
    assert timing.next_bands((1, 2), (3.5e9, 3.6e9)) == (0, 1)
    assert timing.next_bands((13, 14), (2.8e9, 2.9e9)) == (14, 15)
    with pytest.raises(ValueError):
        timing.next_bands((6, 9), (3.3e9, 3.0e9))
    points = [(3.1e9, 270 * PS), (3.3e9, 262 * PS)]
    assert timing.at_frequency(points, 0, 3.12e9) == pytest.approx(269.2 * PS)
    assert timing.at_frequency(points, 1, 3.28e9) == pytest.approx(262.8 * PS)
    assert timing.label(3.12e9) == "3g12"


def test_switch_gate_from_the_netlist():
    text = """.subckt injector trig en p n calpulse vreg vss
XMI1P t1 trig vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMS p g n vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 m=12
.ends injector
"""
    assert timing.switch_gate(text) == "g"
    with pytest.raises(ValueError):
        timing.switch_gate(text.replace("XMS p g n", "XMS p g q"))
