"""Short block runs at one corner and the loop model's parameters fitted from them."""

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
from meas.characterise import (  # noqa: E402
    delay_after,
    fit_bands,
    fit_filter,
    fit_gain,
    fit_injection,
    pulse_jump,
    sampler_zero,
    share_ratio,
    shift_bands,
    trim_step,
)
from meas.edges import crossings, read_wrdata  # noqa: E402
from meas.injection import pulse_centres, tank_crossings  # noqa: E402
from meas.loop import cycle_mean, inside_span, sampling_errors  # noqa: E402
from meas.presets import fit_sampler, pick_band  # noqa: E402

TOP = ROOT / "circuits" / "mimvane.spice"

REFERENCE_HZ = 100e6
DIVIDE = 32
REFERENCE_VPP = 1.0
SOURCE_OHMS = 50
HOLD_V = 0.32
MAX_STEP_S = 6e-12
MID_TRIM = 16
TOP_TRIM = 31
# A 6 ns run moved the band frequency by up to 2.6 MHz at slow, because the amplitude is still settling
OSCILLATOR_NS = 9
# The half-rate selection's first SELPULSE comes a whole DIV period after the start at slow
CLOCK_NS = 16
# 1/f^2 is linear in the switched capacitance, so band 0 and the four single-bit bands give every band
BAND_POINTS = (0, 1, 2, 4, 8)

# Sampler run: the selpulse offsets cycle through these, one per reference cycle
SAMPLER_OFFSETS = (-1500e-12, -500e-12, 500e-12, 1500e-12)
SAMPLER_CYCLES = 10
# cycles left out of the sine fit while ref_s's mean settles
SAMPLER_SETTLE_CYCLES = 3
CALIBRATION_CODES = (0, 48)
# No oscillator in the sampler run. At 15 ps CALPULSE and the sampler's zero moved by under 2 ps from a 6 ps run
# at typical, at 30 ps by up to 9 ps.
SAMPLER_STEP_S = 15e-12
SHARE_SETTLE_S = 1e-9
# the clock selection's input on refclk
REFCLK_LOAD_FF = 15

# Injection run on the band 8 copy: pulses every 12 tank periods, the first about 50 ps after a crossing
INJECTION_BAND = 8
INJECTION_PULSES = 4
INJECTION_SPACING_PERIODS = 12
INJECTION_FIRST_NS = 5.5
INJECTION_OFFSET_S = 55e-12
# trig to the pulse's centre differs by some 60 ps between the corners, so a short run measures it first
TRIGGER_TEST_S = 1e-9

# Wire loads of the top level's own nets, as in circuits/mimvane.spice, for the decks that build part of it
TOP_WIRES_FF = {"refclk": 20, "refd": 20, "selpulse": 20, "calpulse": 20, "ph": 20, "clkh": 20, "nbias": 20, "vcm": 20}
CK_WIRE_FF = 30

# Comparator figures from the comparator testbench (schematic); no short run gives them here
CMP_TRIM_STEP_V = {"typical": 3.29e-3, "slow": 3.27e-3, "fast": 3.33e-3}
# Offset before trim: comparator 5.3 mV and OTAs 4.9 mV rms, 30 mismatch samples at typical
OFFSET_SIGMA_V = 7.2e-3
# The comparator's own input noise has not been simulated; this is the two samplers' kT/C on 0.3 pF
# (117 uV each) in quadrature, a lower bound
CMP_NOISE_V = 0.166e-3

PARAMETER_NAMES = (
    ["vreg_v", "vcm_v"]
    + [f"band_hz_{band}" for band in range(16)]
    + ["kvco_hz_v", "kvco_quadratic_hz_v2", "trim_step_hz",
       "sampler_level_v", "sampler_amplitude_v", "sampler_zero_s", "share_ratio", "filter_tau_s",
       "select_delay_s", "calpulse_code0_s", "dtc_step_s", "replica_offset_s", "injection_strength",
       "cmp_trim_step_v", "cmp_noise_v", "offset_sigma_v", "refclk_delay_s", "divider_delay_s"]
)


