Chopping swap and OTA buffers into the comparator: headroom, settling and charge per toggle

.param dv_in=0.3 cm_shift=0
.param cm={vreg/2+cm_shift}

Vreg vreg 0 {vreg}
Vmeter vreg vota 0
Xbias vcm nbias pbias vreg 0 bias

* loop filters, 1 pF each, held from stiff sources through 10 Mohm
Vpll pll_src 0 {cm+dv_in/2}
Vcal cal_src 0 {cm-dv_in/2}
Rpll pll_src pll_cap 10meg
Rcal cal_src cal_cap 10meg
Cpll pll_cap 0 1p
Ccal cal_cap 0 1p
Vqpll pll_cap vct_pll 0
Vqcal cal_cap vct_cal 0
Cwpll vct_pll 0 10f
Cwcal vct_cal 0 10f

* sw toggles 2 ns after each decision
Vclk clk_src 0 pulse(0 {vreg} 10n 40p 40p 9.96n 20n)
Rclk clk_src clk 1k
Vsw sw_src 0 pulse(0 {vreg} 212n 40p 40p 19.96n 40n)
Rsw sw_src sw 1k
Vtie tie 0 0

Xswap vct_pll vct_cal sw tie outp outn vreg 0 swap
Cwsp outp 0 10f
Cwsn outn 0 10f
Xotap outp bufp nbias vota 0 ota
Xotan outn bufn nbias vreg 0 ota
Cwbp bufp 0 10f
Cwbn bufn 0 10f
Xcmp bufp bufn clk 0 0 0 vreg out vreg 0 comparator
Cwo out 0 10f

.control
set num_threads=1

* headroom of one buffer over the hold range, swap static
dc Vpll 0.35 1.15 0.005
meas dc vr find v(vreg) at=0.75
let err = v(bufp) - v(vct_pll)
let lo = vr/2 - 0.32
let hi = vr/2 + 0.32
let mid = vr/2
let lo2 = lo + 0.01
let hi2 = hi - 0.01
meas dc e_lo find err at=$&lo
meas dc e_lo2 find err at=$&lo2
meas dc e_mid find err at=$&mid
meas dc e_hi find err at=$&hi
meas dc e_hi2 find err at=$&hi2
meas dc i_ota find i(Vmeter) at=$&mid
meas dc i_ota_hi find i(Vmeter) at=$&hi
let gain_lo = 1 + (e_lo2 - e_lo)/0.01
let gain_hi = 1 + (e_hi - e_hi2)/0.01
let e_lo_mv = 1000*e_lo
let e_mid_mv = 1000*e_mid
let e_hi_mv = 1000*e_hi
let i_ota_ua = 1e6*i_ota
let i_ota_hi_ua = 1e6*i_ota_hi
echo "buffer_error_low_mv = $&e_lo_mv"
echo "buffer_error_mid_mv = $&e_mid_mv"
echo "buffer_error_high_mv = $&e_hi_mv"
echo "buffer_gain_low = $&gain_lo"
echo "buffer_gain_high = $&gain_hi"
echo "ota_current_ua = $&i_ota_ua"
echo "ota_current_high_ua = $&i_ota_hi_ua"

* gain from the buffer input to the latch input, against its value at vcm
let latch_gain = deriv(v(xcmp.fp))
let tail_room = v(vota) - v(xotap.tail)
let ntail_room = v(xotap.ntail)
meas dc g_lo find latch_gain at=$&lo
meas dc g_mid find latch_gain at=$&mid
meas dc g_hi find latch_gain at=$&hi
meas dc room_hi find tail_room at=$&hi
meas dc nroom_hi find ntail_room at=$&hi
meas dc fp_lo find v(xcmp.fp) at=$&lo
meas dc fp_hi find v(xcmp.fp) at=$&hi
let ratio_lo = g_lo/g_mid
let ratio_hi = g_hi/g_mid
let room_hi_mv = 1000*room_hi
let nroom_hi_mv = 1000*nroom_hi
echo "latch_gain_mid = $&g_mid"
echo "latch_gain_ratio_low = $&ratio_lo"
echo "latch_gain_ratio_high = $&ratio_hi"
echo "latch_input_low_v = $&fp_lo"
echo "latch_input_high_v = $&fp_hi"
echo "tail_room_high_mv = $&room_hi_mv"
echo "ntail_room_high_mv = $&nroom_hi_mv"

* settling and charge sharing, 0.3 V between the filters
alterparam dv_in = 0.3
reset
tran 10p 260n 0 50p
meas tran final find v(bufp) at=249.9n
let settle_err = abs(v(bufp) - final)
meas tran t_settle when settle_err=1m fall=last from=232n to=239.5n
meas tran q_step integ i(Vqpll) from=231n to=247n
let settle_ns = (t_settle - 232n)*1e9
let q_step_fc = q_step*1e15
let c_load_ff = q_step_fc/0.3
echo "settle_1mv_ns = $&settle_ns"
echo "charge_step_fc = $&q_step_fc"
echo "input_load_ff = $&c_load_ff"

* charge per toggle with equal control voltages
alterparam dv_in = 0
reset
tran 10p 260n 0 50p
meas tran q_pll_up integ i(Vqpll) from=211n to=227n
meas tran q_pll_down integ i(Vqpll) from=231n to=247n
meas tran q_cal_up integ i(Vqcal) from=211n to=227n
meas tran q_cal_down integ i(Vqcal) from=231n to=247n
let q1 = q_pll_up*1e15
let q2 = q_pll_down*1e15
let q3 = q_cal_up*1e15
let q4 = q_cal_down*1e15
echo "injection_pll_rise_fc = $&q1"
echo "injection_pll_fall_fc = $&q2"
echo "injection_cal_rise_fc = $&q3"
echo "injection_cal_fall_fc = $&q4"
.endc
.end
