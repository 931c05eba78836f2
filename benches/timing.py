"""Injection timing error after calibration, on transistors, at one corner or mismatch sample."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.registers import code_sources  # noqa: E402
from meas import timing  # noqa: E402
from meas.edges import read_wrdata  # noqa: E402

DIVIDE = 32
REFERENCE_VPP = 0.8
SOURCE_OHMS = 50
CALIBRATED_CODE = 32
PAIR_DELAYS_PS = (-100, -50, -25, 0, 25, 50, 100)
WARM_CYCLES = 2
SWEEP_CYCLES = [None] * WARM_CYCLES + [delay for delay in PAIR_DELAYS_PS for _ in range(2)]
ZERO_CYCLES = [None] * WARM_CYCLES + [0, 0]
REF_S_LEAD_S = 150e-12
# the divider's slave latch output, which the sampling path passes between ckb and half
SLAVE = "v(xclock.xdiv.sp)"

# Starting bands for 3.12 and 3.28 GHz at trim 16 and vctrl = vcm. The chain deck measures the
# tank in both and moves each to the band nearest its target.
START_BANDS = {"tt": (6, 11), "ss": (10, 12), "ff": (1, 3), "sf": (6, 11), "fs": (6, 11)}

MODEL_OVERFLOW = re.compile(r"^Error: [^\n]* out of range for \S+\n\s+in line b\.\S+\n", re.MULTILINE)

DRIVER = """.subckt timing_driver in out vreg vss
XP out in vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw out vss 10f
.ends timing_driver"""


class Corner:
    def __init__(self):
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "build/timing/work"))
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ.get("SIGNOFF_NETLIST", "")
        self.process = os.environ.get("SIGNOFF_PROCESS", "tt")
        self.vreg = float(os.environ.get("SIGNOFF_VREG", "1.5"))


def includes(corner, title):
    lines = [title, f".include {corner.header}"]
    if corner.netlist:
        lines.append(f".include {corner.netlist}")
    lines += [f".include {ROOT / 'circuits' / 'mimvane.spice'}", DRIVER, "Vreg vreg 0 {vreg}"]
    return lines


def run(deck):
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"cpu_s_{deck.stem} = {cpu:.1f}")
    # The kit's varactor and resistor models overflow a function on some Newton steps of an operating
    # point. ngspice clips the value and goes on, so those messages are counted and let through.
    overflows = len(MODEL_OVERFLOW.findall(result.stdout + result.stderr))
    text = MODEL_OVERFLOW.sub("", result.stdout + result.stderr)
    failed = result.returncode != 0 or any(word in text for word in ("Error", "error:", "aborted", "Timestep too small"))
    if failed:
        sys.exit(f"ngspice failed on {deck} (see {log})")
    return result.stdout, cpu, overflows


def chain_deck(corner, bands, gate):
    """Real and replica chains of one tank, run once in each band so that both see the same mismatch."""
    lines = includes(corner, "mimvane timing: replica chain against the real chain")
    lines += [
        f".param band={bands[0]}",
        "xbias vcm nbias pbias vreg 0 bias",
        "Vrefclk refclk_src 0 pulse({vreg} 0 5.9n 50p 50p 3n 10n)",
        "Xrefdrv refclk_src refclk vreg 0 timing_driver",
        "xdtc refclk refd dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 nbias vreg 0 dtc",
        *code_sources("dtc", 6, CALIBRATED_CODE),
        "Vinj_en inj_en_drv 0 {vdd}",
        "Rinj_en inj_en_drv inj_en 1k",
        "xinj refd inj_en tp tn calpulse vreg 0 injector",
        "Cwrefd refd 0 20f",
        "Cwcalpulse calpulse 0 20f",
        "xcalsampler vcm calpulse ph share_cal vreg 0 rspd",
        "Cshare_cal share_cal 0 0.3p",
        "Rvctrl vcm vctrl 10k",
        "Cvctrl vctrl 0 0.3p",
        "xclock vctrl band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 tp tn ck ckb half div clk_out vcm nbias vreg vreg 0"
        " mimvane_clock",
        "Cclk_out clk_out 0 200f",
        "Cdiv div 0 5f",
        "Ikick tn tp pulse(0 2m 20p 20p 20p 150p 1)",
        # The divider's output only carries its load, and the clock selection takes div from a
        # source, so that the window opens at a known cycle.
        "Vdiv div_src 0 pulse(0 {vreg} 4n 30p 30p 20n 40n)",
        "Xdivdrv div_src divb vreg 0 timing_driver",
        "Xdivdrv2 divb divsel vreg 0 timing_driver",
        "xcsl half divsel refclk selpulse ph clkh vreg 0 csl",
        "Cwselpulse selpulse 0 20f",
        "Cwph ph 0 20f",
        "Cwclkh clkh 0 20f",
        "xsampler vcm selpulse ph share vreg 0 rspd",
        "Cshare share 0 0.3p",
        *code_sources("trim", 5, 16),
    ]
    for bit in range(4):
        lines.append(f"Vband{bit} band{bit}_drv 0 {{vdd*(floor(band/{2 ** bit}) - 2*floor(band/{2 ** (bit + 1)}))}}")
        lines.append(f"Rband{bit} band{bit}_drv band{bit} 1k")
    saved = ["v(tp)", "v(tn)", "v(ckb)", "v(half)", SLAVE, "v(selpulse)", f"v(xinj.{gate})", "v(calpulse)"]
    lines += [
        ".control",
        "set num_threads=1",
        "option method=trap",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved)}",
        "tran 1p 7.8n 0 5p",
        f"wrdata chain0.txt {' '.join(saved)}",
        f"alterparam band = {bands[1]}",
        "reset",
        "tran 1p 7.8n 0 5p",
        f"wrdata chain1.txt {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pair_deck(corner, reference_hz, cycles):
    """Both samplers on one sine, the calibration sampler falling a set delay after the loop's sampler."""
    lines = includes(corner, "mimvane timing: sampler pair on one sine")
    period = 1 / reference_hz
    # ref_s leads ref_in by about 150 ps through the buffer's coupling. The slope is measured at the
    # instant itself, and a 100 ps miss lowers it by under 0.3 %.
    instants = [(k + 1) * period - REF_S_LEAD_S for k in range(len(cycles))]
    delays = [0.0 if delay is None else delay * 1e-12 for delay in cycles]
    sel = timing.pulse_train(instants, [0.0] * len(cycles), "{vreg}")
    cal = timing.pulse_train(instants, delays, "{vreg}")
    ph = timing.phase_train(instants, period, "{vreg}")
    lines += [
        "xbias vcm nbias pbias vreg 0 bias",
        f"Vref ref_src 0 sin({{vreg/2}} {REFERENCE_VPP / 2} {reference_hz:.6g})",
        f"Rref ref_src ref_in {SOURCE_OHMS}",
        f"Vsel sel_src 0 pwl({sel})",
        f"Vcal cal_src 0 pwl({cal})",
        f"Vph ph_src 0 pwl({ph})",
        "Xseldrv sel_src selpulse vreg 0 timing_driver",
        "Xcaldrv cal_src calpulse vreg 0 timing_driver",
        "Xphdrv ph_src ph vreg 0 timing_driver",
        "xsampling ref_in ref_s refclk selpulse calpulse ph share_pll vctrl share_cal vct_cal vcm vreg 0 mimvane_sampling",
        "Crefclk refclk 0 40f",
    ]
    saved = ["v(ref_s)", "v(selpulse)", "v(calpulse)", "v(ph)", "v(xsampling.xrspd.capa)",
             "v(xsampling.xrspd.capb)", "v(xsampling.xrspdcal.capa)", "v(xsampling.xrspdcal.capb)"]
    lines += [
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"save {' '.join(saved)}",
        f"tran 1p {instants[-1] + 1.5e-9:.4e} 0 10p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata pair.txt {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def decision_read(indent):
    """Control lines that read the comparator's decision and stop the deck when it was not measured.

    A failed meas leaves the vector's old value, so it is set to -1 first. A low decision can read a few
    microvolts below zero.
    """
    return [f"{indent}let decision = -1", f"{indent}meas tran decision find v(cmp) at=21.5n",
            f"{indent}if decision < -0.5", f'{indent}  echo "Error: no comparator decision"', f"{indent}  quit 1",
            f"{indent}end"]


def calibration_deck(corner):
    """Offset trim with the swap tied, then the flip point in each swap phase, one decision a run."""
    lines = includes(corner, "mimvane timing: comparator trim and chopped flip points")
    lines += [
        "xbias vcm nbias pbias vreg 0 bias",
        ".param pll_level={vreg/2} cal_level={vreg/2}",
        ".param sw_level=0 tie_level={vdd} t0=0 t1=0 t2=0 t3=0",
        # The sampled levels reach the share nodes through 30 kohm, so the swap's kicks land on the
        # filters' first capacitors as they do in the loop.
        "Vpll pll_src 0 {pll_level}",
        "Vcal cal_src 0 {cal_level}",
        "Rpll pll_src share_pll 30k",
        "Rcal cal_src share_cal 30k",
        "xfilter share_pll vctrl 0 loop_filter",
        "xfiltercal share_cal vct_cal 0 loop_filter",
        "Vsw sw_drv 0 {sw_level}",
        "Rsw sw_drv sw 1k",
        "Vtie tie_drv 0 {tie_level}",
        "Rtie tie_drv tie 1k",
        *[f"Vcmptrim{bit} cmptrim{bit}_drv 0 {{t{bit}*vdd}}\nRcmptrim{bit} cmptrim{bit}_drv cmptrim{bit} 1k"
          for bit in range(4)],
        # full 10 ns reset phase between the two edges, because the level shifters recover from the
        # latch's kickback over most of it
        "Vclkh clkh_src 0 pulse(0 {vreg} 0.5n 40p 40p 4.96n 15n)",
        "Rclkh clkh_src clkh 1k",
        "Cwclkh clkh 0 20f",
        "xcalibration share_pll share_cal sw tie cmptrim0 cmptrim1 cmptrim2 cmptrim3 clkh cmp nbias vreg 0"
        " mimvane_calibration",
        ".csparam vreg_level={vreg}",
        ".csparam vdd_level={vdd}",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "let vr = vreg_level",
        "let vd = vdd_level",
        "let pll = vr/2",
        # every vector the searches use is made here, before the first run, so that it lives in the
        # constant plot and survives each new transient
        "let code = 0", "let bit = 3", "let trial = 0", "let b0 = 0", "let b1 = 0", "let b2 = 0", "let b3 = 0",
        "let lo = 0", "let hi = 0", "let mid = 0", "let n = 0", "let flip = 0", "let swv = 0",
        # Each decision is read from the second CLKH edge with the inputs held. A lone first edge
        # starts from the operating point's latch state, which depends on the swap phase and gave
        # 0.45 mV of false residual at slow. It is read after that evaluation ends, from the SR latch,
        # because a decision near the flip point takes up to 3.6 ns at slow.
        "while bit >= 0",
        "  let trial = code + 2^bit",
        "  let b0 = trial - 2*floor(trial/2)",
        "  let b1 = floor(trial/2) - 2*floor(trial/4)",
        "  let b2 = floor(trial/4) - 2*floor(trial/8)",
        "  let b3 = floor(trial/8)",
        "  alterparam t0 = $&b0",
        "  alterparam t1 = $&b1",
        "  alterparam t2 = $&b2",
        "  alterparam t3 = $&b3",
        "  reset",
        "  tran 5p 22n 0 100p",
        *decision_read("  "),
        # a high decision means the threshold at this code is still below zero
        "  if decision > vr/2",
        "    let code = trial",
        "  end",
        "  let bit = bit - 1",
        "end",
        "let b0 = code - 2*floor(code/2)",
        "let b1 = floor(code/2) - 2*floor(code/4)",
        "let b2 = floor(code/4) - 2*floor(code/8)",
        "let b3 = floor(code/8)",
        "alterparam t0 = $&b0",
        "alterparam t1 = $&b1",
        "alterparam t2 = $&b2",
        "alterparam t3 = $&b3",
        'echo "cmp_trim = $&code"',
        "",
        "alterparam tie_level = 0",
        "foreach phase 0 1",
        "  let swv = $phase*vd",
        "  alterparam sw_level = $&swv",
        "  let lo = pll - 0.02",
        "  let hi = pll + 0.02",
        "  let n = 0",
        "  while n < 10",
        "    let mid = (lo + hi)/2",
        "    alterparam cal_level = $&mid",
        "    reset",
        "    tran 5p 22n 0 100p",
        *decision_read("    "),
        # phase 0 compares pll against cal, phase 1 cal against pll
        "    if $phase = 0",
        "      if decision > vr/2",
        "        let lo = mid",
        "      else",
        "        let hi = mid",
        "      end",
        "    else",
        "      if decision > vr/2",
        "        let hi = mid",
        "      else",
        "        let lo = mid",
        "      end",
        "    end",
        "    let n = n + 1",
        "  end",
        "  let flip = 1000*((lo + hi)/2 - pll)",
        '  echo "flip_mv_phase$phase = $&flip"',
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dtc_deck(corner):
    """DTC delay at the calibrated code and its neighbours, one reference edge each."""
    lines = includes(corner, "mimvane timing: DTC step at the calibrated code")
    codes = (CALIBRATED_CODE - 1, CALIBRATED_CODE, CALIBRATED_CODE + 1)
    lines += [
        "xbias vcm nbias pbias vreg 0 bias",
        "Vsrc src 0 pulse({vreg} 0 2n 50p 50p 5n 10n)",
        "Xsrcdrv src in vreg 0 timing_driver",
        "xdtc in out d0 d1 d2 d3 d4 d5 nbias vreg 0 dtc",
        "xinj out 0 0 0 calpulse vreg 0 injector",
        "Ccal calpulse 0 20f",
    ]
    # input edge k rises at 2 ns + k * 10 ns, and its code is set 4 ns ahead while the bank precharges
    for bit in range(6):
        levels = ["{vdd}" if code >> bit & 1 else "0" for code in (codes[0],) + codes]
        points = [f"0 {levels[0]}"]
        for edge in range(1, len(levels)):
            change = edge * 10e-9 - 2e-9
            points += [f"{change:.4e} {levels[edge - 1]}", f"{change + 50e-12:.4e} {levels[edge]}"]
        lines.append(f"Vd{bit} d{bit}_drv 0 pwl({' '.join(points)})")
        lines.append(f"Rd{bit} d{bit}_drv d{bit} 1k")
    lines += [
        ".control",
        "set num_threads=1",
        "option method=trap",
        "save v(in) v(out)",
        "tran 2p 38n 0 10p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata dtc.txt v(in) v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    corner = Corner()
    total_cpu = 0.0
    total_overflows = 0

    deck = corner.folder / "timing_dtc.sp"
    deck.write_text(dtc_deck(corner))
    _, cpu, overflows = run(deck)
    total_cpu += cpu
    total_overflows += overflows
    wave = read_wrdata(corner.folder / "dtc.txt")
    step = timing.dtc_step(wave["time"], wave["v(in)"], wave["v(out)"], corner.vreg / 2)
    print(f"dtc_step_ps = {step * 1e12:.3f}")

    # held difference at equal instants at both references, and the delay sweep at the lower one
    pairs = []
    for frequency, cycles in zip(timing.FREQUENCIES_HZ, (SWEEP_CYCLES, ZERO_CYCLES)):
        label = timing.label(frequency)
        deck = corner.folder / f"timing_pair_{label}.sp"
        deck.write_text(pair_deck(corner, frequency / DIVIDE, cycles))
        _, cpu, overflows = run(deck)
        total_cpu += cpu
        total_overflows += overflows
        wave = read_wrdata(corner.folder / "pair.txt")
        (corner.folder / "pair.txt").rename(corner.folder / f"pair_{label}.txt")
        pair = timing.sampler_pair(wave, "", corner.vreg / 2, cycles)
        pairs.append(pair)
        print(f"slope_mv_ps_{label} = {pair['slope'] * 1e-9:.4f}")
        print(f"held_difference_mv_{label} = {pair['difference'] * 1e3:.4f}")
    sweep = pairs[0]
    monotonic, smallest = timing.monotonic(sweep["delays"], sweep["curve"])
    print(f"pair_monotonic = {int(monotonic)}")
    print(f"pair_slope_min_mv_ps = {smallest * 1e-9:.4f}")
    with open(corner.folder / "pair_curve.txt", "w") as table:
        table.write("delay_ps held_difference_mv\n")
        for delay, value in zip(sweep["delays"], sweep["curve"]):
            table.write(f"{delay * 1e12:.2f} {value * 1e3:.4f}\n")

    deck = corner.folder / "timing_calibration.sp"
    deck.write_text(calibration_deck(corner))
    output, cpu, overflows = run(deck)
    total_cpu += cpu
    total_overflows += overflows
    values = timing.read_figures(output, ("cmp_trim", "flip_mv_phase0", "flip_mv_phase1"))
    residual = timing.residual_offset(values["flip_mv_phase0"] * 1e-3, values["flip_mv_phase1"] * 1e-3)
    print(f"cmp_trim = {int(values['cmp_trim'])}")
    print(f"flip_mv_phase0 = {values['flip_mv_phase0']:.4f}")
    print(f"flip_mv_phase1 = {values['flip_mv_phase1']:.4f}")
    print(f"residual_offset_mv = {residual * 1e3:.4f}")
    # half the distance between the two flip points, where chopped decisions disagree
    dead_zone = 0.5 * abs(values["flip_mv_phase0"] - values["flip_mv_phase1"]) * 1e-3

    # The real chain's delay moves with the tank's frequency, so the tank is read at its own
    # frequency in each band and taken to the target along the line through the two points.
    bands = START_BANDS.get(corner.process, START_BANDS["tt"])
    gate = timing.switch_gate(Path(corner.netlist).read_text() if corner.netlist else "")
    for attempt in range(3):
        deck = corner.folder / f"timing_chain{attempt}.sp"
        deck.write_text(chain_deck(corner, bands, gate))
        _, cpu, overflows = run(deck)
        total_cpu += cpu
        total_overflows += overflows
        waves = [read_wrdata(corner.folder / f"chain{index}.txt") for index in range(2)]
        chains = [timing.real_chain(wave, "", corner.vreg / 2, SLAVE) for wave in waves]
        moved = timing.next_bands(bands, [chain["frequency"] for chain in chains])
        if moved == bands:
            break
        bands = moved
    else:
        raise ValueError("the bands nearest the two frequencies were not found in three runs")
    replicas = [timing.replica_chain(wave, corner.vreg / 2, f"v(xinj.{gate})") for wave in waves]
    points = [(chain["frequency"], chain["delay"]) for chain in chains]

    terms = []
    for index, frequency in enumerate(timing.FREQUENCIES_HZ):
        label = timing.label(frequency)
        real = timing.at_frequency(points, index, frequency)
        print(f"band_{label} = {bands[index]}")
        print(f"frequency_ghz_{label} = {chains[index]['frequency'] * 1e-9:.4f}")
        print(f"real_delay_measured_ps_{label} = {chains[index]['delay'] * 1e12:.3f}")
        print(f"real_delay_ps_{label} = {real * 1e12:.3f}")
        print(f"dead_zone_ps_{label} = {dead_zone / pairs[index]['slope'] * 1e12:.3f}")
        print(f"replica_delay_ps_{label} = {replicas[index] * 1e12:.3f}")
        term = timing.Terms(
            replica=real - replicas[index],
            sampler=-pairs[index]["difference"] / pairs[index]["slope"],
            offset=residual / pairs[index]["slope"],
            quantisation=timing.QUANTISATION_STEPS * step,
        )
        terms.append(term)
        for name, value in term.as_ps().items():
            print(f"{name}_ps_{label} = {value:.3f}")
        print(f"error_ps_{label} = {timing.signed_error(term) * 1e12:.3f}")
    print(f"error_ps = {timing.worst_error(terms) * 1e12:.3f}")
    print(f"model_overflows = {total_overflows}")
    print(f"cpu_s = {total_cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"timing: {error}")
