Mimvane output buffer under injection: CLK_OUT edges against ck edges per reference cycle

* The configuration gives band (the band nearest 3.2 GHz at the corner, as the output bench finds
* it), start_offset and drift. The first pulse lands start_offset from the tank's falling crossing,
* and the trigger repeats every 32 tank periods plus drift, so later pulses walk across the crossing.

.include ../circuits/mimvane.spice

Vreg vreg 0 {vreg}
Vdd vdd 0 {vdd}

* output buffer's own supply, metered apart from the group
Vreg_out vreg_out 0 {vreg}

* clock group as wired in the IP
Xclock vctrl band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 tp tn ck ckb halfck div clk_out vcm nbias vreg vreg_out 0
+ mimvane_clock
Cload clk_out 0 200f

* loads of halfck and div: the clock selection, with refclk held low
Xcsl halfck div refclk selpulse ph clkh vreg 0 csl
Vrefclk refclk_source 0 0
Rrefclk refclk_source refclk 1k
Cwrefclk refclk 0 20f
Cwselpulse selpulse 0 20f
Cwph ph 0 20f
Cwclkh clkh 0 20f

* injector, enabled, trig through one inverter as from the DTC
* Five single-edge sources in series give the five trigger edges of run 2.
Vtrig trig_base 0 {vreg}
Vtrig1 trig_base trig1 pulse(0 {vreg} 13.3n 30p 30p 2n 1u)
Vtrig2 trig1 trig2 pulse(0 0 13.3n 30p 30p 2n 1u)
Vtrig3 trig2 trig3 pulse(0 0 13.3n 30p 30p 2n 1u)
Vtrig4 trig3 trig4 pulse(0 0 13.3n 30p 30p 2n 1u)
Vtrig5 trig4 trig_source pulse(0 0 13.3n 30p 30p 2n 1u)
XTP refd trig_source vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN refd trig_source 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cwrefd refd 0 20f
Ven en_source 0 {vdd}
Ren en_source inj_en 1k
Xinj refd inj_en tp tn calpulse vreg 0 injector
Cwcalpulse calpulse 0 20f

* bias block
Xbias vcm nbias pbias vreg 0 bias
Cwnbias nbias 0 20f
Cwvcm vcm 0 20f

* vctrl at vcm through the loop filter
Vctrl vctrl_source vcm 0
Rctrl vctrl_source vctrl_in 10k
Xfilter vctrl_in vctrl 0 loop_filter
Cwvctrl vctrl 0 20f

* band from the configuration, trim at 16
Vband0 band0_source 0 {vdd*(band-2*floor(band/2))}
Vband1 band1_source 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband2 band2_source 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vband3 band3_source 0 {vdd*floor(band/8)}
Vtrim0 trim0_source 0 0
Vtrim1 trim1_source 0 0
Vtrim2 trim2_source 0 0
Vtrim3 trim3_source 0 0
Vtrim4 trim4_source vdd 0
Rband0 band0_source band0 1k
Rband1 band1_source band1 1k
Rband2 band2_source band2 1k
Rband3 band3_source band3 1k
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k
Rtrim3 trim3_source trim3 1k
Rtrim4 trim4_source trim4 1k

* start-up kick across the tank
Ikick tn tp pulse(0 2m 20p 20p 20p 150p 1)

* A small shunt on every node, as in the injector bench. Without it the run at typical stopped at the
* second pulse with a time step too small, with one periodic source and with the five sources alike.
.option rshunt=1e12

.csparam vreg_level = {vreg}
.csparam start_s = {start_offset}
.csparam drift_s = {drift}
.csparam band_code = {band}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
option method=trap
let pulses = 5
let first = 15n

* run 1: tank period, and the delay from the trig source's edge to the pulse centre
* One pulse fires at 13.3 ns, after the crossings that set the phase for run 2.
tran 2p 14n 0 2p
let vr = vreg_level
let half = 0.5*vr
let dr = v(tp) - v(tn)
meas tran x_first when dr=0 fall=1 td=9n
meas tran x_last when dr=0 fall=13 td=9n
meas tran g_fall when v(xinj.g)=half fall=1 td=13n
meas tran g_rise when v(xinj.g)=half rise=1 td=13n
let period = (x_last - x_first)/12
let delay = 0.5*(g_fall + g_rise) - 13.315n
let cycles_ahead = floor((first - x_last)/period + 0.5)
let edge = x_last + cycles_ahead*period + start_s - delay - 15p
let repeat = 32*period + drift_s
let tank_ghz = 1e-9/period
let delay_ps = 1e12*delay
echo "band = $&band_code"
echo "tank_ghz = $&tank_ghz"
echo "trig_to_pulse_ps = $&delay_ps"
set vrs = "$&vr"
set edges = "$&edge"
set repeats = "$&repeat"
set periods = "$&period"
set firsts = "$&edge"
set delays = "$&delay"
destroy all

