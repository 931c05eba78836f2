* LC oscillator core for the 3.2 GHz tank
.subckt vco p n vctrl band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 vcm nbias vreg vss

* tail source
* The coil's loss is fixed, so the tank swing falls with frequency. The tail therefore
* grows by one segment per coarse capacitor that is switched in, which holds the
* differential peak near 0.8 V from the lowest band to the highest.
* The bias filter is high_po, not xhigh_po. The xhigh_po model's resistance turns negative far
* outside its range, and with every coarse bit switched in the operating point settled there
* (nbf at 1.3 kV), which drew 1.1 mA of extra tail current in band 0.
XRnbias nbias nbf vss sky130_fd_pr__res_high_po w=0.35 l=18.5 $ 20 kohm, with the tail gates filters bias noise above 1 MHz
XMtail tail nbf vss vss sky130_fd_pr__nfet_01v8 w=456 l=1 ad=132.24 as=132.24 pd=912.58 ps=912.58 $ 2.7 mA in the top band for 0.8 V at vcm in band 8, l=1 as the bias diode
Cwtail tail vss 3f $ wire
Cwnbf nbf vss 2f $ wire

* cross-coupled pair
XMp p n tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ starts the tank within 5 ns in every band
XMn n p tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matches XMp
Cwp p vss 3f $ wire
Cwn n vss 3f $ wire

* fixed tank capacitance
XCfix p n sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3 $ 0.76 pF leaves room for the tank buffer and injector and centres the coverage between the slow and fast corners

* varactors
* The wells sit on vctrl. Half the varactors have their gates biased at
* vcm + 0.64 (vreg - vcm) and half at vcm + 0.11 (vreg - vcm), 0.4 V apart, so their
* steep regions overlap and the gain at typical stays within 0.78 to 1.01 of its value
* at vcm over vcm +/- 0.32 V.
* Raising vctrl lowers the capacitance, so the frequency rises with vctrl.
XCvpa p gate_pa sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.40 pF coupling, about three times the varactor
XVpa gate_pa vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.3 vm=23 $ 55 MHz span at typical, narrow fingers keep the gate loss low
XRgpa gate_pa vvar_high vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm, far above the coupling reactance
Cwgpa gate_pa vss 2f $ wire
XCvna n gate_na sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.40 pF coupling, about three times the varactor
XVna gate_na vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.3 vm=23 $ 55 MHz span at typical, narrow fingers keep the gate loss low
XRgna gate_na vvar_high vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm, far above the coupling reactance
Cwgna gate_na vss 2f $ wire
XCvpb p gate_pb sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.40 pF coupling, about three times the varactor
XVpb gate_pb vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.3 vm=23 $ 55 MHz span at typical, narrow fingers keep the gate loss low
XRgpb gate_pb vvar_low vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm, far above the coupling reactance
Cwgpb gate_pb vss 2f $ wire
XCvnb n gate_nb sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.40 pF coupling, about three times the varactor
XVnb gate_nb vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.3 vm=23 $ 55 MHz span at typical, narrow fingers keep the gate loss low
XRgnb gate_nb vvar_low vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm, far above the coupling reactance
Cwgnb gate_nb vss 2f $ wire
XRtop vreg vvar_high vss sky130_fd_pr__res_xhigh_po w=0.35 l=229 $ 1.55 Mohm
XRmiddle vvar_high vvar_low vss sky130_fd_pr__res_xhigh_po w=0.35 l=338 $ 2.3 Mohm
XRbottom vvar_low vcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=68 $ 0.46 Mohm, 0.17 uA through the divider
Cwvvar_high vvar_high vss 2f $ wire
Cwvvar_low vvar_low vss 2f $ wire
Cwvctrl vctrl vss 2f $ wire

* Switched capacitors
* Each bit puts a capacitor pair across the tank through an nfet switch. Code 0 turns
* every switch on, which is the lowest frequency. The switch gate is the inverted bit,
* and a second inverter restores the bit to bias the floating plates: at 0 V under an
* on switch, at vreg under an off one so the junctions stay reverse biased.
* The coarse unit is 63 fF a side (34 MHz at 3.2 GHz), the trim unit 2.9 fF (1.5 MHz).
* Bits 1 to 3 are drawn 1, 1.5 and 2.5% under their binary weight. Their switch junctions grow
* with the bit but the plate wire does not, so at full size each larger bit switched more than
* its weight, and the MSB step took 2.6 MHz from the overlap at the band 7 to 8 transition.
* Switch width scales with the capacitance, 16 um for the coarse unit for a bank Q
* above 30, 0.5 um for the trim unit. The trim plates must stay on short wires,
* because their wire capacitance in series with the off switch takes from every step.