class Corner:
    def __init__(self, tool="loop"):
        self.tool = tool
        self.folder = Path(os.environ.get("SIGNOFF_DIR", f"build/work/{tool}")).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VREG", "SIGNOFF_VDD") if name not in os.environ]
        if missing:
            sys.exit(f"{tool}: {', '.join(missing)} not set; run the bench through signoff")
        self.name = os.environ.get("SIGNOFF_CORNER", "typical")
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.vreg = float(os.environ["SIGNOFF_VREG"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])


def check_inputs(corner, extra=()):
    """Stop before the first simulation if anything a deck includes is missing."""
    needed = [(corner.header, "the corner's header"), (corner.netlist, "the cells' netlist"), (TOP, "the top level")]
    for path, what in list(needed) + list(extra):
        if not Path(path).is_file():
            sys.exit(f"{corner.tool}: {what} {path} is missing")


def preamble(corner, title):
    return [title, f".include {corner.header}", f".include {corner.netlist}", f".include {TOP}"]


def code_steps(name, width, codes, hold_s):
    """Code bits that walk through codes, each held for hold_s, through 1 kohm."""
    lines = []
    for bit in range(width):
        points = []
        for index, code in enumerate(codes):
            level = "{vdd}" if code >> bit & 1 else "0"
            start = index * hold_s
            points.append(f"{start + (50e-12 if index else 0):.4e} {level}")
            points.append(f"{start + hold_s:.4e} {level}")
        lines.append(f"V{name}{bit} {name}{bit}_drv 0 pwl({' '.join(points)})")
        lines.append(f"R{name}{bit} {name}{bit}_drv {name}{bit} 1k")
    return lines


def control(saved, stop_s, data, max_step_s=MAX_STEP_S):
    return [
        ".control",
        "set num_threads=1",
        "option method=trap",
        # If Newton, gmin and source stepping all fail, the operating point comes from a short transient. The
        # default (10 us in 100 ns steps) ran for over 15 CPU minutes on a free-running deck at fast.
        "optran 1 1 1 1n 20n 0",
        f"save {' '.join(saved)}",
        f"tran 1p {stop_s:.9e} 0 {max_step_s:.1e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} {' '.join(saved)}",
        ".endc",
        ".end",
    ]


class Simulation:
    """One ngspice process, started at once and waited for later, so that several can run side by side."""

    def __init__(self, deck, folder, tool="loop"):
        self.deck = Path(deck)
        self.folder = Path(folder)
        self.tool = tool
        self.log = self.folder / f"{self.deck.stem}.log"
        self.handle = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-b", str(self.deck)], cwd=self.folder, stdout=self.handle,
                                        stderr=subprocess.STDOUT, text=True)

    def wait(self):
        """CPU seconds of this process alone; exits on any simulation failure."""
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.handle.close()
        text = self.log.read_text()
        failed = self.process.returncode != 0 or any(
            word in text for word in ("Error", "error:", "aborted", "Timestep too small", "Unable to open"))
        if failed:
            sys.exit(f"{self.tool}: ngspice failed on {self.deck} (see {self.log})")
        return usage.ru_utime + usage.ru_stime

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.handle.close()


def run(deck):
    return Simulation(deck, deck.parent).wait()


def run_side_by_side(decks, tool="loop"):
    """Every deck, as many at once as this process has cores, one thread each; CPU seconds by deck stem."""
    cores = max(1, len(os.sched_getaffinity(0)))
    waiting = list(decks)
    running = {}
    used = {}
    try:
        while waiting or running:
            while waiting and len(running) < cores:
                deck = waiting.pop(0)
                simulation = Simulation(deck, deck.parent, tool)
                running[simulation.process.pid] = simulation
            finished = _wait_any(running)
            used[finished.deck.stem] = finished.wait()
            del running[finished.process.pid]
    except BaseException:
        for simulation in running.values():
            simulation.kill()
        raise
    return used


def _wait_any(running):
    """The first of the running simulations to end, left unreaped so that its own wait() reads its CPU time."""
    while True:
        info = os.waitid(os.P_ALL, 0, os.WEXITED | os.WNOWAIT)
        if info.si_pid in running:
            return running[info.si_pid]
        os.waitpid(info.si_pid, 0)


