* Five-transistor OTA as a unity-gain buffer, PMOS input
.subckt ota in out nbias vreg vss

* tail bias from nbias
XMB pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the unit nbias device, 5 uA
XMD pgate pgate vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=10.58 ps=10.58 $ diode for the tail mirror
XMT tail pgate vreg vreg sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four diodes, 20 uA nominal, low saturation voltage

* input pair, wells on the tail
XM1 mirror in tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide lvt in weak inversion for headroom at the top of the range
XM2 out out tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches XM1

* mirror load
XM3 mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the pair saturated at the bottom of the range, small for a fast mirror pole
XM4 out mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM3

Cw1 pgate vss 2f $ wire
Cw2 tail vss 3f $ wire
Cw3 mirror vss 2f $ wire

.ends ota
