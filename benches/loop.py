"""Closed loop at one corner: presets from the block characterisation, then a phase step on the whole transistor loop.

With --model the script is the model bench: it stops after the characterisation, writes the model's parameters
and runs the model.
"""

import argparse
import csv
import importlib
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.registers import code_sources  # noqa: E402
from meas.characterise import scale_tuning, shift_bands, step_error  # noqa: E402
from meas.edges import crossings, read_wrdata  # noqa: E402
from meas.injection import (  # noqa: E402
    captured,
    found_offsets,
    held_sign,
    injection_offsets,
    kicks,
    pulse_centres,
    selected_crossings,
    tank_crossings,
    timing_offset,
)
from meas.loop import (  # noqa: E402
    clock_ratio,
    cycle_mean,
    inside_span,
    lock_error,
    one_edge_per_cycle,
    read_code,
    read_figures,
    settled_level,
    trend,
    sampling_errors,
    toggles,
    tone_amplitude,
)
from meas.presets import (  # noqa: E402
    KEPT_AFTER_S, check_control, held_level, lock_offset, sampling_time, searched_code, sine_slope,
)
from model.characterise import (  # noqa: E402
    CALIBRATION_CODES,
    DIVIDE,
    HOLD_V,
    MID_TRIM,
    REFERENCE_HZ,
    REFERENCE_VPP,
    SOURCE_OHMS,
    TOP_WIRES_FF,
    Corner,
    Simulation,
    characterise,
    check_inputs,
    control,
    preamble,
    print_parameters,
    report_cpu,
    run,
    write_parameters,
)

DECK = ROOT / "benches" / "loop.sp"
CARD = ROOT / "build" / "cosim" / "dtc_tracker_cosim.spice"
PRESET_FILE = "loop_presets.spice"
PARAMETER_FILE = "model_parameters.txt"
SUPPLY_PATHS = ("refclk", "dtc", "injector", "select", "outbuf")
SEARCH_FIGURES = ("search_code", "search_to_lock_s", "search_drift_s", "search_jump_s")
# SELPULSE's fall follows the tank's falling differential crossing through the clock path
SELECTED_SIGN = -1
SWITCH_GATE = "v(xtop.xinj.g)"
PRERUN_PLL_SIDES = ("v(xsampling.xrspd.capa)", "v(xsampling.xrspd.capb)")
# The reference buffer's filtered supply and trip replica settle over about 2.5 reference cycles from the operating
# point, and REFCLK with them, so the runs after the first start them where the first run's cycles say they settle.
REFBUF_NODES = ("vfilt", "trip")
CAL_SIDES = ("v(xtop.xsampling.xrspdcal.capa)", "v(xtop.xsampling.xrspdcal.capb)")
PLL_SIDES = ("v(xtop.xsampling.xrspd.capa)", "v(xtop.xsampling.xrspd.capb)")

STEP_S = 50e-12
FREE_RUN_CYCLES = 4
# Settling run after the hold, in reference cycles. The control voltage's tail takes about seven cycles an
# e-fold at typical, so 20 cycles left 5.5 ps of drift in the last ten.
LOCK_CYCLES = 25
OPEN_CYCLES = 10
# Cycles with the filter nodes held at the preset before the step, so that the reference buffer's coupling
# networks and the samplers start from their running state rather than the operating point. REFCLK settles with a
# time constant of about 2.5 reference cycles, and the DTC search reads CALPULSE in the hold's last cycle.
HOLD_CYCLES = 8
# The DTC search stops the run this long before the release, after the hold's last sampling edge and CALPULSE
SEARCH_LEAD_S = 1e-9
# REFCLK may still drift this much per cycle, over the hold's last six cycles, when the search reads CALPULSE. At
# slow its edge also moves about 3 ps from cycle to cycle, so four cycles give too loose a trend.
REFCLK_SETTLED_S = 1e-12
REFCLK_TREND_CYCLES = 6
# The deck's search and the bench's own reading of the same waveforms must agree this well
SEARCH_AGREEMENT_S = 1e-12
# The hold lets go this long before a reference crossing, while the DTC's output is low, because enabling the
# injector while its trigger is high fires a pulse at once
RELEASE_LEAD_S = 2e-9
PRESET_ATTEMPTS = 4
# a free-running run's sampling edge this close to the predicted lock edge corrects the sampler's level
ALIGNED_S = 300e-12
# A free-running run this close to the target takes VCTRL at most 24 mV from the measured point to the lock point
FREQUENCY_TOLERANCE_HZ = 2.0e6
DTC_MARGIN = 8
MID_CODE = 32
RATIO_TOLERANCE = 0.01
RIPPLE_WINDOW_S = 6e-9