def report_cpu(name, seconds):
    print(f"cpu_{name}_s = {seconds:.1f}")
    return seconds


def trigger(pulses):
    """The injector's trig and enable: a 1 ns high pulse from each time in pulses, as the DTC's output would give."""
    if not pulses:
        return ["Vtrig refd_drv 0 0", "Rtrig refd_drv refd 200", "Ven inj_en_drv 0 0", "Ren inj_en_drv inj_en 1k"]
    points = ["0 0"]
    for time in pulses:
        points += [f"{time:.12e} 0", f"{time + 30e-12:.12e} {{vreg}}", f"{time + 1e-9:.12e} {{vreg}}",
                   f"{time + 1.03e-9:.12e} 0"]
    return [f"Vtrig refd_drv 0 pwl({' '.join(points)})", "Rtrig refd_drv refd 200",
            "Ven inj_en_drv 0 {vdd}", "Ren inj_en_drv inj_en 1k"]


def oscillator_deck(corner, name, band, trim, offset, clock=False, pulses=(), stop_ns=OSCILLATOR_NS):
    """One oscillator at a band, trim and VCTRL offset from VCM.

    Without clock, the tank carries its buffer, the ck wire and the injector, held off unless pulses (trig rising
    times) fire it. With clock, it is the IP's clock group with the clock selection and the injector held off, fed
    a reference clock.
    """
    lines = preamble(corner, f"mimvane characterisation {name}")
    lines += ["Vreg vreg 0 {vreg}", "xbias vcm nbias pbias vreg 0 bias"]
    bits = " ".join([f"band{bit}" for bit in range(4)] + [f"trim{bit}" for bit in range(5)])
    if clock:
        period = 1 / REFERENCE_HZ
        lines += [
            f"xclock vctrl {bits} tp tn ck ckb half div clk_out vcm nbias vreg vreg 0 mimvane_clock",
            "Cload clk_out 0 200f",
            "xcsl half div refclk selpulse ph clkh vreg 0 csl",
            f"Vrefclk refclk_drv 0 pulse(0 {{vreg}} {period / 4:.9e} 40p 40p {period / 2 - 40e-12:.9e} {period:.9e})",
            "Rrefclk refclk_drv refclk 200",
            # selpulse and calpulse load a sampler each, as in the IP. Their input stands at ref_s's mean; tied to
            # vcm instead, the operating point failed over to gmin stepping with errors in the varactors.
            "Vref_s ref_s 0 {0.42*vreg}",
            "xsel ref_s selpulse ph outsel vreg 0 rspd",
            "Voutsel outsel 0 {vreg/2}",
            "xcal ref_s calpulse ph outcal vreg 0 rspd",
            "Voutcal outcal 0 {vreg/2}",
        ]
        lines += [*trigger(()), "xinj refd inj_en tp tn calpulse vreg 0 injector"]
        # Newton starting points, as in the injector testbench
        lines += [".nodeset v(tp)={vreg} v(tn)={vreg} v(vctrl)={0.51*vreg}"
                  " v(xclock.xvco.gate_pa)={0.82*vreg} v(xclock.xvco.gate_na)={0.82*vreg}"
                  " v(xclock.xvco.gate_pb)={0.56*vreg} v(xclock.xvco.gate_nb)={0.56*vreg}"
                  " v(xsel.bota)=0 v(xsel.botb)=0 v(xsel.boota)={vreg} v(xsel.bootb)={vreg}"
                  " v(xcal.bota)=0 v(xcal.botb)=0 v(xcal.boota)={vreg} v(xcal.bootb)={vreg}"]
        lines += [f"Cwire_{net} {net} 0 {femto}f" for net, femto in TOP_WIRES_FF.items() if net not in ("vcm", "nbias")]
        saved = ["v(tp)", "v(tn)", "v(ck)", "v(ckb)", "v(half)", "v(xclock.xdiv.sp)", "v(xclock.xdiv.sn)", "v(div)",
                 "v(selpulse)", "v(refclk)", "v(vcm)"]
    else:
        lines += [
            "xcoil tp tn vreg 0 coil",
            f"xvco tp tn vctrl {bits} vcm nbias vreg 0 vco",
            "xtank tp tn ck ckb vreg 0 tank_buffer",
            f"Cck ck 0 {CK_WIRE_FF}f",
        ]
        saved = ["v(tp)", "v(tn)"]
        if pulses:
            lines += [*trigger(pulses), "xinj refd inj_en tp tn cal vreg 0 injector",
                      f"Cwire_refd refd 0 {TOP_WIRES_FF['refd']}f", f"Cwire_cal cal 0 {TOP_WIRES_FF['calpulse']}f"]
            saved.append("v(xinj.g)")
        else:
            lines.append("xinj 0 0 tp tn cal vreg 0 injector")
    if clock:
        # VCTRL through the loop filter from its input, as the loop's free-running runs clamp it, so that VCTRL
        # carries the tank's ripple through the varactor wells as in the IP
        lines += [f"Bvctrl vctrl_drv 0 V = v(vcm) + {offset:.4f}", "Rvctrl vctrl_drv share 10",
                  "xfilter share vctrl 0 loop_filter", "Cwshare share 0 10f", "Cwvctrl vctrl 0 20f"]
    else:
        lines += [f"Bvctrl vctrl_drv 0 V = v(vcm) + {offset:.4f}", "Rvctrl vctrl_drv vctrl 10k"]
    lines += [
        "Ikick tp tn pulse(0 1m 0 10p 10p 50p 1)",
        *code_sources("band", 4, band),
        *code_sources("trim", 5, trim),
    ]
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines + control(saved, stop_ns * 1e-9, f"{name}.txt")) + "\n")
    return deck


