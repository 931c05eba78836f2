* Forwarded clock driver into the 200 fF pad load
.subckt outbuf ck out vreg vss

* At ss, 125 C and 1.45 V an inverter at fanout 2 takes about 60 ps, so a plain chain never
* reaches the rails at 3.2 GHz and each stage stretches the duty-cycle error of the one before
* until the chain stops. Stages 1, 3, 5 and 6 are AC-coupled and self-biased at their own trip
* point, which pulls every second node back to about 50% duty. Each coupling capacitor is five
* times its gate. At three times, the swing lost in the coupling let a small step in ck's duty
* grow along the chain. out is ck inverted.

* stage 1, AC-coupled
XC1 g1 ck sky130_fd_pr__cap_mim_m3_1 w=3.06 l=3.06 $ 19 fF, five times the gate, keeps ck's load near 3 fF
XR1 g1 s1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=8 $ about 46 kohm, self-bias
XN1 s1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)} $ a quarter of the pfet
XP1 s1 g1 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ smallest stage, sets ck's load
Cwg1 g1 vss 1f $ wire
Cw1 s1 vss 1f $ wire

* stage 2
XN2 s2 s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.83 l=0.15 ad={0.83*0.29} as={0.83*0.29} pd={2*(0.83+0.29)} ps={2*(0.83+0.29)} $ a quarter of the pfet
XP2 s2 s1 vreg vreg sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad={3.3*0.29} as={3.3*0.29} pd={2*(3.3+0.29)} ps={2*(3.3+0.29)} $ fanout 1.65
Cw2 s2 vss 2f $ wire

* stage 3, AC-coupled
XC3 g3 s2 sky130_fd_pr__cap_mim_m3_1 w=5.03 l=5.03 $ 51 fF, five times the gate
XR3 g3 s3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=8 $ about 46 kohm, self-bias
XN3 s3 g3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.35 l=0.15 ad={1.35*0.29} as={1.35*0.29} pd={2*(1.35+0.29)} ps={2*(1.35+0.29)} $ a quarter of the pfet
XP3 s3 g3 vreg vreg sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad={5.4*0.29} as={5.4*0.29} pd={2*(5.4+0.29)} ps={2*(5.4+0.29)} $ fanout 1.65
Cwg3 g3 vss 1f $ wire
Cw3 s3 vss 2f $ wire

* stage 4
XN4 s4 s3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 ad={2.25*0.29} as={2.25*0.29} pd={2*(2.25+0.29)} ps={2*(2.25+0.29)} $ a quarter of the pfet
XP4 s4 s3 vreg vreg sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad={9*0.29} as={9*0.29} pd={2*(9+0.29)} ps={2*(9+0.29)} $ fanout 1.65
Cw4 s4 vss 3f $ wire

* stage 5, AC-coupled
XC5 g5 s4 sky130_fd_pr__cap_mim_m3_1 w=8.77 l=8.77 $ 154 fF, five times the gate
XR5 g5 s5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=4 $ about 23 kohm, settles within a few ns
XN5 s5 g5 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad={4.5*0.29} as={4.5*0.29} pd={2*(4.5+0.29)} ps={2*(4.5+0.29)} $ 0.28 of the pfet, evens the edges into stage 6
XP5 s5 g5 vreg vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)} $ fanout 1.8
Cwg5 g5 vss 1f $ wire
Cw5 s5 vss 3f $ wire

* stage 6, AC-coupled predriver
XC6 g6 s5 sky130_fd_pr__cap_mim_m3_1 w=12.09 l=12.09 $ 292 fF, five times the gate
XR6 g6 s6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=4 $ about 23 kohm, settles within a few ns
XN6 s6 g6 vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad={9*0.29} as={9*0.29} pd={2*(9+0.29)} ps={2*(9+0.29)} $ 0.3 of the pfet
XP6 s6 g6 vreg vreg sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad={30*0.29} as={30*0.29} pd={2*(30+0.29)} ps={2*(30+0.29)} $ drives the output gates almost rail to rail at ss
Cwg6 g6 vss 1f $ wire
Cw6 s6 vss 4f $ wire

* output stage
* The pull-down is a third of the pull-up rather than a quarter, because XN7 sets the duty cycle
* at ss, 125 C.
XN7 out s6 vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 ad={18*0.29} as={18*0.29} pd={2*(18+0.29)} ps={2*(18+0.29)} $ sets the duty cycle at ss
XP7 out s6 vreg vreg sky130_fd_pr__pfet_01v8 w=56 l=0.15 ad={56*0.29} as={56*0.29} pd={2*(56+0.29)} ps={2*(56+0.29)} $ 90% of vreg on 200 fF at ss, 125 C

.ends outbuf