def check_cosim(corner):
    check_inputs(corner, [(DECK, "the loop deck"), (CARD, "the d_cosim model card (run scripts/cosim.sh)")])
    # ngspice hangs without a time limit when the card names a missing image
    text = CARD.read_text()
    image = re.search(r'sim_args=\["([^"]+)"\]', text) or re.search(r'simulation="(/[^"]+)"', text)
    if not image:
        sys.exit(f"loop: {CARD} names no image; run scripts/cosim.sh")
    if not Path(image.group(1)).is_file():
        sys.exit(f"loop: the d_cosim image {image.group(1)} is missing; run scripts/cosim.sh")


def prerun(corner, presets, reference_hz, name, delay_s=0.0):
    """The loop without its calibration path, injection off and the filter's input clamped, free-running a few cycles.

    The reference rests at zero until its first rising crossing at delay_s. Only a run with no rest (the first, at
    delay_s = 0) measures the reference buffer's slow nodes, because the first stage idles at its trip point while the
    reference rests.
    """
    stop = FREE_RUN_CYCLES / reference_hz
    lines = preamble(corner, f"mimvane loop {name}")
    lines += [
        "Vreg vreg 0 {vreg}",
        f"Vref ref_src 0 sin(0 {REFERENCE_VPP / 2} {reference_hz} {delay_s:.6e} 0 0)",
        f"Rref ref_src ref_in {SOURCE_OHMS}",
        "xbias vcm nbias pbias vreg 0 bias",
        "xsampling ref_in ref_s refclk selpulse calpulse ph share_pll vctrl share_cal vct_cal vcm vreg 0 mimvane_sampling",
        "xclock vctrl band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 tp tn ck ckb half div clk_out vcm nbias vreg vreg 0"
        " mimvane_clock",
        "xcsl half div refclk selpulse ph clkh vreg 0 csl",
        "xdtc refclk refd dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 nbias vreg 0 dtc",
        "xinj refd inj_en tp tn calpulse vreg 0 injector",
        "Cload clk_out 0 200f",
        *code_sources("band", 4, presets["band"]),
        *code_sources("trim", 5, presets["trim"]),
        *code_sources("dtc", 6, presets["dtc"]),
        "Ven inj_en_drv 0 0",
        "Ren inj_en_drv inj_en 1k",
        # The clamp holds the filter's input, so that VCTRL carries the tank's ripple through the varactor wells
        # as in the loop. That ripple moves the frequency by several MHz.
        f"Vclamp vclamp 0 {presets['vctrl']:.6f}",
        "Rclamp vclamp share_pll 10",
        "Ikick tp tn pulse(0 1m 0 10p 10p 50p 1)",
        f".ic v(vctrl)={presets['vctrl']:.6f} v(share_pll)={presets['vctrl']:.6f}"
        f" v(vct_cal)={presets['vctrl']:.6f} v(share_cal)={presets['vctrl']:.6f}",
    ]
    lines += [f"Cwire_{net} {net} 0 {femto}f" for net, femto in TOP_WIRES_FF.items()]
    lines += refbuf_start(presets, "xsampling.xrefbuf")
    refbuf = [f"v(xsampling.xrefbuf.{node})" for node in REFBUF_NODES]
    saved = ["v(ref_src)", "v(selpulse)", "v(calpulse)", "v(vcm)", "v(ph)", *PRERUN_PLL_SIDES, *refbuf]
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines + control(saved, stop, f"{name}.txt")) + "\n")
    cpu = run(deck)

    wave = read_wrdata(corner.folder / f"{name}.txt")
    t = wave["time"]
    select = crossings(t, wave["v(selpulse)"], corner.vreg / 2, "fall")
    select = select[select > 1 / reference_hz]
    if len(select) < 3:
        sys.exit(f"loop: {name} shows {len(select)} sampling edges after its first cycle, three or more needed")
    measured = DIVIDE / float(np.median(np.diff(select)))
    vcm = cycle_mean(t, wave["v(vcm)"], t[-1] - 1 / reference_hz, t[-1])
    if delay_s == 0:
        cycles = range(1, FREE_RUN_CYCLES)
        presets["refbuf"] = {node: settled_level([cycle_mean(t, wave[vector], k / reference_hz, (k + 1) / reference_hz)
                                                  for k in cycles]) for node, vector in zip(REFBUF_NODES, refbuf)}
    return wave, select, measured, vcm, cpu


def refbuf_start(presets, instance):
    """Initial conditions for the reference buffer's slow nodes, once a run has measured them."""
    levels = presets.get("refbuf")
    if not levels:
        return []
    return [".ic " + " ".join(f"v({instance}.{node})={levels[node]:.6f}" for node in REFBUF_NODES)]


def kick_time(delay_s, reference_hz):
    """When the tank is started, so that a reference crossing at zero stands delay_s after an oscillator started at zero.

    Moving the oscillator rather than the reference lets the reference run from a crossing at time zero. A reference
    that rested until a later crossing left the reference buffer's first stage at its trip point meanwhile, and its
    filtered supply then drooped by up to 13 mV.
    """
    return (-delay_s) % (1 / reference_hz)