def tank_edges(wave):
    """Rising and falling crossings of v(tp) - v(tn)."""
    return tank_crossings(wave["time"], wave["v(tp)"] - wave["v(tn)"], hysteresis=0.1)


def oscillator_frequency(corner, name):
    wave = read_wrdata(corner.folder / f"{name}.txt")
    edges, _ = tank_edges(wave)
    edges = edges[edges > OSCILLATOR_NS * 1e-9 / 2]
    if len(edges) < 10:
        raise ValueError(f"{name} shows {len(edges)} oscillator cycles")
    return 1 / float(np.median(np.diff(edges))), wave


def sampler_deck(corner, reference_hz, max_step=SAMPLER_STEP_S, name="sampler"):
    """Reference buffer with both samplers and filters, the DTC and the injector held off.

    Selpulse falls at offsets that cycle through SAMPLER_OFFSETS; the DTC drives CALPULSE at the first calibration
    code for the first half and the second after. The changing offsets keep VCTRL moving, which the filter fit needs.
    """
    period = 1 / reference_hz
    stop = SAMPLER_CYCLES * period
    lines = preamble(corner, "mimvane characterisation sampler")
    lines += [
        "Vreg vreg 0 {vreg}",
        "xbias vcm nbias pbias vreg 0 bias",
        f"Vref ref_src 0 sin(0 {REFERENCE_VPP / 2} {reference_hz} 0 0 0)",
        f"Rref ref_src ref_in {SOURCE_OHMS}",
        "xsampling ref_in ref_s refclk selpulse calpulse ph share_pll vctrl share_cal vct_cal vcm vreg 0 mimvane_sampling",
        "xdtc refclk refd dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 nbias vreg 0 dtc",
        "Rtp vreg tp 10",
        "Rtn vreg tn 10",
        "xinj refd inj_en tp tn calpulse vreg 0 injector",
        "Ven inj_en_drv 0 0",
        "Ren inj_en_drv inj_en 1k",
        f"Vph ph_drv 0 pulse(0 {{vreg}} {0.5 * period:.9e} 40p 40p {period - 40e-12:.9e} {2 * period:.9e})",
        "Rph ph_drv ph 1k",
        *code_steps("dtc", 6, list(CALIBRATION_CODES), stop / 2),
    ]
    points = ["0 0"]
    for cycle in range(1, SAMPLER_CYCLES):
        fall = cycle * period + SAMPLER_OFFSETS[(cycle - 1) % len(SAMPLER_OFFSETS)]
        points += [f"{fall - 180e-12:.12e} 0", f"{fall - 140e-12:.12e} {{vreg}}",
                   f"{fall - 20e-12:.12e} {{vreg}}", f"{fall + 20e-12:.12e} 0"]
    lines += [f"Vsel sel_drv 0 pwl({' '.join(points)})", "Rsel sel_drv selpulse 200"]
    lines += [f"Cwire_{net} {net} 0 {femto}f" for net, femto in TOP_WIRES_FF.items() if net not in ("ph", "clkh", "vcm", "nbias")]
    lines += [f"Ccsl_refclk refclk 0 {REFCLK_LOAD_FF}f"]
    saved = ["v(ref_src)", "v(selpulse)", "v(calpulse)", "v(ph)", "v(refclk)", "v(vcm)", "v(share_pll)", "v(vctrl)",
             "v(xsampling.xrspd.capa)", "v(xsampling.xrspd.capb)"]
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines + control(saved, stop, f"{name}.txt", max_step)) + "\n")
    return deck


