"""Supply sensitivities of the reference path, the clock paths and the oscillator, fitted at one corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.registers import code_sources  # noqa: E402
from meas.edges import crossings, read_wrdata  # noqa: E402
from meas.supply import (  # noqa: E402
    follow,
    pulse_centres,
    residual,
    static_sensitivity,
    tone_fit,
    tone_phases,
    wrapped_difference,
)

TOP = ROOT / "circuits" / "mimvane.spice"

REFERENCE_HZ = 100e6
REFERENCE_VPP = 1.0
SOURCE_OHMS = 50
DTC_CODE = 32
# band 8 is nearest 3.2 GHz at typical
BAND = 8
TRIM = 16

# Ripple on VREG, four tones at once. Each is a whole number of cycles in the fitted microsecond, and their
# phases are spread so that the peaks do not add up.
TONES_MHZ = (1, 3, 10, 20)
TONE_PHASES_DEG = (0, 90, 180, 270)
RIPPLE_V = 0.01
SETTLE_S = 0.1e-6
FIT_S = 1.0e-6
# Edges take their own steps under a tight truncation error; the limit only keeps the tones smooth between them
RIPPLE_MAX_STEP_S = 1e-9

# Clock paths and the injector's pulse path at two VREG levels. The pulse path has no coupling network, and
# the self-biased stages of the tank buffer and output buffer have their corners at 27 to 200 MHz, so ripple
# at 1 to 20 MHz sees their static response (least closely at 20 MHz in the tank buffer's last stage). The
# static pushing includes the varactor bias divider, whose microsecond filter passes less of a faster ripple.
STATIC_STEP_V = 0.025
# At slow and the lower VREG the selection lets the first DIV window pass without a SELPULSE, so the run covers
# the second one too.
CLOCK_STOP_S = 13e-9
CLOCK_SKIP_S = 4e-9
CLOCK_MAX_STEP_S = 6e-12
# The clock selection's div input comes from a source every 16 oscillator cycles, so that a short run
# holds a window after the oscillator has settled. The divider still runs on ck as its load. The
# half-rate selection passes its pulse about eight tank cycles after div rises, so div first rises
# 3 ns in and SELPULSE falls between CLOCK_SKIP_S and the end of the run.
DIV_START_S = 3e-9
DIV_PERIOD_S = 5e-9
# refclk's rising edges into the DTC and injector of each copy, a reference period apart as in the loop
TRIGGER_S = (2.5e-9, 12.5e-9)
INJECTOR_STOP_S = 15e-9

# Wire loads of the top level, as in circuits/mimvane.spice
TOP_WIRES_FF = {"refclk": 20, "refd": 20, "selpulse": 20, "calpulse": 20, "ph": 20, "clkh": 20, "nbias": 20, "vcm": 20}
# Clock selection's refclk inverter, and the injector's input stages (9 um of gate at 0.15 um)
CSL_REFCLK_FF = 5
INJECTOR_INPUT_FF = 15

# The varactor model's behavioural source overflows in some Newton trials of the operating point, which then
# converges by gmin stepping. Those lines are no failure; any other error is.
MODEL_OVERFLOW = re.compile(r"^Error: [^\n]* out of range for \S+\n\s+in line b\.\S+\n", re.MULTILINE)


class Simulation:
    """One ngspice process, started at once and waited for later, so that two can run side by side."""

    def __init__(self, deck):
        self.deck = Path(deck)
        self.log = self.deck.with_suffix(".log")
        self.handle = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-b", str(self.deck)], cwd=self.deck.parent,
                                        stdout=self.handle, stderr=subprocess.STDOUT, text=True)

    def wait(self):
        """CPU seconds of this process; raises on any simulation failure."""
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.handle.close()
        text = MODEL_OVERFLOW.sub("", self.log.read_text())
        if self.process.returncode != 0 or any(
                word in text for word in ("Error", "error:", "aborted", "Timestep too small", "Unable to open")):
            raise RuntimeError(f"ngspice failed on {self.deck} (see {self.log})")
        return usage.ru_utime + usage.ru_stime


def wait_all(runs):
    """CPU seconds of each run by deck stem, once every run has ended; then the first failure, if any, is raised."""
    cpu = {}
    failure = None
    for run in runs:
        try:
            cpu[run.deck.stem] = run.wait()
        except RuntimeError as error:
            failure = failure or error
    if failure:
        raise failure
    return cpu


def preamble(corner, title):
    needed = ((corner.header, "the corner's header"), (corner.netlist, "the cells' netlist"), (TOP, "the top level"))
    for path, what in needed:
        if not Path(path).is_file():
            raise RuntimeError(f"{what} {path} is missing")
    return [title, f".include {corner.header}", f".include {corner.netlist}", f".include {TOP}"]


def control(saved, stop_s, max_step_s, data, tight=False):
    return [
        ".control",
        "set num_threads=1",
        "option method=trap",
        # With the default truncation error the edges were placed tens of ps off between long steps
        *(["option trtol=1"] if tight else []),
        f"save {' '.join(saved)}",
        f"tran 1p {stop_s:.9e} 0 {max_step_s:.1e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} {' '.join(saved)}",
        ".endc",
        ".end",
    ]


def ripple_deck(corner, folder):
    """Reference buffer and DTC under four tones on VREG at once."""
    lines = preamble(corner, "mimvane supply ripple on the reference path")
    # VREG as a chain of sources: the corner's level and one tone each
    nodes = ["vreg"] + [f"vreg_tone{index}" for index in range(1, len(TONES_MHZ))] + ["0"]
    for index, (tone, phase) in enumerate(zip(TONES_MHZ, TONE_PHASES_DEG)):
        level = "{vreg}" if index == len(TONES_MHZ) - 1 else "0"
        lines.append(f"Vtone{index} {nodes[index]} {nodes[index + 1]} dc {level}"
                     f" sin({level} {RIPPLE_V} {tone}e6 0 0 {phase})")
    lines += [
        f"Vref ref_src 0 sin(0 {REFERENCE_VPP / 2} {REFERENCE_HZ} 0 0 0)",
        f"Rref ref_src ref_in {SOURCE_OHMS}",
        "xbias vcm nbias pbias vreg 0 bias",
        "xrefbuf ref_in ref_s refclk vcm vreg 0 refbuf",
        # two sampling capacitors' worth of load on ref_s, as on the refbuf testbench's other copies
        "Cref_s ref_s 0 0.6p",
        "xdtc refclk refd dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 nbias vreg 0 dtc",
        *code_sources("dtc", 6, DTC_CODE),
        # The injector's two input stages as the DTC's load. The injector is timed in a deck of its own, because
        # its pulse path has no coupling network, and at the time step this run needs it would cost three
        # times the rest of the deck.
        f"Cinjector refd 0 {INJECTOR_INPUT_FF}f",
        f"Ccsl refclk 0 {CSL_REFCLK_FF}f",
    ]
    lines += [f"Cwire_{net} {net} 0 {TOP_WIRES_FF[net]}f" for net in ("refclk", "refd", "nbias", "vcm")]
    stop = SETTLE_S + FIT_S
    saved = ["v(vreg)", "v(ref_src)", "v(refclk)", "v(refd)"]
    deck = Path(folder) / "supply_ripple.sp"
    deck.write_text("\n".join(lines + control(saved, stop, RIPPLE_MAX_STEP_S, "supply_ripple.txt", tight=True)) + "\n")
    return deck


def clock_deck(corner, folder, band):
    """Oscillator, tank buffer, divider, selection and output buffer, one copy at each of two VREG levels."""
    lines = preamble(corner, "mimvane supply static clock paths")
    # VCTRL of both copies follows vcm of a bias block at the corner's VREG, so only the copies' own supplies move
    lines += [
        "Vreg vreg 0 {vreg}",
        "xbias vcm nbias pbias vreg 0 bias",
        "Bvctrl vctrl_drv 0 V = v(vcm)",
    ]
    saved = []
    for name, step in (("low", -STATIC_STEP_V), ("high", STATIC_STEP_V)):
        s = f"_{name}"
        lines += [
            f"Vreg{s} vreg{s} 0 {{vreg + {step}}}",
            f"xbias{s} vcm{s} nbias{s} pbias{s} vreg{s} 0 bias",
            f"Rvctrl{s} vctrl_drv vctrl{s} 10k",
            f"xclock{s} vctrl{s} band0{s} band1{s} band2{s} band3{s} trim0{s} trim1{s} trim2{s} trim3{s} trim4{s}"
            f" tp{s} tn{s} ck{s} ckb{s} half{s} div{s} clk_out{s} vcm{s} nbias{s} vreg{s} vreg{s} 0 mimvane_clock",
            f"xcsl{s} half{s} divsrc{s} refclk{s} selpulse{s} ph{s} clkh{s} vreg{s} 0 csl",
            f"Vdiv{s} divsrc{s}_drv 0 pulse(0 {{vreg + {step}}} {DIV_START_S:.3e} 30p 30p"
            f" {DIV_PERIOD_S / 2:.3e} {DIV_PERIOD_S:.3e})",
            f"Rdiv{s} divsrc{s}_drv divsrc{s} 1k",
            f"Vrefclk{s} refclk{s}_drv 0 pulse(0 {{vreg + {step}}} 1n 40p 40p 5n 10n)",
            f"Rrefclk{s} refclk{s}_drv refclk{s} 1k",
            f"xrspd{s} vcm{s} selpulse{s} ph{s} held{s} vreg{s} 0 rspd",
            f"Vheld{s} held{s} 0 {{(vreg + {step}) / 2}}",
            f"Cload{s} clk_out{s} 0 200f",
            f"Cwsel{s} selpulse{s} 0 {TOP_WIRES_FF['selpulse']}f",
            f"Cwph{s} ph{s} 0 {TOP_WIRES_FF['ph']}f",
            f"Cwclkh{s} clkh{s} 0 {TOP_WIRES_FF['clkh']}f",
            f"Ikick{s} tp{s} tn{s} pulse(0 1m 0 10p 10p 50p 1)",
            *code_sources("band", 4, band, s),
            *code_sources("trim", 5, TRIM, s),
            # Newton starting points for the varactor gates, as on the injector testbench
            f".nodeset v(tp{s})={{vreg + {step}}} v(tn{s})={{vreg + {step}}}"
            f" v(xclock{s}.xvco.gate_pa)={{0.82*(vreg + {step})}} v(xclock{s}.xvco.gate_na)={{0.82*(vreg + {step})}}"
            f" v(xclock{s}.xvco.gate_pb)={{0.56*(vreg + {step})}} v(xclock{s}.xvco.gate_nb)={{0.56*(vreg + {step})}}",
        ]
        saved += [f"v(tp{s})", f"v(tn{s})", f"v(selpulse{s})", f"v(clk_out{s})"]
    deck = Path(folder) / "supply_clock.sp"
    deck.write_text("\n".join(lines + control(saved, CLOCK_STOP_S, CLOCK_MAX_STEP_S, "supply_clock.txt")) + "\n")
    return deck


def injector_deck(corner, folder):
    """DTC and injector from refclk edges, one copy at each of two VREG levels."""
    lines = preamble(corner, "mimvane supply static injector")
    saved = []
    for name, step in (("low", -STATIC_STEP_V), ("high", STATIC_STEP_V)):
        s = f"_{name}"
        lines += [
            f"Vreg{s} vreg{s} 0 {{vreg + {step}}}",
            f"xbias{s} vcm{s} nbias{s} pbias{s} vreg{s} 0 bias",
            f"Vtrig{s} trig{s}_drv 0 pulse(0 {{vreg + {step}}} {TRIGGER_S[0]:.3e} 40p 40p"
            f" {(TRIGGER_S[1] - TRIGGER_S[0]) / 2:.3e} {TRIGGER_S[1] - TRIGGER_S[0]:.3e})",
            f"Rtrig{s} trig{s}_drv trig{s} 1k",
            f"Cwtrig{s} trig{s} 0 {TOP_WIRES_FF['refclk']}f",
            f"xdtc{s} trig{s} refd{s} dtc0{s} dtc1{s} dtc2{s} dtc3{s} dtc4{s} dtc5{s} nbias{s} vreg{s} 0 dtc",
            f"Cwrefd{s} refd{s} 0 {TOP_WIRES_FF['refd']}f",
            f"xinj{s} refd{s} inj_en{s} tp{s} tn{s} calpulse{s} vreg{s} 0 injector",
            f"Ven{s} inj_en{s}_drv 0 {{vdd}}",
            f"Ren{s} inj_en{s}_drv inj_en{s} 1k",
            f"Rtp{s} tp{s} vreg{s} sky130_fd_pr__res_generic_m1 w=1 l=16",
            f"Rtn{s} tn{s} vreg{s} sky130_fd_pr__res_generic_m1 w=1 l=16",
            f"XCtp{s} tp{s} 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35",
            f"XCtn{s} tn{s} 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35",
            f"Ccal{s} calpulse{s} 0 15f",
            *code_sources("dtc", 6, DTC_CODE, s),
        ]
        saved += [f"v(refd{s})", f"v(xinj{s}.g)"]
    deck = Path(folder) / "supply_injector.sp"
    deck.write_text("\n".join(lines + control(saved, INJECTOR_STOP_S, RIPPLE_MAX_STEP_S, "supply_injector.txt",
                                              tight=True)) + "\n")
    return deck


def injector_path(wave, vreg):
    """Pulse centre after the DTC's edge, per volt of VREG, from the copies at two levels."""
    t = wave["time"]
    centre, launch = {}, {}
    for name, step in (("low", -STATIC_STEP_V), ("high", STATIC_STEP_V)):
        s = f"_{name}"
        half = (vreg + step) / 2
        refd = crossings(t, wave[f"v(refd{s})"], half, "rise")
        if len(refd) != len(TRIGGER_S):
            raise RuntimeError(f"the {name} copy shows {len(refd)} DTC edges, {len(TRIGGER_S)} expected")
        # the trigger's RC edge crosses its half level at the same time on either supply
        launch[name] = float(np.mean(refd - np.array(TRIGGER_S)))
        gate = wave[f"v(xinj{s}.g)"]
        centres = pulse_centres(crossings(t, gate, half, "fall"), crossings(t, gate, half, "rise"))
        begin, end = follow(refd, centres, 0.0, 1e-9)
        if len(end) < len(TRIGGER_S):
            raise RuntimeError(f"the {name} copy shows {len(end)} injection pulses, {len(TRIGGER_S)} expected")
        centre[name] = float(np.mean(end - begin))
    injector_s_v = static_sensitivity(centre["low"], centre["high"], 2 * STATIC_STEP_V)
    figures = {
        "injector_delay_ps": 0.5 * (centre["low"] + centre["high"]) * 1e12,
        # the DTC's static sensitivity, beside the ripple fit, shows what its filters change at 1 to 20 MHz
        "dtc_static_s_v": static_sensitivity(launch["low"], launch["high"], 2 * STATIC_STEP_V),
    }
    for tone in TONES_MHZ:
        figures[f"supply_injector_s_v_{tone}mhz"] = injector_s_v
        figures[f"supply_injector_s_v_{tone}mhz_q"] = 0.0
    return figures


