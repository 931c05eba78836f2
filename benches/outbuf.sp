Output buffer at 3.2 GHz into 200 fF: delay, duty cycle, current and input capacitance

.param period=312.5p

Vreg vreg 0 {vreg}
Vmeter vreg vsupply 0
Vck ck_src 0 pulse(0 {vreg} 100p 40p 40p {period/2-40p} {period})
Vckm ck_src ck_r 0
Rck ck_r ck 1k
Cwi ck 0 10f

Xdut ck out vsupply 0 outbuf
Cload out 0 200f

.control
set num_threads=1
tran 0.5p 6n 0 1p
meas tran vr find v(vreg) at=1n
let vh = vr/2

* figures over four cycles from the tenth rising edge
meas tran t_in_rise when v(ck)=$&vh rise=10
meas tran t_in_fall when v(ck)=$&vh fall=10
meas tran t_out_rise when v(out)=$&vh rise=10
meas tran t_out_fall when v(out)=$&vh fall=10
meas tran t_out_rise2 when v(out)=$&vh rise=11
meas tran i_avg avg i(Vmeter) from=2.9125n to=4.1625n
meas tran t_in_rise2 when v(ck)=$&vh rise=11
let delay_rise_ps = (t_out_rise - t_in_rise)*1e12
let delay_fall_ps = (t_out_fall - t_in_fall)*1e12
let duty_in = 100*(t_in_fall - t_in_rise)/(t_in_rise2 - t_in_rise)
let duty_out = 100*(t_out_fall - t_out_rise)/(t_out_rise2 - t_out_rise)
let i_ma = 1000*i_avg
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "duty_in_pct = $&duty_in"
echo "duty_out_pct = $&duty_out"
echo "current_ma = $&i_ma"
meas tran v_high max v(out) from=2.9125n to=4.1625n
meas tran v_low min v(out) from=2.9125n to=4.1625n
echo "out_high_v = $&v_high"
echo "out_low_v = $&v_low"

* input capacitance, charge drawn on one rising edge over the swing
* less the 10 fF of wire on ck
meas tran q_rise integ i(Vckm) from=2.88n to=3.06n
let cin_ff = 1e15*q_rise/vr - 10
echo "input_cap_ff = $&cin_ff"
.endc
.end
