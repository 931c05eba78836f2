Mimvane closed loop on transistors: a phase step from preset codes
* Run by benches/loop.py from its run folder, which holds loop_presets.spice: the kit and cell includes, the preset
* codes and control voltage, the tank's start, the injection enable, the preset hold and the length of the run.
.include loop_presets.spice
.include ../circuits/mimvane.spice
.include ../build/cosim/dtc_tracker_cosim.spice

* supply and reference
Vreg vreg 0 {vreg}
* The reference crosses at k / fref from time zero, so that the coupling capacitors start at their running charge.
* The tank's kick sets the oscillator's phase against it.
Vref ref_src 0 sin(0 0.5 {fref} 0 0 0)
Rref ref_src ref_in 50

xtop ref_in clk_out band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 cmptrim0 cmptrim1 cmptrim2 cmptrim3 inj_en sw tie cmp clkh vreg 0 mimvane
Cload clk_out 0 200f

* register outputs, 1 kohm each
Vband0 band0_drv 0 {vdd*band_bit0}
Vband1 band1_drv 0 {vdd*band_bit1}
Vband2 band2_drv 0 {vdd*band_bit2}
Vband3 band3_drv 0 {vdd*band_bit3}
Rband0 band0_drv band0 1k
Rband1 band1_drv band1 1k
Rband2 band2_drv band2 1k
Rband3 band3_drv band3 1k
Vtrim0 trim0_drv 0 {vdd*trim_bit0}
Vtrim1 trim1_drv 0 {vdd*trim_bit1}
Vtrim2 trim2_drv 0 {vdd*trim_bit2}
Vtrim3 trim3_drv 0 {vdd*trim_bit3}
Vtrim4 trim4_drv 0 {vdd*trim_bit4}
Rtrim0 trim0_drv trim0 1k
Rtrim1 trim1_drv trim1 1k
Rtrim2 trim2_drv trim2 1k
Rtrim3 trim3_drv trim3 1k
Rtrim4 trim4_drv trim4 1k
Vcmptrim0 cmptrim0_drv 0 {vdd*cmptrim_bit0}
Vcmptrim1 cmptrim1_drv 0 {vdd*cmptrim_bit1}
Vcmptrim2 cmptrim2_drv 0 {vdd*cmptrim_bit2}
Vcmptrim3 cmptrim3_drv 0 {vdd*cmptrim_bit3}
Rcmptrim0 cmptrim0_drv cmptrim0 1k
Rcmptrim1 cmptrim1_drv cmptrim1 1k
Rcmptrim2 cmptrim2_drv cmptrim2 1k
Rcmptrim3 cmptrim3_drv cmptrim3 1k
Ven inj_en_drv 0 pwl(0 0 {hold_s} 0 {hold_s+50p} {vdd*injection})
Ren inj_en_drv inj_en 1k
Vtie tie_drv 0 0
Rtie tie_drv tie 1k