def reference_path(wave, phases):
    """In-phase and quadrature delay per volt of each reference-path stage at each tone."""
    t = wave["time"]
    vreg = wave["v(vreg)"]
    start = SETTLE_S
    stop = SETTLE_S + FIT_S
    window = (t >= start) & (t <= stop)

    # The ripple that was applied, from VREG itself
    applied = tone_fit(t[window], vreg[window], phases)
    for tone, (in_phase, quadrature) in applied.items():
        if abs(in_phase - RIPPLE_V) > 0.02 * RIPPLE_V or abs(quadrature) > 0.02 * RIPPLE_V:
            raise RuntimeError(f"VREG carries {in_phase * 1e3:.3f} mV in phase at {tone / 1e6:g} MHz,"
                               f" not {RIPPLE_V * 1e3:g} mV")

    half = vreg / 2
    source = crossings(t, wave["v(ref_src)"], 0.0, "rise")
    refclk = crossings(t, wave["v(refclk)"] - half, 0.0, "rise")
    refd = crossings(t, wave["v(refd)"] - half, 0.0, "rise")

    refclk = refclk[(refclk >= start) & (refclk <= stop)]
    period = 1 / REFERENCE_HZ
    stages = {
        "refclk": follow(source, refclk, -period / 2, period / 2),
        "dtc": follow(refclk, refd, 0.0, period / 2),
    }
    figures, delays = {}, {}
    for path, (begin, end) in stages.items():
        if len(end) < 0.9 * FIT_S * REFERENCE_HZ:
            raise RuntimeError(f"{path}: {len(end)} edges in the fitted microsecond")
        delay = end - begin
        delays[path] = float(np.mean(delay))
        fit = tone_fit(end, delay, phases)
        figures[f"{path}_fit_residual_ps"] = residual(end, delay, phases, fit) * 1e12
        for tone, (in_phase, quadrature) in fit.items():
            label = f"{round(tone / 1e6)}mhz"
            figures[f"supply_{path}_s_v_{label}"] = in_phase / RIPPLE_V
            figures[f"supply_{path}_s_v_{label}_q"] = quadrature / RIPPLE_V
    return figures, delays


