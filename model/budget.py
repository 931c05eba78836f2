"""Random-jitter estimate at one corner from device noise, the oscillator's impulse sensitivity and the loop.

Every figure here is an estimate from simulated sensitivities and device noise (ngspice devices are silent in a
transient), never the jitter of a noiseless run.
"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas.edges import crossings, read_wrdata  # noqa: E402
from meas.noise import (  # noqa: E402
    crystal,
    edge_noise,
    fourier_fit,
    increments,
    integrate,
    kick_steps,
    loop_responses,
    oscillator_noise,
    phase_to_time,
    ramp_noise,
    read_spectrum,
    resample,
    time_to_phase,
    white,
)
from benches.registers import code_sources  # noqa: E402
from model.supply import Simulation, preamble, wait_all  # noqa: E402

REFERENCE_HZ = 100e6
DIVIDE = 32
# The smallest reference the IP is specified for, where every slope is lowest
REFERENCE_VPP = 0.8
SOURCE_OHMS = 50
DTC_CODE = 32
BAND = 8
TRIM = 16
LOW_HZ = 10e3
HIGH_HZ = 50e6
OFFSETS = np.geomspace(LOW_HZ, HIGH_HZ, 241)

# The reference the IP is specified for: a crystal oscillator with -140 dBc/Hz at 10 kHz and a -160 dBc/Hz
# floor. We take a 20 dB a decade slope between the two.
CRYSTAL_DBC, CRYSTAL_AT_HZ, CRYSTAL_FLOOR_DBC = -140.0, 10e3, -160.0

# Edge deck: the reference path at 0.8 Vpp, long enough for the coupling networks to settle
EDGE_STOP_S = 60e-9
EDGE_MAX_STEP_S = 10e-12
# Noise analyses, from below the band to far beyond the edges' bandwidth
NOISE_SWEEP = "dec 10 1k 30G"

# Impulse sensitivity: charge kicks of KICK_C, one every KICK_SPACING oscillator periods, a spacing whose
# fraction walks the kicks round the cycle. The sign alternates, so that any drift the fit leaves in the
# oscillator's period does not read as a mean sensitivity. The tank's amplitude settles within 9 ns.
KICK_C = 10e-15
KICK_WIDTH_S = 5e-12
KICKS = 24
KICK_SPACING = 4.618
KICK_START_S = 9e-9
KICK_MAX_STEP_S = 6e-12
KICK_SETTLE_CYCLES = 2
HELD_POINTS = 12
HARMONICS = 4
CK_WIRE_FF = 30

# A caption for every printout of these figures
ESTIMATE = "estimate from simulated sensitivities and device noise (schematic), not a measured jitter"

PARAMETERS = ("kvco_hz_v", "injection_strength", "sampler_amplitude_v", "share_ratio", "filter_tau_s")
SOURCES = ("reference", "refbuf", "dtc", "injector", "sampler", "filter", "oscillator")
LABELS = {
    "reference": "reference source (crystal)",
    "refbuf": "reference buffer",
    "dtc": "DTC",
    "injector": "injector pulse generator",
    "sampler": "sampler kT/C",
    "filter": "loop filter and share node",
    "oscillator": "oscillator",
}


def control(lines):
    # A tight truncation error places the edges within a fraction of a ps at long steps between them
    return [".control", "set num_threads=1", "option method=trap", "option trtol=1", *lines, ".endc", ".end"]


def edge_deck(corner, folder):
    """Reference buffer, DTC and injector at 0.8 Vpp, for the edges' slopes and the levels they trip at."""
    lines = preamble(corner, "mimvane budget edges")
    lines += [
        "Vreg vreg 0 {vreg}",
        "xbias vcm nbias pbias vreg 0 bias",
        f"Vref ref_src 0 sin(0 {REFERENCE_VPP / 2} {REFERENCE_HZ} 0 0 0)",
        f"Rref ref_src ref_in {SOURCE_OHMS}",
        "xrefbuf ref_in ref_s refclk vcm vreg 0 refbuf",
        "Cref_s ref_s 0 0.6p",
        "Ccsl refclk 0 5f",
        "Cwrefclk refclk 0 20f",
        "xdtc refclk refd dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 nbias vreg 0 dtc",
        "Cwrefd refd 0 20f",
        *code_sources("dtc", 6, DTC_CODE),
        "xinj refd inj_en tp tn calpulse vreg 0 injector",
        "Ven inj_en_drv 0 {vdd}",
        "Ren inj_en_drv inj_en 1k",
        "Rtp tp vreg sky130_fd_pr__res_generic_m1 w=1 l=16",
        "Rtn tn vreg sky130_fd_pr__res_generic_m1 w=1 l=16",
        "XCtp tp 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35",
        "XCtn tn 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35",
        "Ccal calpulse 0 15f",
    ]
    saved = ["v(ref_src)", "v(refclk)", "v(xrefbuf.s1)", "v(xrefbuf.trip)", "v(xdtc.ramp)", "v(xdtc.sharp)",
             "v(refd)", "v(xinj.t1)"]
    lines += control([f"save {' '.join(saved)}", f"tran 1p {EDGE_STOP_S:.6e} 0 {EDGE_MAX_STEP_S:.1e}",
                      "set wr_singlescale", "set wr_vecnames", f"wrdata budget_edges.txt {' '.join(saved)}"])
    deck = Path(folder) / "budget_edges.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def edge_levels(wave, vreg):
    """Slopes and trip levels of the reference buffer, DTC and injector input from the last reference cycle."""
    t = wave["time"]
    last = t >= t[-1] - 1.5 / REFERENCE_HZ
    half = vreg / 2

    def slope_at(signal, when):
        index = np.searchsorted(t, when)
        window = slice(max(index - 3, 0), min(index + 3, len(t)))
        return abs(float(np.polyfit(t[window], signal[window], 1)[0]))

    figures = {}
    # Reference buffer: s1 through the trip level, as the refbuf testbench measures it
    gap = wave["v(xrefbuf.s1)"] - wave["v(xrefbuf.trip)"]
    falls = crossings(t[last], gap[last], 0.0, "fall")
    if len(falls) < 1:
        raise RuntimeError("s1 does not cross the trip level in the last cycle")
    figures["refbuf_slope_v_s"] = slope_at(gap, falls[-1])

    # DTC: the ramp's level when the restoring stage switches, and the ramp time from refclk's edge
    sharp = crossings(t[last], wave["v(xdtc.sharp)"][last], half, "rise")
    start = crossings(t[last], wave["v(refclk)"][last], half, "rise")
    if len(sharp) < 1 or len(start) < 1 or sharp[-1] < start[-1]:
        raise RuntimeError("no DTC edge after the last refclk edge")
    figures["dtc_trip_v"] = float(np.interp(sharp[-1], t, wave["v(xdtc.ramp)"]))
    ramp = wave["v(xdtc.ramp)"]
    launch = crossings(t[last], ramp[last], vreg - 0.05, "fall")
    if len(launch) < 1:
        raise RuntimeError("the DTC ramp never leaves VREG")
    trip = crossings(t[last], ramp[last], figures["dtc_trip_v"], "fall")
    figures["dtc_ramp_s"] = float(trip[-1] - launch[-1])
    figures["dtc_delay_s"] = float(sharp[-1] - start[-1])
    figures["dtc_sharp_slope_v_s"] = slope_at(wave["v(xdtc.sharp)"], sharp[-1])

    # Injector: its first stage's input level at the switching point, and the slope there
    t1 = crossings(t[last], wave["v(xinj.t1)"][last], half, "fall")
    if len(t1) < 1:
        raise RuntimeError("no injector edge in the last cycle")
    figures["injector_trip_v"] = float(np.interp(t1[-1], t, wave["v(refd)"]))
    figures["injector_slope_v_s"] = slope_at(wave["v(xinj.t1)"], t1[-1])
    for name, value in figures.items():
        if not math.isfinite(value) or value <= 0:
            raise RuntimeError(f"{name} = {value} from the edge deck")
    return figures


