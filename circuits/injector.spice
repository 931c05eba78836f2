* Tank short pulse on trig's rising edge, and the calibration pulse
.subckt injector trig en p n calpulse vreg vss

* input sharpening
XMI1P t1 trig vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small load on the DTC output
XMI1N t1 trig vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of MI1P
XMI2P t2 t1 vreg vreg sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ drives the enable gate
XMI2N t2 t1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half of MI2P
Cwt1 t1 vss 1f $ wire
Cwt2 t2 vss 2f $ wire

* enable gate
XMEP1 x3 t2 vreg vreg sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ untimed edge
XMEP2 x3 en vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en low holds x3 high
XMEN1 x3 t2 xe vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ fall of x3 starts the pulse, drives both edge drivers
XMEN2 xe en vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ as MEN1
Cwxe xe vss 1f $ wire
Cwx3 x3 vss 2f $ wire

* fast edge
XMFP fast x3 vreg vreg sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ rise of fast into the segment pull-downs
XMFN fast x3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ untimed edge
Cwfast fast vss 4f $ wire

* late edge
XMZP z x3 vreg vreg sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ sets the pulse width
XMZN z x3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ untimed edge
XMLP late z vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ untimed edge
XMLN late z vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ sets the pulse width
XMRP rest z vreg vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ untimed edge
XMRN rest z vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ turns the restoring pfets on just after late lets go
Cwrest rest vss 4f $ wire
Cwz z vss 2f $ wire
Cwlate late vss 4f $ wire

* switch segments
XMA1 g1 fast vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate between pulses
XMB1 g1 rest vreg vreg sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ restores the gate in about 25 ps
XMN1 g1 fast h1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulls the gate down in about 20 ps
XMM1 h1 late vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ regular threshold, lets go early in the fall of late
XMS1 p g1 n vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twelve segments give a strength near 0.35
Cwh1 h1 vss 0.5f $ wire
Cwg1 g1 vss 1.5f $ wire
XMA2 g2 fast vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate between pulses
XMB2 g2 rest vreg vreg sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ restores the gate in about 25 ps
XMN2 g2 fast h2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulls the gate down in about 20 ps
XMM2 h2 late vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ regular threshold, lets go early in the fall of late
XMS2 p g2 n vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twelve segments give a strength near 0.35
Cwh2 h2 vss 0.5f $ wire
Cwg2 g2 vss 1.5f $ wire
XMA3 g3 fast vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate between pulses
XMB3 g3 rest vreg vreg sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ restores the gate in about 25 ps
XMN3 g3 fast h3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulls the gate down in about 20 ps
XMM3 h3 late vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ regular threshold, lets go early in the fall of late
XMS3 p g3 n vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twelve segments give a strength near 0.35
Cwh3 h3 vss 0.5f $ wire
Cwg3 g3 vss 1.5f $ wire
XMA4 g4 fast vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate between pulses
XMB4 g4 rest vreg vreg sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ restores the gate in about 25 ps
XMN4 g4 fast h4 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulls the gate down in about 20 ps
XMM4 h4 late vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ regular threshold, lets go early in the fall of late
XMS4 p g4 n vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twelve segments give a strength near 0.35
Cwh4 h4 vss 0.5f $ wire
Cwg4 g4 vss 1.5f $ wire
XMA5 g5 fast vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate between pulses
XMB5 g5 rest vreg vreg sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ restores the gate in about 25 ps
XMN5 g5 fast h5 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulls the gate down in about 20 ps
XMM5 h5 late vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ regular threshold, lets go early in the fall of late
XMS5 p g5 n vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twelve segments give a strength near 0.35
Cwh5 h5 vss 0.5f $ wire
Cwg5 g5 vss 1.5f $ wire
XMA6 g6 fast vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate between pulses
XMB6 g6 rest vreg vreg sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ restores the gate in about 25 ps
XMN6 g6 fast h6 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulls the gate down in about 20 ps
XMM6 h6 late vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ regular threshold, lets go early in the fall of late
XMS6 p g6 n vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twelve segments give a strength near 0.35
Cwh6 h6 vss 0.5f $ wire
Cwg6 g6 vss 1.5f $ wire
XMA7 g7 fast vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate between pulses
XMB7 g7 rest vreg vreg sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ restores the gate in about 25 ps
XMN7 g7 fast h7 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulls the gate down in about 20 ps
XMM7 h7 late vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ regular threshold, lets go early in the fall of late
XMS7 p g7 n vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twelve segments give a strength near 0.35
Cwh7 h7 vss 0.5f $ wire
Cwg7 g7 vss 1.5f $ wire
XMA8 g8 fast vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate between pulses
XMB8 g8 rest vreg vreg sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ restores the gate in about 25 ps
XMN8 g8 fast h8 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulls the gate down in about 20 ps
XMM8 h8 late vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ regular threshold, lets go early in the fall of late
XMS8 p g8 n vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twelve segments give a strength near 0.35
Cwh8 h8 vss 0.5f $ wire
Cwg8 g8 vss 1.5f $ wire
XMA9 g9 fast vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate between pulses
XMB9 g9 rest vreg vreg sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ restores the gate in about 25 ps
XMN9 g9 fast h9 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulls the gate down in about 20 ps
XMM9 h9 late vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ regular threshold, lets go early in the fall of late
XMS9 p g9 n vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twelve segments give a strength near 0.35
Cwh9 h9 vss 0.5f $ wire
Cwg9 g9 vss 1.5f $ wire
XMA10 g10 fast vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate between pulses
XMB10 g10 rest vreg vreg sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ restores the gate in about 25 ps
XMN10 g10 fast h10 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulls the gate down in about 20 ps
XMM10 h10 late vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ regular threshold, lets go early in the fall of late
XMS10 p g10 n vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twelve segments give a strength near 0.35
Cwh10 h10 vss 0.5f $ wire
Cwg10 g10 vss 1.5f $ wire
XMA11 g11 fast vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate between pulses
XMB11 g11 rest vreg vreg sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ restores the gate in about 25 ps
XMN11 g11 fast h11 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulls the gate down in about 20 ps
XMM11 h11 late vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ regular threshold, lets go early in the fall of late
XMS11 p g11 n vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twelve segments give a strength near 0.35
Cwh11 h11 vss 0.5f $ wire
Cwg11 g11 vss 1.5f $ wire
XMA12 g12 fast vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate between pulses
XMB12 g12 rest vreg vreg sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ restores the gate in about 25 ps
XMN12 g12 fast h12 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pulls the gate down in about 20 ps
XMM12 h12 late vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ regular threshold, lets go early in the fall of late
XMS12 p g12 n vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twelve segments give a strength near 0.35
Cwh12 h12 vss 0.5f $ wire
Cwg12 g12 vss 1.5f $ wire

