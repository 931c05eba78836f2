* Clock selection at half rate and ping-pong phase
.subckt csl half div refclk selpulse ph clkh vreg vss

* The flip-flops run on halfb, so they change state while half is low and each window spans one
* whole high phase of half, a tank period. A TSPC output floats once halfb falls, so a late q could be
* read as two different levels by two loads. Each flip-flop output here drives exactly one gate, and
* the window is formed from s2 and q3, two samples after div first meets halfb.

* half inverted for the flip-flops
XPHB halfb half vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} $ four flip-flop clocks, about 25 fF
XNHB halfb half vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)} $ four flip-flop clocks, about 25 fF
Cwhalfb halfb vss 3f $ wire

* first stage, samples div
XP11 x1 div vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ a settles within the low half of halfb when cold
XP21 a1 halfb x1 vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ half rate leaves a whole tank period, so half the full-rate size
XN11 a1 div vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ minimum
XP31 b1 halfb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ precharges b within a tank period
XN21 b1 a1 y1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ discharges b early in the high half
XN31 y1 halfb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad={0.75*0.29} as={0.75*0.29} pd={2*(0.75+0.29)} ps={2*(0.75+0.29)} $ discharges b early in the high half of halfb
XP41 q1 b1 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ q settles before halfb falls
XN41 q1 halfb z1 vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad={0.75*0.29} as={0.75*0.29} pd={2*(0.75+0.29)} ps={2*(0.75+0.29)} $ falling q
XN51 z1 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ falling q
Cwa1 a1 vss 1f $ wire
Cwb1 b1 vss 1f $ wire
Cwq1 q1 vss 1f $ wire
XPI1 s1 q1 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ drives the second stage input
XNI1 s1 q1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)} $ drives the second stage input
Cws1 s1 vss 1f $ wire

* second stage, resolves a marginal first sample
XP12 x2 s1 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ a settles within the low half of halfb when cold
XP22 a2 halfb x2 vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ half rate leaves a whole tank period, so half the full-rate size
XN12 a2 s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ minimum
XP32 b2 halfb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ precharges b within a tank period
XN22 b2 a2 y2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ discharges b early in the high half
XN32 y2 halfb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad={0.75*0.29} as={0.75*0.29} pd={2*(0.75+0.29)} ps={2*(0.75+0.29)} $ discharges b early in the high half of halfb
XP42 q2 b2 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ q settles before halfb falls
XN42 q2 halfb z2 vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad={0.75*0.29} as={0.75*0.29} pd={2*(0.75+0.29)} ps={2*(0.75+0.29)} $ falling q
XN52 z2 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ falling q
Cwa2 a2 vss 1f $ wire
Cwb2 b2 vss 1f $ wire
Cwq2 q2 vss 1f $ wire
XPI2 s2 q2 vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ fast rise of s2 opens the window early
XNI2 s2 q2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)} $ drives the third stage and the window gate
Cws2 s2 vss 1f $ wire

* third stage, one period later
XP13 x3 s2 vreg vreg sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)} $ light load on s2
XP23 a3 halfb x3 vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ light load on s2 and halfb
XN13 a3 s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ minimum
XP33 b3 halfb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ precharges b within a tank period
XN23 b3 a3 y3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ discharges b early in the high half
XN33 y3 halfb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad={0.75*0.29} as={0.75*0.29} pd={2*(0.75+0.29)} ps={2*(0.75+0.29)} $ discharges b early in the high half of halfb
XP43 q3 b3 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ q settles before halfb falls
XN43 q3 halfb z3 vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad={0.75*0.29} as={0.75*0.29} pd={2*(0.75+0.29)} ps={2*(0.75+0.29)} $ falling q
XN53 z3 b3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ falling q
Cwa3 a3 vss 1f $ wire
Cwb3 b3 vss 1f $ wire
Cwq3 q3 vss 1f $ wire