def release_time(reference_hz):
    return HOLD_CYCLES / reference_hz - RELEASE_LEAD_S


def search_time(reference_hz):
    return release_time(reference_hz) - SEARCH_LEAD_S


def write_presets(corner, folder, presets, reference_hz, delay_s, cycles, injection, dtc_step_s):
    folder.mkdir(parents=True, exist_ok=True)
    bits = []
    for name, width in (("band", 4), ("trim", 5), ("cmptrim", 4), ("dtc", 6)):
        bits += [f"{name}_bit{bit}={presets[name] >> bit & 1}" for bit in range(width)]
    lines = [
        "* Preset codes and control voltage for benches/loop.sp, written by benches/loop.py",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".param fref={reference_hz:.6e} kick_s={kick_time(delay_s, reference_hz):.6e} cycles={cycles}"
        f" injection={int(injection)}",
        f".param hold_s={release_time(reference_hz):.6e} search_s={search_time(reference_hz):.6e}",
        f".param dtc_code={presets['dtc']} dtc_step={dtc_step_s:.6e} step_s={STEP_S:.6e} kept_s={KEPT_AFTER_S:.6e}",
        f".param vctrl_preset={presets['vctrl']:.6f}",
        f".param {' '.join(bits)}",
        *refbuf_start(presets, "xtop.xsampling.xrefbuf"),
    ]
    path = folder / PRESET_FILE
    path.write_text("\n".join(lines) + "\n")
    return path


def start_loop(corner, folder, presets, reference_hz, delay_s, cycles, injection, dtc_step_s):
    path = write_presets(corner, folder, presets, reference_hz, delay_s, cycles, injection, dtc_step_s)
    if not path.is_file():
        sys.exit(f"loop: the preset file {path} was not written")
    return Simulation(DECK, folder)


def trajectory(wave, vreg):
    t = wave["time"]
    select = crossings(t, wave["v(xtop.selpulse)"], vreg / 2, "fall")
    reference = crossings(t, wave["v(ref_src)"], 0.0, "rise")
    select = select[(select > reference[0]) & (select < reference[-1])]
    if not one_edge_per_cycle(select, reference):
        sys.exit("loop: the sampling edge is not once per reference cycle")
    return select, reference, sampling_errors(select, reference)


def write_trajectory(path, select, errors, settled):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_ns", "error_ps"])
        for index, (time, error) in enumerate(zip(select, errors)):
            writer.writerow([index, f"{time * 1e9:.4f}", f"{(error - settled) * 1e12:.4f}"])


