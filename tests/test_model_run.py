import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import run  # noqa: E402

CASES = Path(__file__).parent / "cases"
REFERENCE_HZ = 100e6
PERIOD = 1 / (32 * REFERENCE_HZ)


def clock(count, ripple_at_s=None, amplitude_s=0.0, ripple_hz=1e6):
    edges = [index * PERIOD for index in range(count)]
    if ripple_at_s is None:
        return edges
    return [t + amplitude_s * math.sin(2 * math.pi * ripple_hz * (t - ripple_at_s)) if t >= ripple_at_s else t
            for t in edges]


# supply jitter

def test_deviation_known_ripple():
    quiet = clock(40000)
    rippled = clock(40000, ripple_at_s=2e-6, amplitude_s=0.4e-12)
    pp = run.deviation_pp_s(rippled, quiet, 2e-6, 4e-6, 8e-6, REFERENCE_HZ)
    assert pp == pytest.approx(0.8e-12, rel=0.01)


def test_deviation_needs_equal_runs_before_ripple():
    quiet = clock(40000)
    shifted = [t + 1e-12 for t in quiet]
    with pytest.raises(run.RunError):
        run.deviation_pp_s(shifted, quiet, 2e-6, 4e-6, 8e-6, REFERENCE_HZ)


def test_deviation_needs_equal_counts():
    with pytest.raises(run.RunError):
        run.deviation_pp_s(clock(40000), clock(39999), 2e-6, 4e-6, 8e-6, REFERENCE_HZ)


def test_deviation_needs_a_full_window():
    with pytest.raises(run.RunError):
        run.deviation_pp_s(clock(20000), clock(20000), 2e-6, 4e-6, 8e-6, REFERENCE_HZ)


def test_edges_garbled_and_missing():
    with pytest.raises(run.RunError):
        run.read_edges(CASES / "model_clk_out_garbled.txt")
    with pytest.raises(FileNotFoundError):
        run.read_edges(CASES / "model_clk_out_missing.txt")


# worst of a set

def test_worst_either_order():
    assert run.worst([12.5, 18.25]) == 18.25
    assert run.worst([18.25, 12.5]) == 18.25
    assert run.worst({1e6: 0.4, 3e6: 1.9, 10e6: 0.7}.values()) == 1.9
    with pytest.raises(run.RunError):
        run.worst([])


# output parsing

def test_step_log_known_answer():
    lines = (CASES / "model_step_log.txt").read_text().splitlines()
    edges = run.step_errors(lines, 3)
    assert edges == pytest.approx([408.2008e-12, 396.8690e-12, 384.5721e-12], abs=1e-17)
    assert run.figures(lines)["held_edge_ps"] == pytest.approx(408.2068)


def test_step_log_with_a_gap_fails():
    lines = (CASES / "model_step_log_gap.txt").read_text().splitlines()
    with pytest.raises(run.RunError):
        run.step_errors(lines, 3)


def test_step_log_with_a_repeated_cycle_fails():
    lines = (CASES / "model_step_log_repeated.txt").read_text().splitlines()
    with pytest.raises(run.RunError):
        run.step_errors(lines, 2)


def test_step_log_short_fails():
    lines = (CASES / "model_step_log.txt").read_text().splitlines()
    with pytest.raises(run.RunError):
        run.step_errors(lines, 4)


def test_figures_garbled_and_repeated():
    assert run.figures(["lock_time_us = 14.25", "noise"]) == {"lock_time_us": 14.25}
    with pytest.raises(run.RunError):
        run.figures(["lock_time_us = 14.2x"])
    with pytest.raises(run.RunError):
        run.figures(["lock_time_us = 14.25", "lock_time_us = 15.0"])


def test_result_line():
    assert run.result_line(["result lock pass"]) == (True, "")
    assert run.result_line(["x", "result lock fail cal_fail trim=31"]) == (False, "cal_fail trim=31")
    with pytest.raises(run.RunError):
        run.result_line(["lock_time_us = 3"])
    with pytest.raises(run.RunError):
        run.result_line(["result a pass", "result b pass"])