def noise_deck(corner, folder, levels):
    """Noise of each reference-path block at its switching point, and of the sampler and filter."""
    lines = preamble(corner, "mimvane budget noise")
    lines += [
        "Vreg vreg 0 {vreg}",
        # reference buffer: rin sits at the trip point through its own bias
        "xbiasr vcmr nbiasr pbiasr vreg 0 bias",
        "Vref ref_src 0 dc 0 ac 1",
        f"Rref ref_src ref_in {SOURCE_OHMS}",
        "xrefbuf ref_in ref_s refclk vcmr vreg 0 refbuf",
        "Ccsl refclk 0 5f",
        "Cwrefclk refclk 0 20f",
        "Cdtcin refclk 0 10f",
        # Sampler on ref_s: side a tracks and side b shares into the filter. With ph and selpulse high, side a
        # tracks whatever state its latch settles in at the operating point.
        "Vph ph_drv 0 {vreg}",
        "Rph ph_drv ph 1k",
        "Vsel sel_drv 0 {vreg}",
        "Rsel sel_drv selpulse 200",
        "xrspd ref_s selpulse ph share vreg 0 rspd",
        "xfilter share vctrl 0 loop_filter",
        "Cwvctrl vctrl 0 20f",
        # the varactor wells on VCTRL, estimated
        "Cvco vctrl 0 0.2p",
        # DTC: input high, ramp held where the restoring stage switches
        "xbiasd vcmd nbiasd pbiasd vreg 0 bias",
        "Vdtcin dtc_in_drv 0 {vreg}",
        "Rdtcin dtc_in_drv dtc_in 100",
        "xdtc dtc_in refd dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 nbiasd vreg 0 dtc",
        *code_sources("dtc", 6, DTC_CODE),
        "Cinjector refd 0 15f",
        f"Vhold xdtc.ramp 0 dc {levels['dtc_trip_v']:.6f}",
        # the ramp's current noise, read as a voltage; the B source is noiseless
        "Bramp ramp_current 0 V = 1e6 * i(Vhold)",
        # injector: input held at its first stage's switching point
        f"Vtrig trig 0 dc {levels['injector_trip_v']:.6f}",
        "xinj trig inj_en tp tn calpulse vreg 0 injector",
        "Ven inj_en_drv 0 {vdd}",
        "Ren inj_en_drv inj_en 1k",
        "Rtp tp vreg sky130_fd_pr__res_generic_m1 w=1 l=16",
        "Rtn tn vreg sky130_fd_pr__res_generic_m1 w=1 l=16",
        "Ccal calpulse 0 15f",
        ".nodeset v(xrspd.bota)={vreg/2} v(xrspd.boota)={1.5*vreg} v(xrspd.gatea)={1.5*vreg} v(xrspd.botb)=0"
        " v(xrspd.bootb)={vreg}",
    ]
    # KLU breaks .noise, so these run on the default sparse solver
    outputs = [("refbuf", "v(xrefbuf.s1)"), ("sampler", "v(xrspd.capa)"), ("filter", "v(vctrl)"),
               ("dtc_trip", "v(xdtc.sharp)"), ("dtc_ramp", "v(ramp_current)"), ("injector", "v(xinj.t1)")]
    body = ["op", "print i(Vhold)", "let ramp_current_a = abs(i(Vhold))",
            "echo \"ramp_current_a = $&ramp_current_a\""]
    for index, (name, node) in enumerate(outputs):
        body += [f"noise {node} Vref {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                 f"wrdata budget_noise_{name}.txt onoise_spectrum"]
    lines += control(["set wr_singlescale", "set wr_vecnames", *body])
    deck = Path(folder) / "budget_noise.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def oscillator_lines(suffix, band, trim, vctrl):
    p, n = f"tp{suffix}", f"tn{suffix}"
    bits = " ".join([f"band{bit}{suffix}" for bit in range(4)] + [f"trim{bit}{suffix}" for bit in range(5)])
    return [
        f"xvco{suffix} {p} {n} {vctrl} {bits} vcm nbias vreg 0 vco",
        f"xtank{suffix} {p} {n} ck{suffix} ckb{suffix} vreg 0 tank_buffer",
        f"Cck{suffix} ck{suffix} 0 {CK_WIRE_FF}f",
        f"Cckb{suffix} ckb{suffix} 0 34f",
        f"xinj{suffix} 0 0 {p} {n} cal{suffix} vreg 0 injector",
        *code_sources("band", 4, band, suffix),
        *code_sources("trim", 5, trim, suffix),
    ]


def kick_deck(corner, folder, band):
    """One free-running oscillator with its loads, kicked KICKS times by KICK_C across the tank."""
    period = 1 / (DIVIDE * REFERENCE_HZ)
    kicks = [KICK_START_S + index * KICK_SPACING * period for index in range(KICKS)]
    points = ["0 0"]
    for index, kick in enumerate(kicks):
        height = (-1) ** index * KICK_C / (KICK_WIDTH_S - 1e-12)
        points += [f"{kick - 1e-12:.6e} 0", f"{kick:.6e} {height:.6e}",
                   f"{kick + KICK_WIDTH_S - 2e-12:.6e} {height:.6e}", f"{kick + KICK_WIDTH_S - 1e-12:.6e} 0"]
    stop = kicks[-1] + (KICK_SPACING + 2) * period
    lines = preamble(corner, "mimvane budget oscillator kicks")
    lines += [
        "Vreg vreg 0 {vreg}",
        "xbias vcm nbias pbias vreg 0 bias",
        "xcoil tp tn vreg 0 coil",
        *oscillator_lines("", band, TRIM, "vctrl"),
        "Bvctrl vctrl_drv 0 V = v(vcm)",
        "Rvctrl vctrl_drv vctrl 10k",
        "Cvctrl vctrl 0 0.3p",
        "Istart tp tn pulse(0 1m 0 10p 10p 50p 1)",
        f"Ikick tp tn pwl({' '.join(points)})",
        ".nodeset v(tp)={vreg} v(tn)={vreg} v(xvco.gate_pa)={0.82*vreg} v(xvco.gate_na)={0.82*vreg}"
        " v(xvco.gate_pb)={0.56*vreg} v(xvco.gate_nb)={0.56*vreg}",
    ]
    saved = ["v(tp)", "v(tn)", "v(vctrl)"]
    lines += control([f"save {' '.join(saved)}", f"tran 1p {stop:.6e} 0 {KICK_MAX_STEP_S:.1e}",
                      "set wr_singlescale", "set wr_vecnames", f"wrdata budget_kicks.txt {' '.join(saved)}"])
    deck = Path(folder) / "budget_kicks.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, np.array(kicks)


def held_deck(corner, folder, band, points, vctrl):
    """The oscillator's devices with the tank held at points of its cycle; the coil in a copy of its own."""
    lines = preamble(corner, "mimvane budget held tank")
    lines += [
        "Vreg vreg 0 {vreg}",
        "xbias vcm nbias pbias vreg 0 bias",
        *oscillator_lines("", band, TRIM, "vctrl"),
        f"Vvctrl vctrl_drv 0 dc {vctrl:.6f}",
        "Rvctrl vctrl_drv vctrl 10k",
        "Cvctrl vctrl 0 0.3p",
        f"Vp tp 0 dc {points[0][0]:.6f}",
        f"Vn tn 0 dc {points[0][1]:.6f}",
        "Bp p_current 0 V = 1e6 * i(Vp)",
        "Bn n_current 0 V = 1e6 * i(Vn)",
        "xcoil cp cn vreg 0 coil",
        "Vcp cp 0 dc {vreg}",
        "Vcn cn 0 dc {vreg}",
        "Bcoil coil_current 0 V = 0.5e6 * (i(Vcp) - i(Vcn))",
        "Vin noise_in 0 dc 0 ac 1",
        "Rin noise_in 0 1k",
    ]
    body = [f"noise v(coil_current) Vin {NOISE_SWEEP}", "setplot noise1", "wrdata budget_held_coil.txt onoise_spectrum"]
    plot = 3
    for index, (p, n) in enumerate(points):
        body += [f"alter Vp dc = {p:.6f}", f"alter Vn dc = {n:.6f}"]
        for side in ("p", "n"):
            body += [f"noise v({side}_current) Vin {NOISE_SWEEP}", f"setplot noise{plot}",
                     f"wrdata budget_held_{index}{side}.txt onoise_spectrum"]
            plot += 2
    lines += control(["set wr_singlescale", "set wr_vecnames", *body])
    deck = Path(folder) / "budget_held.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def spectrum(path, scale=1.0):
    """A noise spectrum's frequency and power density, the density divided by scale squared."""
    frequency, density = read_spectrum(path)
    return frequency, density / scale**2


def pick_band(parameters):
    bands = {band: parameters[f"band_hz_{band}"] for band in range(16) if f"band_hz_{band}" in parameters}
    if not bands:
        return BAND
    return min(bands, key=lambda band: abs(bands[band] - DIVIDE * REFERENCE_HZ))


def estimate(corner, folder, parameters):
    """Integrated random jitter, 10 kHz to 50 MHz, with each source's share, at the corner (estimate)."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise RuntimeError(f"the model parameters lack {', '.join(missing)}")
    for name in PARAMETERS:
        if not math.isfinite(float(parameters[name])):
            raise RuntimeError(f"{name} is not a number")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    band = pick_band(parameters)
    cpu = {}

    # Edges and kicks side by side
    kicks_deck, kicks = kick_deck(corner, folder, band)
    cpu.update(wait_all([Simulation(edge_deck(corner, folder)), Simulation(kicks_deck)]))
    levels = edge_levels(read_wrdata(folder / "budget_edges.txt"), corner.vreg)

    # Impulse sensitivity and the tank's bias points over one cycle before the first kick
    wave = read_wrdata(folder / "budget_kicks.txt")
    t = wave["time"]
    difference = wave["v(tp)"] - wave["v(tn)"]
    edges = crossings(t, difference, 0.0, "rise", hysteresis=0.1)
    edges = edges[edges > KICK_START_S / 2]
    phases, shifts, period = kick_steps(edges, kicks, KICK_SETTLE_CYCLES)
    charges = KICK_C * (-1.0) ** np.arange(len(kicks))
    sensitivity = -2 * math.pi * shifts / period / charges
    isf = fourier_fit(phases, sensitivity, HARMONICS)
    before = edges[edges < kicks[0] - period][-2]
    held_phases = 2 * math.pi * np.arange(HELD_POINTS) / HELD_POINTS
    held_times = before + held_phases / (2 * math.pi) * period
    points = [(float(np.interp(time, t, wave["v(tp)"])), float(np.interp(time, t, wave["v(tn)"])))
              for time in held_times]
    vctrl = float(np.mean(wave["v(vctrl)"][(t > before) & (t < before + period)]))

    # Noise at the bias points
    cpu.update(wait_all([Simulation(noise_deck(corner, folder, levels)),
                         Simulation(held_deck(corner, folder, band, points, vctrl))]))
    log = (folder / "budget_noise.log").read_text()
    found = [line for line in log.splitlines() if line.startswith("ramp_current_a")]
    if not found:
        raise RuntimeError("the noise deck printed no ramp current")
    ramp_current = float(found[-1].split("=")[1])
    if not ramp_current > 0:
        raise RuntimeError(f"ramp current {ramp_current} A")

    carrier = DIVIDE * REFERENCE_HZ
    slope = float(parameters["sampler_amplitude_v"]) * REFERENCE_VPP * 2 * math.pi * REFERENCE_HZ

    # Timing noise of each input, s^2/Hz at the offsets
    inputs = {}
    inputs["reference"] = phase_to_time(crystal(OFFSETS, CRYSTAL_DBC, CRYSTAL_AT_HZ, CRYSTAL_FLOOR_DBC), REFERENCE_HZ)
    frequency, density = spectrum(folder / "budget_noise_refbuf.txt")
    inputs["refbuf"] = edge_noise(frequency, density, levels["refbuf_slope_v_s"], REFERENCE_HZ, OFFSETS)
    # DTC: the ramp's charge noise over its ramp time, and the restoring stage's own noise at its switching point
    frequency, current = spectrum(folder / "budget_noise_dtc_ramp.txt", scale=1e6)
    inputs["dtc"] = ramp_noise(frequency, current, ramp_current, levels["dtc_ramp_s"], REFERENCE_HZ, OFFSETS)
    frequency, density = spectrum(folder / "budget_noise_dtc_trip.txt")
    inputs["dtc"] = inputs["dtc"] + edge_noise(frequency, density, levels["dtc_sharp_slope_v_s"], REFERENCE_HZ, OFFSETS)
    frequency, density = spectrum(folder / "budget_noise_injector.txt")
    inputs["injector"] = edge_noise(frequency, density, levels["injector_slope_v_s"], REFERENCE_HZ, OFFSETS)
    frequency, density = spectrum(folder / "budget_noise_sampler.txt")
    sampler_variance = integrate(frequency, density, frequency[0], frequency[-1])
    inputs["sampler"] = white(sampler_variance / slope**2, REFERENCE_HZ, OFFSETS)
    frequency, density = spectrum(folder / "budget_noise_filter.txt")
    inputs["filter"] = resample(frequency, density, OFFSETS)

    # Oscillator: white part near the carrier, slow part at the offsets
    frequency, coil = spectrum(folder / "budget_held_coil.txt", scale=1e6)
    coil_white = float(resample(frequency, coil, [carrier])[0])
    # Each tank node's noise is its own source; a current into one node is half a differential kick
    white_density = np.zeros(HELD_POINTS)
    slow = {"p": [], "n": []}
    for index in range(HELD_POINTS):
        for side in slow:
            frequency, density = spectrum(folder / f"budget_held_{index}{side}.txt", scale=2e6)
            white_density[index] += float(resample(frequency, density, [carrier])[0])
            slow[side].append(resample(frequency, density, OFFSETS))
    held_sensitivity = isf(held_phases)
    phase = oscillator_noise(OFFSETS, held_sensitivity, white_density + coil_white,
                             [np.array(slow["p"]), np.array(slow["n"])])
    # as time at the oscillator's own frequency in the kick run
    free_running = phase * (period / (2 * math.pi)) ** 2
    inputs["oscillator"] = increments(free_running, OFFSETS, REFERENCE_HZ)

    # Through the loop
    responses = loop_responses(OFFSETS, REFERENCE_HZ, carrier, float(parameters["kvco_hz_v"]), slope,
                               float(parameters["share_ratio"]), float(parameters["filter_tau_s"]),
                               float(parameters["injection_strength"]))
    routes = {
        "reference": responses["sampled"] + responses["injected"],
        "refbuf": responses["injected"],
        "dtc": responses["injected"],
        "injector": responses["injected"],
        "sampler": responses["sampled"],
        "filter": responses["control"],
        "oscillator": responses["oscillator"],
    }
    output = {name: np.abs(routes[name]) ** 2 * inputs[name] for name in SOURCES}
    variance = {name: integrate(OFFSETS, output[name], LOW_HZ, HIGH_HZ) for name in SOURCES}
    total = sum(variance.values())

    figures = {"jitter_rms_ps": math.sqrt(total) * 1e12}
    for name in SOURCES:
        figures[f"jitter_{name}_ps"] = math.sqrt(variance[name]) * 1e12
        figures[f"jitter_{name}_share"] = variance[name] / total
    # each edge's own jitter within the band, before the loop
    for name in ("refbuf", "dtc", "injector"):
        figures[f"{name}_edge_ps"] = math.sqrt(integrate(OFFSETS, inputs[name], LOW_HZ, HIGH_HZ)) * 1e12
    figures["sampler_noise_uv"] = math.sqrt(sampler_variance) * 1e6
    figures["dtc_ramp_current_ua"] = ramp_current * 1e6
    figures["oscillator_1mhz_dbc"] = float(time_to_phase(np.interp(1e6, OFFSETS, free_running), 1 / period))
    figures["isf_rms_rad_per_fc"] = float(np.sqrt(np.mean(held_sensitivity**2))) * 1e-15
    for name, seconds in cpu.items():
        figures[f"cpu_{name}_s"] = seconds

    record = {
        "run": f"jitter budget, {getattr(corner, 'name', os.environ.get('SIGNOFF_CORNER', 'corner not named'))} corner,"
               f" {ESTIMATE}",
        "carrier_hz": carrier,
        "reference_vpp": REFERENCE_VPP,
        "jitter_rms_ps": figures["jitter_rms_ps"],
        "offsets_hz": OFFSETS.tolist(),
        "sources": {LABELS[name]: time_to_phase(output[name], carrier).tolist() for name in SOURCES},
        "total": time_to_phase(sum(output.values()), carrier).tolist(),
        "free_running_oscillator": time_to_phase(free_running, carrier).tolist(),
    }
    (folder / "phase_noise.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RuntimeError(f"{name} is not a number")
    return figures
