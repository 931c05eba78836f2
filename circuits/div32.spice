* Divide-by-32: current-mode divide-by-2 on ck and ckb, converted to CMOS as half, then four TSPC stages
.subckt div32 ck ckb half div vreg vss

* tail bias
XRT vreg vbn vss sky130_fd_pr__res_xhigh_po w=0.35 l=4 $ about 35 uA into the diode at ss -40 C
XNT vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ mirror unit, long for matching
Cwvbn vbn vss 1f $ wire

* master, tracks while ck is high
XRLMP vreg mp vss sky130_fd_pr__res_high_po w=0.35 l=2.2 $ about 3 kohm at ss -40 C, 0.4 V swing
XRLMN vreg mn vss sky130_fd_pr__res_high_po w=0.35 l=2.2 $ about 3 kohm at ss -40 C, 0.4 V swing
XNDMP mn sn dm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ data pair
XNDMN mp sp dm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ data pair
XNHMP mn mp hm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ hold pair, loop gain above 1 at ss -40 C
XNHMN mp mn hm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ hold pair, loop gain above 1 at ss -40 C
XNCMT dm ck tm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ clock pair, steers the whole tail
XNCMH hm ckb tm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ clock pair, steers the whole tail
XNTM tm vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} $ tail, four mirror units
Cwmp mp vss 1.5f $ wire
Cwmn mn vss 1.5f $ wire
Cwdm dm vss 0.5f $ wire
Cwhm hm vss 0.5f $ wire
Cwtm tm vss 0.5f $ wire

* slave, tracks while ckb is high
XRLSP vreg sp vss sky130_fd_pr__res_high_po w=0.35 l=2.2 $ about 3 kohm at ss -40 C, 0.4 V swing
XRLSN vreg sn vss sky130_fd_pr__res_high_po w=0.35 l=2.2 $ about 3 kohm at ss -40 C, 0.4 V swing
XNDSP sn mp ds vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ data pair
XNDSN sp mn ds vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ data pair
XNHSP sn sp hs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ hold pair, loop gain above 1 at ss -40 C
XNHSN sp sn hs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ hold pair, loop gain above 1 at ss -40 C
XNCST ds ckb ts vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ clock pair, steers the whole tail
XNCSH hs ck ts vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ clock pair, steers the whole tail
XNTS ts vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} $ tail, four mirror units
Cwsp sp vss 1.5f $ wire
Cwsn sn vss 1.5f $ wire
Cwds ds vss 0.5f $ wire
Cwhs hs vss 0.5f $ wire
Cwts ts vss 0.5f $ wire

* The converter loads sp only, so sn carries a capacitor of the converter's input to keep the
* latch's two sides balanced.
XCDUM sn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about the converter's input load

* converter pfet bias
XPR vbp vbp vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ mirror unit
XRR vbp vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ about 40 uA, enough for half to swing 1.3 V at ss -40 C and 3.66 GHz
Cwvbp vbp vss 1f $ wire

* converter input stage, split gate as in the tank buffer
XCNI gni sp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 12 fF, six times the nfet gate
XCPI gpi sp sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, four times the pfet gate
XRNI gni ai vss sky130_fd_pr__res_xhigh_po w=0.35 l=8 $ self-bias
XRPI gpi vbp vss sky130_fd_pr__res_xhigh_po w=0.35 l=8 $ mirror bias
XNAI ai gni vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ matched to the pfet at the mirror current
XPAI ai gpi vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ three mirror units
Cwgni gni vss 1f $ wire
Cwgpi gpi vss 1f $ wire
Cwai ai vss 1f $ wire

* converter second stage, its nfet gate on ai
XCFI gfi ai sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, five times the pfet gate
XRFI gfi vbp vss sky130_fd_pr__res_xhigh_po w=0.35 l=8 $ mirror bias
XNFI fi ai vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad={2.5*0.29} as={2.5*0.29} pd={2*(2.5+0.29)} ps={2*(2.5+0.29)} $ 2.5 times the input stage
XPFI fi gfi vreg vreg sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad={7.5*0.29} as={7.5*0.29} pd={2*(7.5+0.29)} ps={2*(7.5+0.29)} $ 2.5 times the input stage
Cwgfi gfi vss 1f $ wire
Cwfi fi vss 1f $ wire

* half driver, AC-coupled and self-biased for a duty cycle near 50 %
XCCI gci fi sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 fF, keeps most of the swing on the gate
XRCI gci half vss sky130_fd_pr__res_xhigh_po w=0.35 l=8 $ self-bias at the trip point
XPOI half gci vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} $ the selection and the first TSPC stage, about 20 fF
XNOI half gci vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad={2.5*0.29} as={2.5*0.29} pd={2*(2.5+0.29)} ps={2*(2.5+0.29)} $ sharper fall, the sampling edge
Cwgci gci vss 1f $ wire

