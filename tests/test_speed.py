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


def tank_phase(t):
    late = np.clip(t - speed.HOLD_END_S, 0, None)
    return speed.F_START_HZ * t + 0.5 * speed.RATE_HZ_PER_S * late ** 2


def tank_frequency(t):
    return speed.F_START_HZ + speed.RATE_HZ_PER_S * np.clip(t - speed.HOLD_END_S, 0, None)


def pulse_train(t, starts, stops, high=VREG):
    wave = np.zeros_like(t)
    for begin, end in zip(starts, stops):
        wave[(t >= begin) & (t < end)] = high
    return wave


def sweep(stop_s=90e-9, ck_delay_s=100e-12, ck_duty=0.5, ck_low=0.0, ck_high=VREG, sel_delay_s=30e-12,
          fail_above_hz=None, miscount_above_hz=None, div_delay_s=0.0, phase_fail_above_hz=None,
          runt_near_hz=None, late_fall_near_hz=None, late_fall_s=0.0):
    """Bench vectors of an ideal clock path, with the failures asked for."""
    t = np.arange(0, stop_s, STEP)
    phase = tank_phase(t)
    ck_phase = tank_phase(t - ck_delay_s)
    ck = np.where(np.mod(ck_phase, 1.0) < ck_duty, ck_high, ck_low)
    ck[t < ck_delay_s] = ck_low
    count = np.floor(ck_phase)
    if miscount_above_hz is not None:
        # one extra divider count from the first cycle above the limit
        count = count + (tank_frequency(t - ck_delay_s) > miscount_above_hz)
    div = np.where((count // 16) % 2 == 1, VREG, 0.0)
    ripple = int(round(div_delay_s / STEP))
    if ripple:
        div = np.concatenate([np.zeros(ripple), div[:-ripple]])

    ck_rises = crossings(t, ck, VREG / 2, "rise")
    ck_falls = crossings(t, ck, VREG / 2, "fall")

    def gated(edges):
        """The ck high phase starting at the third ck rise after each edge, delayed by sel_delay_s."""
        starts, stops = [], []
        for edge in edges:
            later = ck_rises[ck_rises > edge]
            if len(later) < 3:
                break
            rise = later[2]
            fall = ck_falls[ck_falls > rise]
            if not len(fall):
                break
            starts.append(rise + sel_delay_s)
            stops.append(fall[0] + sel_delay_s)
        return np.array(starts), np.array(stops)

    starts, stops = gated(crossings(t, div, VREG / 2, "rise"))
    keep = np.ones(len(starts), dtype=bool) if fail_above_hz is None else tank_frequency(starts) <= fail_above_hz
    selpulse = pulse_train(t, starts[keep], stops[keep])
    if runt_near_hz is not None:
        # one pulse that reaches only 60% of vreg
        k = int(np.argmin(np.abs(tank_frequency(starts) - runt_near_hz)))
        inside = (t >= starts[k]) & (t < stops[k])
        selpulse[inside] = 0.6 * VREG

    slipped = (phase + 3 * t / 180e-9) / speed.PHASE_RATIO
    divp = np.where(np.mod(slipped, 1.0) >= 0.5, VREG, 0.0)
    starts, stops = gated(crossings(t, divp, VREG / 2, "rise"))
    if late_fall_near_hz is not None:
        k = int(np.argmin(np.abs(tank_frequency(starts) - late_fall_near_hz)))
        stops[k] += late_fall_s
    keep = np.ones(len(starts), dtype=bool) if phase_fail_above_hz is None else tank_frequency(starts) <= phase_fail_above_hz
    selp = pulse_train(t, starts[keep], stops[keep])

    return {
        "time": t,
        "v(p)": VREG + 0.4 * np.sin(2 * np.pi * phase),
        "v(n)": VREG - 0.4 * np.sin(2 * np.pi * phase),
        "v(ck)": ck,
        "v(div)": div,
        "v(selpulse)": selpulse,
        "v(divp)": divp,
        "v(selp)": selp,
        "v(vtb)": np.full_like(t, VREG),
        "v(vamp)": np.full_like(t, SWING),
        "i(vtb)": np.full_like(t, -0.8e-3),
        "i(vdiv)": np.full_like(t, -0.1e-3),
        "i(vcsl)": np.full_like(t, -0.05e-3),
    }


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


def test_clean_sweep_works_to_the_end():
    result = figures(sweep())
    # the last whole divider period ends below 3.68 GHz at 90 ns
    assert 3.55 < result["f_max_ghz"] < 3.68
    assert result["f_max_ghz"] == min(result["f_max_path_ghz"], result["f_max_phase_ghz"])


def test_max_frequency_stops_at_missing_pulse():
    result = figures(sweep(fail_above_hz=3.3e9))
    # periods climb about 85 MHz each near 3.3 GHz
    assert 3.2 < result["f_max_path_ghz"] < 3.3
    assert result["f_max_ghz"] == result["f_max_path_ghz"]
    assert result["margin_pct"] == pytest.approx(100 * (result["f_max_ghz"] / 3.5 - 1))


def test_max_frequency_stops_at_miscount():
    result = figures(sweep(miscount_above_hz=3.3e9))
    assert 3.15 < result["f_max_path_ghz"] < 3.31


def test_divider_delay_over_many_cycles_is_not_a_miscount():
    # 1.5 ns of ripple delay grows from 4.2 to 5.2 tank cycles across the sweep
    clean = figures(sweep())["f_max_path_ghz"]
    rippled = figures(sweep(div_delay_s=1.5e-9))["f_max_path_ghz"]
    assert rippled > clean - 0.1


def test_runt_counts_as_missing():
    result = figures(sweep(runt_near_hz=3.25e9))
    assert 3.1 < result["f_max_path_ghz"] < 3.25


def test_phase_copy_failure_sets_f_max():
    result = figures(sweep(phase_fail_above_hz=3.3e9))
    assert 3.25 < result["f_max_phase_ghz"] < 3.3
    assert result["f_max_path_ghz"] > 3.35
    assert result["f_max_ghz"] == result["f_max_phase_ghz"]


@pytest.mark.parametrize("path_hz, phase_hz", [(3.2e9, 3.35e9), (3.35e9, 3.2e9)])
def test_f_max_is_the_lower_of_path_and_phase(path_hz, phase_hz):
    result = figures(sweep(fail_above_hz=path_hz, phase_fail_above_hz=phase_hz))
    assert result["f_max_ghz"] < 3.21
    assert result["f_max_ghz"] == min(result["f_max_path_ghz"], result["f_max_phase_ghz"])
    assert max(result["f_max_path_ghz"], result["f_max_phase_ghz"]) > 3.25


def test_later_failure_gives_higher_frequency():
    low = figures(sweep(fail_above_hz=3.2e9))["f_max_ghz"]
    high = figures(sweep(fail_above_hz=3.4e9))["f_max_ghz"]
    assert high > low + 0.15


def test_delays_duty_and_currents():
    # with a 40% duty cycle ck falls 0.1 period (31 ps at 3.2 GHz) ahead of a half-period
    result = figures(sweep(ck_delay_s=100e-12, ck_duty=0.4, sel_delay_s=30e-12))
    assert result["ck_delay_ps"] == pytest.approx(100, abs=3)
    assert result["selpulse_delay_ps"] == pytest.approx(100 - 31 + 30, abs=4)
    assert result["ck_duty_pct"] == pytest.approx(40, abs=1)
    assert result["ck_swing_pct"] == pytest.approx(100)
    assert result["i_tank_buffer_ma"] == pytest.approx(0.8)
    assert result["i_div32_ma"] == pytest.approx(0.1)
    assert result["i_csl_ma"] == pytest.approx(0.05)


def test_longer_delay_reads_longer():
    short = figures(sweep(ck_delay_s=60e-12))["ck_delay_ps"]
    long = figures(sweep(ck_delay_s=140e-12))["ck_delay_ps"]
    assert long - short == pytest.approx(80, abs=4)


def test_short_swing_reads_short():
    result = figures(sweep(ck_low=0.2, ck_high=1.3))
    assert result["ck_swing_pct"] == pytest.approx(100 * 1.1 / VREG)


def test_fixed_selpulse_delay_has_no_spread():
    assert figures(sweep())["selpulse_spread_ps"] == pytest.approx(0, abs=2)


def test_one_late_fall_sets_the_spread():
    result = figures(sweep(late_fall_near_hz=3.1e9, late_fall_s=30e-12))
    assert result["selpulse_spread_ps"] == pytest.approx(30, abs=3)


def test_margin_sign():
    assert speed.margin_pct(3.675e9, 3.5e9) == pytest.approx(5.0)
    assert speed.margin_pct(3.325e9, 3.5e9) == pytest.approx(-5.0)
    with pytest.raises(ValueError):
        speed.margin_pct(0.0, 3.5e9)
    with pytest.raises(ValueError):
        speed.margin_pct(3.5e9, 0.0)


def test_margin_follows_the_oscillator():
    data = sweep(fail_above_hz=3.3e9)
    slow = figures(data, f_osc_max_hz=3.1e9)
    fast = figures(data, f_osc_max_hz=3.6e9)
    assert slow["f_osc_max_ghz"] == pytest.approx(3.1)
    assert slow["margin_pct"] == pytest.approx(100 * (slow["f_max_ghz"] / 3.1 - 1))
    assert fast["margin_pct"] < 0 < slow["margin_pct"]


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
        speed.oscillator_frequency(oscillator(stop_s=8e-9))


def test_stand_in_swing_must_match_the_oscillator():
    assert figures(sweep(), osc_swing_v=SWING)["osc_swing_v"] == SWING
    with pytest.raises(ValueError):
        figures(sweep(), osc_swing_v=0.4)
    with pytest.raises(ValueError):
        figures(sweep(), osc_swing_v=0.2)


def test_first_period_failing_raises():
    with pytest.raises(ValueError):
        figures(sweep(fail_above_hz=2.7e9))


def test_first_phase_period_failing_raises():
    with pytest.raises(ValueError):
        figures(sweep(phase_fail_above_hz=2.7e9))


def test_max_working_frequency_order():
    good = (0, 1, 32, 1, 3.3e9)
    better = (1, 2, 32, 1, 3.4e9)
    bad = (2, 3, 33, 1, 3.5e9)
    assert speed.max_working_frequency([good, better, bad]) == 3.4e9
    assert speed.max_working_frequency([good, bad, better]) == 3.3e9
    with pytest.raises(ValueError):
        speed.max_working_frequency([])


@pytest.mark.parametrize("name", ["v(selpulse)", "v(selp)", "v(divp)", "v(vtb)", "i(vcsl)"])
def test_missing_vector_raises(name):
    data = sweep()
    del data[name]
    with pytest.raises(KeyError):
        figures(data)


@pytest.mark.parametrize("name", ["v(div)", "v(divp)"])
def test_flat_divider_raises(name):
    data = sweep()
    data[name] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        figures(data)


def test_run_ending_before_the_read_point_raises():
    with pytest.raises(ValueError):
        figures(sweep(stop_s=26e-9))


def test_garbled_file_raises():
    with pytest.raises(ValueError):
        read_wrdata("tests/cases/speed_garbled.txt")


def write_wrdata(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def test_no_pulse_near_the_read_point_leaves_out_only_the_selpulse_delay():
    result = figures(sweep(fail_above_hz=3.15e9, phase_fail_above_hz=3.15e9))
    assert "selpulse_delay_ps" not in result
    assert 3.0 < result["f_max_ghz"] < 3.16
    assert result["ck_delay_ps"] == pytest.approx(100, abs=3)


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
    for deck in (bench.oscillator_deck(point), bench.sweep_deck(point, 0.26)):
        assert deck.index(".include") > 0
        assert float(last_setting(deck, r"\.temp (\S+)")) == -40
        assert float(last_setting(deck, r"vreg=(\S+)")) == 1.55
        assert float(last_setting(deck, r"vdd=(\S+)")) == 1.71
        assert deck.index(str(point.header)) < deck.rindex(".temp")


def test_only_the_oscillator_deck_holds_the_oscillator(tmp_path):
    point = bench.Point(point_environment(tmp_path))
    oscillator_deck = bench.oscillator_deck(point)
    sweep_deck = bench.sweep_deck(point, 0.26)
    assert " vco" in oscillator_deck and "osc_top.txt" in oscillator_deck and "osc_low.txt" in oscillator_deck
    for cell in (" vco", " coil", " injector", " bias", " loop_filter"):
        assert cell not in sweep_deck
    assert " div32" in sweep_deck and " csl" in sweep_deck


def test_sweep_deck_takes_the_swing(tmp_path):
    point = bench.Point(point_environment(tmp_path))
    deck = bench.sweep_deck(point, 0.2573)
    assert re.search(r"^Vamp vamp 0 0\.2573$", deck, re.MULTILINE)


@pytest.mark.parametrize("swing_v", [0.0, -0.26, float("nan")])
def test_sweep_deck_refuses_a_dead_oscillator(tmp_path, swing_v):
    with pytest.raises(ValueError):
        bench.sweep_deck(bench.Point(point_environment(tmp_path)), swing_v)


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
            data = sweep()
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
