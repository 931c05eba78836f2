* Forwarded clock driver into the 200 fF pad load
.subckt outbuf ck out vreg vss

* At ss, 125 C and 1.45 V an inverter at fanout 2 takes about 60 ps, so a plain chain never
* reaches the rails at 3.2 GHz and each stage stretches the duty-cycle error of the one before
* until the chain stops. Stages 1, 3, 5 and 6 are AC-coupled and self-biased at their own trip
* point, which pulls every second node back to about 50% duty. Each coupling capacitor is about five
* times its gate. out is ck inverted.
* The feedback resistors give a time constant with the coupling capacitor of 0.6 ns in stages 1
* and 3 and 1.5 ns in stages 5 and 6. With 23 kohm on the large stages a bias disturbed by an
* injection pulse took several cycles to return, and CLK_OUT lost pulses meanwhile.
* In stages 1 to 5 the nfets are 0.4 of the pfet rather than a quarter. The sharper falling edges
* keep a pulse that the injection has narrowed from shrinking further along the chain.

* stage 1, AC-coupled
XC1 g1 ck sky130_fd_pr__cap_mim_m3_1 w=3.09 l=3.09 $ 19 fF, about five times the gate, keeps ck's load near 3 fF
XR1 g1 s1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=4.6 $ about 26 kohm, self-bias
XN1 s1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad={0.8*0.29} as={0.8*0.29} pd={2*(0.8+0.29)} ps={2*(0.8+0.29)} $ 0.4 of the pfet
XP1 s1 g1 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ smallest stage, sets ck's load
Cwg1 g1 vss 1f $ wire
Cw1 s1 vss 1f $ wire

* stage 2
XN2 s2 s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.32 l=0.15 ad={1.32*0.29} as={1.32*0.29} pd={2*(1.32+0.29)} ps={2*(1.32+0.29)} $ 0.4 of the pfet
XP2 s2 s1 vreg vreg sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad={3.3*0.29} as={3.3*0.29} pd={2*(3.3+0.29)} ps={2*(3.3+0.29)} $ fanout 1.65
Cw2 s2 vss 2f $ wire

* stage 3, AC-coupled
XC3 g3 s2 sky130_fd_pr__cap_mim_m3_1 w=5.08 l=5.08 $ 52 fF, about five times the gate
XR3 g3 s3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.7 $ about 10 kohm, self-bias
XN3 s3 g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.16 l=0.15 ad={2.16*0.29} as={2.16*0.29} pd={2*(2.16+0.29)} ps={2*(2.16+0.29)} $ 0.4 of the pfet
XP3 s3 g3 vreg vreg sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad={5.4*0.29} as={5.4*0.29} pd={2*(5.4+0.29)} ps={2*(5.4+0.29)} $ fanout 1.65
Cwg3 g3 vss 1f $ wire
Cw3 s3 vss 2f $ wire

* stage 4
XN4 s4 s3 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad={3.6*0.29} as={3.6*0.29} pd={2*(3.6+0.29)} ps={2*(3.6+0.29)} $ 0.4 of the pfet
XP4 s4 s3 vreg vreg sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad={9*0.29} as={9*0.29} pd={2*(9+0.29)} ps={2*(9+0.29)} $ fanout 1.65
Cw4 s4 vss 3f $ wire

* stage 5, AC-coupled
XC5 g5 s4 sky130_fd_pr__cap_mim_m3_1 w=8.75 l=8.75 $ 153 fF, about five times the gate
XR5 g5 s5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.5 $ about 8.6 kohm, self-bias
XN5 s5 g5 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.15 ad={6.4*0.29} as={6.4*0.29} pd={2*(6.4+0.29)} ps={2*(6.4+0.29)} $ 0.4 of the pfet
XP5 s5 g5 vreg vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)} $ fanout 1.8
Cwg5 g5 vss 1f $ wire
Cw5 s5 vss 3f $ wire

* stage 6, AC-coupled predriver
XC6 g6 s5 sky130_fd_pr__cap_mim_m3_1 w=11.98 l=11.98 $ 287 fF, about five times the gate
XR6 g6 s6 vss sky130_fd_pr__res_xhigh_po w=0.69 l=1.5 $ about 4.3 kohm, self-bias
XN6 s6 g6 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ a third of the pfet, matches XN7's trip point
XP6 s6 g6 vreg vreg sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad={30*0.29} as={30*0.29} pd={2*(30+0.29)} ps={2*(30+0.29)} $ drives the output gates almost rail to rail at ss
Cwg6 g6 vss 1f $ wire
Cw6 s6 vss 4f $ wire

* output stage
* The pull-down is a third of the pull-up, because XN7 sets the duty cycle at ss, 125 C.
XN7 out s6 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)} $ sets the duty cycle at ss
XP7 out s6 vreg vreg sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad={50*0.29} as={50*0.29} pd={2*(50+0.29)} ps={2*(50+0.29)} $ 96% of vreg on 200 fF at ss, 125 C

.ends outbuf
