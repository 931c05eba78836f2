import numpy as np
import pytest

from meas import output

CASES = __import__("pathlib").Path(__file__).parent / "cases"
PERIOD = 312.5e-12


def clock(t, duty=0.5, low=0.0, high=1.5, edge=40e-12, period=PERIOD):
    """Trapezoid that crosses its midpoint exactly duty * period after each rising crossing."""
    phase = np.mod(t, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


def run(duty=0.5, low=0.0, high=1.5, vreg=1.5, current=1.8e-3, band=9, stop=20e-9, period=PERIOD):
    t = np.arange(0.0, stop, 1e-12)
    data = {
        "time": t,
        "v(clk_out)": clock(t, duty, low, high, period=period),
        "v(vreg)": np.full_like(t, vreg),
        "i_outbuf": np.full_like(t, current),
    }
    for k in range(4):
        data[f"v(band{k})"] = np.full_like(t, 1.8 * ((band >> k) & 1))
    return data


def test_known_duty_swing_frequency_current():
    figures = output.figures(run(duty=0.47, low=0.075, high=1.425, current=1.8e-3, band=9))
    assert figures["duty_pct"] == pytest.approx(47.0, abs=0.05)
    assert figures["duty_error_pct"] == pytest.approx(3.0, abs=0.05)
    assert figures["swing_pct"] == pytest.approx(90.0, abs=0.1)
    assert figures["frequency_ghz"] == pytest.approx(3.2, rel=1e-4)
    assert figures["current_ma"] == pytest.approx(1.8, rel=1e-4)
    assert figures["band"] == 9


def test_swing_is_a_share_of_vreg():
    figures = output.figures(run(low=0.3625, high=1.0875, vreg=1.45))
    assert figures["swing_pct"] == pytest.approx(50.0, abs=0.1)


def test_short_high_phase_is_not_read_as_long():
    figures = output.figures(run(duty=0.4))
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.05)
    assert figures["duty_error_pct"] == pytest.approx(10.0, abs=0.05)


def test_long_high_phase():
    figures = output.figures(run(duty=0.56))
    assert figures["duty_pct"] == pytest.approx(56.0, abs=0.05)
    assert figures["duty_error_pct"] == pytest.approx(6.0, abs=0.05)


@pytest.mark.parametrize("weak_at", [13e-9, 19e-9])
def test_smallest_cycle_swing_wins_in_either_place(weak_at):
    data = run()
    t = data["time"]
    cycle = (t >= weak_at) & (t < weak_at + PERIOD)
    data["v(clk_out)"][cycle] = np.minimum(data["v(clk_out)"][cycle], 1.2)
    assert output.figures(data)["swing_pct"] == pytest.approx(80.0, abs=0.1)


def test_current_is_the_mean_over_whole_cycles():
    data = run(current=0.0)
    t = data["time"]
    # 3 mA in the first 100 ps of every cycle, 0 otherwise: 0.96 mA on average
    data["i_outbuf"] = np.where(np.mod(t, PERIOD) < 100e-12, 3e-3, 0.0)
    assert output.figures(data)["current_ma"] == pytest.approx(0.96, rel=0.01)


def test_current_ignores_the_settling_part():
    data = run(current=1.2e-3)
    data["i_outbuf"][data["time"] < 11e-9] = 5e-3
    assert output.figures(data)["current_ma"] == pytest.approx(1.2, rel=1e-3)


@pytest.mark.parametrize("current", [-1.2e-3, 0.0])
def test_supply_current_with_wrong_sign_raises(current):
    with pytest.raises(ValueError):
        output.figures(run(current=current))


def test_missing_vector_raises():
    data = run()
    del data["i_outbuf"]
    with pytest.raises(ValueError):
        output.figures(data)


def test_flat_output_raises():
    data = run()
    data["v(clk_out)"][:] = 1.45
    with pytest.raises(ValueError):
        output.figures(data)


def test_too_few_cycles_raises():
    with pytest.raises(ValueError):
        output.figures(run(stop=14e-9))


def test_extra_edge_in_a_cycle_raises():
    data = run()
    t = data["time"]
    glitch = (t >= 15e-9 + 60e-12) & (t < 15e-9 + 80e-12)
    data["v(clk_out)"][glitch] = 0.0
    with pytest.raises(ValueError):
        output.figures(data)


def test_garbled_file_raises():
    with pytest.raises(ValueError):
        output.read_wrdata(CASES / "output_garbled.dat")


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        output.read_wrdata(tmp_path / "output.dat")


def test_main_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        output.main()