* run 2: a pulse every 32 periods plus drift
let edge = $edges
set edge1 = "$&edge"
let edge = edge + $repeats
set edge2 = "$&edge"
let edge = edge + $repeats
set edge3 = "$&edge"
let edge = edge + $repeats
set edge4 = "$&edge"
let edge = edge + $repeats
set edge5 = "$&edge"
alter @vtrig1[pulse] = [ 0 $vrs $edge1 30p 30p 2n 1u ]
alter @vtrig2[pulse] = [ 0 $vrs $edge2 30p 30p 2n 1u ]
alter @vtrig3[pulse] = [ 0 $vrs $edge3 30p 30p 2n 1u ]
alter @vtrig4[pulse] = [ 0 $vrs $edge4 30p 30p 2n 1u ]
alter @vtrig5[pulse] = [ 0 $vrs $edge5 30p 30p 2n 1u ]
let stop = $firsts + 4.5*$repeats + $delays + 0.6n
set stops = "$&stop"
save v(ck) v(clk_out) v(tp) v(tn) v(xinj.g) v(refd) i(vreg_out)
+ v(xclock.xout.s1) v(xclock.xout.s2) v(xclock.xout.s3) v(xclock.xout.s4)
tran 1p $stops 0 2p
let vr = vreg_level
let half = 0.5*vr
let dr = v(tp) - v(tn)
let n = length(time)
let tw = time[1,n-1]
let ck_up = v(ck) gt half
let ck_rise = (ck_up[1,n-1] - ck_up[0,n-2]) gt 0.5
let out_up = v(clk_out) gt half
let out_rise = (out_up[1,n-1] - out_up[0,n-2]) gt 0.5

* edges in each reference cycle, from half a cycle before its pulse to half a cycle after
* CLK_OUT's window trails ck's by the buffer's delay, taken on the last edge before the first pulse.
let before = $firsts - 2n
meas tran ck_ref when v(ck)=half rise=1 td=$&before
meas tran out_ref when v(clk_out)=half rise=1 td=$&ck_ref
let lag = out_ref - ck_ref
let lag_ps = 1e12*lag
echo "buffer_lag_ps = $&lag_ps"
let lost = 0
let k = 0
while k < pulses
 let t_edge = $firsts + k*$repeats
 let gf = -1
 let gr = -1
 let x = -1
 meas tran gf when v(xinj.g)=half fall=1 td=$&t_edge
 meas tran gr when v(xinj.g)=half rise=1 td=$&t_edge
 let centre = 0.5*(gf + gr)
 let back = centre - 0.5*$periods
 meas tran x when dr=0 fall=1 td=$&back
 if gf < 0 | gr < 0 | x < 0
  echo "Error: pulse $&k or its crossing was not measured"
  quit 1
 end
 let offset_ps = 1e12*(centre - x)
 let lo = centre - 0.5*$repeats
 let hi = centre + 0.5*$repeats
 let inside = (tw ge lo) * (tw lt hi)
 let ck_sel = inside * ck_rise
 let inside = (tw ge lo + lag) * (tw lt hi + lag)
 let out_sel = inside * out_rise
 let ck_edges = mean(ck_sel)*length(ck_sel)
 let out_edges = mean(out_sel)*length(out_sel)
 let lost = lost + abs(ck_edges - out_edges)
 echo "offset_ps_$&k = $&offset_ps"
 echo "ck_edges_$&k = $&ck_edges"
 echo "out_edges_$&k = $&out_edges"
 let k = k + 1
end
echo "edges_lost = $&lost"

* output buffer's supply current over the pulses
let from = $firsts
meas tran i_out avg i(vreg_out) from=$&from to=$stops
let outbuf_ma = -1e3*i_out
echo "outbuf_current_ma = $&outbuf_ma"
wrdata outbuf_injection.dat v(ck) v(clk_out) v(tp) v(tn) v(xinj.g)
+ v(xclock.xout.s1) v(xclock.xout.s2) v(xclock.xout.s3) v(xclock.xout.s4)
.endc

.end
