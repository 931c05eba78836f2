"""Closed loop at one corner: presets from short runs of the same blocks, then a phase step settled by the loop."""

import argparse
import csv
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.edges import crossings, read_wrdata  # noqa: E402
from meas.loop import inside_span, lock_error, one_edge_per_cycle, read_code, sampling_errors, toggles  # noqa: E402
from meas.presets import fit_sampler, lock_voltage, pick_band, sampling_time  # noqa: E402

REFERENCE_HZ = 100e6
DIVIDE = 32
REFERENCE_VPP = 1.0
SOURCE_OHMS = 50
STEP_S = 50e-12
HOLD_V = 0.32
PRERUN_CYCLES = 6
LOCK_CYCLES = 25
MAX_STEP_S = 5e-12
OSCILLATOR_NS = 9
BANDS = (7, 8, 9)
PRESET_ATTEMPTS = 3
FREQUENCY_TOLERANCE_HZ = 0.3e6
SAMPLER_OFFSETS = (-300e-12, 0.0, 300e-12)
SAMPLER_FIRST_CYCLE = 1
SAMPLER_CYCLES = 14

# Inter-block nets and their estimated wire loads (fF), doubled until the blocks are drawn
WIRES = {
    "ref_s": 20, "refclk": 10, "refd": 10, "ck": 15, "ckb": 10, "div": 5, "selpulse": 10, "calpulse": 10,
    "ph": 10, "clkh": 10, "share_pll": 5, "share_cal": 5, "vctrl": 10, "vct_cal": 5, "nbias": 10, "vcm": 10,
    "swap_p": 5, "swap_n": 5, "ota_p": 5, "ota_n": 5, "cmp": 5,
}
CALIBRATION_NETS = ("swap_p", "swap_n", "ota_p", "ota_n", "cmp")


class Corner:
    def __init__(self):
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/loop"))
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ.get("SIGNOFF_NETLIST", "")
        self.vreg = float(os.environ.get("SIGNOFF_VREG", "1.5"))


def cell(name, standins):
    return f"{name}_standin" if name in standins else name


def includes(corner, standins, title):
    lines = [title, f".include {corner.header}"]
    if corner.netlist:
        lines.append(f".include {corner.netlist}")
    if standins:
        lines.append(f".include {ROOT / 'benches' / 'loop_standins.spice'}")
    return lines


def code_sources(name, width, code, suffix=""):
    """Static code bits, each through 1 kohm from a rail as a register output would drive them."""
    lines = []
    for bit in range(width):
        level = "{vreg}" if code >> bit & 1 else "0"
        lines.append(f"V{name}{bit}{suffix} {name}{bit}{suffix}_drv 0 {level}")
        lines.append(f"R{name}{bit}{suffix} {name}{bit}{suffix}_drv {name}{bit}{suffix} 1k")
    return lines


def code_steps(name, width, codes, hold_s):
    """Code bits that walk through codes, each held for hold_s, through 1 kohm."""
    lines = []
    for bit in range(width):
        points = []
        for index, code in enumerate(codes):
            level = "{vreg}" if code >> bit & 1 else "0"
            start = index * hold_s
            points.append(f"{start + (50e-12 if index else 0):.4e} {level}")
            points.append(f"{start + hold_s:.4e} {level}")
        lines.append(f"V{name}{bit} {name}{bit}_drv 0 pwl({' '.join(points)})")
        lines.append(f"R{name}{bit} {name}{bit}_drv {name}{bit} 1k")
    return lines


def control(saved, stop_s, data):
    return [
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"save {' '.join(saved)}",
        f"tran 1p {stop_s:.4e} 0 {MAX_STEP_S:.1e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} {' '.join(saved)}",
        ".endc",
        ".end",
    ]


def run(deck):
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    failed = result.returncode != 0 or any(word in result.stdout for word in ("Error", "error:", "aborted", "Timestep too small"))
    if failed:
        sys.exit(f"ngspice failed on {deck} (see {log})")
    return cpu


