Clock path speed: tank buffer, divide-by-32 and clock selection under a rising tank frequency

* Oscillator at this corner and point, as in the osc bench. Two short runs before the sweep give
* its highest frequency (band 15, trim 31, vctrl = vcm + 0.32 V) and its smallest swing (band 0,
* trim 0, vctrl = vcm - 0.32 V). It has its own supply, which is switched off for the sweep.
Vosc vosc 0 {vreg}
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

* Tank stand-in. It holds 3.0 GHz for 5 ns, then climbs to 4.2 GHz at 8 GHz/us (1.9% per
* divider period at 3.7 GHz). Its swing per side is the voltage on vamp, which the control block
* sets to the oscillator's smallest swing before the sweep. Delays and currents are read where it
* passes 3.2 GHz, long after the self-biased nodes have settled. meas/speed.py holds the same numbers.
.param fstart=3.0e9 thold=5e-9 rate=8e15
.func tankphase(t) {fstart*t + (t > thold ? 0.5*rate*(t-thold)*(t-thold) : 0)}
Vamp vamp 0 0
Bp sp 0 V = {vreg} + v(vamp)*sin(2*pi*tankphase(time))
Bn sn 0 V = {vreg} - v(vamp)*sin(2*pi*tankphase(time))
Rp sp p 50
Rn sn n 50

* one supply per block for the currents
Vtb vtb 0 {vreg}
Vdiv vdiv 0 {vreg}
Vcsl vcsl 0 {vreg}
Vref vref 0 {vreg}

* refclk at 100 MHz behind a kit inverter
Vrefin refin 0 pulse(0 {vreg} 2n 50p 50p 4.95n 10n)
XRP refclk refin vref vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN refclk refin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xtb p n ck ckb vtb 0 tank_buffer
Xdiv ck div vdiv 0 div32
Xcsl ck ckb div refclk selpulse ph clkh vcsl 0 csl

* wire between blocks, doubled
Cwck ck 0 10f
Cwckb ckb 0 10f
Cwdiv div 0 10f
Cwsel selpulse 0 10f
Cwph ph 0 10f
Cwclkh clkh 0 10f
Cwref refclk 0 10f

* next stages not in this deck: outbuf input on ck, sampler drivers
* on selpulse and ph, logic on clkh
Cout ck 0 5f
* The frequency counter's input, on the logic's 1.8 V supply, loads div.
Vdd vdd 0 {vdd}
XMcountp count div vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic input
XMcountn count div 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic input
Ccount count 0 2f
Csel selpulse 0 10f
Cph ph 0 10f
Cclkh clkh 0 20f

* Phase copy: a second csl, clocked by ideal copies of ck and ckb, whose div comes from a
* divide-by-8 stand-in that slips three whole tank cycles against it over the run. Every phase of
* div against ck is met at about 12 ps steps, and at each one the frequency is a little higher.
.param ratio=8 slips=3 tstop=155e-9
Vcslp vcslp 0 {vreg}
Bckp ckp 0 V = v(ck)
Bckbp ckbp 0 V = v(ckb)
Bdivp divp 0 V = {vreg}*0.5*(1 + tanh(12*sin(2*pi*(tankphase(time) + slips*time/tstop)/ratio)))
Xcslp ckp ckbp divp refclk selp php clkhp vcslp 0 csl
Cwselp selp 0 20f
Cwphp php 0 20f
Cwclkhp clkhp 0 30f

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
tran 5p 10n 0 5p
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
tran 5p 10n 0 5p
wrdata osc_low.txt v(op) v(on) v(vosc) v(vctrl) v(vcm)
meas tran op_max max v(op) from=7.5n to=10n
meas tran op_min min v(op) from=7.5n to=10n
meas tran on_max max v(on) from=7.5n to=10n
meas tran on_min min v(on) from=7.5n to=10n
let swing = 0.5 * min(op_max - op_min, on_max - on_min)
alter vamp dc = $&swing
destroy all

* sweep with the oscillator off and the stand-in at the smallest swing
alter vosc dc = 0
alter vctrl dc = 0
tran 1p 155n 0 4.5p
wrdata speed.txt v(p) v(n) v(ck) v(div) v(selpulse) v(divp) v(selp) v(vtb) v(vamp) i(vtb) i(vdiv) i(vcsl)
.endc
.end