def fit_sampler_run(corner, reference_hz, name="sampler"):
    """Sampler sine, share ratio, filter time constant, CALPULSE against the DTC code and REFCLK's delay."""
    period = 1 / reference_hz
    wave = read_wrdata(corner.folder / f"{name}.txt")
    t = wave["time"]
    half = corner.vreg / 2
    source = crossings(t, wave["v(ref_src)"], 0.0, "rise")

    # fresh sample of each side just before it shares: side A at ph's fall, side B at ph's rise
    events, fresh, times = [], [], []
    falls = crossings(t, wave["v(selpulse)"], half, "fall")
    for edge, node in (("fall", "capa"), ("rise", "capb")):
        for when in crossings(t, wave["v(ph)"], half, edge):
            sampled = falls[(falls < when) & (falls > when - period)]
            if len(sampled) != 1:
                continue
            events.append(when)
            fresh.append(float(np.interp(when - 0.2e-9, t, wave[f"v(xsampling.xrspd.{node})"])))
            times.append(float(sampled[0]))
    order = np.argsort(events)
    events = np.array(events)[order]
    fresh = np.array(fresh)[order]
    times = np.array(times)[order]
    if len(events) < SAMPLER_CYCLES - 3:
        raise ValueError(f"the sampler shared {len(events)} samples in {SAMPLER_CYCLES} cycles")

    settled = times > SAMPLER_SETTLE_CYCLES * period
    offsets = sampling_errors(times[settled], source)
    sampler = fit_sampler(offsets, fresh[settled], reference_hz)

    # The share node's step 1 ns after each sharing, once the switch has settled and before the filter's resistor
    # has taken much back, gives the ratio; VCTRL's approach from just before the first sharing gives the time
    # constant.
    share = wave["v(share_pll)"]
    ratio = share_ratio(np.interp(events - 0.05e-9, t, share), np.interp(events + SHARE_SETTLE_S, t, share), fresh)
    begin = events[0] - 0.5e-9
    keep = t >= begin
    grid = np.arange(begin, t[-1], 0.25e-9)
    share0 = float(np.interp(begin, t, share))
    _, tau, residual = fit_filter(grid, np.interp(grid, t[keep], wave["v(vctrl)"][keep]), events, fresh, share0, ratio)

    # CALPULSE: the last pulse of each half, inside the reference's span
    stop = t[-1]
    calpulse = inside_span(crossings(t, wave["v(calpulse)"], half, "fall"), source)
    first = calpulse[(calpulse > period) & (calpulse < stop / 2)][-1:]
    second = calpulse[calpulse > stop / 2 + period / 2][-1:]
    if len(first) < 1 or len(second) < 1:
        raise ValueError(f"CALPULSE missing at DTC code {CALIBRATION_CODES[0] if len(first) < 1 else CALIBRATION_CODES[1]}")
    low = float(sampling_errors(first, source)[0])
    high = float(sampling_errors(second, source)[0])
    step = (high - low) / (CALIBRATION_CODES[1] - CALIBRATION_CODES[0])
    if step <= 0:
        raise ValueError(f"CALPULSE does not move later with the DTC code ({step * 1e12:.2f} ps per code)")

    refclk = inside_span(crossings(t, wave["v(refclk)"], half, "rise"), source)
    refclk = refclk[refclk > period]
    if len(refclk) < 3:
        raise ValueError("REFCLK shows fewer than three rising edges")
    return {
        "sampler": sampler,
        "share_ratio": ratio,
        "filter_tau_s": tau,
        "filter_residual_v": residual,
        "calpulse_code0_s": low - CALIBRATION_CODES[0] * step,
        "dtc_step_s": step,
        "refclk_delay_s": float(np.median(sampling_errors(refclk, source))),
    }


