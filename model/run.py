#!/usr/bin/env python3
"""Runs of the real-number model: lock time, supply-induced jitter and phase-step response."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC_BENCH = ROOT / "benches" / "logic" / "logic_tb.sv"
STEP_BENCH = ROOT / "benches" / "logic" / "model_step.sv"

LOCK_LIMIT_US = 20.0
LOCK_WAIT_S = 100e-6
LOCK_REFERENCES_HZ = (97.5e6, 100e6, 102.5e6)
LOCK_AMPLITUDES_VPP = (0.8, 1.2)
LOCK_OFFSET_SIGMAS = (3, -3)

RIPPLE_V = 1.5e-3
RIPPLE_FREQUENCIES_HZ = (1e6, 3e6, 10e6, 20e6)
RIPPLE_AT_S = 25e-6
JITTER_SETTLE_S = 2e-6
JITTER_WINDOW_S = 4e-6
DIVIDE = 32

# held edge against the transistors' last held edge
STEP_START_TOLERANCE_S = 0.5e-12
# the first REFCLK edge after the model's time-zero events
STEP_REFCLK_MARGIN_S = 0.1e-9

FIGURE = re.compile(r"^(\w+) = (\S+)$")
RESULT = re.compile(r"^result (\S+) (pass|fail)(.*)$")
CYCLE = re.compile(r"^cycle (\d+) edge_ps (\S+)$")


class RunError(RuntimeError):
    pass


class NoLock(RunError):
    """The model ran cleanly but the loop never locked, which is a result, not a failed run."""


def model_sources():
    package = ROOT / "model" / "model_parameters.sv"
    blocks = sorted(path for path in (ROOT / "model").glob("*.sv") if path != package)
    return [package] + blocks


def logic_sources():
    return sorted(path for path in (ROOT / "rtl").glob("*.sv") if not path.name.endswith("_cosim.sv"))


def compile_image(sources, image):
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise RunError(f"missing sources: {' '.join(missing)}")
    image = Path(image)
    image.parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise RunError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def simulate(image, parameter_file, plusargs, log):
    parameter_file = Path(parameter_file)
    if not parameter_file.is_file():
        raise RunError(f"no parameter file {parameter_file}")
    command = ["vvp", "-n", str(image), f"+parameters={parameter_file}"] + list(plusargs)
    result = subprocess.run(command, capture_output=True, text=True)
    Path(log).write_text(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise RunError(f"vvp exited with {result.returncode}, see {log}")
    if "ERROR" in result.stdout or "ERROR" in result.stderr:
        raise RunError(f"the model or the simulator reported an error, see {log}")
    return result.stdout.splitlines()


def figures(lines):
    """name = value lines as floats; a name given twice is garbled."""
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise RunError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"unparsed figure: {line}") from None
    return found


def result_line(lines):
    matches = [RESULT.match(line.strip()) for line in lines]
    matches = [match for match in matches if match]
    if len(matches) != 1:
        raise RunError(f"{len(matches)} result lines where one was expected")
    return matches[0].group(2) == "pass", matches[0].group(3).strip()


def worst(values):
    """Largest of the figures; an empty set has no worst."""
    values = list(values)
    if not values:
        raise RunError("no figures to take the worst of")
    return max(values)


def logic_image(folder):
    return compile_image(model_sources() + logic_sources() + [LOGIC_BENCH], Path(folder) / "logic_tb.vvp")


def lock_time_us(parameter_file, folder):
    """Reset to lock with the logic: worst over reference, amplitude and a three-sigma offset.

    Returns (worst, runs), runs a list of (reference_hz, vpp, sigmas, lock_us, passed, failures). A run that never
    locks counts as the run's length, LOCK_WAIT_S, which is a lower bound of its lock time."""
    folder = Path(folder)
    image = logic_image(folder)
    runs = []
    for reference_hz in LOCK_REFERENCES_HZ:
        for vpp in LOCK_AMPLITUDES_VPP:
            for sigmas in LOCK_OFFSET_SIGMAS:
                name = f"lock_{reference_hz / 1e6:.1f}mhz_{vpp:.1f}vpp_{sigmas:+d}sigma"
                lines = simulate(image, parameter_file, ["+case=lock", f"+label={name}", f"+ref_hz={reference_hz:.6e}",
                                                         f"+ref_vpp={vpp}", f"+offset_sigmas={sigmas}",
                                                         f"+lock_wait_s={LOCK_WAIT_S}"], folder / f"{name}.log")
                passed, failures = result_line(lines)
                found = figures(lines)
                if "lock_time_us" in found:
                    runs.append((reference_hz, vpp, sigmas, found["lock_time_us"], passed, failures))
                elif passed:
                    raise RunError(f"{name}: passed without a lock time")
                else:
                    runs.append((reference_hz, vpp, sigmas, LOCK_WAIT_S * 1e6, passed,
                                 f"no lock within {LOCK_WAIT_S * 1e6:.0f} us ({failures})"))
    return worst(run[3] for run in runs), runs


