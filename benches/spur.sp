Mimvane reference spur: VCTRL ripple from the samplers, oscillator gain and injection kick

.include ../circuits/mimvane.spice

.param period=10n first=10n

Vreg vreg 0 {vreg}
Xbias vcm nbias pbias vreg 0 bias
Cwnbias nbias 0 20f
Cwvcm vcm 0 20f

* sampling group as wired in the IP, 1.2 Vpp sine from 50 ohm
* The sine rises through zero at every multiple of the period, where selpulse falls, so the
* samplers settle VCTRL near the middle of the hold range. The largest input gives the steepest
* ref_s, the largest type-I gain and so the largest kick.
Vsine sine 0 sin(0 0.6 {1/period} 0 0 0)
Rsine sine ref_in 50
Xs ref_in ref_s refclk selpulse calpulse ph share_pll vctrl share_cal vct_cal vcm vreg 0 mimvane_sampling
Cwrefclk refclk 0 25f

* selpulse and calpulse fall together, as after calibration, 156 ps wide
Vsel sel_src 0 pulse(0 {vreg} {first-176p} 40p 40p 116p {period})
Rsel sel_src selpulse 200
Cwselpulse selpulse 0 20f
Vcal cal_src 0 pulse(0 {vreg} {first-176p} 40p 40p 116p {period})
Rcal cal_src calpulse 200
Cwcalpulse calpulse 0 20f

* ping-pong phase, toggled half a period away from the sampling instants
Vph ph_src 0 pulse(0 {vreg} {first-period/2} 40p 40p {period-40p} {2*period})
Rph ph_src ph 1k
Cwph ph 0 20f

* oscillator on VCTRL with its tank loads, trim 16, band chosen in the runs below
Xcoil tp tn vreg 0 coil
Xvco tp tn vctrl band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vcm nbias vreg 0 vco
Xtank tp tn ck ckb vreg 0 tank_buffer
Cwck ck 0 30f
Cwckb ckb 0 20f
Xinj trig inj_en tp tn calpulse_osc vreg 0 injector
Cwcalosc calpulse_osc 0 20f
Cwtp tp 0 10f
Cwtn tn 0 10f

* While the samplers settle VCTRL, this switch grounds nbias, so the tail is off and the
* oscillator is only the varactor load. Otherwise every step would have to follow the tank.
XMoff nbias osc_off 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Voff off_src 0 {vdd}
Roff off_src osc_off 1k

* VCTRL forced for the oscillator runs, open while the samplers run
Vforce force_src 0 0.75
Rforce force_src vctrl 1e12

* injector trigger from the DTC's output stage
* REFCLK stays high for half a reference period. A shorter trigger falls back before the
* injector's slow input stage has finished its edge and leaves a wide, shallow runt on the switch.
Vtrig trig_src 0 pulse(0 {vreg} 5n 30p 30p {period/2} 2u)
Rtrig trig_src trig 200
Cwtrig trig 0 20f
Ven en_src 0 {vdd}
Ren en_src inj_en 1k

* codes from the logic, which runs from the 1.8 V pin
Vband3 band3_src 0 {vdd}
Rband3 band3_src band3 1k
Vband2 band2_src 0 0
Rband2 band2_src band2 1k
Vband1 band1_src 0 0
Rband1 band1_src band1 1k
Vband0 band0_src 0 0
Rband0 band0_src band0 1k
Vtrim4 trim4_src 0 {vdd}
Rtrim4 trim4_src trim4 1k
Rtrim3 trim3 0 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k

* start-up kick across the tank
Ikick tn tp pulse(0 2m 20p 20p 20p 150p 1)

