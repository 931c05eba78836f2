* Beta-multiplier bias with unit current outputs and vcm
.subckt bias vcm nbias pbias vreg vss

* beta multiplier
XMP1 vp vp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt leaves MN2 its headroom at ss -40 C
XMP2 vn vp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches MP1
XMN1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the unit, for a low vdsat in MN4
XMN2 vp vn vs vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ K = 4
XRS vs vss vss sky130_fd_pr__res_high_po w=0.69 l=15 $ 10 uA at typical
Cw1 vp vss 2f $ wire
Cw2 vn vss 2f $ wire
Cw3 vs vss 1f $ wire

* start-up
XMS1 kick vss vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
XMS2 kick vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers MS1 once the core runs
XMS3 vp kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, only has to tip the core out of zero
Cw4 kick vss 1f $ wire

* nbias
XMP3 nbias vp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches MP1
XMN3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit nfet diode
Cw5 nbias vss 2f $ wire

* pbias
XMN4 pbias vn vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=1 ad=1.247 as=1.247 pd=9.18 ps=9.18 $ 7% over MN1 to make up for its 0.25 V drain
XMP4 pbias pbias vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=10.58 ps=10.58 $ unit pfet diode
Cw6 pbias vss 2f $ wire

* vcm
XRT vreg vcm vss sky130_fd_pr__res_xhigh_po w=0.69 l=52 $ about 165 kohm, 4.5 uA
XRB vcm vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=52 $ matches RT
XCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF against coupled kicks
Cw7 vcm vss 2f $ wire

.ends bias
