"""Clock path speed at one point: the oscillator's top and weakest swing, then the path swept without it."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import speed  # noqa: E402
from meas.edges import read_wrdata  # noqa: E402

FAILURE_WORDS = ("Error", "error:", "aborted", "Timestep too small", "Unable to open")

# Oscillator as in the osc bench, on its own supply, with the tank buffer, injector, bias and
# filter that load it in the IP.
OSCILLATOR = """Vosc vosc 0 {vreg}
Xcoil op on vosc 0 coil
Xvco op on vctrl band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vcm nbias vosc 0 vco
Xobuf op on ock ockb vosc 0 tank_buffer
Cwire_ock ock 0 30f
Cwire_ockb ockb 0 20f
Xinj 0 0 op on calpulse vosc 0 injector
Cwire_cal calpulse 0 20f
Cwire_op op 0 10f
Cwire_on on 0 10f
Xbias vcm nbias pbias vosc 0 bias
Cwire_nbias nbias 0 20f
Cwire_vcm vcm 0 20f
Vctrl vctrl_source vcm 0
Rctrl vctrl_source vctrl_in 10k
Xfilter vctrl_in vctrl 0 loop_filter
Cwire_vctrl vctrl 0 20f
Ikick on op pulse(0 2m 20p 20p 20p 150p 1)