* DTC tracker
* The tracker loads its preset while reset is low, on reset's fall and on clkh's rise. Reset rises for 0.2 ns
* just after the search's stop, so that the searched code is loaded before the release.
Vrst rst_drv 0 pwl(0 0 {search_s+0.1n} 0 {search_s+0.15n} {vdd} {search_s+0.3n} {vdd} {search_s+0.35n} 0 {hold_s} 0 {hold_s+50p} {vdd})
Ventrack entrack_drv 0 {vdd}
Vpreset5 preset5_drv 0 {vdd*dtc_bit5}
Vpreset4 preset4_drv 0 {vdd*dtc_bit4}
Vpreset3 preset3_drv 0 {vdd*dtc_bit3}
Vpreset2 preset2_drv 0 {vdd*dtc_bit2}
Vpreset1 preset1_drv 0 {vdd*dtc_bit1}
Vpreset0 preset0_drv 0 {vdd*dtc_bit0}
.model tracker_in adc_bridge in_low={vreg/2} in_high={vreg/2} rise_delay=1p fall_delay=1p
.model tracker_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p input_load=1f
Atrackin [clkh rst_drv entrack_drv cmp preset5_drv preset4_drv preset3_drv preset2_drv preset1_drv preset0_drv]
+ [d_clkh d_rst d_en d_cmp d_preset5 d_preset4 d_preset3 d_preset2 d_preset1 d_preset0] tracker_in
Atracker [d_clkh d_rst d_en d_cmp d_preset5 d_preset4 d_preset3 d_preset2 d_preset1 d_preset0]
+ [d_sw d_dtc5 d_dtc4 d_dtc3 d_dtc2 d_dtc1 d_dtc0] dtc_tracker_cosim
Atrackout [d_sw d_dtc5 d_dtc4 d_dtc3 d_dtc2 d_dtc1 d_dtc0]
+ [sw_drv dtc5_drv dtc4_drv dtc3_drv dtc2_drv dtc1_drv dtc0_drv] tracker_out
Rsw sw_drv sw 1k
Rdtc0 dtc0_drv dtc0 1k
Rdtc1 dtc1_drv dtc1 1k
Rdtc2 dtc2_drv dtc2 1k
Rdtc3 dtc3_drv dtc3 1k
Rdtc4 dtc4_drv dtc4 1k
Rdtc5 dtc5_drv dtc5 1k

* A simulation has no noise to start the tank, so it gets one short kick.
Ikick xtop.tp xtop.tn pulse(0 1m {kick_s} 10p 10p 50p 1)

.ic v(xtop.vctrl)={vctrl_preset} v(xtop.share_pll)={vctrl_preset}
+ v(xtop.vct_cal)={vctrl_preset} v(xtop.share_cal)={vctrl_preset}

* preset hold
* The filters' inputs are held at the preset while the reference buffer's coupling networks and
* the samplers settle from time zero. Injection and the tracker start when the hold lets go. VCTRL
* stays behind its filter resistor, so it carries the tank's ripple as in lock.
Vpreset preset 0 {vctrl_preset}
Vhold hold 0 pwl(0 1 {hold_s} 1 {hold_s+50p} 0)
.model preset_switch sw vt=0.5 vh=0 ron=10 roff=1e12
Sshare_pll xtop.share_pll preset hold 0 preset_switch
Sshare_cal xtop.share_cal preset hold 0 preset_switch

.csparam stop_s={hold_s+cycles/fref} search_s={search_s} half={vreg/2} logic={vdd} fref={fref}
.csparam vlock={vctrl_preset} dtc_code={dtc_code} dtc_step={dtc_step} step_s={step_s} kept_s={kept_s}

.control
set num_threads=1
option method=trap
* a short transient operating point, if the usual ones fail
optran 1 1 1 1n 20n 0
save v(ref_src) v(clk_out) v(xtop.ck) v(xtop.selpulse) v(xtop.calpulse) v(xtop.vctrl) v(xtop.share_pll) v(xtop.vct_cal) v(xtop.share_cal) v(xtop.tp) v(xtop.tn) v(xtop.vcm) v(sw) v(cmp) v(dtc0) v(dtc1) v(dtc2) v(dtc3) v(dtc4) v(dtc5)
save v(xtop.xinj.g) v(xtop.refclk) v(xtop.ref_s) v(xtop.ph)
save v(xtop.xsampling.xrspd.capa) v(xtop.xsampling.xrspd.capb) v(xtop.xsampling.xrspdcal.capa) v(xtop.xsampling.xrspdcal.capb)
stop when time = $&search_s
tran 1p $&stop_s 0 6p