* windowb is low for the one period in which s2 is high and q3 is still high
XPW1 windowb s2 vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ window gate
XPW2 windowb q3 vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ window gate
XNW1 windowb s2 w1 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad={1.2*0.29} as={1.2*0.29} pd={2*(1.2+0.29)} ps={2*(1.2+0.29)} $ window gate, falls early in the period
XNW2 w1 q3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad={1.2*0.29} as={1.2*0.29} pd={2*(1.2+0.29)} ps={2*(1.2+0.29)} $ window gate, falls early in the period
Cww1 w1 vss 0.5f $ wire
Cwwindowb windowb vss 1f $ wire

* enable register
* en falls through the short path (one nfet stack), so the next half pulse is never passed. Its
* slower rise only has to come early enough for a full pulse before half rises.
XP14 x4 windowb vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} $ a4 must rise in the short time left after windowb falls
XP24 a4 halfb x4 vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} $ a4 must rise in the short time left after windowb falls
XN14 a4 windowb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)} $ fast fall of a at the end of the window
XP34 b4 halfb vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ precharges b within half a period
XN24 b4 a4 y4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ b4 falls soon after halfb rises, so en is high before half rises
XN34 y4 halfb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ b4 falls soon after halfb rises, so en is high before half rises
XP44 en b4 vreg vreg sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)} $ en must rise before half does, about a tank period after halfb rises
XN44 en halfb z4 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad={1.2*0.29} as={1.2*0.29} pd={2*(1.2+0.29)} ps={2*(1.2+0.29)} $ en falls quickly, before half rises again
XN54 z4 b4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad={1.2*0.29} as={1.2*0.29} pd={2*(1.2+0.29)} ps={2*(1.2+0.29)} $ en falls quickly, before half rises again
Cwa4 a4 vss 1f $ wire
Cwb4 b4 vss 1f $ wire
Cwen en vss 1f $ wire

* selpulse = half and en, falling with half
XPG1 gate half vreg vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)} $ the sampling edge, lifts the output stage's 46 um of gate
XPG2 gate en vreg vreg sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)} $ holds gate high outside the window
XNG1 gate half g1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} $ half device next to the output
XNG2 g1 en vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)} $ enable device, on well before half rises
XPS selpulse gate vreg vreg sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad={36*0.29} as={36*0.29} pd={2*(36+0.29)} ps={2*(36+0.29)} $ reaches the rail within a quarter period into the sampler and 20 fF of wire
XNS selpulse gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ the sampling edge
Cwg1 g1 vss 0.5f $ wire
Cwgate gate vss 3f $ wire

* ping-pong phase, toggled on the falling edge of refclk
XPR rb refclk vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ refclk inverter
XNR rb refclk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)} $ refclk inverter
Cwrb rb vss 1f $ wire
* regular-threshold devices hold the dynamic nodes for 5 ns at 125 C
XP1T xt tq vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ 100 MHz toggle
XP2T at rb xt vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ 100 MHz toggle
XN1T at tq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)} $ 100 MHz toggle
XP3T bt rb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ 100 MHz toggle
XN2T bt at yt vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)} $ 100 MHz toggle
XN3T yt rb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)} $ 100 MHz toggle
XP4T tq bt vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ 100 MHz toggle
XN4T tq rb zt vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)} $ 100 MHz toggle
XN5T zt bt vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)} $ 100 MHz toggle
Cwat at vss 1f $ wire
Cwbt bt vss 1f $ wire
Cwtq tq vss 1f $ wire
XPH1 phb tq vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ buffer
XNH1 phb tq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)} $ buffer
XPH2 ph phb vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ drives the sampler phase input, 10 fF
XNH2 ph phb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ drives the sampler phase input, 10 fF
XPH3 clkh phb vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ drives the logic clock, 20 fF
XNH3 clkh phb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)} $ drives the logic clock, 20 fF
Cwphb phb vss 1.5f $ wire
.ends csl
