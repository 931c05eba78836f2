Reference sampler tracking, timing and load

.param vcm={vreg/2} step=0.04

* drivers: 40 ps source edges behind kit inverters, one pair per sampler
Vsel seln 0 pulse({vreg} 0 5n 40p 40p 116p 10n)
Vph phn 0 pulse(0 {vreg} 10n 40p 40p 9.96n 20n)
.subckt driver in out vreg vss
XP out in vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw out vss 10f
.ends driver
Vreg vreg 0 {vreg}

* tracking at three levels, ref from 50 ohm, each capacitor starting 40 mV high
Vlo rlo 0 pwl(0 {vcm-0.32} 23n {vcm-0.32} 23.01n {vcm-0.32+step})
Vmi rmi 0 pwl(0 {vcm} 23n {vcm} 23.01n {vcm+step})
Vhi rhi 0 pwl(0 {vcm+0.32} 23n {vcm+0.32} 23.01n {vcm+0.32+step})
Rlo rlo reflo 50
Rmi rmi refmi 50
Rhi rhi refhi 50
Volo outlo 0 {vcm-0.32}
Vomi outmi 0 {vcm}
Vohi outhi 0 {vcm+0.32}
XDSlo seln sello vreg 0 driver
XDPlo phn phlo vreg 0 driver
Xlo reflo sello phlo outlo vreg 0 rspd
XDSmi seln seldmi vreg 0 driver
XDPmi phn phdmi vreg 0 driver
Vqsel seldmi selmi 0
Vqph phdmi phmi 0
Vsup vreg vregmi 0
Xmi refmi selmi phmi outmi vregmi 0 rspd
XDShi seln selhi vreg 0 driver
XDPhi phn phhi vreg 0 driver
Xhi refhi selhi phhi outhi vreg 0 rspd

.control
set num_threads=1
tran 1p 40n 0 2p

* tracking time constant: e^-1 to e^-2 of a 40 mV step on ref at 23 ns
let v0_lo = v(reflo)[0]
let a1_lo = v0_lo + 0.04*(1-exp(-1))
let a2_lo = v0_lo + 0.04*(1-exp(-2))
meas tran t1_lo when v(xlo.capa)=$&a1_lo rise=1 from=23n
meas tran t2_lo when v(xlo.capa)=$&a2_lo rise=1 from=23n
meas tran held_lo find v(xlo.capa) at=26n
meas tran ref_lo find v(reflo) at=24.9n
let tau_lo = (t2_lo - t1_lo)*1e12
let pedestal_lo = (held_lo - ref_lo)*1e3
let v0_mi = v(refmi)[0]
let a1_mi = v0_mi + 0.04*(1-exp(-1))
let a2_mi = v0_mi + 0.04*(1-exp(-2))
meas tran t1_mi when v(xmi.capa)=$&a1_mi rise=1 from=23n
meas tran t2_mi when v(xmi.capa)=$&a2_mi rise=1 from=23n
meas tran held_mi find v(xmi.capa) at=26n
meas tran ref_mi find v(refmi) at=24.9n
let tau_mi = (t2_mi - t1_mi)*1e12
let pedestal_mi = (held_mi - ref_mi)*1e3
let v0_hi = v(refhi)[0]
let a1_hi = v0_hi + 0.04*(1-exp(-1))
let a2_hi = v0_hi + 0.04*(1-exp(-2))
meas tran t1_hi when v(xhi.capa)=$&a1_hi rise=1 from=23n
meas tran t2_hi when v(xhi.capa)=$&a2_hi rise=1 from=23n
meas tran held_hi find v(xhi.capa) at=26n
meas tran ref_hi find v(refhi) at=24.9n
let tau_hi = (t2_hi - t1_hi)*1e12
let pedestal_hi = (held_hi - ref_hi)*1e3

* selpulse fall to the switch opening (gate within 0.45 V of the capacitor), both sides
meas tran tsel_a when v(selmi)={vreg/2} fall=3
let overdrive_a = v(xmi.gatea) - v(xmi.capa)
let overdrive_b = v(xmi.gateb) - v(xmi.capb)
meas tran topen_a when overdrive_a=0.45 fall=1 from=25n
meas tran tsel_b when v(selmi)={vreg/2} fall=2
meas tran topen_b when overdrive_b=0.45 fall=1 from=15n to=20n
let delay_a = (topen_a - tsel_a)*1e12
let delay_b = (topen_b - tsel_b)*1e12

* input charge over each edge
meas tran qsel integ i(Vqsel) from=24.9n to=25.1n
meas tran qph integ i(Vqph) from=19.9n to=20.3n
let vsupply = v(vreg)[0]
let csel_ff = qsel/vsupply*1e15
let cph_ff = qph/vsupply*1e15
meas tran isup avg i(Vsup) from=20n to=40n
let supply_ua = isup*1e6

echo "tau_lo_ps = $&tau_lo"
echo "tau_mid_ps = $&tau_mi"
echo "tau_hi_ps = $&tau_hi"
echo "pedestal_lo_mv = $&pedestal_lo"
echo "pedestal_mid_mv = $&pedestal_mi"
echo "pedestal_hi_mv = $&pedestal_hi"
echo "open_delay_a_ps = $&delay_a"
echo "open_delay_b_ps = $&delay_b"
echo "selpulse_cin_ff = $&csel_ff"
echo "ph_cin_ff = $&cph_ff"
echo "supply_ua = $&supply_ua"
.endc
.end
