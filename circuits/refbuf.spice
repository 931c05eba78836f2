* Reference input: sampler coupling, phase-lead slicer
.subckt refbuf ref_in ref_s refclk vcm vreg vss

* sampler input
XCC1 ref_in ref_s sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=3 $ 15 pF, so that the samplers' load takes little of the sine and adds little lead
* ref_s has its own stiff divider: the samplers draw tens of uA from ref_s, which would pull
* down the bias block's high-impedance vcm over microseconds.
XRT vreg vb vss sky130_fd_pr__res_high_po w=0.69 l=3.8 $ 2 kohm, with RB0 about 0.37 mA, a stiff mid-rail
XRB0 vb vss vss sky130_fd_pr__res_high_po w=0.69 l=3.8 $ 2 kohm, matches RT
XCB vb vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, holds vb against the samplers' kicks
XRB1 vb ref_s vss sky130_fd_pr__res_high_po w=0.69 l=1.9 $ 1 kohm, 2 kohm in all with the divider, 5 MHz corner with CC1
Cw16 vb vss 2f $ wire
Cw1 ref_s vss 5f $ wire to the samplers

* filtered supply of the first stages and their replica
XRF vreg vfilt vss sky130_fd_pr__res_high_po w=0.69 l=1.9 $ 1 kohm, about 0.1 V drop
XCF vfilt vss sky130_fd_pr__cap_mim_m3_1 w=120 l=120 $ 29 pF, 5.5 MHz corner with RF
Cw10 vfilt vss 2f $ wire

* trip-point replica
XMRP trip trip vfilt vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of MP1
XMRN trip trip vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of MN1
XCT trip vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, sinks the lead network's current and still tracks vfilt to 30 MHz
Cw11 trip vss 1f $ wire

* phase lead
* CC2 and RB2 form a high-pass with its corner above the reference, so rin leads the pad by about
* 50 degrees at half the pad's amplitude. RB2 returns to the trip node, so rin's mean is the trip point.
XCC2 ref_in rin sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.6 pF, ten times the first gate with its Miller part
XRB2 trip rin vss sky130_fd_pr__res_high_po w=0.69 l=2.0 $ 1.1 kohm, sets the lead
Cw12 rin vss 1f $ wire

* squaring chain
XMP1 s1 rin vfilt vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt at twice the unit, for speed
XMN1 s1 rin vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt at twice the unit, for speed
* The second stage keeps the first stage's ratio on the same supply, so its trip point equals the first stage's output bias.
XMP2 s2 s1 vfilt vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of MP1, a light load on s1
XMN2 s2 s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of MN1, a light load on s1
XMP3 s3 s2 vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper of two
XMN3 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of two
XMP4 refclk s3 vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the DTC, csl and wire, about 35 fF
XMN4 refclk s3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the DTC, csl and wire, about 35 fF
Cw13 s1 vss 1f $ wire
Cw14 s2 vss 1f $ wire
Cw15 s3 vss 1f $ wire

.ends refbuf