def trigger_deck(corner):
    """The injector alone, its switch across a quiet tank, fired once, for the delay from trig to the pulse."""
    lines = preamble(corner, "mimvane characterisation trigger")
    lines += ["Vreg vreg 0 {vreg}", "Rtp vreg tp 10", "Rtn vreg tn 10", *trigger([TRIGGER_TEST_S]),
              "xinj refd inj_en tp tn cal vreg 0 injector",
              f"Cwire_refd refd 0 {TOP_WIRES_FF['refd']}f", f"Cwire_cal cal 0 {TOP_WIRES_FF['calpulse']}f"]
    deck = corner.folder / "trigger.sp"
    deck.write_text("\n".join(lines + control(["v(xinj.g)"], TRIGGER_TEST_S + 1.5e-9, "trigger.txt")) + "\n")
    return deck


def switch_pulses(wave):
    """Centres of the switch gate's low pulses, taken at the gate's mid-swing."""
    gate = wave["v(xinj.g)"]
    return pulse_centres(wave["time"], gate, (gate.max() + gate.min()) / 2)


def trigger_delay(corner):
    wave = read_wrdata(corner.folder / "trigger.txt")
    centres = switch_pulses(wave)
    if len(centres) != 1:
        raise ValueError(f"the trigger run shows {len(centres)} pulses, not one")
    return centres[0] - TRIGGER_TEST_S


def injection_pulses(crossing_times, first_s, offset_s, spacing_periods, count, delay_s):
    """Trig times that put the first pulse's centre offset_s after the crossing nearest first_s, then every
    spacing periods."""
    crossing_times = np.asarray(crossing_times, dtype=float)
    late = crossing_times[crossing_times > crossing_times[-1] - 3e-9]
    slope, intercept = np.polyfit(np.arange(len(late)), late, 1)
    index = round((first_s - intercept) / slope)
    start = intercept + slope * index + offset_s - delay_s
    # the spacing counts whole tank periods, two crossings each
    return [start + pulse * spacing_periods * 2 * slope for pulse in range(count)]


def fit_injection_run(corner, name, pulses):
    """Injection strength over consecutive pulses, from the tank's crossings around each pulse's centre."""
    wave = read_wrdata(corner.folder / f"{name}.txt")
    t = wave["time"]
    tank = np.sort(np.concatenate(tank_edges(wave)))
    centres = switch_pulses(wave)
    if len(centres) != len(pulses):
        raise ValueError(f"{len(centres)} injection pulses seen, {len(pulses)} sent")
    spacing = float(np.min(np.diff(centres)))
    thetas, jumps, offsets, moves = [], [], [], []
    for centre in centres:
        offset, jump, half_period = pulse_jump(tank, centre, 1.5e-9, 0.1e-9, min(2.0e-9, spacing - 0.2e-9))
        # a tank period is 2 pi, and crossings of either polarity come every half period
        scale = math.pi / half_period
        thetas.append(offset * scale)
        jumps.append(jump * scale)
        offsets.append(offset)
        moves.append(jump)
    return {"injection_strength": fit_injection(thetas, jumps), "injection_theta_s": offsets, "injection_jump_s": moves}


