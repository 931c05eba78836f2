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

* tracking lag to a 40 mV step on ref at 23 ns, as the area between each node and its final value
* (the Elmore delay, which equals tau for one pole), from the port to the local node and on to the
* capacitor
meas tran final_lo find v(reflo) at=24.9n
meas tran start_lo find v(reflo) at=22.99n
meas tran area_ref_lo integ v(reflo) from=23n to=24.9n
meas tran area_local_lo integ v(xlo.local) from=23n to=24.9n
meas tran area_cap_lo integ v(xlo.capa) from=23n to=24.9n
meas tran held_lo find v(xlo.capa) at=26n
let size_lo = final_lo - start_lo
let lag_ref_lo = (final_lo*1.9e-9 - area_ref_lo)/size_lo
let lag_local_lo = (final_lo*1.9e-9 - area_local_lo)/size_lo
let lag_cap_lo = (final_lo*1.9e-9 - area_cap_lo)/size_lo
let switch_lo = (lag_cap_lo - lag_local_lo)*1e12
let track_lo = (lag_cap_lo - lag_ref_lo)*1e12
let pedestal_lo = (held_lo - final_lo)*1e3
meas tran final_mi find v(refmi) at=24.9n
meas tran start_mi find v(refmi) at=22.99n
meas tran area_ref_mi integ v(refmi) from=23n to=24.9n
meas tran area_local_mi integ v(xmi.local) from=23n to=24.9n
meas tran area_cap_mi integ v(xmi.capa) from=23n to=24.9n
meas tran held_mi find v(xmi.capa) at=26n
let size_mi = final_mi - start_mi
let lag_ref_mi = (final_mi*1.9e-9 - area_ref_mi)/size_mi
let lag_local_mi = (final_mi*1.9e-9 - area_local_mi)/size_mi
let lag_cap_mi = (final_mi*1.9e-9 - area_cap_mi)/size_mi
let switch_mi = (lag_cap_mi - lag_local_mi)*1e12
let track_mi = (lag_cap_mi - lag_ref_mi)*1e12
let pedestal_mi = (held_mi - final_mi)*1e3
meas tran final_hi find v(refhi) at=24.9n
meas tran start_hi find v(refhi) at=22.99n
meas tran area_ref_hi integ v(refhi) from=23n to=24.9n
meas tran area_local_hi integ v(xhi.local) from=23n to=24.9n
meas tran area_cap_hi integ v(xhi.capa) from=23n to=24.9n
meas tran held_hi find v(xhi.capa) at=26n
let size_hi = final_hi - start_hi
let lag_ref_hi = (final_hi*1.9e-9 - area_ref_hi)/size_hi
let lag_local_hi = (final_hi*1.9e-9 - area_local_hi)/size_hi
let lag_cap_hi = (final_hi*1.9e-9 - area_cap_hi)/size_hi
let switch_hi = (lag_cap_hi - lag_local_hi)*1e12
let track_hi = (lag_cap_hi - lag_ref_hi)*1e12
let pedestal_hi = (held_hi - final_hi)*1e3
let network_mi = (lag_local_mi - lag_ref_mi)*1e12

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

echo "switch_lag_lo_ps = $&switch_lo"
echo "switch_lag_mid_ps = $&switch_mi"
echo "switch_lag_hi_ps = $&switch_hi"
echo "track_lag_lo_ps = $&track_lo"
echo "track_lag_mid_ps = $&track_mi"
echo "track_lag_hi_ps = $&track_hi"
echo "network_lag_ps = $&network_mi"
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