def find_presets(corner, reference_hz, parameters, details):
    """Band, trim, DTC code and VCTRL for lock at reference_hz, the sampling edge's lock time and the CPU used.

    The bands, gain, trim step, sampler and CALPULSE come from the characterisation; free-running runs of the loop
    then pin the frequency.
    """
    target_hz = DIVIDE * reference_hz
    cpu = 0.0
    bands = {band: parameters[f"band_hz_{band}"] for band in range(16)}
    measured_band = details["band"]
    vcm = parameters["vcm_v"]
    # sampler sine and CALPULSE at the first calibration code, from the characterisation until a free-running run
    # measures them
    fit = {"sampler": details["sampler"],
           "low": parameters["calpulse_code0_s"] + CALIBRATION_CODES[0] * parameters["dtc_step_s"]}
    step = parameters["dtc_step_s"]

    def gain(band):
        return scale_tuning(parameters["kvco_hz_v"], bands[measured_band], bands[band])

    def trim_step(band):
        return scale_tuning(parameters["trim_step_hz"], bands[measured_band], bands[band])

    # First guess on the measured band at mid trim, from the characterised curve
    offset = min(HOLD_V, max(-HOLD_V, (target_hz - bands[measured_band]) / gain(measured_band)))
    presets = {"band": measured_band, "trim": MID_TRIM, "dtc": MID_CODE, "cmptrim": 8, "vctrl": vcm + offset}
    predicted = bands[measured_band] + gain(measured_band) * offset + parameters["kvco_quadratic_hz_v2"] * offset ** 2

    def lock_point(band, trim, vctrl, found_hz):
        """Control voltage for the target at this band and trim, and where selpulse then falls after ref_s's crossing.

        Other bands keep their fitted spacing at mid trim, and their gain and trim step scale with f^3 from the band
        that was measured.
        """
        shift = bands[band] - bands[presets["band"]] + (trim - MID_TRIM) * trim_step(band) \
            - (presets["trim"] - MID_TRIM) * trim_step(presets["band"])
        wanted = vctrl + (target_hz - found_hz - shift) / gain(band)
        return wanted, sampling_time(wanted, fit["sampler"], reference_hz)

    def code_for(edge):
        return CALIBRATION_CODES[0] + round((edge - fit["low"]) / step)

    def remeasure(wave, select, edge):
        """The sampler's level and CALPULSE in the assembled loop, which differ from the blocks' own runs.

        The samplers' charge moves ref_s's mean with the levels they share, so the characterised sine can sit tens of
        mV off in the loop. The level is corrected only from a sampling edge near the predicted lock edge, because
        the characterised sine's amplitude and phase are good near the crossing alone.
        """
        t = wave["time"]
        source = crossings(t, wave["v(ref_src)"], 0.0, "rise")
        last = inside_span(select, source)[-1:]
        if not len(last):
            sys.exit("loop: no sampling edge within the free-running run's reference crossings")
        error = float(sampling_errors(last, source)[0])
        aligned = edge is not None and abs(error - edge) < ALIGNED_S
        held = held_level(t, *(wave[side] for side in PRERUN_PLL_SIDES), wave["v(ph)"], last[0], corner.vreg / 2)
        mean, amplitude, phase = fit["sampler"]
        shift = held - (mean + amplitude * math.sin(2 * math.pi * reference_hz * error + phase))
        if aligned:
            fit["sampler"] = (mean + shift, amplitude, phase)
            print(f"sampler_level_shift_mv = {shift * 1e3:.2f}")
        calpulse = inside_span(crossings(t, wave["v(calpulse)"], corner.vreg / 2, "fall"), source)
        if not len(calpulse):
            sys.exit("loop: no CALPULSE in the free-running run")
        fit["low"] = float(sampling_errors(calpulse[-1:], source)[0]) - (presets["dtc"] - CALIBRATION_CODES[0]) * step
        print(f"calpulse_code0_ps = {fit['low'] * 1e12:.1f}")
        return aligned

    def choose(found_hz):
        """Band and trim whose lock puts VCTRL inside its window and the DTC code nearest mid-code.

        The band nearest the measured one comes first, because other bands are only predicted.
        """
        candidates = []
        for band in bands:
            for trim in range(2, 30):
                vctrl, edge = lock_point(band, trim, presets["vctrl"], found_hz)
                if edge is None or abs(vctrl - vcm) > HOLD_V:
                    continue
                code = code_for(edge)
                if DTC_MARGIN <= code <= 63 - DTC_MARGIN:
                    rank = (abs(band - measured_band), abs(code - MID_CODE), abs(trim - MID_TRIM))
                    candidates.append((rank, band, trim, vctrl, code))
        if not candidates:
            sys.exit(f"loop: no band and trim put the injection within DTC codes {DTC_MARGIN} to {63 - DTC_MARGIN}"
                     f" with VCTRL inside VCM +/- {HOLD_V} V")
        return min(candidates)[1:]

    # Free-running runs at the chosen codes. A 2 MHz error moves the locked sampling edge by about 30 DTC codes
    # through VCTRL, so trim and code are chosen again from every measured frequency, a bounded number of times.
    presets["band"], presets["trim"], presets["vctrl"], presets["dtc"] = choose(predicted)
    print(f"band_chosen = {presets['band']}")
    print(f"trim = {presets['trim']}")
    # Each run after the first places its reference so that the sampling edge falls near the predicted lock edge,
    # assuming the oscillator starts as in the run before; the bench accepts codes only from such a run.
    delay, aimed, aligned = 0.0, None, False
    for attempt in range(PRESET_ATTEMPTS):
        check_control(presets["vctrl"], vcm, HOLD_V)
        name = f"prerun{attempt}"
        wave, select, measured, vcm, used = prerun(corner, presets, reference_hz, name, delay)
        cpu += report_cpu(name, used)
        print(f"{name}_frequency_ghz = {measured / 1e9:.5f}")
        aligned = remeasure(wave, select, aimed)
        vctrl, edge = lock_point(presets["band"], presets["trim"], presets["vctrl"], measured)
        code = None if edge is None else code_for(edge)
        settled = abs(measured - target_hz) < FREQUENCY_TOLERANCE_HZ
        if (aligned and settled and code is not None and DTC_MARGIN <= code <= 63 - DTC_MARGIN) \
                or attempt == PRESET_ATTEMPTS - 1:
            break
        presets["band"], presets["trim"], presets["vctrl"], presets["dtc"] = choose(measured)
        print(f"band{attempt} = {presets['band']}")
        print(f"trim{attempt} = {presets['trim']}")
        aimed = sampling_time(presets["vctrl"], fit["sampler"], reference_hz)
        if aimed is not None:
            delay = (select[-1] - aimed) % (1 / reference_hz)
    check_control(vctrl, vcm, HOLD_V)
    if edge is None:
        sys.exit("loop: the locked control voltage lies beyond the sampled sine")
    presets["vctrl"], presets["dtc"] = vctrl, code
    if not 0 <= presets["dtc"] <= 63:
        sys.exit(f"loop: the lock edge needs DTC code {presets['dtc']}, outside 0 to 63")
    print(f"vcm_v = {vcm:.4f}")
    print(f"vctrl_preset = {presets['vctrl']:.4f}")
    print(f"dtc = {presets['dtc']}")
    print(f"predicted_lock_edge_ps = {edge * 1e12:.1f}")
    return presets, edge, select[-1], cpu