def clock_paths(wave, vreg):
    """Pushing and the selection and output-buffer delays per volt, from the copies at two VREG levels."""
    t = wave["time"]
    frequency, select, output = {}, {}, {}
    for name, step in (("low", -STATIC_STEP_V), ("high", STATIC_STEP_V)):
        s = f"_{name}"
        half = (vreg + step) / 2

        difference = wave[f"v(tp{s})"] - wave[f"v(tn{s})"]
        rising = crossings(t, difference, 0.0, "rise", hysteresis=0.1)
        falling = crossings(t, difference, 0.0, "fall", hysteresis=0.1)
        rising, falling = rising[rising >= CLOCK_SKIP_S], falling[falling >= CLOCK_SKIP_S]
        if len(rising) < 10:
            raise RuntimeError(f"the {name} copy shows {len(rising)} oscillator cycles")
        frequency[name] = (len(rising) - 1) / (rising[-1] - rising[0])
        period = 1 / frequency[name]
        tank = np.sort(np.concatenate([rising, falling]))

        clk = crossings(t, wave[f"v(clk_out{s})"], half, "rise")
        clk = clk[clk >= CLOCK_SKIP_S + period]
        if len(clk) < 10:
            raise RuntimeError(f"the {name} copy shows {len(clk)} CLK_OUT edges")
        begin, end = follow(rising, clk, 0.0, period)
        output[name] = float(np.mean((end - begin) % period))

        sel = crossings(t, wave[f"v(selpulse{s})"], half, "fall")
        sel = sel[sel >= CLOCK_SKIP_S + period]
        if len(sel) < 1:
            raise RuntimeError(f"the clock selection gives no SELPULSE at {frequency[name] / 1e9:.3f} GHz"
                               f" and VREG {vreg + step:.3f} V, so its supply sensitivity cannot be fitted")
        begin, end = follow(tank, sel, 0.0, period / 2)
        select[name] = float(np.mean(end - begin))

    period = 2 / (frequency["low"] + frequency["high"])
    select_s_v = wrapped_difference(select["low"], select["high"], period / 2) / (2 * STATIC_STEP_V)
    outbuf_s_v = wrapped_difference(output["low"], output["high"], period) / (2 * STATIC_STEP_V)
    figures = {
        "pushing_hz_v": static_sensitivity(frequency["low"], frequency["high"], 2 * STATIC_STEP_V),
        "oscillator_frequency_ghz": 1e-9 / period,
    }
    for tone in TONES_MHZ:
        figures[f"supply_select_s_v_{tone}mhz"] = select_s_v
        figures[f"supply_select_s_v_{tone}mhz_q"] = 0.0
        figures[f"supply_outbuf_s_v_{tone}mhz"] = outbuf_s_v
        figures[f"supply_outbuf_s_v_{tone}mhz_q"] = 0.0
    return figures


