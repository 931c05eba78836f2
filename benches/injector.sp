Mimvane injector: pulse width, injection strength and calibration pulse alignment

* Three equal tanks in band 8, trim 16. Tank r is the reference: its injector is
* disabled, and its tank buffer, divider and clock selection give the real selpulse. Tanks a
* and b get one pulse each, placed offset ps after and before r's crossing.
.param offset = 20p
.param tfirst = 6n

* supplies and bias
Vreg vreg 0 {vreg}
Vdd vdd 0 {vdd}
Vinja vinja 0 {vreg}
XBIAS vcm nbias pbias vreg 0 bias
Rctrl vcm vctrl 10k
Cfilter vctrl 0 1p
Rband3 vreg band3 1k
Rtrim4 vreg trim4 1k

* tanks
* Each tank starts from a 2 mA, 150 ps kick, which leaves the three in step.
Xcoilr pr nr vreg 0 coil
Xvcor pr nr vctrl 0 0 0 band3 0 0 0 0 trim4 vcm nbias vreg 0 vco
Ikickr nr pr pulse(0 2m 20p 20p 20p 150p 1)
Xcoila pa na vreg 0 coil
Xvcoa pa na vctrl 0 0 0 band3 0 0 0 0 trim4 vcm nbias vreg 0 vco
Ikicka na pa pulse(0 2m 20p 20p 20p 150p 1)
Xcoilb pb nb vreg 0 coil
Xvcob pb nb vctrl 0 0 0 band3 0 0 0 0 trim4 vcm nbias vreg 0 vco
Ikickb nb pb pulse(0 2m 20p 20p 20p 150p 1)
Cwpr pr 0 10f
Cwnr nr 0 10f
Cwpa pa 0 10f
Cwna na 0 10f
Cwpb pb 0 10f
Cwnb nb 0 10f

* Newton starting points
* The rspd bootstrap plates and the varactor gates have no firm DC level, and without these
* guesses the operating point fails at some corners.
.nodeset v(pr)={vreg} v(nr)={vreg} v(pa)={vreg} v(na)={vreg} v(pb)={vreg} v(nb)={vreg}
+ v(vcm)={0.51*vreg} v(vctrl)={0.51*vreg}
+ v(xvcor.gate_pa)={0.82*vreg} v(xvcor.gate_na)={0.82*vreg} v(xvcor.gate_pb)={0.56*vreg} v(xvcor.gate_nb)={0.56*vreg}
+ v(xvcoa.gate_pa)={0.82*vreg} v(xvcoa.gate_na)={0.82*vreg} v(xvcoa.gate_pb)={0.56*vreg} v(xvcoa.gate_nb)={0.56*vreg}
+ v(xvcob.gate_pa)={0.82*vreg} v(xvcob.gate_na)={0.82*vreg} v(xvcob.gate_pb)={0.56*vreg} v(xvcob.gate_nb)={0.56*vreg}
+ v(xsel.bota)=0 v(xsel.botb)=0 v(xsel.boota)={vreg} v(xsel.bootb)={vreg}
+ v(xcalr.bota)=0 v(xcalr.botb)=0 v(xcalr.boota)={vreg} v(xcalr.bootb)={vreg}
+ v(xcala.bota)=0 v(xcala.botb)=0 v(xcala.boota)={vreg} v(xcala.bootb)={vreg}
.option rshunt=1e12 itl1=1000 itl6=1000

* tank buffers, loaded as in the top level: 30 fF of wire and the output buffer on ck, 20 fF of
* wire on ckb, and the divider's clock pairs on both (on tank r the divider itself, elsewhere
* about 10 fF for it)
Xbufr pr nr ckr ckbr vreg 0 tank_buffer
Xbufa pa na cka ckba vreg 0 tank_buffer
Xbufb pb nb ckb ckbb vreg 0 tank_buffer
Cckr ckr 0 33f
Cckbr ckbr 0 20f
Ccka cka 0 43f
Cckba ckba 0 30f
Cckb ckb 0 43f
Cckbb ckbb 0 30f

* real selpulse on tank r, one window after div rises
Vdiv div 0 pulse(0 {vreg} 5.5n 30p 30p 20n 40n)
Xdivr ckr ckbr halfr divr vreg 0 div32
Chalfr halfr 0 10f
Cdivr divr 0 5f
Xcsl halfr div 0 selpulse ph clkh vreg 0 csl
Cselpulse selpulse 0 20f
Xsel vcm selpulse ph outsel vreg 0 rspd
Voutsel outsel 0 {vreg/2}
Cph ph 0 10f
Cclkh clkh 0 20f

