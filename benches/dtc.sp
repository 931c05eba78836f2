Mimvane DTC: delay at every code

* supply and bias
Vreg vreg 0 {vreg}
XBIAS vcm nbias pbias vreg 0 bias

* reference edge through a reference-buffer-sized inverter
* in rises at 2 ns + k * 10 ns; edges 0 and 1 see code 0, edge k + 1 code k
Vsrc src 0 pulse({vreg} 0 2n 50p 50p 5n 10n)
XDRVP in src vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDRVN in src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwin in 0 10f

* code counter, one count per reference cycle, 4 ns ahead of the edge
.param lead = 20n
Vd0 ds0 0 pulse(0 {vdd} {lead - 2n + 0*10n} 50p 50p {1*10n - 50p} {2*10n})
Rd0 ds0 d0 1k
Vd1 ds1 0 pulse(0 {vdd} {lead - 2n + 1*10n} 50p 50p {2*10n - 50p} {4*10n})
Rd1 ds1 d1 1k
Vd2 ds2 0 pulse(0 {vdd} {lead - 2n + 3*10n} 50p 50p {4*10n - 50p} {8*10n})
Rd2 ds2 d2 1k
Vd3 ds3 0 pulse(0 {vdd} {lead - 2n + 7*10n} 50p 50p {8*10n - 50p} {16*10n})
Rd3 ds3 d3 1k
Vd4 ds4 0 pulse(0 {vdd} {lead - 2n + 15*10n} 50p 50p {16*10n - 50p} {32*10n})
Rd4 ds4 d4 1k
Vd5 ds5 0 pulse(0 {vdd} {lead - 2n + 31*10n} 50p 50p {32*10n - 50p} {64*10n})
Rd5 ds5 d5 1k

XDTC in out d0 d1 d2 d3 d4 d5 nbias vreg 0 dtc
Cwout out 0 10f

* next stage, disabled
XINJ out 0 vreg vreg calpulse vreg 0 injector
Ccal calpulse 0 20f

.control
set num_threads=1
tran 10p 650n 0 20p
set wr_singlescale
set wr_vecnames
wrdata dtc_wave.txt v(in) v(out) v(vreg)
.endc
.end
