import numpy as np
import pytest

from meas.edges import crossings, frequency, read_wrdata

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def sine(frequency_hz, phase_s=0.0, cycles=10, points=400):
    t = np.linspace(0, cycles / frequency_hz, cycles * points + 1)
    return t, np.sin(2 * np.pi * frequency_hz * (t - phase_s))


def test_rising_crossings_of_a_sine():
    t, y = sine(1e9, phase_s=100e-12)
    times = crossings(t, y, 0.0, "rise")
    assert times[0] == pytest.approx(100e-12, abs=0.05e-12)
    assert np.diff(times) == pytest.approx(np.full(len(times) - 1, 1e-9), abs=0.01e-12)


def test_falling_crossings_are_half_a_period_later():
    t, y = sine(1e9, phase_s=100e-12)
    rising = crossings(t, y, 0.0, "rise")
    falling = crossings(t, y, 0.0, "fall")
    assert falling[0] - rising[0] == pytest.approx(0.5e-9, abs=0.05e-12)


def test_level_moves_the_crossing():
    t = np.array([0.0, 1.0])
    y = np.array([0.0, 2.0])
    assert crossings(t, y, 0.5, "rise")[0] == pytest.approx(0.25)
    assert len(crossings(t, y, 0.5, "fall")) == 0


def test_frequency_of_a_known_sine():
    t, y = sine(3.2e9, cycles=40)
    assert frequency(t, y, 0.0) == pytest.approx(3.2e9, rel=1e-6)


def test_frequency_skips_the_start():
    t1, y1 = sine(1e9, cycles=10)
    t2, y2 = sine(2e9, cycles=40)
    t = np.concatenate([t1, t1[-1] + t2[1:]])
    y = np.concatenate([y1, y2[1:]])
    assert frequency(t, y, 0.0, skip_s=t1[-1] + 1e-12) == pytest.approx(2e9, rel=1e-4)


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        frequency(t, np.zeros_like(t), 0.5)


def test_bad_edge_name():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_read_wrdata_case():
    columns = read_wrdata(CASES / "edges_wrdata.txt")
    assert list(columns) == ["time", "v(a)", "v(b)"]
    assert columns["v(b)"][2] == pytest.approx(-0.25)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 abc\n")
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_read_wrdata_short_row(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-12 3\n")
    with pytest.raises(ValueError):
        read_wrdata(path)


def chattering_sine():
    t, y = sine(1e9, cycles=10)
    # a small wiggle through zero just after every rising crossing
    for start in crossings(t, y, 0.0, "rise"):
        near = (t > start + 10e-12) & (t < start + 20e-12)
        y[near] = -0.01
    return t, y


def test_hysteresis_drops_chatter():
    t, y = chattering_sine()
    assert len(crossings(t, y, 0.0, "rise")) > 15
    clean = crossings(t, y, 0.0, "rise", hysteresis=0.1)
    assert np.diff(clean) == pytest.approx(np.full(len(clean) - 1, 1e-9), abs=0.01e-12)
    assert frequency(t, y, 0.0, hysteresis=0.1) == pytest.approx(1e9, rel=1e-4)


def test_hysteresis_on_falling_edges():
    t, y = chattering_sine()
    falling = crossings(t, -y, 0.0, "fall", hysteresis=0.1)
    assert np.diff(falling) == pytest.approx(np.full(len(falling) - 1, 1e-9), abs=0.01e-12)
