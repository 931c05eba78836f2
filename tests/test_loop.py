import numpy as np
import pytest

from meas.loop import lock_error, one_edge_per_cycle, sampling_errors

PERIOD = 10e-9


def reference(cycles=30, start=1e-9):
    return start + PERIOD * np.arange(cycles)


def test_errors_follow_a_known_offset_and_sign():
    ref = reference()
    late = sampling_errors(ref[3:20] + 120e-12, ref)
    early = sampling_errors(ref[3:20] - 120e-12, ref)
    assert late == pytest.approx(np.full(17, 120e-12), abs=1e-15)
    assert early == pytest.approx(np.full(17, -120e-12), abs=1e-15)


def test_errors_pick_the_nearest_crossing():
    ref = reference()
    errors = sampling_errors(ref[5:8] + 0.4 * PERIOD, ref)
    assert errors == pytest.approx(np.full(3, 0.4 * PERIOD))
    errors = sampling_errors(ref[5:8] + 0.6 * PERIOD, ref)
    assert errors == pytest.approx(np.full(3, -0.4 * PERIOD))


def test_lock_error_is_peak_to_peak_of_the_last_cycles():
    decaying = 50e-12 * 0.5 ** np.arange(30)
    assert lock_error(decaying) == pytest.approx(decaying[20] - decaying[29])
    wobble = np.zeros(30)
    wobble[-3] = 2e-12
    wobble[-7] = -1e-12
    assert lock_error(wobble) == pytest.approx(3e-12)
    swapped = np.zeros(30)
    swapped[-7] = 2e-12
    swapped[-3] = -1e-12
    assert lock_error(swapped) == pytest.approx(3e-12)


def test_lock_error_ignores_what_came_before():
    errors = np.concatenate([[80e-12, -60e-12], np.full(10, 5e-12)])
    assert lock_error(errors) == 0.0


def test_lock_error_needs_ten_cycles():
    with pytest.raises(ValueError):
        lock_error(np.zeros(9))


def test_errors_need_a_reference():
    with pytest.raises(ValueError):
        sampling_errors([1e-9], [1e-9])
    with pytest.raises(ValueError):
        sampling_errors([], reference())


def test_edges_past_the_reference_fail():
    with pytest.raises(ValueError):
        sampling_errors([reference()[-1] + PERIOD], reference())


def test_one_edge_per_cycle():
    ref = reference()
    straddling = ref[2:25] + np.where(np.arange(23) % 2, 30e-12, -30e-12)
    assert one_edge_per_cycle(straddling, ref)
    good = ref[2:25] + 1e-9
    assert one_edge_per_cycle(good, ref)
    doubled = np.sort(np.concatenate([good, [good[5] + 0.3e-9]]))
    assert not one_edge_per_cycle(doubled, ref)
    missing = np.delete(good, 7)
    assert not one_edge_per_cycle(missing, ref)


def test_read_code_lsb_first():
    from meas.loop import read_code

    assert read_code([1.5, 0, 0, 0, 0, 0], 0.75) == 1
    assert read_code([0, 0, 0, 0, 0, 1.5], 0.75) == 32
    assert read_code([1.5, 0, 1.5, 0, 0, 1.5], 0.75) == 37
    assert read_code([0.7, 0.8], 0.75) == 2


def test_read_code_garbled():
    from meas.loop import read_code

    with pytest.raises(ValueError):
        read_code([], 0.75)
    with pytest.raises(ValueError):
        read_code([float("nan"), 1.5], 0.75)


def test_toggles_counts_both_edges():
    from meas.loop import toggles

    t = np.arange(8.0)
    y = np.array([0, 1.5, 1.5, 0, 0, 1.5, 0, 0])
    assert toggles(t, y, 0.75) == 4


def test_inside_span_keeps_edges_near_the_reference():
    from meas.loop import inside_span

    ref = reference(cycles=5)
    edges = np.array([ref[0] - 0.6 * PERIOD, ref[0] - 0.4 * PERIOD, ref[2], ref[-1] + 0.4 * PERIOD, ref[-1] + 0.6 * PERIOD])
    assert inside_span(edges, ref) == pytest.approx(edges[1:4])
    with pytest.raises(ValueError):
        inside_span(edges, ref[:1])


def test_clock_ratio_counts_the_divide_ratio():
    from meas.loop import clock_ratio

    ref = reference()
    clock = np.arange(0, ref[-1] + PERIOD, PERIOD / 32) + 17e-12
    assert clock_ratio(clock, ref) == pytest.approx(32, abs=1e-6)
    assert clock_ratio(clock[::2], ref) == pytest.approx(16, abs=1e-6)
    slow = np.arange(0, ref[-1] + PERIOD, PERIOD / 31)
    assert clock_ratio(slow, ref) == pytest.approx(31, abs=1e-6)


def test_clock_ratio_uses_only_the_last_cycles():
    from meas.loop import clock_ratio

    ref = reference()
    early = np.arange(0, ref[10], PERIOD / 20)
    late = np.arange(ref[10], ref[-1] + PERIOD, PERIOD / 32)
    assert clock_ratio(np.concatenate([early, late]), ref) == pytest.approx(32, abs=1e-6)


def test_clock_ratio_fails_without_edges():
    from meas.loop import clock_ratio

    with pytest.raises(ValueError):
        clock_ratio([], reference())
    with pytest.raises(ValueError):
        clock_ratio(np.arange(0, 1e-7, 1e-10), reference(cycles=5))