* TSPC stage 1, clocked by half
XP12 x2 q2 vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ half-rate stage
XP22 a2 half x2 vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ half-rate stage
XN12 a2 q2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)} $ half-rate stage
XP32 b2 half vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ half-rate stage
XN22 b2 a2 y2 vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad={0.75*0.29} as={0.75*0.29} pd={2*(0.75+0.29)} ps={2*(0.75+0.29)} $ half-rate stage
XN32 y2 half vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad={0.75*0.29} as={0.75*0.29} pd={2*(0.75+0.29)} ps={2*(0.75+0.29)} $ half-rate stage
XP42 q2 b2 vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)} $ half-rate stage
XN42 q2 half z2 vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad={0.75*0.29} as={0.75*0.29} pd={2*(0.75+0.29)} ps={2*(0.75+0.29)} $ half-rate stage
XN52 z2 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad={0.75*0.29} as={0.75*0.29} pd={2*(0.75+0.29)} ps={2*(0.75+0.29)} $ half-rate stage
Cwa2 a2 vss 1f $ wire
Cwb2 b2 vss 1f $ wire
Cwq2 q2 vss 1.5f $ wire

* TSPC stages 2 to 4
XP13 x3 q3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad={0.7*0.29} as={0.7*0.29} pd={2*(0.7+0.29)} ps={2*(0.7+0.29)} $ minimum stage
XP23 a3 q2 x3 vreg sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad={0.7*0.29} as={0.7*0.29} pd={2*(0.7+0.29)} ps={2*(0.7+0.29)} $ minimum stage
XN13 a3 q3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ minimum stage
XP33 b3 q2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad={0.7*0.29} as={0.7*0.29} pd={2*(0.7+0.29)} ps={2*(0.7+0.29)} $ minimum stage
XN23 b3 a3 y3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ minimum stage
XN33 y3 q2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ minimum stage
XP43 q3 b3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad={0.7*0.29} as={0.7*0.29} pd={2*(0.7+0.29)} ps={2*(0.7+0.29)} $ minimum stage
XN43 q3 q2 z3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ minimum stage
XN53 z3 b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ minimum stage
Cwa3 a3 vss 1f $ wire
Cwb3 b3 vss 1f $ wire
Cwq3 q3 vss 1.5f $ wire
XP14 x4 q4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad={0.7*0.29} as={0.7*0.29} pd={2*(0.7+0.29)} ps={2*(0.7+0.29)} $ minimum stage
XP24 a4 q3 x4 vreg sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad={0.7*0.29} as={0.7*0.29} pd={2*(0.7+0.29)} ps={2*(0.7+0.29)} $ minimum stage
XN14 a4 q4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ minimum stage
XP34 b4 q3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad={0.7*0.29} as={0.7*0.29} pd={2*(0.7+0.29)} ps={2*(0.7+0.29)} $ minimum stage
XN24 b4 a4 y4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ minimum stage
XN34 y4 q3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ minimum stage
XP44 q4 b4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad={0.7*0.29} as={0.7*0.29} pd={2*(0.7+0.29)} ps={2*(0.7+0.29)} $ minimum stage
XN44 q4 q3 z4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ minimum stage
XN54 z4 b4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ minimum stage
Cwa4 a4 vss 1f $ wire
Cwb4 b4 vss 1f $ wire
Cwq4 q4 vss 1.5f $ wire
XP15 x5 q5 vreg vreg sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad={0.7*0.29} as={0.7*0.29} pd={2*(0.7+0.29)} ps={2*(0.7+0.29)} $ minimum stage
XP25 a5 q4 x5 vreg sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad={0.7*0.29} as={0.7*0.29} pd={2*(0.7+0.29)} ps={2*(0.7+0.29)} $ minimum stage
XN15 a5 q5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ minimum stage
XP35 b5 q4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad={0.7*0.29} as={0.7*0.29} pd={2*(0.7+0.29)} ps={2*(0.7+0.29)} $ minimum stage
XN25 b5 a5 y5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ minimum stage
XN35 y5 q4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ minimum stage
XP45 q5 b5 vreg vreg sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad={0.7*0.29} as={0.7*0.29} pd={2*(0.7+0.29)} ps={2*(0.7+0.29)} $ minimum stage
XN45 q5 q4 z5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ minimum stage
XN55 z5 b5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ minimum stage
Cwa5 a5 vss 1f $ wire
Cwb5 b5 vss 1f $ wire
Cwq5 q5 vss 1.5f $ wire

* output buffer
XPO1 dn q5 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} $ light load on q5
XNO1 dn q5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ light load on q5
XPO2 div dn vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ drives csl and the counter
XNO2 div dn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ drives csl and the counter
Cwdn dn vss 1f $ wire
.ends div32