def characterise(corner, folder, band=BAND):
    """Supply sensitivities at the corner under the interface's names (s/V, pushing in Hz/V).

    band is the oscillator's band for the clock paths and pushing, the one nearest 3.2 GHz at the corner. The
    dict also holds each stage's mean delay, the ripple fit's residual and the CPU seconds of each run.
    corner needs header, netlist and vreg, as the loop bench's Corner has them. Raises on any failed run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # The clock deck takes longest, so the injector deck follows the ripple deck on the other core
    clock = Simulation(clock_deck(corner, folder, band))
    cpu = {}
    failure = None
    for make in (ripple_deck, injector_deck):
        try:
            run = Simulation(make(corner, folder))
            cpu[run.deck.stem] = run.wait()
        except RuntimeError as error:
            failure = failure or error
            break
    try:
        cpu[clock.deck.stem] = clock.wait()
    except RuntimeError as error:
        failure = failure or error
    if failure:
        raise failure

    phases = tone_phases([tone * 1e6 for tone in TONES_MHZ], TONE_PHASES_DEG)
    figures, delays = reference_path(read_wrdata(folder / "supply_ripple.txt"), phases)
    for path, delay in delays.items():
        figures[f"{path}_delay_ps"] = delay * 1e12
    for name, seconds in cpu.items():
        figures[f"cpu_{name}_s"] = seconds
    figures.update(injector_path(read_wrdata(folder / "supply_injector.txt"), corner.vreg))
    try:
        figures.update(clock_paths(read_wrdata(folder / "supply_clock.txt"), corner.vreg))
    except (RuntimeError, ValueError):
        # what was fitted is kept for the record, and the run still fails
        (folder / "supply_partial.txt").write_text("".join(f"{name} {value:.6e}\n" for name, value in figures.items()))
        raise
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RuntimeError(f"{name} is not a number")
    return figures