* band and trim bits from the logic's 1.8 V pin
Vband0 band0_source 0 0
Vband1 band1_source 0 0
Vband2 band2_source 0 0
Vband3 band3_source 0 0
Vtrim0 trim0_source 0 0
Vtrim1 trim1_source 0 0
Vtrim2 trim2_source 0 0
Vtrim3 trim3_source 0 0
Vtrim4 trim4_source 0 0
Rband0 band0_source band0 1k
Rband1 band1_source band1 1k
Rband2 band2_source band2 1k
Rband3 band3_source band3 1k
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k
Rtrim3 trim3_source trim3 1k
Rtrim4 trim4_source trim4 1k
.csparam logic_level={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* top of the range: every band and trim bit set
let level = logic_level
alter vband0 dc = $&level
alter vband1 dc = $&level
alter vband2 dc = $&level
alter vband3 dc = $&level
alter vtrim0 dc = $&level
alter vtrim1 dc = $&level
alter vtrim2 dc = $&level
alter vtrim3 dc = $&level
alter vtrim4 dc = $&level
alter vctrl dc = 0.32
tran 5p 8.5n 0 5p
wrdata osc_top.txt v(op) v(on) v(vosc) v(vctrl) v(vcm)
destroy all

* weakest band: every bit clear
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
alter vband3 dc = 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter vctrl dc = -0.32
tran 5p 8.5n 0 5p
wrdata osc_low.txt v(op) v(on) v(vosc) v(vctrl) v(vcm)
.endc
.end
"""

# Tank stand-in with the swing per side that the oscillator deck measured for the weakest band.
# Its start, hold, climb and end come from meas/speed.py's Plan for the oscillator's top.
SWEEP = """.param fstart=FSTART thold=THOLD rate=RATE tstop=TSTOP
.func tankphase(t) {fstart*t + (t > thold ? 0.5*rate*(t-thold)*(t-thold) : 0)}
Vamp vamp 0 SWING
Bp sp 0 V = {vreg} + v(vamp)*sin(2*pi*tankphase(time))
Bn sn 0 V = {vreg} - v(vamp)*sin(2*pi*tankphase(time))
Rp sp p 50
Rn sn n 50

* one supply per block for the currents, and one for the loads
Vtb vtb 0 {vreg}
Vdiv vdiv 0 {vreg}
Vcsl vcsl 0 {vreg}
Vload vload 0 {vreg}

* refclk at 100 MHz behind a kit inverter
Vrefin refin 0 pulse(0 {vreg} 2n 50p 50p 4.95n 10n)
XRP refclk refin vload vload sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN refclk refin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xtb p n ck ckb vtb 0 tank_buffer
Xdiv ck ckb half div vdiv 0 div32
Xcsl half div refclk selpulse ph clkh vcsl 0 csl

* loads as at the top level: the output buffer into its pad on ck, the sampler on selpulse and ph,
* the logic clock on clkh, and the wire estimates of mimvane.spice
Xout ck clk_out vload 0 outbuf
Cpad clk_out 0 200f
Vref_s ref_source 0 {0.42*vreg}
Rref_s ref_source ref_s 1k
Xrspd ref_s selpulse ph share vload 0 rspd
Xfilter share vctrl 0 loop_filter
Cwck ck 0 30f
Cwckb ckb 0 20f
Cwhalf half 0 10f
Cwdiv div 0 10f
Cwselpulse selpulse 0 20f
Cwph ph 0 20f
Cwclkh clkh 0 20f
Cwrefclk refclk 0 20f
Cwref_s ref_s 0 40f
Cwshare share 0 10f
Cwvctrl vctrl 0 20f
* the calibration sampler's phase input and the logic's clock pin
Cph_cal ph 0 10f
Cclkh clkh 0 5f

* The frequency counter's input, on the logic's 1.8 V supply, loads div.
Vdd vdd 0 {vdd}
XMcountp count div vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic input
XMcountn count div 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic input
Ccount count 0 2f

* Phase copy: a second csl on a copy of half, whose div comes from a divide-by-16 stand-in that
* slips 2.5 tank cycles against the tank over the run. Every phase of div against half is met, at
* about 0.2 tank cycle steps. A divide-by-8 would give the selection less time than its retiming
* latency of about eight tank cycles. selp carries the sampler's input gates as a capacitor.
.param ratio=16 slips=2.5
Vcslp vcslp 0 {vreg}
Bhalfp halfp 0 V = v(half)
Bdivp divp 0 V = {vreg}*0.5*(1 + tanh(30*sin(2*pi*(tankphase(time) + slips*time/tstop)/ratio)))
Xcslp halfp divp refclk selp php clkhp vcslp 0 csl
Cwselp selp 0 40f
Cwphp php 0 30f
Cwclkhp clkhp 0 25f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
option klu
tran 1p TSTOP 0 5p
let slave = v(xdiv.sp) - v(xdiv.sn)
wrdata speed.txt v(p) v(n) v(ck) v(ckb) v(half) slave v(div) v(selpulse) v(divp) v(selp) v(vtb) v(vamp) i(vtb) i(vdiv) i(vcsl)
.endc
.end
"""


class Point:
    def __init__(self, environment=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VREG", "SIGNOFF_VDD")
                   if name not in environment]
        if missing:
            raise ValueError(f"{', '.join(missing)} not set; run the bench through signoff")
        self.folder = Path(environment.get("SIGNOFF_DIR", ".")).resolve()
        self.header = Path(environment["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
        self.temp = float(environment["SIGNOFF_TEMP"])
        self.vreg = float(environment["SIGNOFF_VREG"])
        self.vdd = float(environment["SIGNOFF_VDD"])


def preamble(point, title):
    # The point's temperature and supplies are stated after the header, so that they hold even where
    # the header carries the corner's own values (ngspice keeps the last .temp and .param).
    return "\n".join([
        title,
        f".include {point.header}",
        f".include {point.netlist}",
        f".temp {point.temp:g}",
        f".param vreg={point.vreg:g} vdd={point.vdd:g}",
        "",
    ])


def oscillator_deck(point):
    return preamble(point, "Speed bench oscillator: highest frequency and weakest swing") + OSCILLATOR


def sweep_deck(point, swing_v, f_osc_max_hz):
    if not swing_v > 0:
        raise ValueError(f"the oscillator swings {swing_v} V a side")
    plan = speed.Plan(f_osc_max_hz)
    body = (SWEEP.replace("SWING", f"{swing_v:.6g}").replace("FSTART", f"{plan.f_start_hz:.6g}")
            .replace("THOLD", f"{plan.hold_end_s:.6g}").replace("RATE", f"{plan.rate_hz_per_s:.6g}")
            .replace("TSTOP", f"{plan.stop_s:.6g}"))
    return preamble(point, "Speed bench sweep: tank buffer, divide-by-32 and clock selection") + body


def run(deck):
    """CPU seconds of one ngspice run; raises on any simulation failure."""
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text()
    if os.waitstatus_to_exitcode(status) != 0 or any(word in text for word in FAILURE_WORDS):
        raise RuntimeError(f"ngspice failed on {deck} (see {log})")
    return usage.ru_utime + usage.ru_stime


def main():
    try:
        point = Point()
        point.folder.mkdir(parents=True, exist_ok=True)

        # oscillator runs
        deck = point.folder / "speed_oscillator.sp"
        deck.write_text(oscillator_deck(point))
        cpu_oscillator = run(deck)
        f_osc_max = speed.oscillator_frequency(read_wrdata(point.folder / "osc_top.txt"))
        swing = speed.oscillator_swing(read_wrdata(point.folder / "osc_low.txt"))

        # path sweep
        deck = point.folder / "speed_sweep.sp"
        deck.write_text(sweep_deck(point, swing, f_osc_max))
        cpu_sweep = run(deck)
        results = speed.figures(read_wrdata(point.folder / "speed.txt"), f_osc_max, swing)
    except (ValueError, KeyError, RuntimeError, OSError) as error:
        print(f"speed: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s_oscillator = {cpu_oscillator:.1f}")
    print(f"cpu_s_sweep = {cpu_sweep:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