* DTC search in the hold
* With share_pll held at the lock point's VCTRL, CALPULSE meets the locked sampling edge where the
* calibration sampler keeps that same level. Side A of a sampler tracks while ph is high. Both
* samplers are read kept_s after their edges, once the switch's charge has settled, because the
* shares take that level and not the one just after the edge.
meas tran tcal when v(xtop.calpulse)=$&half fall=last
let tcal_held = tcal + kept_s
meas tran phcal find v(xtop.ph) at=$&tcal
meas tran calheld_a find v(xtop.xsampling.xrspdcal.capa) at=$&tcal_held
meas tran calheld_b find v(xtop.xsampling.xrspdcal.capb) at=$&tcal_held
let side = phcal gt half
let calheld = calheld_a*side + calheld_b*(1 - side)
let tcal_early = tcal - 20e-12
let tcal_late = tcal + 20e-12
meas tran cal_early find v(xtop.ref_s) at=$&tcal_early
meas tran cal_late find v(xtop.ref_s) at=$&tcal_late
let calslope = (cal_late - cal_early)/40e-12
let code = floor(dtc_code + (vlock - calheld)/(calslope*dtc_step) + 0.5)
if code < 0
  let code = 0
end
if code > 63
  let code = 63
end

* lock edge and the phase step
* The sampling edge sits (vlock - held)/slope from the locked one, and drifts by a fraction of a ps per cycle
* while the filter is held. The reference then moves so that the first edge after the release comes step_s late.
meas tran tsel when v(xtop.selpulse)=$&half fall=last
let tsel_before = tsel - 1.5/fref
meas tran tsel_prev when v(xtop.selpulse)=$&half fall=1 td=$&tsel_before
let tsel_held = tsel + kept_s
meas tran phsel find v(xtop.ph) at=$&tsel
meas tran pllheld_a find v(xtop.xsampling.xrspd.capa) at=$&tsel_held
meas tran pllheld_b find v(xtop.xsampling.xrspd.capb) at=$&tsel_held
let side = phsel gt half
let pllheld = pllheld_a*side + pllheld_b*(1 - side)
let tsel_early = tsel - 20e-12
let tsel_late = tsel + 20e-12
meas tran sel_early find v(xtop.ref_s) at=$&tsel_early
meas tran sel_late find v(xtop.ref_s) at=$&tsel_late
let selslope = (sel_late - sel_early)/40e-12
let to_lock = (vlock - pllheld)/selslope
let drift = tsel - tsel_prev - 1/fref
let jump = drift - to_lock - step_s
let phase = -360*fref*jump
echo "search_code = $&code"
echo "search_calheld_v = $&calheld"
echo "search_calslope_v_s = $&calslope"
echo "search_pllheld_v = $&pllheld"
echo "search_selslope_v_s = $&selslope"
echo "search_to_lock_s = $&to_lock"
echo "search_drift_s = $&drift"
echo "search_jump_s = $&jump"

* searched code into the tracker's preset, then the step
let level = logic*(code - 2*floor(code/2))
alter vpreset0 dc = $&level
let level = logic*(floor(code/2) - 2*floor(code/4))
alter vpreset1 dc = $&level
let level = logic*(floor(code/4) - 2*floor(code/8))
alter vpreset2 dc = $&level
let level = logic*(floor(code/8) - 2*floor(code/16))
alter vpreset3 dc = $&level
let level = logic*(floor(code/16) - 2*floor(code/32))
alter vpreset4 dc = $&level
let level = logic*(floor(code/32) - 2*floor(code/64))
alter vpreset5 dc = $&level
alter @vref[sin] = [ 0 0.5 $&fref 0 0 $&phase ]
resume

set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref_src) v(clk_out) v(xtop.ck) v(xtop.selpulse) v(xtop.calpulse) v(xtop.vctrl) v(xtop.share_pll) v(xtop.vct_cal) v(xtop.share_cal) v(xtop.tp) v(xtop.tn) v(xtop.vcm) v(sw) v(cmp) v(dtc0) v(dtc1) v(dtc2) v(dtc3) v(dtc4) v(dtc5) v(xtop.xinj.g) v(xtop.refclk) v(xtop.ref_s) v(xtop.ph) v(xtop.xsampling.xrspd.capa) v(xtop.xsampling.xrspd.capb) v(xtop.xsampling.xrspdcal.capa) v(xtop.xsampling.xrspdcal.capb)
.endc
.end
