* Divide-by-32, five TSPC toggle stages
.subckt div32 ck div vreg vss

* first stage, good to 4.0 GHz at ss -40 C 1.45 V from a 30 ps clock
XP11 x1 q1 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ wide pull-up stack, a must rise within half a cycle
XP21 a1 ck x1 vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ wide pull-up stack, a must rise within half a cycle
XN11 a1 q1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ wide pull-up stack, a must rise within half a cycle
XP31 b1 ck vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ precharge and evaluate
XN21 b1 a1 y1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)} $ precharge and evaluate
XN31 y1 ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)} $ precharge and evaluate
XP41 q1 b1 vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ drives stage 2 clock
XN41 q1 ck z1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)} $ drives stage 2 clock
XN51 z1 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)} $ drives stage 2 clock
Cwa1 a1 vss 1f $ wire
Cwb1 b1 vss 1f $ wire
Cwq1 q1 vss 1.5f $ wire

* second stage at half rate
XP12 x2 q2 vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ half-rate stage
XP22 a2 q1 x2 vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ half-rate stage
XN12 a2 q2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)} $ half-rate stage
XP32 b2 q1 vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ half-rate stage
XN22 b2 a2 y2 vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad={0.75*0.29} as={0.75*0.29} pd={2*(0.75+0.29)} ps={2*(0.75+0.29)} $ half-rate stage
XN32 y2 q1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad={0.75*0.29} as={0.75*0.29} pd={2*(0.75+0.29)} ps={2*(0.75+0.29)} $ half-rate stage
XP42 q2 b2 vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)} $ half-rate stage
XN42 q2 q1 z2 vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad={0.75*0.29} as={0.75*0.29} pd={2*(0.75+0.29)} ps={2*(0.75+0.29)} $ half-rate stage
XN52 z2 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad={0.75*0.29} as={0.75*0.29} pd={2*(0.75+0.29)} ps={2*(0.75+0.29)} $ half-rate stage
Cwa2 a2 vss 1f $ wire
Cwb2 b2 vss 1f $ wire
Cwq2 q2 vss 1.5f $ wire

* stages 3 to 5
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
