* Forwarded clock driver into the 200 fF pad load
.subckt outbuf ck out vreg vss

* A plain chain of five inverters, so no stage rests at its trip point and the buffer draws only
* switching current. out is ck inverted. Without the self-biased stages nothing restores the duty
* cycle along the chain, so each stage's pfet to nfet ratio is set to cancel the skew of its
* neighbours at ss, 125 C, where a stage only just finishes its swing in a half period. The ratios
* are not a taper rule and should not be evened out.

* stage 1
XN1 s1 ck vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad={0.7*0.29} as={0.7*0.29} pd={2*(0.7+0.29)} ps={2*(0.7+0.29)} $ pfet 2.7 times, trip point above VREG/2 takes ck's 53% at slow to about 44%
XP1 s1 ck vreg vreg sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad={1.9*0.29} as={1.9*0.29} pd={2*(1.9+0.29)} ps={2*(1.9+0.29)} $ smallest stage, about 4 fF on ck
Cw1 s1 vss 1f $ wire

* stage 2
XN2 s2 s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.95 l=0.15 ad={1.95*0.29} as={1.95*0.29} pd={2*(1.95+0.29)} ps={2*(1.95+0.29)} $ wide nfet, lengthens the short high phase of s1
XP2 s2 s1 vreg vreg sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 ad={3.7*0.29} as={3.7*0.29} pd={2*(3.7+0.29)} ps={2*(3.7+0.29)} $ fanout 2
Cw2 s2 vss 1f $ wire

* stage 3
XN3 s3 s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.15 ad={3.3*0.29} as={3.3*0.29} pd={2*(3.3+0.29)} ps={2*(3.3+0.29)} $ pfet 2.3 times
XP3 s3 s2 vreg vreg sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 ad={7.6*0.29} as={7.6*0.29} pd={2*(7.6+0.29)} ps={2*(7.6+0.29)} $ fanout 2
Cw3 s3 vss 2f $ wire

* stage 4, predriver
XN4 s4 s3 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.15 l=0.15 ad={7.15*0.29} as={7.15*0.29} pd={2*(7.15+0.29)} ps={2*(7.15+0.29)} $ pfet 2.6 times
XP4 s4 s3 vreg vreg sky130_fd_pr__pfet_01v8 w=18.6 l=0.15 ad={18.6*0.29} as={18.6*0.29} pd={2*(18.6+0.29)} ps={2*(18.6+0.29)} $ fanout 2.4 into the output gates
Cw4 s4 vss 3f $ wire

* output stage
XN5 out s4 vss vss sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.15 ad={13.5*0.29} as={13.5*0.29} pd={2*(13.5+0.29)} ps={2*(13.5+0.29)} $ pfet 3.4 times, even edges on the pad at slow
XP5 out s4 vreg vreg sky130_fd_pr__pfet_01v8 w=46 l=0.15 ad={46*0.29} as={46*0.29} pd={2*(46+0.29)} ps={2*(46+0.29)} $ smallest pfet that swings 200 fF through 90% of VREG at ss, 125 C

.ends outbuf
