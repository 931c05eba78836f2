Reference buffer advance, supply current and ref_s bias under sampler load

.param f=100e6 tc=5.2n

Vreg vreg 0 {vreg}
Xbias vcm nbias pbias vreg 0 bias
Cwvcm vcm 0 10f
Cnbias nbias 0 0.5p
Cpbias pbias 0 50f

* 0.8, 1.0 and 1.2 Vpp sines from 50 ohm, rising crossing at tc + k/f
Vs08 s08 0 sin(0 0.4 {f} {tc-50/f} 0 0) ac 1
Vs10 s10 0 sin(0 0.5 {f} {tc-50/f} 0 0)
Vs12 s12 0 sin(0 0.6 {f} {tc-50/f} 0 0)
R08 s08 in08 50
R10 s10 in10 50
R12 s12 in12 50
Vsup10 vreg vr10 0
X08 in08 rs08 clk08 vcm vreg 0 refbuf
X10 in10 rs10 clk10 vcm vr10 0 refbuf
X12 in12 rs12 clk12 vcm vreg 0 refbuf

* refclk loads: DTC 10 fF, csl 5 fF, doubled wire
C08 clk08 0 25f
C10 clk10 0 25f
C12 clk12 0 25f

* both samplers and their filters on the 1.0 Vpp copy, selpulse falling near the crossing
Vsel seln 0 pulse({vreg} 0 5n 40p 40p 116p 10n)
Vph phn 0 pulse(0 {vreg} 10n 40p 40p 9.96n 20n)
XSP sel seln vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSN sel seln 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPP ph phn vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPN ph phn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwsel sel 0 20f
Cwph ph 0 20f
XSPLL rs10 sel ph vpll vreg 0 rspd
XSCAL rs10 sel ph vcal vreg 0 rspd
XFPLL vpll vctpll 0 loop_filter
XFCAL vcal vctcal 0 loop_filter
Cwrs rs10 0 10f

* the other copies see two sampling capacitors' worth of load
Cws08 rs08 0 0.6p
Cws12 rs12 0 0.6p

.ic v(vpll)={vreg/2} v(vctpll)={vreg/2} v(vcal)={vreg/2} v(vctcal)={vreg/2}

.control
set num_threads=1
tran 1p 1u 0 10p

* advance from the pad's rising crossing back to refclk's rise
let half = v(vreg)[0]/2
meas tran tc08 when v(in08)=0 rise=1 from=0.9752u
meas tran tc10 when v(in10)=0 rise=1 from=0.9752u
meas tran tc12 when v(in12)=0 rise=1 from=0.9752u
let from08 = tc08 - 5n
let from10 = tc10 - 5n
let from12 = tc12 - 5n
meas tran tr08 when v(clk08)=$&half rise=1 from=$&from08
meas tran tr10 when v(clk10)=$&half rise=1 from=$&from10
meas tran tr12 when v(clk12)=$&half rise=1 from=$&from12
let advance08_ps = (tc08 - tr08)*1e12
let advance10_ps = (tc10 - tr10)*1e12
let advance12_ps = (tc12 - tr12)*1e12
let from_fall = tc10 + 2n
meas tran tf10 when v(clk10)=$&half fall=1 from=$&from_fall
meas tran tcf10 when v(in10)=0 fall=1 from=$&from_fall
let fall_advance10_ps = (tcf10 - tf10)*1e12

* supply, ref_s bias and vcm over the last 100 ns, with both samplers running
meas tran isup avg i(Vsup10) from=0.9u to=1u
meas tran rs_mean avg v(rs10) from=0.9u to=1u
meas tran vcm_v avg v(vcm) from=0.9u to=1u
meas tran rs_mean_early avg v(rs10) from=0.7u to=0.8u
meas tran vctpll_v avg v(vctpll) from=0.9u to=1u
let refbuf_supply_ua = isup*1e6
let ref_s_offset_mv = (rs_mean - vcm_v)*1e3
let ref_s_drift_mv = (rs_mean - rs_mean_early)*1e3

* slope of s1 where it crosses the trip point, on the 0.8 Vpp copy's rising edge
let from_s1 = tc08 - 3n
meas tran ts1 when v(x08.s1)=v(x08.trip) fall=1 from=$&from_s1
let ts1_before = ts1 - 5p
let ts1_after = ts1 + 5p
meas tran s1_before find v(x08.s1) at=$&ts1_before
meas tran s1_after find v(x08.s1) at=$&ts1_after
let s1_slope_mv_per_ps = abs(s1_after - s1_before)*1e3/10
meas tran trin when v(x08.rin)=v(x08.trip) rise=1 from=$&from_s1
let trin_before = trin - 5p
let trin_after = trin + 5p
meas tran rin_before find v(x08.rin) at=$&trin_before
meas tran rin_after find v(x08.rin) at=$&trin_after
let rin_slope_mv_per_ps = (rin_after - rin_before)*1e3/10

echo "refbuf_advance_ps = $&advance10_ps"
echo "refbuf_advance_0p8_ps = $&advance08_ps"
echo "refbuf_advance_1p2_ps = $&advance12_ps"
echo "refbuf_fall_advance_ps = $&fall_advance10_ps"
echo "refbuf_supply_ua = $&refbuf_supply_ua"
echo "ref_s_offset_mv = $&ref_s_offset_mv"
echo "ref_s_drift_mv = $&ref_s_drift_mv"
echo "vcm_v = $&vcm_v"
echo "vctrl_pll_v = $&vctpll_v"

* s1 noise at the operating point, where rin sits at the trip point, over the slope above
noise v(x08.s1) Vs08 dec 20 1k 30G
setplot tran1
let s1_noise_mv = noise2.onoise_total*1e3
let refbuf_jitter_0p8_ps = s1_noise_mv/s1_slope_mv_per_ps
echo "refbuf_s1_noise_mv = $&s1_noise_mv"
echo "refbuf_s1_slope_mv_per_ps = $&s1_slope_mv_per_ps"
echo "refbuf_rin_slope_mv_per_ps = $&rin_slope_mv_per_ps"
echo "refbuf_jitter_0p8_ps = $&refbuf_jitter_0p8_ps"
.endc
.end