def read_edges(path):
    edges = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            try:
                edges.append(float(line))
            except ValueError:
                raise RunError(f"{path} line {number} is not a time: {line.strip()!r}") from None
    if len(edges) < 2:
        raise RunError(f"{path} holds {len(edges)} edges")
    return edges


def deviation_pp_s(edges, reference, ripple_at_s, start_s, stop_s, reference_hz):
    """Peak-to-peak of the edges' deviation from the reference run's edges over [start_s, stop_s]. The two
    runs must agree before the ripple starts."""
    if len(edges) != len(reference):
        raise RunError(f"edge counts differ: {len(edges)} with ripple, {len(reference)} without")
    period = 1.0 / (DIVIDE * reference_hz)
    differences = [edge - base for edge, base in zip(edges, reference) if start_s <= base <= stop_s]
    if len(differences) < (stop_s - start_s) / period * 0.99:
        raise RunError(f"only {len(differences)} edges inside the window")
    before = [abs(edge - base) for edge, base in zip(edges, reference) if base < ripple_at_s]
    if not before or max(before) > 1e-15:
        raise RunError("the runs differ before the ripple starts")
    return max(differences) - min(differences)


def supply_jitter_pp_ps(parameter_file, folder, reference_hz=100e6):
    """1.5 mV of VREG ripple in lock at 1, 3, 10 and 20 MHz against the same run without it.

    Returns (worst, {frequency_hz: pp_ps})."""
    folder = Path(folder)
    image = logic_image(folder)
    start = RIPPLE_AT_S + JITTER_SETTLE_S
    stop = start + JITTER_WINDOW_S
    common = ["+case=run_on", f"+ref_hz={reference_hz:.6e}", f"+run_until_s={stop + 0.1e-6:.6e}",
              f"+ripple_at_s={RIPPLE_AT_S:.6e}", f"+clk_out_from_s={RIPPLE_AT_S - 1e-6:.6e}"]

    def edges_for(name, ripple):
        path = folder / f"{name}_clk_out.txt"
        lines = simulate(image, parameter_file, common + [f"+label={name}", f"+clk_out={path}"] + ripple,
                         folder / f"{name}.log")
        passed, failures = result_line(lines)
        if not passed:
            raise NoLock(f"{name}: {failures}")
        return read_edges(path)

    quiet = edges_for("supply_none", [])
    per_frequency = {}
    for hz in RIPPLE_FREQUENCIES_HZ:
        name = f"supply_{hz / 1e6:.0f}mhz"
        rippled = edges_for(name, [f"+ripple_v={RIPPLE_V}", f"+ripple_hz={hz:.6e}"])
        per_frequency[hz] = deviation_pp_s(rippled, quiet, RIPPLE_AT_S, start, stop, reference_hz) * 1e12
    return worst(per_frequency.values()), per_frequency


def step_errors(lines, cycles):
    """Sampling edge per cycle after the hold, in seconds after the source's rising crossing."""
    edges = {}
    for line in lines:
        match = CYCLE.match(line.strip())
        if match:
            cycle = int(match.group(1))
            if cycle in edges:
                raise RunError(f"cycle {cycle} printed twice")
            edges[cycle] = float(match.group(2)) * 1e-12
    if sorted(edges) != list(range(cycles)):
        raise RunError(f"cycles {sorted(edges)[:3]}... where 0 to {cycles - 1} were expected")
    return [edges[index] for index in range(cycles)]


