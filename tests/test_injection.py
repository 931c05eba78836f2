import numpy as np
import pytest

from meas import injection

F0 = 3.2e9
PERIOD = 1 / F0
REFERENCE = 10e-9
VREG = 1.5
STEP = 0.25e-12


def tank(stop=40e-9, shift=0.0, shift_at=None, noise=0.0, seed=1):
    """0.8 V sine at 3.2 GHz rising through zero at every n / F0, moved shift later after shift_at."""
    t = np.arange(0.0, stop, STEP)
    delay = np.zeros_like(t) if shift_at is None else np.where(t > shift_at, shift, 0.0)
    wave = 0.8 * np.sin(2 * np.pi * F0 * (t - delay))
    if noise:
        wave += np.random.default_rng(seed).normal(0.0, noise, t.size)
    return t, wave


def gate(t, centres, width=40e-12, edge=10e-12):
    """PMOS switch gate at VREG, pulled to ground for `width` at half swing around each centre."""
    level = np.full_like(t, VREG)
    for centre in centres:
        level = np.minimum(level, VREG * np.clip((abs(t - centre) - width / 2) / edge + 0.5, 0.0, 1.0))
    return level


def test_pulse_centres_known():
    t = np.arange(0.0, 30e-9, STEP)
    centres = [1.2345e-9 + k * REFERENCE for k in range(3)]
    found = injection.pulse_centres(t, gate(t, centres), VREG / 2)
    assert found == pytest.approx(centres, abs=0.01e-12)


def test_pulse_centres_of_an_asymmetric_pulse():
    # fall at 1.0 ns and rise at 1.06 ns at half swing: centre 1.03 ns
    t = np.arange(0.0, 3e-9, STEP)
    level = np.where((t > 1e-9) & (t < 1.06e-9), 0.0, VREG)
    assert injection.pulse_centres(t, level, VREG / 2) == pytest.approx([1.03e-9], abs=0.3e-12)


def test_pulse_centres_drop_cut_pulses():
    t = np.arange(0.0, 30e-9, STEP)
    # cut at the start, whole, cut at the end
    level = gate(t, [0.0, 12e-9, 30e-9 - 5e-12])
    assert injection.pulse_centres(t, level, VREG / 2) == pytest.approx([12e-9], abs=0.01e-12)


def test_pulse_centres_without_pulse_raise():
    t = np.arange(0.0, 3e-9, STEP)
    with pytest.raises(ValueError):
        injection.pulse_centres(t, np.full_like(t, VREG), VREG / 2)


@pytest.mark.parametrize("bad", ["empty", "nan", "order", "missing", "length"])
def test_pulse_centres_bad_input_raises(bad):
    t = np.arange(0.0, 3e-9, STEP)
    level = gate(t, [1e-9])
    if bad == "empty":
        t, level = [], []
    elif bad == "nan":
        level[100] = np.nan
    elif bad == "order":
        t[[10, 11]] = t[[11, 10]]
    elif bad == "missing":
        level = None
    else:
        level = level[:-1]
    with pytest.raises(ValueError):
        injection.pulse_centres(t, level, VREG / 2)


def test_tank_crossings_known():
    t, wave = tank(stop=5e-9)
    rising, falling = injection.tank_crossings(t, wave)
    assert rising == pytest.approx(np.arange(1, 16) * PERIOD, abs=0.01e-12)
    assert falling == pytest.approx((np.arange(0, 16) + 0.5) * PERIOD, abs=0.01e-12)


def test_tank_crossings_not_doubled_by_noise():
    t, wave = tank(stop=4.9e-9, noise=0.01)
    bare = injection.tank_crossings(t, wave, hysteresis=0.0)
    rising, falling = injection.tank_crossings(t, wave)
    assert len(bare[0]) > 15
    assert len(rising) == 15
    assert len(falling) == 16
    assert rising == pytest.approx(np.arange(1, 16) * PERIOD, abs=1.5e-12)


def test_tank_crossings_of_a_still_tank_raise():
    t = np.arange(0.0, 1e-9, STEP)
    with pytest.raises(ValueError):
        injection.tank_crossings(t, np.full_like(t, 0.01))


def test_selected_crossings_pick_the_sign_given():
    t, wave = tank()
    rising, falling = injection.tank_crossings(t, wave)
    # SELPULSE 277 ps after falling crossings 20.5 and 52.5, the delay known as 240 ps
    falls = np.array([20.5, 52.5]) * PERIOD + 277e-12
    assert injection.selected_crossings(falls, falling, 240e-12) == pytest.approx(
        np.array([20.5, 52.5]) * PERIOD, abs=0.01e-12)
    # and after rising crossings 20 and 52, with the delay known as 320 ps
    falls = np.array([20, 52]) * PERIOD + 277e-12
    assert injection.selected_crossings(falls, rising, 320e-12) == pytest.approx(
        np.array([20, 52]) * PERIOD, abs=0.01e-12)


