* Digitally controlled delay: starved discharge of a switched MOS-capacitor bank
.subckt dtc in out d0 d1 d2 d3 d4 d5 nbias vreg vss

* threshold-referenced current
* The loop holds the Vsg of XMREF1, a copy of the trip device XMR1P at the same
* current, across XRREF. The ramp current and the swing to the trip then follow
* the same threshold over process and temperature, and the delay per code goes
* with R times C. XMBIAS pulls fb low while no current flows, so the loop has no
* state at zero current.
XRREF vreg sref vss sky130_fd_pr__res_high_po w=0.69 l=89 $ about 42 kohm, high_po for its low temperature coefficient
XMREF1 fb sref vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XMR1P
XMREF2 nref fb sref sref sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ own well and wide, so it still regulates with sref near 0.88 V at ss -40 C
XMBIAS fb nlocal vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias diode, 10 uA, as in XMR1S
XMND nref nref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt leaves XMREF2 its drain headroom at ss -40 C
Cw20 sref vss 5f $ wire, resistor
Cw21 fb vss 1f $ wire
Cw22 nref vss 2f $ wire

* local copy of nbias
* The trip sink's drain swings by 0.5 V every cycle. Its gate and XMBIAS's sit
* behind their own filter, so the kick stays off nbias, which other blocks share.
XRNL nbias nlocal vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5 $ about 100 kohm
XCNL nlocal vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, 20 ns with the resistor
Cw23 nlocal vss 1f $ wire

* precharge and starved discharge
XMPRE ramp in vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ refills the full bank within the low half of the reference
XMSW ramp in tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide enough never to limit the mirrored current
XMCS tail ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=55 l=0.5 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ 55 times XMND's w/l, sets the delay per code
* The tail node kicks the mirror gate by about 15 mV at each edge, so the gate is
* held on its own capacitor behind a resistor to keep the kick off nref.
XRNB nref ngate vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.5 $ about 100 kohm
XCNB ngate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 800 fF, 80 ns with the resistor
* Without a fixed load the ramp at low codes fell within the input edge, and the
* first codes added under 1 ps each at ff -40 C.
XCF vss ramp vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 m=32 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 32 units, slows the code 0 ramp below the input edge
Cw1 ramp vss 3f $ wire
Cw2 tail vss 2f $ wire

* binary bank, nfet gate units behind pfet switches
* MOS units follow the oxide and the threshold that set the trip. The 1 um MIM
* units they replace spread by 1.75 times between the capacitor corners.
XC0 vss bank0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 m=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ one unit, about 2.5 fF of oxide
XC1 vss bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 m=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ two units
XC2 vss bank2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 m=4 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ four units
XC3 vss bank3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 m=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ eight units
XC4 vss bank4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 m=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 16 units
XC5 vss bank5 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 m=32 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 32 units
XMS0 bank0 sel0 ramp vreg sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low threshold keeps the switch on as the ramp falls; scales with its capacitor
XMS1 bank1 sel1 ramp vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scales with its capacitor
XMS2 bank2 sel2 ramp vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scales with its capacitor
XMS3 bank3 sel3 ramp vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scales with its capacitor
XMS4 bank4 sel4 ramp vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scales with its capacitor
XMS5 bank5 sel5 ramp vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ scales with its capacitor
* An off unit is held at vss. Left floating, it charged through its switch's
* leakage at ff 125 C, and the MSB step then depended on the codes before it.
XMH0 bank0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, long to cut its own leakage
XMH1 bank1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMH0
XMH2 bank2 sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMH0
XMH3 bank3 sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMH0
XMH4 bank4 sel4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMH0
XMH5 bank5 sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMH0
Cw3 bank0 vss 0.2f $ wire, grows with the unit count
Cw4 bank1 vss 0.4f $ wire, grows with the unit count
Cw5 bank2 vss 0.8f $ wire, grows with the unit count
Cw6 bank3 vss 1.6f $ wire, grows with the unit count
Cw7 bank4 vss 3.2f $ wire, grows with the unit count
Cw8 bank5 vss 6.4f $ wire, grows with the unit count

* code inverters, pfet switch on when its bit is high
* An on switch's channel couples its gate to the ramp. Each pull-down is as
* wide as its switch, so that every gate is held equally and the bank stays
* binary; a minimum pull-down let the MSB gate follow the ramp and lose a unit.
XMI0P sel0 d0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMI0N sel0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the switch gate at 0 while the ramp pulls on it
XMI1P sel1 d1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMI1N sel1 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as wide as its switch
XMI2P sel2 d2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMI2N sel2 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as its switch
XMI3P sel3 d3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMI3N sel3 d3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as wide as its switch
XMI4P sel4 d4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMI4N sel4 d4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as wide as its switch
XMI5P sel5 d5 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMI5N sel5 d5 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as wide as its switch
Cw9 sel0 vss 1f $ wire
Cw10 sel1 vss 1f $ wire
Cw11 sel2 vss 1f $ wire
Cw12 sel3 vss 1f $ wire
Cw13 sel4 vss 1f $ wire
Cw14 sel5 vss 1f $ wire

* restoring chain
* The first stage is a low-threshold pfet against a 10 uA sink, so it trips
* about one pfet threshold below vreg, and the swing does not follow vreg.
* XMREF1 copies this stage's threshold into the ramp current.
XMR1P sharp ramp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ trips near its threshold, then pulls up hard
XMR1N sharp ramp sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets sharp while the ramp is high
* With a 3 uA sink the output gave no edge after the first one at ff 125 C, so
* the sink is a whole bias diode.
XMR1S sink nlocal vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias diode, 10 uA, as in XMBIAS
Cw17 sink vss 1f $ wire
XMR2P sharpb sharp vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on sharp
XMR2N sharpb sharp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low trip point, and its fall sets the output rise
XMR3P out sharpb vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the injector input
XMR3N out sharpb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only the rising edge is timed
Cw15 sharp vss 1f $ wire
Cw16 sharpb vss 1f $ wire
.ends dtc