* start near the locked voltage, with every sampling capacitor there too
.ic v(share_pll)={vreg/2} v(vctrl)={vreg/2} v(share_cal)={vreg/2} v(vct_cal)={vreg/2}
+ v(xs.xrspd.capa)={vreg/2} v(xs.xrspd.capb)={vreg/2} v(xs.xrspdcal.capa)={vreg/2} v(xs.xrspdcal.capb)={vreg/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
option method=trap

* samplers and filter at the locked voltage, twelve reference cycles
* The trigger at 5 ns times the injector's own delay, with the tank at rest.
tran 5p 120n 0 20p
let vhalf = v(vreg)[0]/2
meas tran vlock avg v(vctrl) from=80n to=120n
meas tran vcm_level avg v(vcm) from=80n to=120n
meas tran gate_fall when v(xinj.g)=vhalf fall=1
meas tran gate_rise when v(xinj.g)=vhalf rise=1 from=5n
let delay = (gate_fall + gate_rise)/2 - 5n
let level = 2*vhalf
let delay_ps = delay*1e12
let logic_level = v(off_src)[0]
set logic_level = "$&logic_level"
set locked = "$&vlock"
set vcm_level = "$&vcm_level"
set injector_delay = "$&delay"
set trig_level = "$&level"
echo "injector_delay_ps = $&delay_ps"
wrdata samplers.dat v(vctrl) v(share_pll) v(vreg) v(vcm) v(ref_s)
destroy all

* band nearest 32 times the reference at the locked voltage
* Two short runs in bands 4 and 12 fit 1/f^2 as a straight line in the band code.
alter voff dc = 0
alter rforce = 1
alter vforce dc = $locked
alter @vtrig[pulse] = [ 0 $trig_level 1u 30p 30p 5n 2u ]
alter vband3 dc = 0
alter vband2 dc = $logic_level
tran 1p 6n 0 5p
let difference = v(tp) - v(tn)
meas tran probe_a when difference=0 rise=1 from=3n
meas tran probe_b when difference=0 rise=7 from=3n
let inverse_low = ((probe_b - probe_a)/6)^2
wrdata band_probe_4.dat v(tp) v(tn) v(band3) v(band2) v(band1) v(band0)
set inverse_low = "$&inverse_low"
destroy all
alter vband3 dc = $logic_level
tran 1p 6n 0 5p
let difference = v(tp) - v(tn)
meas tran probe_a when difference=0 rise=1 from=3n
meas tran probe_b when difference=0 rise=7 from=3n
let inverse_high = ((probe_b - probe_a)/6)^2
wrdata band_probe_12.dat v(tp) v(tn) v(band3) v(band2) v(band1) v(band0)
let code = floor(4 + 8*(1/3.2e9^2 - $inverse_low)/(inverse_high - $inverse_low) + 0.5)
if code < 0
  let code = 0
end
if code > 15
  let code = 15
end
let bit3 = floor(code/8)
let bit2 = floor((code - 8*bit3)/4)
let bit1 = floor((code - 8*bit3 - 4*bit2)/2)
let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
let level3 = bit3*$logic_level
let level2 = bit2*$logic_level
let level1 = bit1*$logic_level
let level0 = bit0*$logic_level
echo "band = $&code"
alter vband3 dc = $&level3
alter vband2 dc = $&level2
alter vband1 dc = $&level1
alter vband0 dc = $&level0
destroy all

* oscillator gain over the hold range in this band
foreach offset -0.32 -0.16 0 0.16 0.32
  let vhold = $vcm_level + $offset
  alter vforce dc = $&vhold
  tran 1p 12n 0 5p
  wrdata hold_v{$offset}.dat v(tp) v(tn) v(vctrl) v(vcm) v(band3) v(band2) v(band1) v(band0)
  destroy all
end

* the kicks' reference run, 20 mV above the locked voltage
let vhigh = $locked + 0.02
alter vforce dc = $&vhigh
tran 1p 12n 0 5p
let difference = v(tp) - v(tn)
meas tran cross when difference=0 rise=1 from=8.5n
let start = cross + 8p - $injector_delay
set trig_start = "$&start"
set cross_at = "$&cross"
wrdata osc_high.dat v(tp) v(tn) v(vctrl) v(xinj.g) v(trig) v(band3) v(band2) v(band1) v(band0)
destroy all

* injections centred 8 ps after and 8 ps before the crossing found above
* The delay found with the tank at rest can be some picoseconds off with the tank running,
* so a first run finds where the pulse lands and the other two use the delay it shows.
alter @vtrig[pulse] = [ 0 $trig_level $trig_start 30p 30p 5n 2u ]
tran 1p 12n 0 5p
let half = $trig_level/2
meas tran kick_fall when v(xinj.g)=half fall=1
meas tran kick_rise when v(xinj.g)=half rise=1 from=$&kick_fall
let running_delay = (kick_fall + kick_rise)/2 - $trig_start
set running_delay = "$&running_delay"
destroy all
let start = $cross_at + 8p - $running_delay
alter @vtrig[pulse] = [ 0 $trig_level $&start 30p 30p 5n 2u ]
tran 1p 12n 0 5p
wrdata osc_kick.dat v(tp) v(tn) v(vctrl) v(xinj.g) v(trig)
destroy all
let start = $cross_at - 8p - $running_delay
alter @vtrig[pulse] = [ 0 $trig_level $&start 30p 30p 5n 2u ]
tran 1p 12n 0 5p
wrdata osc_kick_before.dat v(tp) v(tn) v(vctrl) v(xinj.g) v(trig)
destroy all
.endc

.end