def test_selected_crossings_wrong_delay_raises():
    t, wave = tank()
    rising, _ = injection.tank_crossings(t, wave)
    falls = np.array([20.5]) * PERIOD + 277e-12
    with pytest.raises(ValueError, match="path delay"):
        injection.selected_crossings(falls, rising, 277e-12)
    with pytest.raises(ValueError):
        injection.selected_crossings([], rising, 277e-12)
    with pytest.raises(ValueError):
        injection.selected_crossings(falls, rising, None)


def test_injection_offsets_signs():
    selected = np.array([10, 42, 74]) * PERIOD
    centres = selected + np.array([-8e-12, 3e-12, 0.0])
    assert injection.injection_offsets(centres, selected) == pytest.approx([8e-12, -3e-12, 0.0], abs=1e-18)


def test_injection_offsets_cycle_without_crossing_raises():
    selected = np.array([10, 42, 74]) * PERIOD
    centres = np.array([10, 42 + 0.6, 74]) * PERIOD
    with pytest.raises(ValueError, match="cycle 1"):
        injection.injection_offsets(centres, selected)


def test_injection_offsets_missing_input_raises():
    with pytest.raises(ValueError):
        injection.injection_offsets(None, [1e-9])
    with pytest.raises(ValueError):
        injection.injection_offsets([1e-9, np.inf], [1e-9])


def locked_pulses(offset, cycles=12):
    """Pulse centres `offset` after rising crossing 10 of every reference cycle (32 tank periods)."""
    return np.array([(10 + 32 * k) * PERIOD + offset for k in range(cycles)])


def test_held_sign_on_the_selected_crossing():
    t, wave = tank(stop=130e-9)
    rising, falling = injection.tank_crossings(t, wave)
    signs, held = injection.held_sign(locked_pulses(23e-12), rising, falling, 1)
    assert np.all(signs == 1)
    assert held


def test_held_sign_of_the_other_crossing_fails():
    # pulses 23 ps after the rising crossing while SELPULSE marks the falling one
    t, wave = tank(stop=130e-9)
    rising, falling = injection.tank_crossings(t, wave)
    signs, held = injection.held_sign(locked_pulses(23e-12), rising, falling, -1)
    assert np.all(signs == 1)
    assert not held
    signs, held = injection.held_sign(locked_pulses(PERIOD / 2 - 10e-12), rising, falling, -1)
    assert np.all(signs == -1)
    assert held


def test_held_sign_looks_at_the_last_ten_cycles():
    # two early pulses on the falling crossing, then ten on the rising one: held; and the reverse
    t, wave = tank(stop=130e-9)
    rising, falling = injection.tank_crossings(t, wave)
    pulses = locked_pulses(5e-12)
    early = pulses.copy()
    early[:2] += PERIOD / 2
    assert injection.held_sign(early, rising, falling, 1)[1]
    late = pulses.copy()
    late[2:] += PERIOD / 2
    assert not injection.held_sign(late, rising, falling, 1)[1]


def test_held_sign_tie_fails_and_short_run_raises():
    t, wave = tank(stop=130e-9)
    rising, falling = injection.tank_crossings(t, wave)
    pulses = locked_pulses(5e-12)
    pulses[-5:] += PERIOD / 2
    assert not injection.held_sign(pulses, rising, falling, 1)[1]
    with pytest.raises(ValueError):
        injection.held_sign(pulses[:9], rising, falling, 1)
    with pytest.raises(ValueError):
        injection.held_sign(pulses, rising, falling, 0)


def test_captured_quarter_period():
    assert injection.captured(-70e-12, PERIOD)
    assert injection.captured(70e-12, PERIOD)
    assert not injection.captured(-85e-12, PERIOD)
    assert not injection.captured(85e-12, PERIOD)
    with pytest.raises(ValueError):
        injection.captured(np.nan, PERIOD)
    with pytest.raises(ValueError):
        injection.captured(10e-12, 0.0)
    with pytest.raises(ValueError):
        injection.captured(None, PERIOD)


def kicked_tank(free_period, kick, pulses=4, settle=0.1e-9, disturbance=3e-12):
    """A tank running at free_period between pulses, each pulse moving its crossings kick later for good.

    The pulses come once a reference period, 10 ps before a rising crossing, so the tank is in lock when
    REFERENCE = 32 free_period + kick. A further shift that dies out with time constant settle follows each pulse.
    """
    first = 3 * free_period - 10e-12
    centres = first + REFERENCE * np.arange(pulses)
    t = np.arange(0.0, centres[-1] + 4 * free_period, STEP)
    delay = np.zeros_like(t)
    for centre in centres:
        after = t > centre
        delay[after] += kick + disturbance * np.exp(-(t[after] - centre) / settle)
    wave = 0.8 * np.sin(2 * np.pi * (t - delay) / free_period)
    rising, falling = injection.tank_crossings(t, wave)
    return np.sort(np.concatenate([rising, falling])), centres


@pytest.mark.parametrize("free_period, kick", [(REFERENCE / 32 + 6e-12 / 32, -6e-12),
                                               (REFERENCE / 32 - 4e-12 / 32, 4e-12)])
