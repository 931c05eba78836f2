import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from meas import speed
from meas.edges import crossings, read_wrdata

STEP = 2e-12
VREG = 1.5
F_OSC = 3.5e9
SWING = 0.26
PLAN = speed.Plan(F_OSC)


def pulse_train(t, starts, stops, high=VREG):
    wave = np.zeros_like(t)
    for begin, end in zip(starts, stops):
        wave[(t >= begin) & (t < end)] = high
    return wave


def shifted(wave, delay_s):
    steps = int(round(delay_s / STEP))
    return np.concatenate([np.full(steps, wave[0]), wave[:len(wave) - steps]]) if steps else wave


def sweep(stop_s=None, f_osc_hz=F_OSC, ck_delay_s=100e-12, ck_duty=0.5, ck_low=0.0, ck_high=VREG,
          latch_delay_s=40e-12, convert_delay_s=200e-12, sel_delay_s=30e-12, sel_tau_s=0.0,
          fail_above_hz=None, miscount_above_hz=None, div_delay_s=0.0, phase_fail_above_hz=None,
          runt_near_hz=None, late_fall_near_hz=None, late_fall_s=0.0):
    """Bench vectors of an ideal clock path, with the failures asked for.

    ck follows the tank, the divide-by-2's slave output toggles at every ck fall, half is its
    inverse, and each selpulse is the high phase of half that starts at the second rise of half
    after a rise of div.
    """
    plan = speed.Plan(f_osc_hz)
    t = np.arange(0, plan.stop_s if stop_s is None else stop_s, STEP)
    phase = plan.phase(t)
    ck_phase = plan.phase(t - ck_delay_s)
    ck = np.where(np.mod(ck_phase, 1.0) < ck_duty, ck_high, ck_low)
    ck[t < ck_delay_s] = ck_low
    falls = np.floor(ck_phase - ck_duty) + 1
    slave = shifted(np.where(np.mod(falls, 2) == 1, 0.3, -0.3), latch_delay_s)
    half = shifted(np.where(slave < 0, VREG, 0.0), convert_delay_s)
    count = np.floor(ck_phase)
    if miscount_above_hz is not None:
        # one extra divider count from the first cycle above the limit
        count = count + (plan.frequency(t - ck_delay_s) > miscount_above_hz)
    div = shifted(np.where((count // 16) % 2 == 1, VREG, 0.0), div_delay_s)

    half_rises = crossings(t, half, VREG / 2, "rise")
    half_falls = crossings(t, half, VREG / 2, "fall")

    def gated(edges):
        starts, stops = [], []
        for edge in edges:
            later = half_rises[half_rises > edge]
            if len(later) < 2:
                break
            fall = half_falls[half_falls > later[1]]
            if not len(fall):
                break
            starts.append(later[1] + sel_delay_s)
            stops.append(fall[0] + sel_delay_s)
        return np.array(starts), np.array(stops)

    def shaped(starts, stops):
        wave = pulse_train(t, starts, stops)
        if sel_tau_s > 0:
            for begin, end in zip(starts, stops):
                inside = (t >= begin) & (t < end)
                wave[inside] = VREG * (1 - np.exp(-(t[inside] - begin) / sel_tau_s))
        return wave

    starts, stops = gated(crossings(t, div, VREG / 2, "rise"))
    keep = np.ones(len(starts), dtype=bool) if fail_above_hz is None else plan.frequency(starts) <= fail_above_hz
    selpulse = shaped(starts[keep], stops[keep])
    if runt_near_hz is not None:
        # one pulse that reaches only 60% of vreg
        k = int(np.argmin(np.abs(plan.frequency(starts) - runt_near_hz)))
        inside = (t >= starts[k]) & (t < stops[k])
        selpulse[inside] = 0.6 * VREG

    slipped = (phase + 2.5 * t / plan.stop_s) / speed.PHASE_RATIO
    divp = np.where(np.mod(slipped, 1.0) >= 0.5, VREG, 0.0)
    starts, stops = gated(crossings(t, divp, VREG / 2, "rise"))
    if late_fall_near_hz is not None:
        k = int(np.argmin(np.abs(plan.frequency(starts) - late_fall_near_hz)))
        stops[k] += late_fall_s
    keep = np.ones(len(starts), dtype=bool) if phase_fail_above_hz is None else plan.frequency(starts) <= phase_fail_above_hz
    selp = shaped(starts[keep], stops[keep])

    return {
        "time": t,
        "v(p)": VREG + 0.4 * np.sin(2 * np.pi * phase),
        "v(n)": VREG - 0.4 * np.sin(2 * np.pi * phase),
        "v(ck)": ck,
        "v(ckb)": VREG - ck,
        "v(half)": half,
        "slave": slave,
        "v(div)": div,
        "v(selpulse)": selpulse,
        "v(divp)": divp,
        "v(selp)": selp,
        "v(vtb)": np.full_like(t, VREG),
        "v(vamp)": np.full_like(t, SWING),
        "i(vtb)": np.full_like(t, -0.8e-3),
        "i(vdiv)": np.full_like(t, -0.4e-3),
        "i(vcsl)": np.full_like(t, -0.15e-3),
    }


CLEAN = {}


def clean():
    if not CLEAN:
        CLEAN["data"] = sweep()
    return CLEAN["data"]


def figures(data, f_osc_max_hz=F_OSC, osc_swing_v=SWING):
    return speed.figures(data, f_osc_max_hz, osc_swing_v)


def oscillator(frequency_hz=3.3e9, swing_p=0.3, swing_n=0.3, stop_s=10e-9, step_s=5e-12):
    """Tank nodes of a short oscillator run whose swing grows to its final value by 3 ns."""
    t = np.arange(0, stop_s, step_s)
    grow = np.clip(t / 3e-9, 0, 1)
    wave = np.sin(2 * np.pi * frequency_hz * t)
    return {
        "time": t,
        "v(op)": VREG + swing_p * grow * wave,
        "v(on)": VREG - swing_n * grow * wave,
        "v(vosc)": np.full_like(t, VREG),
    }


def test_plan_brackets_the_oscillator():
    assert PLAN.f_start_hz == pytest.approx(0.97 * F_OSC, rel=1e-3)
    assert PLAN.f_stop_hz == pytest.approx(1.10 * F_OSC, rel=1e-3)
    assert PLAN.frequency(PLAN.stop_s) == pytest.approx(PLAN.f_stop_hz)
    assert PLAN.frequency(1e-9) == PLAN.f_start_hz
    with pytest.raises(ValueError):
        speed.Plan(0.0)


def test_clean_sweep_works_to_the_end():
    result = figures(clean())
    # the last whole divider period ends short of the sweep's 3.85 GHz
    assert 3.75 < result["f_max_ghz"] < 3.85
    assert result["f_sweep_end_ghz"] == pytest.approx(3.85)
    assert result["f_max_ghz"] == min(result["f_max_path_ghz"], result["f_max_phase_ghz"])


def test_max_frequency_stops_at_missing_pulse():
    result = figures(sweep(fail_above_hz=3.6e9))
    # periods climb about 80 MHz each near 3.6 GHz, and a period's mean runs ahead of its pulse
    assert 3.5 < result["f_max_path_ghz"] < 3.63
    assert result["f_max_ghz"] == result["f_max_path_ghz"]
    assert result["margin_pct"] == pytest.approx(100 * (result["f_max_ghz"] / 3.5 - 1))


def test_max_frequency_stops_at_miscount():
    result = figures(sweep(miscount_above_hz=3.6e9))
    assert 3.45 < result["f_max_path_ghz"] < 3.61


def test_divider_delay_over_many_cycles_is_not_a_miscount():
    # 1.5 ns of ripple delay is more than five tank cycles
    clean_f = figures(clean())["f_max_path_ghz"]
    rippled = figures(sweep(div_delay_s=1.5e-9))["f_max_path_ghz"]
    assert rippled > clean_f - 0.1


def test_runt_counts_as_missing():
    result = figures(sweep(runt_near_hz=3.6e9))
    assert 3.45 < result["f_max_path_ghz"] < 3.6


def test_phase_copy_failure_sets_f_max():
    result = figures(sweep(phase_fail_above_hz=3.6e9))
    assert 3.55 < result["f_max_phase_ghz"] < 3.6
    assert result["f_max_path_ghz"] > 3.65
    assert result["f_max_ghz"] == result["f_max_phase_ghz"]


@pytest.mark.parametrize("path_hz, phase_hz", [(3.62e9, 3.78e9), (3.78e9, 3.62e9)])
def test_f_max_is_the_lower_of_path_and_phase(path_hz, phase_hz):
    result = figures(sweep(fail_above_hz=path_hz, phase_fail_above_hz=phase_hz))
    assert result["f_max_ghz"] < 3.66
    assert result["f_max_ghz"] == min(result["f_max_path_ghz"], result["f_max_phase_ghz"])
    assert max(result["f_max_path_ghz"], result["f_max_phase_ghz"]) > 3.7


def test_later_failure_gives_higher_frequency():
    low = figures(sweep(fail_above_hz=3.58e9))["f_max_ghz"]
    high = figures(sweep(fail_above_hz=3.8e9))["f_max_ghz"]
    assert high > low + 0.15


def test_delays_duty_and_currents():
    result = figures(clean())
    period = 1 / result["f_read_ghz"] / 1e9
    assert 3.39 < result["f_read_ghz"] < 3.55
    assert result["ck_delay_ps"] == pytest.approx(100, abs=3)
    # tank fall, ck 100 ps, slave 40 ps, half 200 ps, selpulse 30 ps: more than a tank period
    assert result["selpulse_delay_ps"] == pytest.approx(370, abs=4)
    assert result["selpulse_delay_ps"] > 1e12 * period
    assert result["ck_duty_pct"] == pytest.approx(50, abs=1)
    assert result["half_duty_pct"] == pytest.approx(50, abs=1)
    assert result["ck_swing_pct"] == pytest.approx(100)
    assert result["i_tank_buffer_ma"] == pytest.approx(0.8)
    assert result["i_div32_ma"] == pytest.approx(0.4)
    assert result["i_csl_ma"] == pytest.approx(0.15)


def test_early_ck_fall_shortens_the_sampling_delay():
    # with a 40% duty cycle ck falls 0.1 period (about 29 ps) ahead of the tank's fall plus its delay
    result = figures(sweep(ck_duty=0.4))
    period_ps = 1e3 / result["f_read_ghz"]
    assert result["ck_duty_pct"] == pytest.approx(40, abs=1)
    assert result["selpulse_delay_ps"] == pytest.approx(370 - 0.1 * period_ps, abs=4)


def test_longer_delays_read_longer():
    short = figures(sweep(ck_delay_s=60e-12, convert_delay_s=150e-12))
    long = figures(sweep(ck_delay_s=140e-12, convert_delay_s=250e-12))
    assert long["ck_delay_ps"] - short["ck_delay_ps"] == pytest.approx(80, abs=4)
    assert long["selpulse_delay_ps"] - short["selpulse_delay_ps"] == pytest.approx(180, abs=4)


def test_short_swing_reads_short():
    result = figures(sweep(ck_low=0.2, ck_high=1.3))
    assert result["ck_swing_pct"] == pytest.approx(100 * 1.1 / VREG)


def test_fixed_selpulse_delay_has_no_spread():
    assert figures(clean())["selpulse_spread_ps"] == pytest.approx(0, abs=2)


def test_one_late_fall_sets_the_spread():
    result = figures(sweep(late_fall_near_hz=3.5e9, late_fall_s=30e-12))
    assert result["selpulse_spread_ps"] == pytest.approx(30, abs=3)


def test_square_selpulse_settles_at_once():
    result = figures(clean())
    assert result["selpulse_settle_pct"] < 5
    assert result["selpulse_peak_v"] == pytest.approx(VREG)


@pytest.mark.parametrize("tau_s", [5e-12, 10e-12])
def test_selpulse_settling_against_a_quarter_period(tau_s):
    # from 50 % to 98 % of vreg takes ln(25) time constants; the quarter period is shortest at the top
    result = figures(sweep(sel_tau_s=tau_s))
    quarter_ps = 0.25e3 / min(result["f_max_ghz"], 1.05 * F_OSC / 1e9)
    assert result["selpulse_settle_pct"] == pytest.approx(100 * np.log(25) * tau_s * 1e12 / quarter_ps, rel=0.05)


def test_runt_below_the_margin_fails_settling():
    result = figures(sweep(runt_near_hz=3.6e9))
    # the runt is the first failure, so it is not judged, and every judged pulse is square
    assert result["selpulse_settle_pct"] < 5


def test_margin_sign():
    assert speed.margin_pct(3.675e9, 3.5e9) == pytest.approx(5.0)
    assert speed.margin_pct(3.325e9, 3.5e9) == pytest.approx(-5.0)
    with pytest.raises(ValueError):
        speed.margin_pct(0.0, 3.5e9)
    with pytest.raises(ValueError):
        speed.margin_pct(3.5e9, 0.0)


def test_margin_follows_the_oscillator():
    # the same path, failing above 3.55 GHz, behind a 3.3 and a 3.45 GHz oscillator
    slow = figures(sweep(f_osc_hz=3.3e9, fail_above_hz=3.55e9), f_osc_max_hz=3.3e9)
    fast = figures(sweep(f_osc_hz=3.45e9, fail_above_hz=3.55e9), f_osc_max_hz=3.45e9)
    assert slow["f_osc_max_ghz"] == pytest.approx(3.3)
    assert slow["margin_pct"] == pytest.approx(100 * (slow["f_max_ghz"] / 3.3 - 1))
    assert fast["margin_pct"] == pytest.approx(100 * (fast["f_max_ghz"] / 3.45 - 1))
    assert fast["margin_pct"] < 4 < slow["margin_pct"]


def test_sweep_judged_against_a_higher_top_raises():
    # the plan for a 3.6 GHz top runs longer than this sweep
    with pytest.raises(ValueError):
        figures(clean(), f_osc_max_hz=3.6e9)


@pytest.mark.parametrize("frequency_hz", [2.4e9, 3.318e9, 3.662e9])
def test_oscillator_frequency(frequency_hz):
    assert speed.oscillator_frequency(oscillator(frequency_hz)) == pytest.approx(frequency_hz, rel=1e-3)


def test_oscillator_swing_is_the_smaller_side():
    assert speed.oscillator_swing(oscillator(swing_p=0.26, swing_n=0.3)) == pytest.approx(0.26, rel=0.01)
    assert speed.oscillator_swing(oscillator(swing_p=0.3, swing_n=0.26)) == pytest.approx(0.26, rel=0.01)


def test_oscillator_swing_ignores_start_up():
    # a kick of twice the final swing in the first nanosecond must not count
    data = oscillator(swing_p=0.26, swing_n=0.26)
    early = data["time"] < 1e-9
    data["v(op)"][early] = VREG + 0.52
    assert speed.oscillator_swing(data) == pytest.approx(0.26, rel=0.01)


def test_dead_oscillator_raises():
    data = oscillator()
    data["v(op)"] = np.full_like(data["time"], VREG)
    data["v(on)"] = np.full_like(data["time"], VREG)
    with pytest.raises(ValueError):
        speed.oscillator_frequency(data)
    with pytest.raises(ValueError):
        speed.oscillator_swing(data)


def test_short_oscillator_run_raises():
    with pytest.raises(ValueError):
        speed.oscillator_frequency(oscillator(stop_s=7e-9))


def test_stand_in_swing_must_match_the_oscillator():
    assert figures(clean(), osc_swing_v=SWING)["osc_swing_v"] == SWING
    with pytest.raises(ValueError):
        figures(clean(), osc_swing_v=0.4)
    with pytest.raises(ValueError):
        figures(clean(), osc_swing_v=0.2)


def test_first_period_failing_raises():
    with pytest.raises(ValueError):
        figures(sweep(fail_above_hz=3.3e9))


def test_first_phase_period_failing_raises():
    with pytest.raises(ValueError):
        figures(sweep(phase_fail_above_hz=3.3e9))


def test_max_working_frequency_order():
    good = (0, 1, 32, 1, 3.3e9)
    better = (1, 2, 32, 1, 3.4e9)
    bad = (2, 3, 33, 1, 3.5e9)
    assert speed.max_working_frequency([good, better, bad]) == 3.4e9
    assert speed.max_working_frequency([good, bad, better]) == 3.3e9
    with pytest.raises(ValueError):
        speed.max_working_frequency([])


@pytest.mark.parametrize("name", ["v(selpulse)", "v(selp)", "v(divp)", "v(half)", "slave", "v(ckb)", "v(vtb)", "i(vcsl)"])
def test_missing_vector_raises(name):
    data = dict(clean())
    del data[name]
    with pytest.raises(KeyError):
        figures(data)


@pytest.mark.parametrize("name", ["v(div)", "v(divp)", "v(half)", "slave"])
def test_flat_divider_raises(name):
    data = dict(clean())
    data[name] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        figures(data)


def test_run_ending_before_the_read_point_raises():
    with pytest.raises(ValueError):
        figures(sweep(stop_s=40e-9))


def test_garbled_file_raises():
    with pytest.raises(ValueError):
        read_wrdata("tests/cases/speed_garbled.txt")


def write_wrdata(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


# command bench

def load_bench():
    spec = importlib.util.spec_from_file_location("speed_bench", Path(__file__).resolve().parents[1] / "benches" / "speed.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def point_environment(tmp_path, temp="-40", vreg="1.45", vdd="1.71"):
    header = tmp_path / "header.spice"
    header.write_text(".temp 125\n.param vdd=1.71\n.param vreg=1.45\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_TEMP": temp, "SIGNOFF_VREG": vreg, "SIGNOFF_VDD": vdd}


def last_setting(deck, pattern):
    return re.findall(pattern, deck)[-1]


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VREG", "SIGNOFF_VDD"])
def test_point_needs_every_setting(tmp_path, missing):
    environment = point_environment(tmp_path)
    del environment[missing]
    with pytest.raises(ValueError):
        bench.Point(environment)


def test_both_decks_carry_the_point(tmp_path):
    # the header holds the corner's 125 C, so the point's -40 C must come after it
    point = bench.Point(point_environment(tmp_path, temp="-40", vreg="1.55"))
    for deck in (bench.oscillator_deck(point), bench.sweep_deck(point, 0.26, 3.4e9)):
        assert deck.index(".include") > 0
        assert float(last_setting(deck, r"\.temp (\S+)")) == -40
        assert float(last_setting(deck, r"vreg=(\S+)")) == 1.55
        assert float(last_setting(deck, r"vdd=(\S+)")) == 1.71
        assert deck.index(str(point.header)) < deck.rindex(".temp")


def test_only_the_oscillator_deck_holds_the_oscillator(tmp_path):
    point = bench.Point(point_environment(tmp_path))
    oscillator_deck = bench.oscillator_deck(point)
    sweep_deck = bench.sweep_deck(point, 0.26, 3.4e9)
    assert " vco" in oscillator_deck and "osc_top.txt" in oscillator_deck and "osc_low.txt" in oscillator_deck
    for cell in (" vco", " coil", " injector", " bias"):
        assert cell not in sweep_deck
    for cell in (" div32", " csl", " outbuf", " rspd"):
        assert cell in sweep_deck


def test_sweep_deck_takes_the_swing(tmp_path):
    point = bench.Point(point_environment(tmp_path))
    deck = bench.sweep_deck(point, 0.2573, 3.4e9)
    assert re.search(r"^Vamp vamp 0 0\.2573$", deck, re.MULTILINE)


def test_sweep_deck_follows_the_oscillator_top(tmp_path):
    point = bench.Point(point_environment(tmp_path))
    deck = bench.sweep_deck(point, 0.26, 3.4e9)
    plan = speed.Plan(3.4e9)
    assert float(re.search(r"fstart=(\S+)", deck)[1]) == pytest.approx(0.97 * 3.4e9, rel=1e-3)
    assert float(re.search(r"^tran 1p (\S+) ", deck, re.MULTILINE)[1]) == pytest.approx(plan.stop_s, rel=1e-4)
    assert float(re.search(r"tstop=(\S+)", deck)[1]) == pytest.approx(plan.stop_s, rel=1e-4)


@pytest.mark.parametrize("swing_v", [0.0, -0.26, float("nan")])
def test_sweep_deck_refuses_a_dead_oscillator(tmp_path, swing_v):
    with pytest.raises(ValueError):
        bench.sweep_deck(bench.Point(point_environment(tmp_path)), swing_v, 3.4e9)


def test_run_passes_a_clean_deck(tmp_path):
    deck = tmp_path / "clean.sp"
    deck.write_text("clean\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    assert bench.run(deck) >= 0


def test_run_raises_on_a_failed_deck(tmp_path):
    deck = tmp_path / "failed.sp"
    deck.write_text((Path("tests/cases/speed_failed_deck.sp")).read_text())
    with pytest.raises(RuntimeError):
        bench.run(deck)


def fake_run(top_hz=3.5e9, swing_v=0.26, fail_on=None):
    """Stand-in for ngspice that writes what each deck would and records the decks it was given."""
    decks = []

    def run(deck):
        decks.append(deck.read_text())
        if deck.stem == fail_on:
            raise RuntimeError(f"ngspice failed on {deck}")
        if "osc_top.txt" in decks[-1]:
            write_wrdata(deck.parent / "osc_top.txt", oscillator(top_hz))
            write_wrdata(deck.parent / "osc_low.txt", oscillator(2.5e9, swing_v, swing_v + 0.01))
        else:
            data = sweep(f_osc_hz=top_hz)
            data["v(vamp)"] = np.full_like(data["time"], float(re.search(r"^Vamp vamp 0 (\S+)$", decks[-1], re.MULTILINE)[1]))
            write_wrdata(deck.parent / "speed.txt", data)
        return 1.0

    return run, decks


def test_bench_passes_the_swing_to_the_sweep(tmp_path, monkeypatch, capsys):
    for name, value in point_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    run, decks = fake_run(top_hz=3.4e9, swing_v=0.26)
    monkeypatch.setattr(bench, "run", run)
    assert bench.main() == 0
    assert len(decks) == 2
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f_osc_max_ghz"]) == pytest.approx(3.4, rel=1e-3)
    assert float(printed["osc_swing_v"]) == pytest.approx(0.26, rel=0.01)
    assert "margin_pct" in printed and "cpu_s_sweep" in printed


@pytest.mark.parametrize("fail_on", ["speed_oscillator", "speed_sweep"])
def test_bench_fails_with_either_run(tmp_path, monkeypatch, capsys, fail_on):
    for name, value in point_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    run, _ = fake_run(fail_on=fail_on)
    monkeypatch.setattr(bench, "run", run)
    assert bench.main() == 1
    assert "=" not in capsys.readouterr().out


def test_bench_fails_outside_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main() == 1
    assert "=" not in capsys.readouterr().out