def oscillator_points(corner, standins, points):
    """Frequency of each (band, trim, vctrl offset from vcm) point, every point an oscillator of its own."""
    lines = includes(corner, standins, "mimvane loop oscillator points")
    lines += ["Vreg vreg 0 {vreg}", f"xbias vcm nbias pbias vreg 0 {cell('bias', standins)}"]
    saved = []
    for index, (band, trim, offset) in enumerate(points):
        suffix = f"_{index}"
        p, n = f"tp{suffix}", f"tn{suffix}"
        bits = " ".join([f"band{bit}{suffix}" for bit in range(4)] + [f"trim{bit}{suffix}" for bit in range(5)])
        lines += [
            f"xcoil{suffix} {p} {n} vreg 0 {cell('coil', standins)}",
            f"xvco{suffix} {p} {n} vctrl{suffix} {bits} vcm nbias vreg 0 {cell('vco', standins)}",
            f"xtank{suffix} {p} {n} ck{suffix} ckb{suffix} vreg 0 {cell('tank_buffer', standins)}",
            f"Cck{suffix} ck{suffix} 0 {2 * WIRES['ck']}f",
            f"xinj{suffix} 0 0 {p} {n} cal{suffix} vreg 0 {cell('injector', standins)}",
            f"Bvctrl{suffix} vctrl{suffix}_drv 0 V = v(vcm) + {offset:.4f}",
            f"Rvctrl{suffix} vctrl{suffix}_drv vctrl{suffix} 10k",
            f"Ikick{suffix} {p} {n} pulse(0 1m 0 10p 10p 50p 1)",
            *code_sources("band", 4, band, suffix),
            *code_sources("trim", 5, trim, suffix),
        ]
        saved += [f"v({p})", f"v({n})"]
    deck = corner.folder / "oscillator.sp"
    deck.write_text("\n".join(lines + control(saved, OSCILLATOR_NS * 1e-9, "oscillator.txt")) + "\n")
    cpu = run(deck)

    wave = read_wrdata(corner.folder / "oscillator.txt")
    t = wave["time"]
    found = {}
    for index, point in enumerate(points):
        difference = wave[f"v(tp_{index})"] - wave[f"v(tn_{index})"]
        edges = crossings(t, difference, 0.0, "rise", hysteresis=0.1)
        edges = edges[edges > OSCILLATOR_NS * 1e-9 / 2]
        if len(edges) < 10:
            sys.exit(f"oscillator point {point} shows {len(edges)} cycles")
        found[point] = 1 / float(np.median(np.diff(edges)))
    return found, cpu


def tracker_lines(preset):
    """The DTC tracker's RTL through d_cosim: bridges at the logic's edge, 1 kohm out to the analog blocks."""
    card = ROOT / "build" / "cosim" / "dtc_tracker_cosim.spice"
    if not card.is_file():
        sys.exit(f"{card} is missing: run scripts/cosim.sh first")
    bits = [f"preset{bit}" for bit in range(5, -1, -1)]
    lines = [
        f".include {card}",
        ".model tracker_in adc_bridge in_low={vreg/2} in_high={vreg/2} rise_delay=1p fall_delay=1p",
        ".model tracker_out dac_bridge out_low=0 out_high={vreg} out_undef={vreg/2} t_rise=50p t_fall=50p input_load=1f",
        "Vrst rst_drv 0 pwl(0 0 1n 0 1.05n {vreg})",
        "Ventrack entrack_drv 0 {vreg}",
        *[f"V{name} {name}_drv 0 {{vreg}}" if preset >> int(name[-1]) & 1 else f"V{name} {name}_drv 0 0" for name in bits],
        f"Atrackin [clkh rst_drv entrack_drv cmp {' '.join(name + '_drv' for name in bits)}]"
        f" [d_clkh d_rst d_en d_cmp {' '.join('d_' + name for name in bits)}] tracker_in",
        f"Atracker [d_clkh d_rst d_en d_cmp {' '.join('d_' + name for name in bits)}]"
        " [d_sw d_dtc5 d_dtc4 d_dtc3 d_dtc2 d_dtc1 d_dtc0] dtc_tracker_cosim",
        "Atrackout [d_sw d_dtc5 d_dtc4 d_dtc3 d_dtc2 d_dtc1 d_dtc0]"
        " [sw_drv dtc5_drv dtc4_drv dtc3_drv dtc2_drv dtc1_drv dtc0_drv] tracker_out",
        "Rsw sw_drv sw 1k",
    ]
    lines += [f"Rdtc{bit} dtc{bit}_drv dtc{bit} 1k" for bit in range(6)]
    return lines