def fit_clock_delays(corner, name):
    """Selection and divider delays from the clock group's run."""
    wave = read_wrdata(corner.folder / f"{name}.txt")
    t = wave["time"]
    half = corner.vreg / 2
    # selpulse's fall after the tank crossing that selected it. The path is longer than a tank period, so it is
    # followed back one stage at a time: half's fall, the divide-by-2's slave output, the ck - ckb crossing, the tank.
    _, tank_falls = tank_edges(wave)
    clock_falls = crossings(t, wave["v(ck)"] - wave["v(ckb)"], 0.0, "fall")
    slave_rises = crossings(t, wave["v(xclock.xdiv.sp)"] - wave["v(xclock.xdiv.sn)"], 0.0, "rise")
    half_falls = crossings(t, wave["v(half)"], half, "fall")
    select = crossings(t, wave["v(selpulse)"], half, "fall")
    delays = []
    for fall in select:
        edge = fall
        for edges in (half_falls, slave_rises, clock_falls, tank_falls):
            earlier = edges[edges < edge]
            if not len(earlier):
                break
            edge = earlier[-1]
        else:
            delays.append(fall - edge)
    if not delays:
        raise ValueError(f"{name}: no selpulse fall with its selecting ck edge")
    divider = crossings(t, wave["v(div)"], half, "rise")
    divider = divider[divider > 2e-9]
    if not len(divider):
        raise ValueError(f"{name}: DIV never rises after 2 ns")
    return {
        # the oscillator's varactor dividers load vcm, so it is taken here rather than from the sampler run
        "vcm_v": cycle_mean(t, wave["v(vcm)"], t[-1] - 2e-9, t[-1]),
        "select_delay_s": float(np.median(delays)),
        "divider_delay_s": float(np.median(delay_after(divider, tank_edges(wave)[0]))),
    }


