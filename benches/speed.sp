Clock path speed: tank buffer, divide-by-32 and clock selection under a rising tank frequency

* The oscillator's highest frequency is a placeholder of 3.50 GHz (the top of the coverage at
* typical), printed by meas/speed.py as f_osc_max_ghz, until this bench simulates the oscillator
* itself at band 15, trim 31 and vctrl = vcm + 0.32 V at each point.

* Tank stand-in, 0.4 V per side around vreg. It holds 2.8 GHz for 5 ns, then climbs to 4.2 GHz
* at 8 GHz/us (1.9% per divider period at 3.7 GHz). Delays and currents are read where it passes
* 3.2 GHz, long after the self-biased nodes have settled. meas/speed.py holds the same numbers.
.param amp=0.4 fstart=2.8e9 thold=5e-9 rate=8e15
.func tankphase(t) {fstart*t + (t > thold ? 0.5*rate*(t-thold)*(t-thold) : 0)}
Bp sp 0 V = {vreg} + {amp}*sin(2*pi*tankphase(time))
Bn sn 0 V = {vreg} - {amp}*sin(2*pi*tankphase(time))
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
.param ratio=8 slips=3 tstop=180e-9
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
tran 1p 180n 0 4.5p
set wr_singlescale
set wr_vecnames
wrdata speed.txt v(p) v(n) v(ck) v(div) v(selpulse) v(divp) v(selp) v(vtb) i(vtb) i(vdiv) i(vcsl)
.endc
.end