def loop_deck(corner, presets, mode, standins, calibration, stop_s, delay_s, dtc_codes=None, injection=True):
    lines = includes(corner, standins, f"mimvane loop {mode}")
    lines += [
        "Vreg vreg 0 {vreg}",
        f"Vref ref_src 0 sin(0 {REFERENCE_VPP / 2} {REFERENCE_HZ} {delay_s:.6e} 0 0)",
        f"Rref ref_src ref_in {SOURCE_OHMS}",
        f"xbias vcm nbias pbias vreg 0 {cell('bias', standins)}",
        f"xrefbuf ref_in ref_s refclk vcm vreg 0 {cell('refbuf', standins)}",
        f"xcoil tp tn vreg 0 {cell('coil', standins)}",
        f"xvco tp tn vctrl band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vcm nbias vreg 0 {cell('vco', standins)}",
        f"xtank tp tn ck ckb vreg 0 {cell('tank_buffer', standins)}",
        f"xdiv ck div vreg 0 {cell('div32', standins)}",
        f"xcsl ck ckb div refclk selpulse ph clkh vreg 0 {cell('csl', standins)}",
        f"xrspd ref_s selpulse ph share_pll vreg 0 {cell('rspd', standins)}",
        f"xfilter share_pll vctrl 0 {cell('loop_filter', standins)}",
        f"xdtc refclk refd dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 nbias vreg 0 {cell('dtc', standins)}",
        f"xinj refd inj_en tp tn calpulse vreg 0 {cell('injector', standins)}",
        f"xrspdcal ref_s calpulse ph share_cal vreg 0 {cell('rspd', standins)}",
        f"xfiltercal share_cal vct_cal 0 {cell('loop_filter', standins)}",
        *code_sources("band", 4, presets["band"]),
        *code_sources("trim", 5, presets["trim"]),
        "Ven inj_en_drv 0 " + ("{vreg}" if mode == "main" and injection else "0"),
        "Ren inj_en_drv inj_en 1k",
    ]
    tracker = calibration and mode == "main"
    if dtc_codes:
        lines += code_steps("dtc", 6, dtc_codes, stop_s / len(dtc_codes))
    elif tracker:
        lines += tracker_lines(presets["dtc"])
    else:
        lines += code_sources("dtc", 6, presets["dtc"])
    if "outbuf" not in standins:
        lines += ["xout ck clk_out vreg 0 outbuf", "Cload clk_out 0 200f"]
    if calibration:
        lines += [
            "xswap vctrl vct_cal sw tie swap_p swap_n vreg 0 swap",
            "xotap swap_p ota_p nbias vreg 0 ota",
            "xotan swap_n ota_n nbias vreg 0 ota",
            "xcmp ota_p ota_n clkh cmptrim0 cmptrim1 cmptrim2 cmptrim3 cmp vreg 0 comparator",
            *code_sources("cmptrim", 4, presets["cmptrim"]),
            "Vtie tie_drv 0 0", "Rtie tie_drv tie 1k",
        ]
        if not tracker:
            lines += ["Vsw sw_drv 0 0", "Rsw sw_drv sw 1k"]
    for net, femto in WIRES.items():
        if calibration or net not in CALIBRATION_NETS:
            lines.append(f"Cwire_{net} {net} 0 {2 * femto}f")

    if mode == "prerun":
        lines += [f"Vclamp vclamp 0 {presets['vctrl']:.6f}", "Rclamp vclamp vctrl 10"]
    # The tank gets one short kick at the start, since a simulation has no noise to start it.
    lines.append("Ikick tp tn pulse(0 1m 0 10p 10p 50p 1)")
    lines.append(f".ic v(vctrl)={presets['vctrl']:.6f} v(share_pll)={presets['vctrl']:.6f}")
    lines.append(f"+ v(vct_cal)={presets['vctrl']:.6f} v(share_cal)={presets['vctrl']:.6f}")

    saved = [f"v({net})" for net in ("selpulse", "calpulse", "ref_src", "ref_s", "vctrl", "vct_cal", "vcm", "tp", "tn")]
    if tracker:
        saved += [f"v({net})" for net in ("sw", "cmp", *(f"dtc{bit}" for bit in range(6)))]
    deck = corner.folder / f"{mode}.sp"
    deck.write_text("\n".join(lines + control(saved, stop_s, f"{mode}.txt")) + "\n")
    return deck