* trig edges through copies of the DTC output stage
Vsrcr srcr 0 pulse({vreg} 0 10n 30p 30p 5n 20n)
Vsrca srca 0 pulse({vreg} 0 10n 30p 30p 5n 20n)
Vsrcb srcb 0 pulse({vreg} 0 10n 30p 30p 5n 20n)
XDRPr trigr srcr vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRNr trigr srcr 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDRPa triga_drv srca vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRNa triga_drv srca 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDRPb trigb srcb vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRNb trigb srcb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vtriga triga_drv triga 0
Cwtrigr trigr 0 4f
Cwtriga triga 0 4f
Cwtrigb trigb 0 4f

* injectors
Rena vdd ena 1k
Renb vdd enb 1k
Xinjr trigr 0 pr nr calr vreg 0 injector
Xinja triga ena pa na cala vinja 0 injector
Xinjb trigb enb pb nb calb vreg 0 injector

* the compared pulses drive a sampler and the wire to it, as in the top level
Ccalr calr 0 20f
Ccala cala 0 20f
Ccalb calb 0 20f
Xcalr vcm calr ph outcalr vreg 0 rspd
Xcala vcm cala ph outcala vreg 0 rspd
Voutcalr outcalr 0 {vreg/2}
Voutcala outcala 0 {vreg/2}

.csparam vreg_level = {vreg}
.csparam offset_s = {offset}
.csparam tfirst_s = {tfirst}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* run 1: crossing of tank r, and the delay from the trig source to the pulse centre
let vr = vreg_level
set vrs = "$&vr"
let t0 = tfirst_s
let tsrc = t0 - 150p
set tsrcs = "$&tsrc"
alter @vsrca[pulse] = [ $vrs 0 $tsrcs 30p 30p 5n 20n ]
tran 1p 6.5n 0 2p
let half = 0.5*vr
let dr = v(pr) - v(nr)
meas tran tx when dr=0 fall=1 td=$&t0
meas tran tga_fall when v(xinja.g)=half fall=1 td=5.5n
meas tran tga_rise when v(xinja.g)=half rise=1 td=5.5n
let delay = 0.5*(tga_fall + tga_rise) - tsrc
set txs = "$&tx"
set delays = "$&delay"
destroy all

* run 2: pulses offset after (a) and before (b) the crossing
let ta = $txs + offset_s - $delays
let tb = $txs - offset_s - $delays
set tas = "$&ta"
set tbs = "$&tb"
alter @vsrca[pulse] = [ $vrs 0 $tas 30p 30p 5n 20n ]
alter @vsrcr[pulse] = [ $vrs 0 $tas 30p 30p 5n 20n ]
alter @vsrcb[pulse] = [ $vrs 0 $tbs 30p 30p 5n 20n ]
tran 1p 16.6n 0 2p
let vr = vreg_level
let half = 0.5*vr
let dr = v(pr) - v(nr)
let da = v(pa) - v(na)
let db = v(pb) - v(nb)
meas tran ttriga when v(triga)=half rise=1 td=5.5n
meas tran tfa when v(xinja.g)=half fall=1 td=5.5n
meas tran tra when v(xinja.g)=half rise=1 td=5.5n
meas tran tfb when v(xinjb.g)=half fall=1 td=5.5n
meas tran trb when v(xinjb.g)=half rise=1 td=5.5n
meas tran gmin min v(xinja.g) from=5.5n to=7n
meas tran gminr min v(xinjr.g) from=5.5n to=16.6n
meas tran tcalr when v(calr)=half fall=1 td=5.5n
meas tran tcalr_rise when v(calr)=half rise=1 td=5.5n
meas tran tcala when v(cala)=half fall=1 td=5.5n
meas tran tsel when v(selpulse)=half fall=1 td=5.5n
meas tran tselr when v(selpulse)=half rise=1 td=5.5n