def characterise(corner, reference_hz=REFERENCE_HZ):
    """Every fitted parameter at the corner, each run's CPU seconds printed as cpu_NAME_s."""
    target_hz = DIVIDE * reference_hz
    cpu = 0.0

    # Bands at mid trim, the sampler with the DTC and reference clock, and the trig delay. The longest run goes first.
    decks = [sampler_deck(corner, reference_hz), trigger_deck(corner)]
    decks += [oscillator_deck(corner, f"band{band}", band, MID_TRIM, 0.0) for band in BAND_POINTS]
    for stem, used in run_side_by_side(decks, corner.tool).items():
        cpu += report_cpu(stem, used)
    points = {band: oscillator_frequency(corner, f"band{band}")[0] for band in BAND_POINTS}
    copies = fit_bands(points)
    band = pick_band(copies, target_hz)
    sampling = fit_sampler_run(corner, reference_hz)

    # Gain and trim on the band nearest the target, the clock group free-running on it, and consecutive injection
    # pulses on the band 8 copy, placed from that copy's own crossings
    _, reference_wave = oscillator_frequency(corner, f"band{INJECTION_BAND}")
    delay = trigger_delay(corner)
    reference_tank = np.sort(np.concatenate(tank_edges(reference_wave)))
    pulses = injection_pulses(reference_tank, INJECTION_FIRST_NS * 1e-9, INJECTION_OFFSET_S, INJECTION_SPACING_PERIODS,
                              INJECTION_PULSES, delay)
    decks = [
        oscillator_deck(corner, "clock", band, MID_TRIM, 0.0, clock=True, stop_ns=CLOCK_NS),
        oscillator_deck(corner, "injection", INJECTION_BAND, MID_TRIM, 0.0, pulses=pulses,
                        stop_ns=(pulses[-1] + 2.2e-9) * 1e9),
        oscillator_deck(corner, "gain_low", band, MID_TRIM, -HOLD_V),
        oscillator_deck(corner, "gain_high", band, MID_TRIM, HOLD_V),
        oscillator_deck(corner, "trim_low", band, 0, 0.0),
        oscillator_deck(corner, "trim_high", band, TOP_TRIM, 0.0),
    ]
    for stem, used in run_side_by_side(decks, corner.tool).items():
        cpu += report_cpu(stem, used)
    low, _ = oscillator_frequency(corner, "gain_low")
    high, _ = oscillator_frequency(corner, "gain_high")
    gain, quadratic = fit_gain(low, copies[band], high, HOLD_V)
    step = trim_step(oscillator_frequency(corner, "trim_low")[0], oscillator_frequency(corner, "trim_high")[0], TOP_TRIM)
    # The clock group's own loads pull the tank below the copies; one added capacitance carries that to every band.
    loaded, _ = oscillator_frequency(corner, "clock")
    bands = shift_bands(copies, band, loaded)
    clock = {**fit_clock_delays(corner, "clock"), **fit_injection_run(corner, "injection", pulses)}

    level, amplitude, _ = sampling["sampler"]
    parameters = {
        "vreg_v": corner.vreg,
        "vcm_v": clock["vcm_v"],
        **{f"band_hz_{code}": bands[code] for code in range(16)},
        "kvco_hz_v": gain,
        "kvco_quadratic_hz_v2": quadratic,
        "trim_step_hz": step,
        "sampler_level_v": level,
        "sampler_amplitude_v": amplitude / REFERENCE_VPP,
        "sampler_zero_s": sampler_zero(sampling["sampler"], reference_hz),
        "share_ratio": sampling["share_ratio"],
        "filter_tau_s": sampling["filter_tau_s"],
        "select_delay_s": clock["select_delay_s"],
        "calpulse_code0_s": sampling["calpulse_code0_s"],
        "dtc_step_s": sampling["dtc_step_s"],
        "replica_offset_s": 0.0,
        "injection_strength": clock["injection_strength"],
        "cmp_trim_step_v": CMP_TRIM_STEP_V.get(corner.name, CMP_TRIM_STEP_V["typical"]),
        "cmp_noise_v": CMP_NOISE_V,
        "offset_sigma_v": OFFSET_SIGMA_V,
        "refclk_delay_s": sampling["refclk_delay_s"],
        "divider_delay_s": clock["divider_delay_s"],
    }
    details = {
        "band": band,
        "band_copies": copies,
        "band_points": points,
        "clock_hz": loaded,
        "sampler": sampling["sampler"],
        "filter_residual_v": sampling["filter_residual_v"],
        "injection_theta_s": clock["injection_theta_s"],
        "injection_jump_s": clock["injection_jump_s"],
        "cpu_s": cpu,
    }
    return parameters, details


def print_parameters(parameters, details):
    for code, frequency in sorted(details["band_points"].items()):
        print(f"band{code}_copy_ghz = {frequency / 1e9:.4f}")
    print(f"band = {details['band']}")
    print(f"clock_group_ghz = {details['clock_hz'] / 1e9:.4f}")
    for index, (theta, jump) in enumerate(zip(details["injection_theta_s"], details["injection_jump_s"])):
        print(f"injection_pulse{index}_ps = {theta * 1e12:.2f}")
        print(f"injection_jump{index}_ps = {jump * 1e12:.2f}")
    print(f"filter_residual_mv = {details['filter_residual_v'] * 1e3:.3f}")
    for name in PARAMETER_NAMES:
        print(f"{name} = {parameters[name]:.6g}")
    print(f"cpu_characterisation_s = {details['cpu_s']:.1f}")


def write_parameters(path, parameters, first_line, corner):
    """The model's parameter file: a comment header, then one name and value a line."""
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise ValueError(f"parameters missing: {', '.join(missing)}")
    bad = [name for name, value in parameters.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"parameters not finite: {', '.join(bad)}")
    lines = [
        f"# {first_line}",
        f"# corner {corner.name}, schematic; comparator trim step, noise and offset are fixed design figures,",
        "# see model/characterise.py",
    ]
    lines += [f"{name} {value:.9g}" for name, value in parameters.items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_parameters(path):
    """Names and values of a parameter file; a garbled line fails."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\w+)\s+(\S+)", line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: not a name and a value")
        values[match.group(1)] = float(match.group(2))
    return values