* calibration pulse
* Runs whether or not en is high, from its own input stages so that en cannot load it.
XMCI1P ct1 trig vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input stage copy
XMCI1N ct1 trig vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input stage copy
XMCI2P ct2 ct1 vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ input stage copy
XMCI2N ct2 ct1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input stage copy
Cwct1 ct1 vss 1f $ wire
Cwct2 ct2 vss 1f $ wire
XMCEP cx ct2 vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ enable gate copy at a quarter
XMCEN1 cx ct2 cxe vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ enable gate copy at a quarter
XMCEN2 cxe vreg vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ enable gate copy at a quarter
XMCFP c0 cx vreg vreg sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ fast driver copy at a quarter
XMCFN c0 cx vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast driver copy at a quarter
Cwcxe cxe vss 0.5f $ wire
Cwcx cx vss 1.5f $ wire
XCC0 c0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ slows c0 toward the edge of fast

* delay to match the tank buffer's input stages
XMC1P c1 c0 vreg vreg sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ with XCC0, sets the sampling delay at typical
XMC1N c1 c0 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ with XCC0, sets the sampling delay at typical
Cwc1 c1 vss 1f $ wire
XMC2P c2 c1 vreg vreg sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ with XCC0, sets the sampling delay at typical
XMC2N c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ with XCC0, sets the sampling delay at typical
Cwc2 c2 vss 1f $ wire
XMC3P c3 c2 vreg vreg sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ with XCC0, sets the sampling delay at typical
XMC3N c3 c2 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ with XCC0, sets the sampling delay at typical
Cwc3 c3 vss 1f $ wire
XMC4P c4 c3 vreg vreg sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ with XCC0, sets the sampling delay at typical
XMC4N c4 c3 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ with XCC0, sets the sampling delay at typical
Cwc4 c4 vss 1f $ wire
XMC5P c5 c4 vreg vreg sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ with XCC0, sets the sampling delay at typical
XMC5N c5 c4 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68 $ with XCC0, sets the sampling delay at typical
Cwc5 c5 vss 1f $ wire

* copy of the tank buffer's last two stages, dc-coupled
XMRFP rfn c5 vreg vreg sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ tank buffer XPFN
XMRFN rfn c5 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tank buffer XNFN
XMROP rck rfn vreg vreg sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tank buffer XPON
XMRON rck rfn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tank buffer XNON
Cwrfn rfn vss 1.5f $ wire
Cwrck rck vss 3f $ wire
XCRCK rck vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ divider and output buffer load on ck

* copy of the selpulse gate, opened one delay stage ahead
XMRG1P rgate rck vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clock selection XPG1
XMRG2P rgate c4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clock selection XPG2
XMRG1N rgate rck rg1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock selection XNG1
XMRG2N rg1 c4 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock selection XNG2
XMRSP calpulse rgate vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ clock selection XPS
XMRSN calpulse rgate vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clock selection XNS
Cwrg1 rg1 vss 0.5f $ wire
Cwrgate rgate vss 1.5f $ wire
.ends injector