def test_kicks_from_the_free_running_period(free_period, kick):
    # a slow tank drifts later between pulses, so each pulse must pull it earlier, and a fast one the other way
    edges, centres = kicked_tank(free_period, kick)
    found = injection.kicks(edges, centres, REFERENCE, 32)
    assert found == pytest.approx([kick] * 3, abs=0.03e-12)


def test_kicks_keep_their_guard_from_the_disturbance():
    # 20 ps that take 0.3 ns to die out reach into the first guard period, and no further than 0.03 ps
    edges, centres = kicked_tank(REFERENCE / 32 + 5e-12 / 32, -5e-12, settle=0.08e-9, disturbance=20e-12)
    assert injection.kicks(edges, centres, REFERENCE, 32) == pytest.approx([-5e-12] * 3, abs=0.03e-12)


def test_kicks_out_of_lock_or_with_a_lost_crossing_raise():
    edges, centres = kicked_tank(REFERENCE / 32 + 6e-12 / 32, -6e-12)
    with pytest.raises(ValueError, match="not in lock"):
        injection.kicks(edges, centres, REFERENCE, 31)
    with pytest.raises(ValueError, match="not in lock"):
        injection.kicks(edges, centres[::2], REFERENCE, 32)
    middle = int(np.searchsorted(edges, centres[1])) + 30
    with pytest.raises(ValueError, match="missing or doubled"):
        injection.kicks(np.delete(edges, middle), centres, REFERENCE, 32)
    with pytest.raises(ValueError, match="missing or doubled"):
        injection.kicks(np.insert(edges, middle, edges[middle] - 20e-12), centres, REFERENCE, 32)


@pytest.mark.parametrize("change", ["nan", "order", "one pulse", "no period", "negative period", "text period",
                                    "fractional count", "short count", "no crossings"])
def test_kicks_garbled_input_raises(change):
    edges, centres = kicked_tank(REFERENCE / 32 + 6e-12 / 32, -6e-12)
    arguments = [edges, centres, REFERENCE, 32]
    if change == "nan":
        arguments[0] = np.where(np.arange(edges.size) == 40, np.nan, edges)
    elif change == "order":
        arguments[1] = centres[::-1]
    elif change == "one pulse":
        arguments[1] = centres[:1]
    elif change == "no period":
        arguments[2] = None
    elif change == "negative period":
        arguments[2] = -REFERENCE
    elif change == "text period":
        arguments[2] = "10 ns"
    elif change == "fractional count":
        arguments[3] = 32.5
    elif change == "short count":
        arguments[3] = 5
    else:
        arguments[0] = []
    with pytest.raises(ValueError):
        injection.kicks(*arguments)


def test_timing_offset_hand_value():
    # beta 0.45, K 0.095: D = 1.52 ps x (0.45 + 0.095 - 0.04275) / 0.095 = 8.036 ps
    assert injection.timing_offset(1.52e-12, -0.684e-12, 0.095) == pytest.approx(8.036e-12, abs=0.005e-12)
    assert injection.timing_offset(-1.52e-12, 0.684e-12, 0.095) == pytest.approx(-8.036e-12, abs=0.005e-12)
    # beta 1 leaves D = e / K
    assert injection.timing_offset(1e-12, -1e-12, 0.1) == pytest.approx(10e-12)


@pytest.mark.parametrize("e, kick, loop", [(1.5e-12, 0.5e-12, 0.1), (1.5e-12, -2e-12, 0.1), (0.0, 0.0, 0.1),
                                           (1.5e-12, -0.6e-12, 0.0), (1.5e-12, -0.6e-12, -0.1),
                                           (np.nan, -0.6e-12, 0.1), (None, -0.6e-12, 0.1),
                                           (1.5e-12, "garbled", 0.1)])
def test_timing_offset_outside_range_raises(e, kick, loop):
    with pytest.raises(ValueError):
        injection.timing_offset(e, kick, loop)


def test_found_offsets_use_the_crossings_before_the_pulse():
    # a 3.2 GHz tank whose crossings move 6 ps later from the pulse on; the pulse sits 10 ps before a crossing
    half = 1 / 6.4e9
    centre = 40 * half - 10e-12
    edges = np.arange(80) * half
    edges[edges > centre] += 6e-12
    selected = np.array([edges[40]])
    found = injection.found_offsets(edges, [centre], selected)
    assert found[0] == pytest.approx(10e-12, abs=0.05e-12)
    assert selected[0] - centre == pytest.approx(16e-12, abs=0.05e-12)
    with pytest.raises(ValueError):
        injection.found_offsets(edges, [centre], np.array([edges[40], edges[42]]))
    with pytest.raises(ValueError):
        injection.found_offsets(edges, [2 * half], np.array([edges[2]]))
    lost = np.delete(edges, 30)
    with pytest.raises(ValueError, match="missing or doubled"):
        injection.found_offsets(lost, [centre - half], np.array([lost[39]]))