* coarse bit 0, 1 unit
XMband0_in band_gate0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMband0_ip band_gate0 band0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMband0_bn band_bias0 band_gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMband0_bp band_bias0 band_gate0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XCband0_p p band_p0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ coarse unit
XCband0_n n band_n0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ coarse unit
XMband0 band_p0 band_gate0 band_n0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ scales with the capacitor
XRband0_p band_p0 band_bias0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm plate bias
XRband0_n band_n0 band_bias0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm plate bias
XMtail0 tail tail_gate0 vss vss sky130_fd_pr__nfet_01v8 w=17.4 l=1 ad=5.046 as=5.046 pd=35.38 ps=35.38 $ 0.1 mA
XMtail0_on nbf band_gate0 tail_gate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the bias, no current
XMtail0_off tail_gate0 band_bias0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ grounds the segment gate
Cwband0_t tail_gate0 vss 2f $ wire
Cwband0_p band_p0 vss 2f $ wire
Cwband0_n band_n0 vss 2f $ wire
Cwband0_g band_gate0 vss 2f $ wire
Cwband0_b band_bias0 vss 2f $ wire

* coarse bit 1, 2 units
XMband1_in band_gate1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMband1_ip band_gate1 band1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMband1_bn band_bias1 band_gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMband1_bp band_bias1 band_gate1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XCband1_p p band_p1 sky130_fd_pr__cap_mim_m3_1 w=5.47 l=5.47 m=2 $ 2 units, drawn under weight
XCband1_n n band_n1 sky130_fd_pr__cap_mim_m3_1 w=5.47 l=5.47 m=2 $ 2 units, drawn under weight
XMband1 band_p1 band_gate1 band_n1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ scales with the capacitor
XRband1_p band_p1 band_bias1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm plate bias
XRband1_n band_n1 band_bias1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm plate bias
XMtail1 tail tail_gate1 vss vss sky130_fd_pr__nfet_01v8 w=34.8 l=1 ad=10.092 as=10.092 pd=70.18 ps=70.18 $ 0.2 mA
XMtail1_on nbf band_gate1 tail_gate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the bias, no current
XMtail1_off tail_gate1 band_bias1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ grounds the segment gate
Cwband1_t tail_gate1 vss 2f $ wire
Cwband1_p band_p1 vss 2f $ wire
Cwband1_n band_n1 vss 2f $ wire
Cwband1_g band_gate1 vss 2f $ wire
Cwband1_b band_bias1 vss 2f $ wire

* coarse bit 2, 4 units
XMband2_in band_gate2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMband2_ip band_gate2 band2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMband2_bn band_bias2 band_gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMband2_bp band_bias2 band_gate2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XCband2_p p band_p2 sky130_fd_pr__cap_mim_m3_1 w=5.46 l=5.46 m=4 $ 4 units, drawn under weight
XCband2_n n band_n2 sky130_fd_pr__cap_mim_m3_1 w=5.46 l=5.46 m=4 $ 4 units, drawn under weight
XMband2 band_p2 band_gate2 band_n2 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ scales with the capacitor
XRband2_p band_p2 band_bias2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm plate bias
XRband2_n band_n2 band_bias2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm plate bias
XMtail2 tail tail_gate2 vss vss sky130_fd_pr__nfet_01v8 w=69.6 l=1 ad=20.184 as=20.184 pd=139.78 ps=139.78 $ 0.4 mA
XMtail2_on nbf band_gate2 tail_gate2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the bias, no current
XMtail2_off tail_gate2 band_bias2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ grounds the segment gate
Cwband2_t tail_gate2 vss 2f $ wire
Cwband2_p band_p2 vss 2f $ wire
Cwband2_n band_n2 vss 2f $ wire
Cwband2_g band_gate2 vss 2f $ wire
Cwband2_b band_bias2 vss 2f $ wire

* coarse bit 3, 8 units
XMband3_in band_gate3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMband3_ip band_gate3 band3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMband3_bn band_bias3 band_gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMband3_bp band_bias3 band_gate3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XCband3_p p band_p3 sky130_fd_pr__cap_mim_m3_1 w=5.43 l=5.43 m=8 $ 8 units, drawn under weight
XCband3_n n band_n3 sky130_fd_pr__cap_mim_m3_1 w=5.43 l=5.43 m=8 $ 8 units, drawn under weight
XMband3 band_p3 band_gate3 band_n3 vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ scales with the capacitor
XRband3_p band_p3 band_bias3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm plate bias
XRband3_n band_n3 band_bias3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm plate bias
XMtail3 tail tail_gate3 vss vss sky130_fd_pr__nfet_01v8 w=139.2 l=1 ad=40.368 as=40.368 pd=278.98 ps=278.98 $ 0.8 mA
XMtail3_on nbf band_gate3 tail_gate3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the bias, no current
XMtail3_off tail_gate3 band_bias3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ grounds the segment gate
Cwband3_t tail_gate3 vss 2f $ wire
Cwband3_p band_p3 vss 2f $ wire
Cwband3_n band_n3 vss 2f $ wire
Cwband3_g band_gate3 vss 2f $ wire
Cwband3_b band_bias3 vss 2f $ wire