def sampler_points(corner, standins, offsets):
    """Value a sampler holds when selpulse falls at a known time after the sampled sine's rising crossing.

    Each point has its own reference buffer loaded by two samplers, as in the loop, because the samplers' mean current
    sets ref_s's mean.
    """
    lines = includes(corner, standins, "mimvane loop sampler points")
    lines += [
        "Vreg vreg 0 {vreg}",
        f"xbias vcm nbias pbias vreg 0 {cell('bias', standins)}",
        f"Vref ref_src 0 sin(0 {REFERENCE_VPP / 2} {REFERENCE_HZ} 0 0 0)",
        "Vph ph_drv 0 pulse(0 {vreg} 5n 40p 40p 9.96n 20n)",
        "Rph ph_drv ph 1k",
    ]
    saved = ["v(ref_src)"]
    for index, offset in enumerate(offsets):
        start = offset + SAMPLER_FIRST_CYCLE / REFERENCE_HZ - 160e-12
        lines += [
            f"Rref{index} ref_src ref_in{index} {SOURCE_OHMS}",
            f"xrefbuf{index} ref_in{index} ref_s{index} refclk{index} vcm vreg 0 {cell('refbuf', standins)}",
            f"Cwire_refclk{index} refclk{index} 0 {2 * WIRES['refclk'] + 15}f",
            f"Cwire_ref_s{index} ref_s{index} 0 {2 * WIRES['ref_s']}f",
            f"Vsel{index} sel{index}_drv 0 pulse(0 {{vreg}} {start:.4e} 40p 40p 100p {1 / REFERENCE_HZ:.4e})",
            f"Rsel{index} sel{index}_drv sel{index} 200",
            f"xrspd{index} ref_s{index} sel{index} ph share{index} vreg 0 {cell('rspd', standins)}",
            f"xfilter{index} share{index} held{index} 0 {cell('loop_filter', standins)}",
            f"xrspdpair{index} ref_s{index} sel{index} ph sharepair{index} vreg 0 {cell('rspd', standins)}",
            f"xfilterpair{index} sharepair{index} heldpair{index} 0 {cell('loop_filter', standins)}",
        ]
        saved += [f"v(ref_s{index})", f"v(sel{index})", f"v(held{index})"]
    deck = corner.folder / "sampler.sp"
    deck.write_text("\n".join(lines + control(saved, SAMPLER_CYCLES / REFERENCE_HZ, "sampler.txt")) + "\n")
    cpu = run(deck)

    wave = read_wrdata(corner.folder / "sampler.txt")
    t = wave["time"]
    period = 1 / REFERENCE_HZ
    last = t > t[-1] - period
    source = crossings(t, wave["v(ref_src)"], 0.0, "rise")
    times, held = [], []
    for index in range(len(offsets)):
        falls = crossings(t, wave[f"v(sel{index})"], corner.vreg / 2, "fall")
        # the last three cycles, once ref_s's mean has settled
        falls = inside_span(falls[falls > t[-1] - 3 * period], source)
        times.append(float(np.median(sampling_errors(falls, source))))
        held.append(float(np.mean(wave[f"v(held{index})"][last])))
    return fit_sampler(times, held, REFERENCE_HZ), cpu


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--standins", default="", help="comma-separated blocks replaced by behavioural stand-ins")
    parser.add_argument("--no-calibration", action="store_true")
    parser.add_argument("--no-injection", action="store_true", help="hold the injector off in the settling run")
    parser.add_argument("--cycles", type=int, default=LOCK_CYCLES)
    args = parser.parse_args()
    standins = {name for name in args.standins.split(",") if name}
    calibration = not args.no_calibration and "comparator" not in standins
    corner = Corner()
    period = 1 / REFERENCE_HZ
    target_hz = DIVIDE * REFERENCE_HZ

    # Oscillator points: bands at trim 16, gain and trim step on band 8
    points = [(band, 16, 0.0) for band in BANDS]
    points += [(8, 16, -HOLD_V), (8, 16, HOLD_V), (8, 0, 0.0), (8, 31, 0.0)]
    table, cpu = oscillator_points(corner, standins, points)
    band = pick_band({band: table[(band, 16, 0.0)] for band in BANDS}, target_hz)
    curve = [(-HOLD_V, table[(8, 16, -HOLD_V)]), (0.0, table[(8, 16, 0.0)]), (HOLD_V, table[(8, 16, HOLD_V)])]
    shift = table[(band, 16, 0.0)] - table[(8, 16, 0.0)]
    curve = [(offset, hz + shift) for offset, hz in curve]
    trim_step = (table[(8, 31, 0.0)] - table[(8, 0, 0.0)]) / 31
    gain = (curve[2][1] - curve[0][1]) / (2 * HOLD_V)
    print(f"band = {band}")
    print(f"kvco_mhz_v = {gain / 1e6:.2f}")
    print(f"trim_step_mhz = {trim_step / 1e6:.3f}")

    # Sampler: held level against selpulse's fall
    sampler, used = sampler_points(corner, standins, SAMPLER_OFFSETS)
    cpu += used
    print(f"sampler_level_v = {sampler[0]:.4f}")
    print(f"sampler_amplitude_v = {sampler[1]:.4f}")
    print(f"sampler_zero_ps = {sampling_time(sampler[0], sampler, REFERENCE_HZ) * 1e12:.1f}")

    # Free-running run at trim 16: frequency at a first guess, calpulse against the DTC code
    presets = {"band": band, "trim": 16, "dtc": 32, "cmptrim": 8}
    presets["vctrl"] = corner.vreg / 2 + lock_voltage(curve, target_hz)
    stop = PRERUN_CYCLES * period
    deck = loop_deck(corner, presets, "prerun", standins, False, stop, 0.0, dtc_codes=[0, 63])
    cpu += run(deck)
    wave = read_wrdata(corner.folder / "prerun.txt")
    t = wave["time"]
    source_rise = crossings(t, wave["v(ref_src)"], 0.0, "rise")
    calpulse = crossings(t, wave["v(calpulse)"], corner.vreg / 2, "fall")
    # the last pulse of each half, well after the code change
    first = calpulse[(calpulse > period) & (calpulse < stop / 2)][-1:]
    second = calpulse[calpulse > stop / 2 + period / 2][-1:]
    select = crossings(t, wave["v(selpulse)"], corner.vreg / 2, "fall")
    select = select[select > period]
    if len(first) < 1 or len(second) < 1 or len(select) < 3:
        sys.exit("free-running run shows too few calibration or sampling pulses")
    cal0 = float(np.median(sampling_errors(inside_span(first, source_rise), source_rise)))
    cal63 = float(np.median(sampling_errors(inside_span(second, source_rise), source_rise)))
    measured = DIVIDE / float(np.median(np.diff(select)))
    print(f"calpulse_code0_ps = {cal0 * 1e12:.1f}")
    print(f"calpulse_range_ps = {(cal63 - cal0) * 1e12:.1f}")
    print(f"prerun_frequency_ghz = {measured / 1e9:.5f}")

    def lock_point(trim, vctrl, found_hz):
        """Control voltage for the target at this trim, and where selpulse then falls after ref_s's crossing."""
        wanted = vctrl + (target_hz - found_hz - (trim - presets["trim"]) * trim_step) / gain
        return wanted, sampling_time(wanted, sampler, REFERENCE_HZ)

    # Trim and DTC code that put the calibration pulse, and so the injection, on the locked sampling edge
    choice = None
    for trim in sorted(range(2, 30), key=lambda code: abs(code - 16)):
        vctrl, edge = lock_point(trim, presets["vctrl"], measured)
        if edge is None:
            continue
        code = round((edge - cal0) / ((cal63 - cal0) / 63))
        if 8 <= code <= 55:
            choice = (trim, vctrl, code)
            break
    if choice is None:
        sys.exit("no trim code puts the injection within the DTC's range")
    presets["trim"], presets["vctrl"], presets["dtc"] = choice
    print(f"trim = {presets['trim']}")

    # Free-running runs at the chosen codes: the control voltage is corrected from the measured frequency, a bounded
    # number of times, and the last run gives where the selected edges fall.
    for attempt in range(PRESET_ATTEMPTS):
        deck = loop_deck(corner, presets, "prerun", standins, False, stop, 0.0)
        cpu += run(deck)
        wave = read_wrdata(corner.folder / "prerun.txt")
        select = crossings(wave["time"], wave["v(selpulse)"], corner.vreg / 2, "fall")
        select = select[select > period]
        if len(select) < 3:
            sys.exit("free-running run shows fewer than three sampling edges")
        measured = DIVIDE / float(np.median(np.diff(select)))
        print(f"prerun{attempt}_frequency_ghz = {measured / 1e9:.5f}")
        if abs(measured - target_hz) < FREQUENCY_TOLERANCE_HZ or attempt == PRESET_ATTEMPTS - 1:
            break
        presets["vctrl"] += (target_hz - measured) / gain
    vctrl, edge = lock_point(presets["trim"], presets["vctrl"], measured)
    if edge is None:
        sys.exit("the locked control voltage lies beyond the sampled sine")
    presets["dtc"] = min(63, max(0, round((edge - cal0) / ((cal63 - cal0) / 63))))
    print(f"vctrl_preset = {presets['vctrl']:.4f}")
    print(f"dtc = {presets['dtc']}")
    print(f"lock_edge_ps = {edge * 1e12:.1f}")

    # Reference delayed so that the sampling edge starts STEP_S late. The source starts from zero after that
    # delay, so that the coupling capacitors start uncharged in both runs.
    delay = (select[-1] - edge - STEP_S) % period

    deck = loop_deck(corner, presets, "main", standins, calibration, args.cycles * period, delay,
                     injection=not args.no_injection)
    cpu += run(deck)
    wave = read_wrdata(corner.folder / "main.txt")
    t = wave["time"]
    select = crossings(t, wave["v(selpulse)"], corner.vreg / 2, "fall")
    reference = crossings(t, wave["v(ref_src)"], 0.0, "rise")
    select = select[(select > reference[0]) & (select < reference[-1])]
    if not one_edge_per_cycle(select, reference):
        sys.exit("the sampling edge is not once per reference cycle")
    errors = sampling_errors(select, reference)
    settled = errors[-1]
    with open(corner.folder / "phase_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_ns", "error_ps"])
        for index, (time, error) in enumerate(zip(select, errors)):
            writer.writerow([index, f"{time * 1e9:.4f}", f"{(error - settled) * 1e12:.4f}"])

    if calibration:
        print(f"sw_toggles = {toggles(t, wave['v(sw)'], corner.vreg / 2)}")
        print(f"dtc_final = {read_code([wave[f'v(dtc{bit})'][-1] for bit in range(6)], corner.vreg / 2)}")
    print(f"start_error_ps = {(errors[0] - edge) * 1e12:.3f}")
    print(f"settled_edge_ps = {settled * 1e12:.3f}")
    print(f"lock_error_ps = {lock_error(errors) * 1e12:.4f}")
    print(f"vctrl_final = {float(wave['v(vctrl)'][-1]):.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
