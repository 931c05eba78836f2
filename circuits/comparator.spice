* StrongARM comparator behind level-shifting followers, NAND SR latch, 4-bit offset trim
.subckt comparator inp inn clk trim0 trim1 trim2 trim3 out vreg vss

* clock buffer
XCK1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the logic clock
XCK2 clkb clk vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for equal edges
XCK3 clki clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the tail and four reset gates
XCK4 clki clkb vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for equal edges

* trim bit complements
XTN0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum size
XTP0 trimb0 trim0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, twice the nfet
XTN1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTN0
XTP1 trimb1 trim1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTP0
XTN2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTN0
XTP2 trimb2 trim2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTP0
XTN3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XTN0
XTP3 trimb3 trim3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XTP0

* level-shifting followers
* The StrongARM pair starves below about 0.55 V, so both inputs are shifted up by a
* follower whose current falls as its output nears vreg, which keeps the top of the range.
XFP vss inp fp fp sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ weak inversion, shift about 0.4 V at the bottom of the range
XFN vss inn fn fn sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches XFP
XRP vreg fp vss sky130_fd_pr__res_xhigh_po w=0.69 l=20.7 $ 60 kohm, 10 uA at the bottom of the range, recovers from kickback within a reset phase
XRN vreg fn vss sky130_fd_pr__res_xhigh_po w=0.69 l=20.7 $ matches XRP
XCP fp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF, absorbs the kickback of the latch pair
XCN fn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ matches XCP

* trim segments, steered between the followers
* Bit i places 2^i units on the inp follower when set and on the inn follower when clear.
* Segments are built from equal 0.42 um units, because wider devices gave less than their
* share of threshold shift (narrow-width effect).
* One unit always sits on the inn side, so code 8 is balanced and each code above 8 raises
* the threshold (inp - inn) by one step.
XSP0a segp0 inp fp fp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit device, equal widths keep the binary weights
XWP0 segp0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its segment
XSN0a segn0 inn fn fn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSP0
XWN0 segn0 trimb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its segment
XSP1a segp1 inp fp fp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 1 of 2
XSP1b segp1 inp fp fp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 2 of 2
XWP1 segp1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ scaled with its segment
XSN1a segn1 inn fn fn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSP1
XSN1b segn1 inn fn fn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSP1
XWN1 segn1 trimb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ scaled with its segment
XSP2a segp2 inp fp fp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 1 of 4
XSP2b segp2 inp fp fp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 2 of 4
XSP2c segp2 inp fp fp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 3 of 4
XSP2d segp2 inp fp fp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 4 of 4
XWP2 segp2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ scaled with its segment
XSN2a segn2 inn fn fn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSP2
XSN2b segn2 inn fn fn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSP2
XSN2c segn2 inn fn fn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSP2
XSN2d segn2 inn fn fn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSP2
XWN2 segn2 trimb2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ scaled with its segment
XSP3a segp3 inp fp fp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 1 of 8
XSP3b segp3 inp fp fp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 2 of 8
XSP3c segp3 inp fp fp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 3 of 8
XSP3d segp3 inp fp fp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 4 of 8
XSP3e segp3 inp fp fp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 5 of 8
XSP3f segp3 inp fp fp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 6 of 8
XSP3g segp3 inp fp fp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 7 of 8
XSP3h segp3 inp fp fp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 8 of 8
XWP3 segp3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ scaled with its segment
XSN3a segn3 inn fn fn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSP3
XSN3b segn3 inn fn fn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSP3
XSN3c segn3 inn fn fn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSP3
XSN3d segn3 inn fn fn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSP3
XSN3e segn3 inn fn fn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSP3
XSN3f segn3 inn fn fn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSP3
XSN3g segn3 inn fn fn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSP3
XSN3h segn3 inn fn fn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSP3
XWN3 segn3 trimb3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ scaled with its segment
XSCa segc inn fn fn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ centring unit
XWC segc vreg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, matches the segment switches

* StrongARM latch, evaluates while clk is high
XTAIL tail clki vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, limits the tail current so the pair integrates before the latch fires
XIP dp fp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long enough for matching
XIN dn fn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XIP
XLNP xa xb dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
XLNN xb xa dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XLNP
XLPP xa xb vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
XLPN xb xa vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XLPP
XRSA xa clki vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
XRSB xb clki vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
XRSP dp clki vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, clears the last decision
XRSN dn clki vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, clears the last decision

* latch output buffers
* The SR latch's gate load depends on its state, which gave 5 mV of hysteresis when it sat
* directly on xa and xb. Two inverters a side give the latch nodes a state-free load.
XAN1 ya xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on xa
XAP1 ya xa vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XBN1 yb xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XAN1
XBP1 yb xb vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XAP1
XAN2 za ya vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one NAND input
XAP2 za ya vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XBN2 zb yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XAN2
XBP2 zb yb vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XAP2

* NAND SR latch, za low sets q
XQP1 q za vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
XQP2 q qb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
XQN1 q za qn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, same strength as the pull-up
XQN2 qn qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XRP1 qb zb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XQP1
XRP2 qb q vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XQP2
XRN1 qb zb bn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XQN1
XRN2 bn q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XQN2

* output inverter and its dummy
XON out qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a high-impedance input and wire
XOP out qb vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges
XDN dummy q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balances the load on q and qb
XDP dummy q vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XOP

Cw1 clkb vss 1f $ wire
Cw2 clki vss 3f $ wire
Cw3 fp vss 2f $ wire
Cw4 fn vss 2f $ wire
Cw5 tail vss 1f $ wire
Cw6 dp vss 1f $ wire
Cw7 dn vss 1f $ wire
Cw8 xa vss 2f $ wire
Cw9 xb vss 2f $ wire
Cw10 q vss 1f $ wire
Cw11 qb vss 1f $ wire
Cw12 dummy vss 0.5f $ wire
Cw25 ya vss 0.5f $ wire
Cw26 yb vss 0.5f $ wire
Cw27 za vss 1f $ wire
Cw28 zb vss 1f $ wire
Cw13 trimb0 vss 1f $ wire
Cw14 trimb1 vss 1f $ wire
Cw15 trimb2 vss 1f $ wire
Cw16 trimb3 vss 1f $ wire
Cw17 segp0 vss 0.5f $ wire
Cw18 segn0 vss 0.5f $ wire
Cw19 segp1 vss 0.5f $ wire
Cw20 segn1 vss 0.5f $ wire
Cw21 segp2 vss 0.5f $ wire
Cw22 segn2 vss 0.5f $ wire
Cw23 segp3 vss 0.5f $ wire
Cw24 segn3 vss 0.5f $ wire

.ends comparator