def test_cycle_mean_weights_by_time():
    from meas.loop import cycle_mean

    t = np.array([0.0, 1e-9, 1.1e-9, 10e-9])
    y = np.array([1.0, 1.0, 0.0, 0.0])
    assert cycle_mean(t, y, 0.0, 10e-9) == pytest.approx(0.105, rel=1e-9)
    ramp = np.linspace(0, 10e-9, 7)
    assert cycle_mean(ramp, ramp * 1e8, 2e-9, 6e-9) == pytest.approx(0.4)


def test_cycle_mean_refuses_a_window_outside_the_data():
    from meas.loop import cycle_mean

    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        cycle_mean(t, t, 5e-9, 12e-9)
    with pytest.raises(ValueError):
        cycle_mean(t, t, 6e-9, 5e-9)


def test_tone_amplitude_finds_the_ripple_under_a_drift():
    from meas.loop import tone_amplitude

    t = np.linspace(0, 20e-9, 40001)
    ripple = 1e-3 * np.sin(2 * np.pi * 6.4e9 * t + 0.7)
    drift = 0.75 + 2e6 * t
    other = 5e-3 * np.sin(2 * np.pi * 3.2e9 * t)
    assert tone_amplitude(t, drift + ripple + other, 6.4e9, 2e-9, 8e-9) == pytest.approx(1e-3, rel=0.01)
    assert tone_amplitude(t, drift + other, 6.4e9, 2e-9, 8e-9) < 2e-5
    assert tone_amplitude(t, drift + 2 * ripple, 6.4e9, 2e-9, 8e-9) == pytest.approx(2e-3, rel=0.01)


def test_tone_amplitude_fails_on_a_bad_window():
    from meas.loop import tone_amplitude

    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        tone_amplitude(t, t, 6.4e9, 9e-9, 12e-9)
    with pytest.raises(ValueError):
        tone_amplitude(t, t, 6.4e9, 1e-9, 1.1e-10 + 1e-9)


def test_align_bands_puts_the_model_on_the_target_at_the_presets():
    from benches.loop import align_bands

    parameters = {f"band_hz_{code}": 2.95e9 + 35e6 * code for code in range(16)}
    parameters.update(vcm_v=0.76, trim_step_hz=1.6e6, kvco_hz_v=88e6, kvco_quadratic_hz_v2=-10e6)
    presets = {"band": 8, "trim": 24, "vctrl": 0.78}
    aligned = align_bands(parameters, presets, 3.2e9)
    offset = 0.78 - 0.76
    model_hz = aligned["band_hz_8"] + 1.6e6 * 8 + 88e6 * offset - 10e6 * offset ** 2
    assert model_hz == pytest.approx(3.2e9, rel=1e-12)
    # every band moves the same way, the higher ones a little further
    moved = [aligned[f"band_hz_{code}"] - parameters[f"band_hz_{code}"] for code in range(16)]
    assert all(shift < 0 for shift in moved)
    assert abs(moved[15]) > abs(moved[0])
    assert aligned["kvco_hz_v"] == parameters["kvco_hz_v"]


def test_read_figures_takes_each_name_once():
    from meas.loop import read_figures

    text = "Doing analysis\nsearch_code = 31\nsearch_jump_s = -1.25e-11 \nother = 3\n"
    found = read_figures(text, ("search_code", "search_jump_s"))
    assert found == {"search_code": 31.0, "search_jump_s": -1.25e-11}
    with pytest.raises(ValueError, match="missing"):
        read_figures(text, ("search_code", "search_drift_s"))
    with pytest.raises(ValueError, match="twice"):
        read_figures(text + "search_code = 30\n", ("search_code",))
    with pytest.raises(ValueError, match="not a number"):
        read_figures("search_code = thirty\n", ("search_code",))
    with pytest.raises(ValueError, match="finite"):
        read_figures("search_code = nan\n", ("search_code",))


def test_trend_separates_a_drift_from_alternation():
    from meas.loop import trend

    drifting = [10.0, 8.0, 6.0, 4.0, 2.0]
    assert trend(drifting) == pytest.approx((-2.0, 0.0))
    assert trend(drifting[::-1])[0] == pytest.approx(2.0)
    alternating = [0.0, 3.0, 0.0, 3.0, 0.0, 3.0]
    slope, spread = trend(alternating)
    assert abs(slope) < 1.0 and spread == pytest.approx(1.5, rel=0.2)
    with pytest.raises(ValueError):
        trend([1.0, 2.0])
    with pytest.raises(ValueError):
        trend([1.0, float("nan"), 2.0, 3.0])


def test_settled_level_extrapolates_a_geometric_approach():
    from meas.loop import settled_level

    rising = 1.36 - 0.04 * 0.6 ** np.arange(4)
    assert settled_level(rising) == pytest.approx(1.36, abs=1e-9)
    assert settled_level(2.72 - rising) == pytest.approx(1.36, abs=1e-9)
    # alternating or growing changes are left as they are
    assert settled_level([1.0, 1.2, 1.1]) == pytest.approx(1.1)
    assert settled_level([1.0, 1.1, 1.3]) == pytest.approx(1.3)
    with pytest.raises(ValueError):
        settled_level([1.0, 1.1])
    with pytest.raises(ValueError):
        settled_level([1.0, float("nan"), 1.1])
