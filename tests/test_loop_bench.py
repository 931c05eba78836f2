import math
from types import SimpleNamespace

import numpy as np
import pytest

from benches.loop import SELECTED_SIGN, SWITCH_GATE, injection_figures

REFERENCE_HZ = 100e6
TANK_HZ = 32 * REFERENCE_HZ
PATH_DELAY_S = 400e-12
CYCLES = 14


def loop_wave(pulse_offset_s, crossing_sign=-1, first_offset_s=None):
    """A tank at exactly 32 fref, a sine reference and one 40 ps low pulse a cycle on the switch gate.

    Each pulse is centred pulse_offset_s before a crossing of crossing_sign; SELPULSE marks the falling crossing
    nearest each reference crossing.
    """
    t = np.arange(0, CYCLES / REFERENCE_HZ, 1e-12)
    phase = 2 * math.pi * TANK_HZ * t
    # falling crossings of sin(phase) at (k + 0.5) / TANK_HZ, rising ones at k / TANK_HZ
    first = 0.5 if crossing_sign < 0 else 0.0
    gate = np.full_like(t, 1.5)
    selects = []
    for cycle in range(1, CYCLES - 1):
        falling = (32 * cycle + 0.5) / TANK_HZ
        selects.append(falling + PATH_DELAY_S)
        offset = first_offset_s if first_offset_s is not None and cycle == 1 else pulse_offset_s
        centre = (32 * cycle + first) / TANK_HZ - offset
        gate[np.abs(t - centre) < 20e-12] = 0.0
    wave = {
        "time": t,
        SWITCH_GATE: gate,
        "v(xtop.tp)": 1.5 + 0.25 * np.sin(phase),
        "v(xtop.tn)": 1.5 - 0.25 * np.sin(phase),
        "v(xtop.ref_s)": 0.75 + 0.35 * np.sin(2 * math.pi * REFERENCE_HZ * t),
    }
    return wave, np.array(selects)


def printed(text, name):
    return float(text.split(f"{name} = ")[1].split()[0])


def figures(wave, selects):
    corner = SimpleNamespace(vreg=1.5)
    parameters = {"select_delay_s": PATH_DELAY_S, "vcm_v": 0.75, "kvco_hz_v": 75e6, "kvco_quadratic_hz_v2": 0.0,
                  "band_hz_8": 3.2e9}
    presets = {"vctrl": 0.75, "band": 8}
    return injection_figures(corner, wave, selects, 5e-9, parameters, {"band": 8}, presets, REFERENCE_HZ, 2e-12)


def test_the_selected_sign_is_falling():
    assert SELECTED_SIGN == -1


def test_pulse_on_the_selected_crossing_passes(capsys):
    failures = figures(*loop_wave(3e-12))
    text = capsys.readouterr().out
    assert failures == []
    assert printed(text, "injection_offset_ps") == pytest.approx(3.0, abs=0.6)
    assert printed(text, "pulses_on_selected_sign") == 10
    assert printed(text, "timing_offset_direct_ps") == pytest.approx(1.0, abs=0.6)


def test_pulse_on_the_other_crossing_fails(capsys):
    # the pulse sits on the rising crossing half a tank period before the one SELPULSE marks
    failures = figures(*loop_wave(3e-12, crossing_sign=+1))
    assert any("other sign" in failure for failure in failures)
    assert any("do not stay near" in failure for failure in failures)


def test_pulse_on_the_other_crossing_within_reach_fails(capsys):
    # 120 ps before the selected crossing the nearest crossing is the rising one, 36 ps after the pulse
    failures = figures(*loop_wave(120e-12))
    assert any("other sign" in failure for failure in failures)
    assert any("capture range" in failure for failure in failures)


def test_first_pulse_outside_the_capture_range_fails(capsys):
    failures = figures(*loop_wave(3e-12, first_offset_s=-90e-12))
    assert len(failures) == 1 and "capture range" in failures[0]
    assert printed(capsys.readouterr().out, "first_pulse_offset_ps") == pytest.approx(-90.0, abs=0.6)