* The sampling edge is traced back stage by stage: half's fall, the divider's slave output (sp)
* rising, ckb rising and the tank's falling crossing. Each search starts less than one period of
* that signal ahead of the later edge, so it finds the edge that caused it.
meas tran sp_max max v(xdivr.sp) from=5.5n to=8n
meas tran sp_min min v(xdivr.sp) from=5.5n to=8n
let sp_mid = 0.5*(sp_max + sp_min)
let tw = tsel - 500p
meas tran thsel when v(halfr)=half fall=1 td=$&tw
let tw = thsel - 550p
meas tran tspsel when v(xdivr.sp)=sp_mid rise=1 td=$&tw
let tw = tspsel - 280p
meas tran tcksel when v(ckbr)=half rise=1 td=$&tw
let tw = tcksel - 290p
meas tran txsel when dr=0 fall=1 td=$&tw
let centre_a = 0.5*(tfa + tra)
let centre_b = 0.5*(tfb + trb)
let txback = $txs - 100p
meas tran txr when dr=0 fall=1 td=$&txback
let tlate = $txs + 1.2n
meas tran cr when dr=0 fall=1 td=$&tlate
meas tran ca when da=0 fall=1 td=$&tlate
meas tran cb when db=0 fall=1 td=$&tlate

let off_a = centre_a - txr
let off_b = centre_b - txr
let shift_a = ca - cr
let shift_b = cb - cr
let strength_after = shift_a/off_a
let strength_before = shift_b/off_b
let strength = (shift_a - shift_b)/(off_a - off_b)
let centre_error = -(shift_a + shift_b)/(2*strength) + 0.5*(off_a + off_b)

* supply charge over one whole trig period, and the charge into trig on its rise
let tq0 = $tas - 200p
let tq1 = tq0 + 10n
meas tran qinj integ i(vinja) from=$&tq0 to=$&tq1
meas tran qtrig integ i(vtriga) from=5.6n to=7n
let supply_ua = -qinj*100e6*1e6
let trig_cap_ff = qtrig/vr*1e15

let width_ps = (tra - tfa)*1e12
let trig_to_centre_ps = (centre_a - ttriga)*1e12
let cal_delay_ps = (tcalr - centre_a)*1e12
let cal_delay_en_ps = (tcala - centre_a)*1e12
let cal_on_off_ps = cal_delay_en_ps - cal_delay_ps
let cal_width_ps = (tcalr - tcalr_rise)*1e12
let sel_width_ps = (tsel - tselr)*1e12
let sel_delay_ps = (tsel - txsel)*1e12
let ckb_delay_ps = (tcksel - txsel)*1e12
let half_delay_ps = (thsel - txsel)*1e12
let cal_error_real_ps = cal_delay_ps - sel_delay_ps
let offset_after_ps = off_a*1e12
let offset_before_ps = off_b*1e12
let shift_after_ps = shift_a*1e12
let shift_before_ps = shift_b*1e12
let centre_error_ps = centre_error*1e12
let gate_min_v = gmin
let gate_off_min_v = gminr
wrdata inj_run2.txt dr da db v(ckr) v(selpulse) v(xcsl.en) v(ckbr) v(halfr) v(xinja.g) v(triga) v(calr) v(cala) v(xinja.fast) v(xinja.late) v(xinja.rest)

echo "pulse_width_ps = $&width_ps"
echo "gate_min_v = $&gate_min_v"
echo "disabled_gate_min_v = $&gate_off_min_v"
echo "trig_to_centre_ps = $&trig_to_centre_ps"
echo "offset_after_ps = $&offset_after_ps"
echo "shift_after_ps = $&shift_after_ps"
echo "offset_before_ps = $&offset_before_ps"
echo "shift_before_ps = $&shift_before_ps"
echo "strength_after = $&strength_after"
echo "strength_before = $&strength_before"
echo "strength = $&strength"
echo "centre_error_ps = $&centre_error_ps"
echo "sel_delay_ps = $&sel_delay_ps"
echo "ckb_delay_ps = $&ckb_delay_ps"
echo "half_delay_ps = $&half_delay_ps"
echo "cal_delay_ps = $&cal_delay_ps"
echo "cal_delay_enabled_ps = $&cal_delay_en_ps"
echo "cal_on_off_ps = $&cal_on_off_ps"
echo "cal_error_real_ps = $&cal_error_real_ps"
echo "cal_width_ps = $&cal_width_ps"
echo "sel_width_ps = $&sel_width_ps"
echo "supply_ua = $&supply_ua"
echo "trig_cap_ff = $&trig_cap_ff"
.endc
.end
