Bias generator start-up, unit currents and vcm

* supply ramps of 20 ns and 20 us
Vfast vrf 0 pwl(0 0 100n 0 120n {vreg})
Vslow vrs 0 pwl(0 0 100n 0 20.1u {vreg})

Xfast vcmf nbf pbf vrf 0 bias
Xslow vcms nbs pbs vrs 0 bias

* mirror gates of the oscillator tail, DTC and OTAs (estimate) and doubled wire
Cnbf nbf 0 0.5p
Cpbf pbf 0 50f
Cnbs nbs 0 0.5p
Cpbs pbs 0 50f
Cwnf nbf 0 10f
Cwpf pbf 0 10f
Cwcf vcmf 0 10f
Cwns nbs 0 10f
Cwps pbs 0 10f
Cwcs vcms 0 10f

* unit mirrors, drains held at mid-rail
XMNf dnf nbf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPf dpf pbf vrf vrf sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=10.58 ps=10.58
XMNs dns nbs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmid mid 0 {vreg/2}
Vnf mid dnf 0
Vpf dpf mid 0
Vns mid dns 0

.control
set num_threads=1
tran 1n 25u 0 2n

meas tran i_nf avg i(Vnf) from=2u to=3u
meas tran i_pf avg i(Vpf) from=2u to=3u
meas tran i_ns avg i(Vns) from=24u to=25u
meas tran i_supply avg i(Vfast) from=2u to=3u
meas tran vcm_v avg v(vcmf) from=2u to=3u
meas tran nbias_v avg v(nbf) from=2u to=3u
meas tran pbias_v avg v(pbf) from=2u to=3u
let threshold = 0.9*i_nf
meas tran t_start when i(Vnf)=$&threshold rise=1

let unit_n_ua = i_nf*1e6
let unit_p_ua = i_pf*1e6
let unit_n_slow_ramp_ua = i_ns*1e6
let supply_ua = -i_supply*1e6 - unit_p_ua
let start_ns = (t_start - 120n)*1e9
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "unit_n_slow_ramp_ua = $&unit_n_slow_ramp_ua"
echo "supply_ua = $&supply_ua"
echo "vcm_v = $&vcm_v"
echo "nbias_v = $&nbias_v"
echo "pbias_v = $&pbias_v"
echo "start_ns = $&start_ns"
.endc
.end
