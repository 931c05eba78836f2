* Unity-gain buffer, two five-transistor OTAs with complementary inputs on one output
.subckt ota in out nbias vreg vss

* tail bias from nbias
XMB pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the unit nbias device, 5 uA
XMD pgate pgate vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=10.58 ps=10.58 $ diode for the tail mirror
XMT tail pgate vreg vreg sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four diodes, 20 uA nominal, low saturation voltage

* input pair, wells on the tail
XM1 mirror in tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide lvt in weak inversion for headroom at the top of the range
XM2 out out tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches XM1

* mirror load
XM3 mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt and short, keeps the pair saturated at the bottom of the range at ss 125 C, same gate area as 2/1 for the mirror pole
XM4 out mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM3

* NMOS-input half for the top of the range
* At ss -40 C the PMOS pair needs more than the 0.4 V left above vcm + 0.32 V and its tail
* starves there. This pair takes over at the top and is off at the bottom.
XNT ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit nbias device, 10 uA
XN1 nmirror in ntail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt in weak inversion, works from about vcm at ss -40 C
XN2 out out ntail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XN1
XP3 nmirror nmirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small for a fast mirror pole
XP4 out nmirror vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XP3

Cw1 pgate vss 2f $ wire
Cw2 tail vss 3f $ wire
Cw3 mirror vss 2f $ wire
Cw4 ntail vss 2f $ wire
Cw5 nmirror vss 2f $ wire

.ends ota