* trim bit 0, 1 unit
XMtrim0_in trim_gate0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMtrim0_ip trim_gate0 trim0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMtrim0_bn trim_bias0 trim_gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMtrim0_bp trim_bias0 trim_gate0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XCtrim0_p p trim_p0 sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06 $ trim unit
XCtrim0_n n trim_n0 sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06 $ trim unit
XMtrim0 trim_p0 trim_gate0 trim_n0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ scales with the capacitor
XRtrim0_p trim_p0 trim_bias0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm plate bias
XRtrim0_n trim_n0 trim_bias0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm plate bias
Cwtrim0_p trim_p0 vss 0.5f $ wire
Cwtrim0_n trim_n0 vss 0.5f $ wire
Cwtrim0_g trim_gate0 vss 2f $ wire
Cwtrim0_b trim_bias0 vss 2f $ wire

* trim bit 1, 2 units
XMtrim1_in trim_gate1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMtrim1_ip trim_gate1 trim1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMtrim1_bn trim_bias1 trim_gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMtrim1_bp trim_bias1 trim_gate1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XCtrim1_p p trim_p1 sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06 m=2 $ 2 trim units
XCtrim1_n n trim_n1 sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06 m=2 $ 2 trim units
XMtrim1 trim_p1 trim_gate1 trim_n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scales with the capacitor
XRtrim1_p trim_p1 trim_bias1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm plate bias
XRtrim1_n trim_n1 trim_bias1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm plate bias
Cwtrim1_p trim_p1 vss 0.5f $ wire
Cwtrim1_n trim_n1 vss 0.5f $ wire
Cwtrim1_g trim_gate1 vss 2f $ wire
Cwtrim1_b trim_bias1 vss 2f $ wire

* trim bit 2, 4 units
XMtrim2_in trim_gate2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMtrim2_ip trim_gate2 trim2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMtrim2_bn trim_bias2 trim_gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMtrim2_bp trim_bias2 trim_gate2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XCtrim2_p p trim_p2 sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06 m=4 $ 4 trim units
XCtrim2_n n trim_n2 sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06 m=4 $ 4 trim units
XMtrim2 trim_p2 trim_gate2 trim_n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scales with the capacitor
XRtrim2_p trim_p2 trim_bias2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm plate bias
XRtrim2_n trim_n2 trim_bias2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm plate bias
Cwtrim2_p trim_p2 vss 0.5f $ wire
Cwtrim2_n trim_n2 vss 0.5f $ wire
Cwtrim2_g trim_gate2 vss 2f $ wire
Cwtrim2_b trim_bias2 vss 2f $ wire

* trim bit 3, 8 units
XMtrim3_in trim_gate3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMtrim3_ip trim_gate3 trim3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMtrim3_bn trim_bias3 trim_gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMtrim3_bp trim_bias3 trim_gate3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XCtrim3_p p trim_p3 sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06 m=8 $ 8 trim units
XCtrim3_n n trim_n3 sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06 m=8 $ 8 trim units
XMtrim3 trim_p3 trim_gate3 trim_n3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scales with the capacitor
XRtrim3_p trim_p3 trim_bias3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm plate bias
XRtrim3_n trim_n3 trim_bias3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm plate bias
Cwtrim3_p trim_p3 vss 0.5f $ wire
Cwtrim3_n trim_n3 vss 0.5f $ wire
Cwtrim3_g trim_gate3 vss 2f $ wire
Cwtrim3_b trim_bias3 vss 2f $ wire

* trim bit 4, 16 units
XMtrim4_in trim_gate4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMtrim4_ip trim_gate4 trim4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XMtrim4_bn trim_bias4 trim_gate4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, static
XMtrim4_bp trim_bias4 trim_gate4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XCtrim4_p p trim_p4 sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06 m=16 $ 16 trim units
XCtrim4_n n trim_n4 sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06 m=16 $ 16 trim units
XMtrim4 trim_p4 trim_gate4 trim_n4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scales with the capacitor
XRtrim4_p trim_p4 trim_bias4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm plate bias
XRtrim4_n trim_n4 trim_bias4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=14.8 $ 100 kohm plate bias
Cwtrim4_p trim_p4 vss 0.5f $ wire
Cwtrim4_n trim_n4 vss 0.5f $ wire
Cwtrim4_g trim_gate4 vss 2f $ wire
Cwtrim4_b trim_bias4 vss 2f $ wire

.ends vco