# the model's parameter reader and step run (need Icarus)

@pytest.fixture(scope="module")
def step_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return run.compile_image(run.model_sources() + [run.STEP_BENCH], folder / "model_step.vvp")


STEP_ARGS = ["+band=8", "+trim=16", "+dtc=24", "+cycles=3"]


@pytest.mark.parametrize("name", ["model_parameters_missing.txt", "model_parameters_garbled.txt",
                                  "model_parameters_absent.txt"])
def test_parameter_file_faults_stop_the_run(step_image, tmp_path, name):
    with pytest.raises(run.RunError):
        run.simulate(step_image, CASES / name, STEP_ARGS, tmp_path / "run.log")


def typical_lock():
    """Band 8 at 32 fref: the VCTRL that tunes it there and the edge at which the sampler holds that VCTRL."""
    values = dict(line.split() for line in (CASES / "model_parameters_typical.txt").read_text().splitlines()
                  if line and not line.startswith("#"))
    values = {name: float(value) for name, value in values.items()}
    gain, bend = values["kvco_hz_v"], values["kvco_quadratic_hz_v2"]
    offset_hz = 32 * REFERENCE_HZ - values["band_hz_8"]
    vctrl = values["vcm_v"] + (math.sqrt(gain ** 2 + 4 * bend * offset_hz) - gain) / (2 * bend)
    angle = math.asin((vctrl - values["sampler_level_v"]) / values["sampler_amplitude_v"])
    return vctrl, values["sampler_zero_s"] + angle / (2 * math.pi * REFERENCE_HZ)


@pytest.mark.parametrize("late_s", [50e-12, -30e-12])
def test_phase_step_moves_the_sampling_edge(tmp_path, late_s):
    # Without injection the first cycle after the hold keeps the held edge, and the type-I loop then walks it
    # back towards the lock edge from either side.
    vctrl, lock_s = typical_lock()
    presets = {"band": 8, "trim": 16, "dtc": 24, "vctrl": vctrl}
    errors = run.step_response(CASES / "model_parameters_typical.txt", tmp_path, presets, lock_s + late_s, lock_s,
                               6, False)
    assert errors[0] == pytest.approx(late_s, abs=0.2e-12)
    assert abs(errors[5]) < abs(errors[0]) - 2e-12
    assert errors[5] * late_s > 0


def test_step_run_refuses_a_start_outside_the_period(tmp_path):
    presets = {"band": 8, "trim": 16, "dtc": 24, "vctrl": 0.76}
    with pytest.raises(run.RunError):
        run.step_response(CASES / "model_parameters_typical.txt", tmp_path, presets, 6e-9, 0.0, 3, False)
    with pytest.raises(run.RunError):
        run.step_response(CASES / "model_parameters_typical.txt", tmp_path, {"band": 8}, 0.4e-9, 0.0, 3, False)


# the logic bench's verdict on one case

def logic_bench():
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
    spec = importlib.util.spec_from_file_location("logic_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_verdict_pass_and_fail():
    bench = logic_bench()
    line = bench.verdict("r2_a", 0, "trace\nresult r2_a pass\n", "")
    assert line == "result r2_a pass" and bench.passed(line)
    line = bench.verdict("r2_a", 0, "result r2_a fail cal_fail\n", "")
    assert not bench.passed(line)


def test_verdict_missing_foreign_or_broken_runs_fail():
    bench = logic_bench()
    for status, stdout, stderr in ((0, "lock_time_us = 3\n", ""), (0, "result r2_b pass\n", ""),
                                   (0, "result r2_a pass\nresult r2_a pass\n", ""),
                                   (1, "result r2_a pass\n", ""), (0, "result r2_a pass\n", "ERROR: model: x\n")):
        assert not bench.passed(bench.verdict("r2_a", status, stdout, stderr))
    assert not bench.passed("result r2_a pass trailing")