def read_value(parameter_file, name):
    for line in Path(parameter_file).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == name:
            return float(fields[1])
    raise RunError(f"{name} missing from {parameter_file}")


def step_response(parameter_file, folder, presets, start_s, reference_s, cycles, injection):
    """Model at preset band, trim, DTC code and VCTRL (optional reference_hz), its first sampling edge held at
    start_s after the source's rising crossing for one cycle, then released with or without injection.
    Returns the sampling edge per cycle after the release, in seconds from reference_s."""
    folder = Path(folder)
    for key in ("band", "trim", "dtc", "vctrl"):
        if key not in presets:
            raise RunError(f"preset {key} missing")
    reference_hz = presets.get("reference_hz", 100e6)
    period = 1 / reference_hz
    if not -period / 2 <= start_s < period / 2:
        raise RunError(f"start edge {start_s:.3e} s is not within half a reference period of the crossing")

    # The oscillator starts a quarter cycle before the crossing that the first SELPULSE marks (the divider's first
    # count of 16), and the source's first rise is placed start_s before that SELPULSE's fall. This assumes the
    # model runs at 32 fref at the preset, which align_bands in the loop bench ensures.
    oscillator_hz = DIVIDE * reference_hz
    start_phase = 0.25
    first_select_s = (DIVIDE / 2 - start_phase) / oscillator_hz
    first_rise_s = first_select_s + read_value(parameter_file, "select_delay_s") - start_s
    if first_rise_s + read_value(parameter_file, "refclk_delay_s") < STEP_REFCLK_MARGIN_S:
        raise RunError(f"the first reference crossing would come at {first_rise_s:.3e} s, too early for REFCLK to lead it")

    image = compile_image(model_sources() + [STEP_BENCH], folder / "model_step.vvp")
    name = f"step_{'on' if injection else 'off'}"
    plusargs = [f"+band={int(presets['band'])}", f"+trim={int(presets['trim'])}", f"+dtc={int(presets['dtc'])}",
                f"+vctrl_preset={presets['vctrl']}", f"+vct_cal_preset={presets['vctrl']}",
                f"+ref_hz={reference_hz:.9e}", f"+ref_first_rise_s={first_rise_s:.12e}",
                f"+start_phase={start_phase}", f"+cycles={cycles}"] + (["+injection"] if injection else [])
    lines = simulate(image, parameter_file, plusargs, folder / f"{name}.log")
    found = figures(lines)
    for key in ("held_edge_ps", "model_faults"):
        if key not in found:
            raise RunError(f"{name}: {key} missing")
    if found["model_faults"] != 0:
        raise RunError(f"{name}: {found['model_faults']:.0f} model faults")
    if abs(found["held_edge_ps"] * 1e-12 - start_s) > STEP_START_TOLERANCE_S:
        raise RunError(f"{name}: held edge at {found['held_edge_ps']:.3f} ps, not at {start_s * 1e12:.3f} ps")
    return [edge - reference_s for edge in step_errors(lines, cycles)]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: run.py PARAMETER_FILE FOLDER")
    parameter_file, folder = Path(sys.argv[1]), Path(sys.argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    worst, runs = lock_time_us(parameter_file, folder / "lock")
    for reference_hz, vpp, sigmas, lock_us, passed, failures in runs:
        print(f"lock {reference_hz / 1e6:.1f} MHz {vpp:.1f} Vpp {sigmas:+d} sigma: {lock_us:.3f} us"
              f"{'' if passed else ' (' + failures + ')'}")
    print(f"lock_time_us = {worst:.3f}")
    worst, per_frequency = supply_jitter_pp_ps(parameter_file, folder / "supply")
    for hz, pp in per_frequency.items():
        print(f"supply {hz / 1e6:.0f} MHz: {pp:.3f} ps")
    print(f"supply_jitter_pp_ps = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.exit(f"model: {error}")