def search_in_hold(corner, wave, select, reference, presets, step_s, search_s):
    """The DTC search and the step the deck made at the end of the hold, read again from the waveforms.

    The deck reads CALPULSE's and the sampling edge's held levels at its stop and moves the reference. The same
    reading here must give the same code and lock offset, and REFCLK must have settled by then.
    """
    t = wave["time"]
    half = corner.vreg / 2
    printed = read_figures((corner.folder / "loop.log").read_text(), SEARCH_FIGURES)
    calpulse = crossings(t, wave["v(xtop.calpulse)"], half, "fall")
    calpulse = calpulse[calpulse < search_s]
    sampling = select[select < search_s]
    if not len(calpulse) or not len(sampling):
        sys.exit("loop: no CALPULSE or sampling edge before the DTC search")
    level = held_level(t, *(wave[side] for side in CAL_SIDES), wave["v(xtop.ph)"], calpulse[-1], half)
    code = searched_code(presets["dtc"], level, presets["vctrl"], sine_slope(t, wave["v(xtop.ref_s)"], calpulse[-1]),
                         step_s)
    pll_level = held_level(t, *(wave[side] for side in PLL_SIDES), wave["v(xtop.ph)"], sampling[-1], half)
    to_lock = lock_offset(pll_level, presets["vctrl"], sine_slope(t, wave["v(xtop.ref_s)"], sampling[-1]))
    print(f"search_code = {code}")
    print(f"search_calpulse_held_v = {level:.5f}")
    print(f"search_to_lock_ps = {to_lock * 1e12:.3f}")
    print(f"search_drift_ps = {printed['search_drift_s'] * 1e12:.3f}")
    print(f"search_jump_ps = {printed['search_jump_s'] * 1e12:.3f}")
    if code != round(printed["search_code"]) or abs(to_lock - printed["search_to_lock_s"]) > SEARCH_AGREEMENT_S:
        sys.exit(f"loop: the deck's search (code {printed['search_code']:.0f}, {printed['search_to_lock_s'] * 1e12:.2f} ps"
                 f" to lock) and the bench's reading (code {code}, {to_lock * 1e12:.2f} ps) disagree")

    # REFCLK against the source, cycle by cycle through the hold
    refclk = crossings(t, wave["v(xtop.refclk)"], half, "rise")
    refclk = refclk[(refclk > reference[0]) & (refclk < search_s)]
    # At slow REFCLK also moves a few ps from cycle to cycle with the samplers' kicks through ref_in, so the
    # settling is judged on the trend of the hold's last cycles.
    edges = sampling_errors(refclk, reference)
    drift, spread = trend(edges, REFCLK_TREND_CYCLES)
    print(f"refclk_drift_ps_per_cycle = {drift * 1e12:.3f}")
    print(f"refclk_spread_ps = {spread * 1e12:.3f}")
    print(f"refclk_last_move_ps = {(edges[-1] - edges[-2]) * 1e12:.3f}")
    if abs(drift) >= REFCLK_SETTLED_S:
        sys.exit(f"loop: REFCLK still drifts {drift * 1e12:.2f} ps a cycle when the DTC search reads CALPULSE")
    return {"code": code, "to_lock_s": to_lock, "jump_s": printed["search_jump_s"]}


