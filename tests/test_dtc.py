import numpy as np
import pytest

from meas import dtc
from meas.edges import read_wrdata

PERIOD = 10e-9
STEP = 1e-12


def square(t, edges, width, high):
    """Rectangular pulses with 20 ps linear edges starting at each time in edges."""
    y = np.zeros_like(t)
    for start in edges:
        y = np.maximum(y, high * np.clip((t - start) / 20e-12, 0, 1) * np.clip((start + width - t) / 20e-12, 0, 1))
    return y


def bench_waves(delay_s, lead=2):
    starts = 2e-9 + PERIOD * np.arange(lead + len(delay_s))
    delays = np.concatenate([np.full(lead, delay_s[0]), delay_s])
    t = np.arange(0, starts[-1] + PERIOD, STEP)
    refclk = square(t, starts, 5e-9, 1.5)
    out = square(t, starts + delays, 3e-9, 1.5)
    return t, refclk, out, np.full_like(t, 1.5)


def binary(unit_ps, weights):
    codes = np.arange(64)
    bits = (codes[:, None] >> np.arange(6)) & 1
    return 200e-12 + unit_ps * 1e-12 * bits @ np.asarray(weights, dtype=float)


def test_linear_line():
    delay = binary(5.0, [1, 2, 4, 8, 16, 32])
    measured = dtc.delays(*bench_waves(delay))
    assert np.allclose(measured, delay, atol=0.05e-12)
    result = dtc.figures(measured)
    assert result["range_ps"] == pytest.approx(315, abs=0.1)
    assert result["step_max_ps"] == pytest.approx(5, abs=0.05)
    assert result["step_min_ps"] == pytest.approx(5, abs=0.05)
    assert result["delay0_ps"] == pytest.approx(200, abs=0.05)


def test_msb_on_smallest_capacitor():
    # MSB and LSB capacitors swapped: the steps jump and turn negative
    result = dtc.figures(binary(5.0, [32, 2, 4, 8, 16, 1]))
    assert result["step_max_ps"] == pytest.approx(160, abs=0.1)
    assert result["step_min_ps"] < 0
    assert result["range_ps"] == pytest.approx(315, abs=0.1)


@pytest.mark.parametrize("where", [10, 50])
def test_worst_step_either_end(where):
    delay = binary(5.0, [1, 2, 4, 8, 16, 32])
    delay[where:] += 3e-12
    result = dtc.figures(delay)
    assert result["step_max_ps"] == pytest.approx(8, abs=0.01)
    delay = binary(5.0, [1, 2, 4, 8, 16, 32])
    delay[where:] -= 3e-12
    result = dtc.figures(delay)
    assert result["step_min_ps"] == pytest.approx(2, abs=0.01)


def test_falling_output_edge_is_not_taken():
    delay = binary(5.0, [1, 2, 4, 8, 16, 32])
    t, refclk, out, supply = bench_waves(delay)
    # inverted output: its rising edges come 3 ns after the wanted ones
    measured = dtc.delays(t, refclk, 1.5 - out, supply)
    assert np.all(measured > 3e-9)


def test_too_few_edges():
    delay = binary(5.0, [1, 2, 4, 8, 16, 32])[:40]
    with pytest.raises(ValueError):
        dtc.delays(*bench_waves(delay, lead=0))


def test_missing_output_edge():
    delay = binary(5.0, [1, 2, 4, 8, 16, 32])
    t, refclk, out, supply = bench_waves(delay)
    out[t > t[-1] - 9.9e-9] = 0
    with pytest.raises(ValueError):
        dtc.delays(t, refclk, out, supply)


def test_wrong_count():
    with pytest.raises(ValueError):
        dtc.figures(np.zeros(63))


def test_garbled_and_missing_files(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata("tests/cases/dtc_wave_garbled.txt")
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "dtc_wave.txt")
