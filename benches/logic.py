#!/usr/bin/env python3
"""Logic bench: the logic around the real-number model, every case at every corner's parameter set."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from run import RunError, compile_image, logic_sources, model_sources  # noqa: E402

BENCH = ROOT / "benches" / "logic"
CORNERS = ("typical", "slow", "fast")
EVENT_AT_S = 30e-6

RESULT = re.compile(r"^result (\S+) (pass|fail)(.*)$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")
LONG_CASES = re.compile(r"_drift$|_hold$")


def parameter_file(corner):
    return ROOT / "tests" / "cases" / f"model_parameters_{corner}.txt"


def cases():
    """(label, corner, plusargs) for every run."""
    runs = []
    for corner in CORNERS:
        # R2: reference range, amplitude and comparator offset
        for step in range(11):
            mhz = 97.5 + 0.5 * step
            for vpp in (0.8, 1.2):
                for offset_mv in (10, -10):
                    label = f"r2_{corner}_{mhz:.1f}mhz_{vpp:.1f}vpp_{offset_mv:+d}mv"
                    runs.append((label, corner, ["+case=lock", f"+ref_hz={mhz * 1e6:.6e}", f"+ref_vpp={vpp}",
                                                 f"+comparator_offset_v={offset_mv * 1e-3}"]))

        # R4: flip points at x.05 codes, both orders
        for align, residual in ((15.05, 5), (15.05, -5), (31.05, 2), (31.05, -2)):
            first, second = align + residual, align - residual
            label = f"r4_{corner}_flip_{first:.2f}_{second:.2f}"
            runs.append((label, corner, ["+case=flip_points", f"+align_code={align}", f"+residual_codes={residual}"]))

        # C3: start phases over a reference period
        for index in range(8):
            label = f"c3_{corner}_start_phase_{index}"
            runs.append((label, corner, ["+case=lock", f"+ref_first_rise_s={5e-9 + index * 1.25e-9:.4e}",
                                         f"+start_phase={0.3 + 4.1 * index:.2f}", f"+seed={index + 2}"]))

        # D1: three sigma of offset through every search
        for sign in (3, -3):
            runs.append((f"d1_{corner}_offset_{sign:+d}sigma", corner, ["+case=lock", f"+offset_sigmas={sign}"]))

        # R5, D5: drift of 1 MHz/ms over 2 ms, then two of the case's 20 us relock checks
        runs.append((f"r5_{corner}_drift", corner, ["+case=drift", "+drift_hz_per_s=1e9", f"+drift_at_s={EVENT_AT_S}",
                                                   "+drift_for_s=2e-3", "+track_after_s=40e-6"]))

        # R8: dropout, phase step and band write in tracking
        runs.append((f"r8_{corner}_dropout", corner, ["+case=dropout", f"+ref_dropout_at_s={EVENT_AT_S}",
                                                     "+ref_dropout_s=2e-6"]))
        runs.append((f"r8_{corner}_phase_step", corner, ["+case=phase_step", f"+ref_step_at_s={EVENT_AT_S}",
                                                        "+ref_step_s=160e-12"]))
        runs.append((f"r8_{corner}_band_write", corner, ["+case=band_write"]))

        # C1: 3 ps of CALPULSE mismatch, lock held for 1 ms
        runs.append((f"c1_{corner}_mismatch_hold", corner, ["+case=hold", "+replica_mismatch_s=3e-12", "+hold_s=1e-3"]))

        # C5: a reference change that needs a new band
        runs.append((f"c5_{corner}_new_band", corner, ["+case=new_band", "+ref_hz=98e6", "+ref_hz_after=102.5e6",
                                                      f"+ref_change_at_s={EVENT_AT_S}"]))

        # C6: reference stopped
        runs.append((f"c6_{corner}_reference_stop", corner, ["+case=reference_stop", f"+ref_stop_at_s={EVENT_AT_S}"]))

        # a calibration that cannot succeed: 4 GHz is above every band
        runs.append((f"cal_fail_{corner}", corner, ["+case=cal_fail", "+ref_hz=125e6"]))
    return runs


def verdict(label, status, stdout, stderr):
    """The case's result line; anything but one clean line of its own is a failure."""
    matches = [RESULT.match(line) for line in stdout.splitlines()]
    matches = [match for match in matches if match]
    if status != 0:
        return f"result {label} fail exit_status={status}"
    if len(matches) != 1 or matches[0].group(1) != label:
        return f"result {label} fail no_result_line"
    if "ERROR" in stdout or "ERROR" in stderr:
        return f"result {label} fail simulator_error"
    return matches[0].group(0)


def passed(line):
    match = RESULT.match(line)
    return bool(match) and match.group(2) == "pass" and not match.group(3)


def run_case(image, label, corner, plusargs):
    """(result line, log text) of one case."""
    command = ["vvp", "-n", str(image), f"+parameters={parameter_file(corner)}", f"+label={label}"] + plusargs
    result = subprocess.run(command, capture_output=True, text=True)
    log = f"$ {' '.join(command)}\n{result.stdout}{result.stderr}\n"
    return verdict(label, result.returncode, result.stdout, result.stderr), log


def reset_test(folder):
    image = compile_image(logic_sources() + [BENCH / "reset.sv"], folder / "reset.vvp")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    counts = [UNKNOWN.match(line.strip()) for line in result.stdout.splitlines()]
    counts = [match for match in counts if match]
    if result.returncode != 0 or len(counts) != 1:
        raise RunError(f"reset test gave no single unknown_outputs line (exit {result.returncode})")
    return int(counts[0].group(1))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    only = sys.argv[1] if len(sys.argv) > 1 else None
    runs = [run for run in cases() if only is None or re.search(only, run[0])]

    failures = 0
    try:
        image = compile_image(model_sources() + logic_sources() + [BENCH / "logic_tb.sv"], folder / "logic_tb.vvp")
    except RunError as error:
        print(f"logic: {error}")
        failures = len(runs)
        runs = []
    # Cases run side by side, one per core, and report in the order of cases(). The long ones are
    # submitted first so that they do not end up alone at the tail.
    workers = max(1, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool, open(folder / "cases.log", "w") as log:
        order = sorted(range(len(runs)), key=lambda index: not LONG_CASES.search(runs[index][0]))
        futures = {index: pool.submit(run_case, image, *runs[index]) for index in order}
        for index in range(len(runs)):
            line, text = futures[index].result()
            log.write(text)
            print(line, flush=True)
            if not passed(line):
                failures += 1
    print(f"cases = {len(cases()) if only is None else len(runs)}")
    print(f"failures = {failures}")

    try:
        unknown = reset_test(folder)
    except RunError as error:
        print(f"logic: {error}")
        sys.exit(1)
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