def injection_figures(corner, wave, select, released_s, parameters, details, presets, reference_hz, settled_s):
    """Where the pulse sits against the crossing SELPULSE marks, what each pulse does, and the injection's offset.

    Returns the reasons a lock figure would mean nothing here: pulses that hold a crossing of the other sign, or a
    first pulse after the release outside the selected crossing's capture range.
    """
    t = wave["time"]
    centres = pulse_centres(t, wave[SWITCH_GATE], corner.vreg / 2)
    centres = centres[centres > released_s]
    rising, falling = tank_crossings(t, wave["v(xtop.tp)"] - wave["v(xtop.tn)"])
    tank_period = float(np.median(np.diff(rising)))
    selected = selected_crossings(select, falling if SELECTED_SIGN < 0 else rising, parameters["select_delay_s"])
    # a pulse whose SELPULSE would fall after the end of the run has no selected crossing to be judged against
    centres = centres[centres < selected[-1] + tank_period / 2]
    signs, holds = held_sign(centres, rising, falling, SELECTED_SIGN)
    print(f"pulses_on_selected_sign = {int(np.sum(signs[-10:] == SELECTED_SIGN))}")
    failures = [] if holds else ["the injection holds a tank crossing of the other sign (false lock)"]
    try:
        offsets = injection_offsets(centres, selected, tank_period)
    except ValueError as error:
        return failures + [f"the pulses do not stay near the crossing SELPULSE marks ({error})"]
    both = np.sort(np.concatenate([rising, falling]))
    found = found_offsets(both, centres, centres + offsets)
    print(f"first_pulse_offset_ps = {found[0] * 1e12:.3f}")
    if not captured(found[0], tank_period):
        failures.append(f"the first pulse after the release lands {found[0] * 1e12:.1f} ps from the selected"
                        f" crossing, outside its capture range of {tank_period / 4 * 1e12:.1f} ps")
    residual = float(np.mean(found[-10:]))
    kick = float(np.mean(kicks(both, centres[-11:], 1 / reference_hz, DIVIDE)))
    print(f"injection_offset_ps = {residual * 1e12:.3f}")
    print(f"kick_ps = {kick * 1e12:.3f}")

    # type-I gain per cycle at the lock point, from the characterised tuning and the sine's slope there
    offset = presets["vctrl"] - parameters["vcm_v"]
    band = presets["band"]
    measured = details["band"]
    kvco = scale_tuning(parameters["kvco_hz_v"] + 2 * parameters["kvco_quadratic_hz_v2"] * offset,
                        parameters[f"band_hz_{measured}"], parameters[f"band_hz_{band}"])
    slope = sine_slope(t, wave["v(xtop.ref_s)"], select[-1])
    gain = kvco * slope / reference_hz / (DIVIDE * reference_hz)
    print(f"loop_gain_per_cycle = {gain:.4f}")
    try:
        print(f"timing_offset_ps = {timing_offset(residual, kick, gain) * 1e12:.3f}")
    except ValueError as error:
        print(f"loop: timing_offset_ps not measured ({error})", file=sys.stderr)
    # The same offset read directly: the pulse against the crossing the loop holds with injection off, which the
    # settled sampling edge has left by settled_s
    print(f"timing_offset_direct_ps = {(residual - settled_s) * 1e12:.3f}")
    return failures


def align_bands(parameters, presets, target_hz):
    """The parameters with every band moved by one capacitance, so that the model runs at the target at the presets.

    The free-running runs of the assembled loop pin the preset VCTRL to the target, and the assembled loop runs some
    10 MHz below the clock group's copy at typical, so the step comparison starts the model from the same lock.
    """
    offset = presets["vctrl"] - parameters["vcm_v"]
    band = presets["band"]
    model_hz = (parameters[f"band_hz_{band}"] + parameters["trim_step_hz"] * (presets["trim"] - MID_TRIM)
                + parameters["kvco_hz_v"] * offset + parameters["kvco_quadratic_hz_v2"] * offset ** 2)
    bands = {code: parameters[f"band_hz_{code}"] for code in range(16)}
    moved = shift_bands(bands, band, bands[band] + target_hz - model_hz)
    return {**parameters, **{f"band_hz_{code}": moved[code] for code in range(16)}}


def children_cpu():
    """CPU seconds of every process this bench has started and reaped (ngspice, Icarus)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def load(name):
    """A model module, or a clear stop when it is not there yet."""
    try:
        return importlib.import_module(name)
    except ImportError as error:
        sys.exit(f"{name} cannot be loaded ({error}); the model's figures are not measured")


def model_bench(corner, parameters, details, extra_path):
    """Supply sensitivities, the parameter file, then the model's figures; any stage that fails stops the bench
    after the others have printed what they could."""
    failures = []

    def stage(what, action):
        try:
            return action()
        except load("model.run").NoLock as error:
            # an unlocked model leaves this figure unmeasured, which fails its row, but no simulation failed
            print(f"model: {what} not measured, because the model does not lock ({error})", file=sys.stderr)
        except SystemExit as error:
            failures.append(f"{what}: {error}")
        except Exception as error:  # a failed model run of any kind leaves its figure unmeasured
            failures.append(f"{what}: {type(error).__name__}: {error}")
        return None

    found = stage("supply sensitivities", lambda: load("model.supply").characterise(corner, corner.folder / "supply"))
    for name, value in sorted((found or {}).items()):
        if name.startswith("supply_") or name == "pushing_hz_v":
            parameters[name] = float(value)
        if isinstance(value, (int, float)):
            print(f"{name} = {float(value):.6g}")
    command = "python3 benches/loop.py --model" + (f" --write-parameters {extra_path}" if extra_path else "")
    first = f"Generated by `{command}` at the {corner.name} corner through signoff sim; do not edit"
    path = write_parameters(corner.folder / PARAMETER_FILE, parameters, first, corner)
    if extra_path:
        write_parameters(ROOT / extra_path, parameters, first, corner)

    noise = stage("jitter budget", lambda: load("model.budget").estimate(corner, corner.folder / "budget", dict(parameters)))
    if noise is not None:
        print(f"jitter_rms_ps = {float(noise['jitter_rms_ps']):.4f}")
    if found is None:
        sys.exit("model: " + "; ".join(failures) + "; the model needs the supply terms, so it was not run")
    lock = stage("lock time", lambda: load("model.run").lock_time_us(str(path), str(corner.folder / "lock_time")))
    if lock is not None:
        worst, runs = lock
        for run_figures in runs:
            note = "" if run_figures[4] else f" ({run_figures[5]})"
            print(f"# lock {run_figures[0] / 1e6:.1f} MHz, {run_figures[1]:.1f} Vpp, {run_figures[2]:+d} sigma:"
                  f" {run_figures[3]:.3f} us{note}")
        print(f"lock_time_us = {float(worst):.3f}")
    ripple = stage("supply jitter", lambda: load("model.run").supply_jitter_pp_ps(str(path), str(corner.folder / "supply_jitter")))
    if ripple is not None:
        worst, per_frequency = ripple
        for hz, value in sorted(per_frequency.items()):
            print(f"supply_jitter_{hz / 1e6:.0f}mhz_pp_ps = {value:.4f}")
        print(f"supply_jitter_pp_ps = {float(worst):.4f}")
    print(f"cpu_bench_s = {children_cpu():.1f}")
    if failures:
        sys.exit("model: " + "; ".join(failures))


def model_trajectory(parameter_path, folder, presets, start_s, reference_s, cycles, injection):
    """The model's sampling edge per cycle from reference_s, held at start_s and released as the transistors were,
    or None while the model has no step run."""
    try:
        model = importlib.import_module("model.run")
    except ImportError:
        return None
    if not hasattr(model, "step_response"):
        return None
    errors = model.step_response(str(parameter_path), str(folder), dict(presets), start_s, reference_s, cycles,
                                 injection)
    return np.asarray(errors, dtype=float)


def write_comparison(path, modelled, measured):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "model_ps", "transistor_ps"])
        for index, (model_error, transistor_error) in enumerate(zip(modelled, measured)):
            writer.writerow([index, f"{model_error * 1e12:.4f}", f"{transistor_error * 1e12:.4f}"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reference-mhz", type=float, default=REFERENCE_HZ / 1e6)
    parser.add_argument("--presets-only", action="store_true", help="stop after the presets")
    parser.add_argument("--cycles", type=int, help="length of the settling run in reference cycles")
    parser.add_argument("--model", action="store_true", help="the model bench: characterise, fit and run the model")
    parser.add_argument("--write-parameters", type=Path, help="with --model, write the parameter file here too")
    args = parser.parse_args()
    if args.write_parameters and not args.model:
        parser.error("--write-parameters goes with --model, which adds the supply terms")
    corner = Corner("model" if args.model else "loop")
    if args.model:
        check_inputs(corner)
    else:
        check_cosim(corner)
    reference_hz = args.reference_mhz * 1e6
    period = 1 / reference_hz
    print(f"reference_mhz = {args.reference_mhz:.2f}")

    parameters, details = characterise(corner, reference_hz)
    print_parameters(parameters, details)
    cpu = details["cpu_s"]
    if args.model:
        model_bench(corner, parameters, details, args.write_parameters)
        return

    presets, edge, last_select, used = find_presets(corner, reference_hz, parameters, details)
    cpu += used
    if args.presets_only:
        print(f"cpu_s = {cpu:.1f}")
        return

    # Reference phase, as a delay against an oscillator started at zero, that puts the sampling edge STEP_S late; the
    # deck starts the tank kick_time(delay) late instead. The search in the hold corrects the step to STEP_S.
    delay = (last_select - edge - STEP_S) % period

    # The injection-off run goes beside the settling run at typical, where the machine has a second core.
    name = os.environ.get("SIGNOFF_CORNER", "typical")
    cycles = args.cycles or LOCK_CYCLES
    print(f"settling_cycles = {cycles}")
    step = parameters["dtc_step_s"]
    settling = start_loop(corner, corner.folder, presets, reference_hz, delay, cycles, True, step)
    typical = name == "typical"
    open_folder = corner.folder / "injection_off"
    # the cores this process may use, as nproc counts them
    side_by_side = typical and len(os.sched_getaffinity(0)) >= 2
    opened = start_loop(corner, open_folder, presets, reference_hz, delay, OPEN_CYCLES, False, step) if side_by_side else None
    try:
        cpu += report_cpu("settling", settling.wait())
    except SystemExit:
        if opened is not None:
            opened.process.kill()
        raise
    if typical:
        if opened is None:
            opened = start_loop(corner, open_folder, presets, reference_hz, delay, OPEN_CYCLES, False, step)
        cpu += report_cpu("injection_off", opened.wait())

    # Settling run
    wave = read_wrdata(corner.folder / "loop.txt")
    t = wave["time"]
    select, reference, errors = trajectory(wave, corner.vreg)
    settled = errors[-1]
    write_trajectory(corner.folder / "phase_error.csv", select, errors, settled)
    print(f"sw_toggles = {toggles(t, wave['v(sw)'], corner.vdd / 2)}")
    print(f"dtc_final = {read_code([wave[f'v(dtc{bit})'][-1] for bit in range(6)], corner.vdd / 2)}")
    released = select > release_time(reference_hz)
    if not released.any() or released.all():
        sys.exit("loop: the settling run has no sampling edge after the hold, or none in it")
    search = search_in_hold(corner, wave, select, reference, presets, step, search_time(reference_hz))
    held = (select < search_time(reference_hz)).nonzero()[0][-1]
    edge = errors[held] + search["to_lock_s"]
    print(f"lock_edge_ps = {edge * 1e12:.3f}")
    presets = {**presets, "dtc": search["code"]}
    print(f"start_error_ps = {(errors[released][0] - edge) * 1e12:.3f}")
    print(f"settled_edge_ps = {settled * 1e12:.3f}")
    failures = injection_figures(corner, wave, select, release_time(reference_hz), parameters, details, presets,
                                 reference_hz, settled - edge)

    # Output clock over the last ten reference cycles
    clock = crossings(t, wave["v(clk_out)"], corner.vreg / 2, "rise")
    ratio = clock_ratio(clock, reference)
    print(f"clk_out_ratio = {ratio:.4f}")

    # Control voltages over the last reference cycle, and the ripple at twice the tank's frequency
    end = reference[-1]
    for net, label in (("xtop.vctrl", "vctrl"), ("xtop.share_pll", "vct_pll"), ("xtop.share_cal", "vct_cal")):
        print(f"{label}_final = {cycle_mean(t, wave[f'v({net})'], end - period, end):.4f}")
    # The tank's own crossings give the ripple's frequency, since CLK_OUT may have lost pulses.
    tank = crossings(t, wave["v(xtop.tp)"] - wave["v(xtop.tn)"], 0.0, "rise", hysteresis=0.1)
    ripple_hz = 2 * clock_ratio(tank, reference) * reference_hz
    quiet = select[-2] + 1e-9
    for net, label in (("xtop.vctrl", "vctrl"), ("xtop.share_pll", "vct_pll")):
        amplitude = tone_amplitude(t, wave[f"v({net})"], ripple_hz, quiet, quiet + RIPPLE_WINDOW_S)
        print(f"{label}_ripple_mv = {2e3 * amplitude:.3f}")

    if typical:
        opened_wave = read_wrdata(open_folder / "loop.txt")
        open_select, _, open_errors = trajectory(opened_wave, corner.vreg)
        write_trajectory(corner.folder / "phase_error_injection_off.csv", open_select, open_errors, settled)
        print(f"injection_off_end_error_ps = {(open_errors[-1] - settled) * 1e12:.3f}")

    print(f"lock_error_ps = {lock_error(errors) * 1e12:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    if abs(ratio - DIVIDE) > RATIO_TOLERANCE:
        failures.append(f"CLK_OUT runs at {ratio:.4f} times the reference, not {DIVIDE}")
    if failures:
        sys.exit("loop: " + "; ".join(failures))

    # The model from the same presets, held at the transistors' last held edge and released as they were. Both
    # trajectories are read from the preset lock edge, so a different settled edge counts against the model.
    # The step runs have no supply ripple, so the supply terms, which this bench does not fit, are written as zero.
    quiet = {f"supply_{path}_s_v_{tone}mhz{part}": 0.0 for path in SUPPLY_PATHS for tone in (1, 3, 10, 20)
             for part in ("", "_q")}
    quiet["pushing_hz_v"] = 0.0
    aligned = align_bands(parameters, presets, DIVIDE * reference_hz)
    key = f"band_hz_{presets['band']}"
    print(f"model_band_shift_mhz = {(aligned[key] - parameters[key]) / 1e6:.3f}")
    parameter_path = write_parameters(corner.folder / PARAMETER_FILE, {**aligned, **quiet},
                                      "Generated by benches/loop.py for the step comparison, supply terms zero",
                                      corner)
    runs = [("settling", errors, released, cycles, True)]
    if typical:
        runs.append(("injection_off", open_errors, open_select > release_time(reference_hz), OPEN_CYCLES,
                     False))
    worst = None
    for label, edges, after, length, injection in runs:
        if after.all():
            sys.exit(f"loop: no held sampling edge before the release in the {label} run")
        held = edges[~after][-1] - search["jump_s"]
        measured = edges[after] - edge
        try:
            modelled = model_trajectory(parameter_path, corner.folder / f"model_{label}", presets, held, edge,
                                        length, injection)
        except Exception as error:  # the transistor figures above stand; the missing figure fails its own row
            print(f"loop: the model's step run failed ({type(error).__name__}: {error}), so step_error_pct is not"
                  " measured", file=sys.stderr)
            return
        if modelled is None:
            print("loop: model.run has no step_response yet, so step_error_pct is not measured", file=sys.stderr)
            return
        write_comparison(corner.folder / f"step_{label}.csv", modelled, measured)
        difference = step_error(modelled, measured, STEP_S)
        print(f"step_error_{label}_pct = {difference:.2f}")
        worst = difference if worst is None else max(worst, difference)
    print(f"step_error_pct = {worst:.2f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"{'model' if '--model' in sys.argv else 'loop'}: {error}")
