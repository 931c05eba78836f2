* Tank short pulse on trig's rising edge, and the calibration pulse
.subckt injector trig en p n calpulse vreg vss

* input sharpening
XMI1P t1 trig vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small load on the DTC output
XMI1N t1 trig vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of MI1P
XMI2P t2 t1 vreg vreg sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ drives the enable gate
XMI2N t2 t1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ half of MI2P
Cwt1 t1 vss 1f $ wire
Cwt2 t2 vss 2f $ wire

* pulse start
* x3 swings whether or not en is high, so that t2, which the pulse and the replica share, sees the
* same load either way.
XMEP1 x3 t2 vreg vreg sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ untimed edge
XMEN1 x3 t2 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ fall of x3 starts the pulse, drives both edge drivers
Cwx3 x3 vss 2f $ wire

* fast edge
XMFP fast x3 vreg vreg sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ rise of fast into the segment pull-downs
XMFN fast x3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ untimed edge
Cwfast fast vss 4f $ wire

* late edge
* enable gate: en low holds z high, so late stays low and rest keeps the switch gate at vreg
XMZP z x3 vreg vreg sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ sets the pulse width
XMZE z en vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds z high while en is low
XMZN z x3 ze vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ untimed edge
XMZEN ze en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ untimed edge
Cwze ze vss 0.5f $ wire
XMLP late z vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ untimed edge
XMLN late z vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ sets the pulse width
XMRP rest z vreg vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ untimed edge
XMRN rest z vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ turns the restoring pfets on just after late lets go
Cwrest rest vss 4f $ wire
Cwz z vss 2f $ wire
Cwlate late vss 4f $ wire

* switch, twelve equal segments
* Each line stands for twelve devices in parallel (m), one per segment, with the
* junction areas of one segment's device.
XMA g fast vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12 $ holds the gate between pulses
XMB g rest vreg vreg sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 m=12 mult=12 $ restores the gate in about 25 ps
XMN g fast h vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=12 mult=12 $ pulls the gate down in about 20 ps
XMM h late vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=12 mult=12 $ regular threshold, lets go early in the fall of late
XMS p g n vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=12 mult=12 $ twelve segments give a strength near 0.35
Cwh h vss 6f $ wire, twelve segments
Cwg g vss 18f $ wire, twelve segments


* calibration pulse
* The replica starts from t2, ahead of the enable, so calpulse fires whether or not en is high.
* It then copies the sampling path stage by stage. Its edges come once per reference cycle, so
* every coupled gate in it has a bias path that settles within a few nanoseconds and holds the
* same level at every duty cycle, and the latches are set at the operating point.
XMDP rd1 t2 vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ as large as x3's quarter copy
XMDN rd1 t2 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ as large as x3's quarter copy
Cwrd1 rd1 vss 1f $ wire

* delay trim
* A short RC with a MOS gate load, which follows the corners as the buffer's stages do where a
* MIM capacitor would not. It sets the replica's delay at typical.
XRDS rd1 rd2 vss sky130_fd_pr__res_high_po w=0.35 l=0.5 $ trim
XMDC1 vss rd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ trim
XMDP2 t2d rd2 vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)} $ untimed
XMDN2 t2d rd2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ sharpens the edge
Cwrd2 rd2 vss 1f $ wire
Cwt2d t2d vss 1f $ wire

XMCEP cx t2d vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ x3 at a quarter
XMCEN cx t2d vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ x3 at a quarter
XMCFP c0 cx vreg vreg sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)} $ fast driver at a quarter
XMCFN c0 cx vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} $ fast driver at a quarter
XMCG vss c0 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)} $ gate load as on fast, source and drain tied
Cwcx cx vss 1.5f $ wire
Cwc0 c0 vss 1f $ wire

* tank crossing
* Each side of the tank buffer's copy is driven through an RC ramp in place of the tank's sine, the
* ckb side falling from cx and the ck side rising from t2d. The ck side's slower ramp puts ck's fall
* 15 to 20 ps after ckb's rise, as in the tank buffer.
XRRB cx cxs vss sky130_fd_pr__res_high_po w=0.35 l=2 $ ramp
XCRB cxs vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ ramp
XRRA t2d c0s vss sky130_fd_pr__res_high_po w=0.35 l=5 $ ramp, sets ck against ckb
XCRA c0s vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ ramp

* tank buffer bias, as the tank buffer's
XRBP vbr vbr vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ tank buffer XPR
XRBR vbr vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=4 $ tank buffer XRR
Cwvbr vbr vss 1f $ wire

* trip point of the tank buffer's input stage at a third of its size
XRTA vta vta vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ a third of XNAN
XRTAP vta vbr vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ a third of XPAN
Cwvta vta vss 1f $ wire

* input stage copies, coupled and biased as in the tank buffer
* The bias resistors are a quarter of the tank buffer's, so that each gate is back at its level
* within 5 ns of trig's edges. With the tank buffer's own resistors calpulse came 17 ps later in a
* 100 MHz train than on a first edge.
* Each gate rests 50 to 120 mV on the far side of its bias, so that the stage's output rests near a
* rail and the stage switches early in its ramp, wherever the corner puts its trip point. Small
* mirror currents through the bias resistors set that step.
XCNB gnb cxs sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ tank buffer XCNP
XCPB gpb cxs sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ tank buffer XCPP
XRNB gnb vta vss sky130_fd_pr__res_xhigh_po w=0.35 l=2 $ tank buffer XRNP at a quarter of its length
XRPB gpb vbr vss sky130_fd_pr__res_xhigh_po w=0.35 l=2 $ tank buffer XRPP at a quarter of its length
XOND vod vod vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ mirror for the two lifts
XONS vod rbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.75 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ the same current as XONA
XONB gnb vod vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ lifts gnb above the trip point
XOPB gpb vod vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ lifts gpb above vbr
Cwvod vod vss 0.5f $ wire
XCNA gna c0s sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ tank buffer XCNN
XCPA gpa c0s sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ tank buffer XCPN
XRNA gna vta vss sky130_fd_pr__res_xhigh_po w=0.35 l=2 $ tank buffer XRNN at a quarter of its length
XRPA gpa vbr vss sky130_fd_pr__res_xhigh_po w=0.35 l=2 $ tank buffer XRPN at a quarter of its length
XONA gna rbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.75 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ takes gna below the trip point
XOPA gpa rbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.75 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ takes gpa below vbr
Cwgnb gnb vss 1f $ wire
Cwgpb gpb vss 1f $ wire
Cwgna gna vss 1f $ wire
Cwgpa gpa vss 1f $ wire

* tank buffer stages, ckb side from cx and ck side from c0
XRAPB rab gpb vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)} $ tank buffer XPAP
XRANB rab gnb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ tank buffer XNAP
XRFPB rfb rab vreg vreg sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad={9*0.29} as={9*0.29} pd={2*(9+0.29)} ps={2*(9+0.29)} $ tank buffer XPFP
XRFNB rfb rab vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ tank buffer XNFP
XROPB rckb rfb vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} $ tank buffer XPOP
XRONB rckb rfb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ tank buffer XNOP
Cwrab rab vss 1.5f $ wire
Cwrfb rfb vss 1.5f $ wire
XRAP ra gpa vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)} $ tank buffer XPAN
XRAN ra gna vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ tank buffer XNAN
XRFP rf ra vreg vreg sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad={9*0.29} as={9*0.29} pd={2*(9+0.29)} ps={2*(9+0.29)} $ tank buffer XPFN
XRFN rf ra vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ tank buffer XNFN
XROP rck rf vreg vreg sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad={11*0.29} as={11*0.29} pd={2*(11+0.29)} ps={2*(11+0.29)} $ tank buffer XPON
XRON rck rf vss vss sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.15 ad={2.75*0.29} as={2.75*0.29} pd={2*(2.75+0.29)} ps={2*(2.75+0.29)} $ tank buffer XNON
Cwra ra vss 1.5f $ wire
Cwrf rf vss 1.5f $ wire

* loads of ck and ckb
* MIM in place of the top level's ck and ckb wires, MOS gates in place of the master latch's clock pair
XCRCK rck vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ ck wire, 30 fF
XCRCKB rckb vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ ckb wire, 20 fF
XMRCK vss rck vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ master clock device
XMRCKB vss rckb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ master clock device
XMROB vss rck vss vss sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ output buffer input
Cwrck rck vss 1f $ wire
Cwrckb rckb vss 1f $ wire

* release, 1 to 2 ns after c0
* xr sends the replica's latches back to their resting state while the window is already shut.
XMXP1 xd c0 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ quick return once c0 falls
XMXN1 xd c0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)} $ slow fall sets the release
XCXD xd vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF
XMXP2 xr xd vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ untimed
XMXN2 xr xd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)} $ untimed
XMXP3 xrb xr vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ untimed
XMXN3 xrb xr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)} $ untimed
Cwxd xd vss 1f $ wire
Cwxr xr vss 1f $ wire
Cwxrb xrb vss 1f $ wire

* latch tail bias, as the divider's
XRRT vreg rbn vss sky130_fd_pr__res_xhigh_po w=0.35 l=4 $ divider XRT
XRNT rbn rbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ divider XNT
Cwrbn rbn vss 1f $ wire

* master data, high from c0's rise until xr rises
XMMP1 rmb c0 vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ untimed
XMMP2 rmb xrb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ untimed
XMMN1 rmb c0 rmm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ untimed
XMMN2 rmm xrb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ untimed
XMMP3 rma rmb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ untimed
XMMN3 rma rmb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)} $ untimed
Cwrmm rmm vss 0.5f $ wire
Cwrmb rmb vss 1f $ wire
Cwrma rma vss 1f $ wire

* master latch at half size, always tracking
* Its output changes well before the slave's clock edge and stays put until xr rises, as the
* divider's master holds while the slave takes its data.
XRLMP vreg rmp vss sky130_fd_pr__res_high_po w=0.35 l=4.4 $ twice the divider's load, same swing at half the current
XRLMN vreg rmn vss sky130_fd_pr__res_high_po w=0.35 l=4.4 $ twice the divider's load, same swing at half the current
XNDMP rmn rma rdm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ data pair at half
XNDMN rmp rmb rdm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ data pair at half
XNHMP rmn rmp rhm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ hold pair at half
XNHMN rmp rmn rhm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ hold pair at half
XNCMT rdm vreg rtm vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)} $ clock pair at half, held tracking
XNCMH rhm vss rtm vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)} $ clock pair at half, held tracking
XNTM rtm rbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ tail, two mirror units
Cwrmp rmp vss 1.5f $ wire
Cwrmn rmn vss 1.5f $ wire

* slave latch, as the divider's
XRLSP vreg rsp vss sky130_fd_pr__res_high_po w=0.35 l=2.2 $ divider XRLSP
XRLSN vreg rsn vss sky130_fd_pr__res_high_po w=0.35 l=2.2 $ divider XRLSN
XNDSP rsn rmp rds vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ divider XNDSP
XNDSN rsp rmn rds vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ divider XNDSN
XNHSP rsn rsp rhs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ divider XNHSP
XNHSN rsp rsn rhs vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ divider XNHSN
XNCST rds rckb rts vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ divider XNCST
XNCSH rhs rck rts vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ divider XNCSH
XNTS rts rbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} $ divider XNTS
* The slave tracks the master between pulses, so its state is set at the operating point too.
* cx shuts this path off before the master moves.
XNCSR rds cx rts vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)} $ twice the clock device, outweighs the hold pair
XMDSP vss rsp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ master data device as load
XMDSN vss rsn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ master data device as load
XCDUM rsn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ divider XCDUM
Cwrsp rsp vss 1.5f $ wire
Cwrsn rsn vss 1.5f $ wire
Cwrds rds vss 0.5f $ wire
Cwrhs rhs vss 0.5f $ wire
Cwrts rts vss 0.5f $ wire

* converter bias, as the divider's
XRQP vbq vbq vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ divider XPR
XRQR vbq vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ divider XRR
Cwvbq vbq vss 1f $ wire

* trip point of the converter's input stage, the level its self-bias holds in the divider
XRTN vtn vtn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ divider XNAI
XRTP vtn vbq vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ divider XPAI
Cwvtn vtn vss 1f $ wire

* converter input coupling
* As in the divider, but each gate rests 25 to 35 mV below its bias, so that rai rests near 1.1 V,
* about where the divider's ai stands when its input edge comes. A small mirror current through
* the bias resistor sets that step.
XCSN rgn rsp sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ divider XCNI
XRSN rgn vtn vss sky130_fd_pr__res_xhigh_po w=0.35 l=8 $ divider XRNI
XNSN rgn rbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=11 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ sets the converter's delay
XCSP rgp rsp sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ divider XCPI
XRSP rgp vbq vss sky130_fd_pr__res_xhigh_po w=0.35 l=8 $ divider XRPI
XNSP rgp rbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=11 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} $ as XNSN
Cwrgn rgn vss 1f $ wire
Cwrgp rgp vss 1f $ wire

* converter copies
XRAI rai rgn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ divider XNAI
XRPI rai rgp vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ divider XPAI
XRNF rfi rai vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad={2.5*0.29} as={2.5*0.29} pd={2*(2.5+0.29)} ps={2*(2.5+0.29)} $ divider XNFI
XRPF rfi rai vreg vreg sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad={7.5*0.29} as={7.5*0.29} pd={2*(7.5+0.29)} ps={2*(7.5+0.29)} $ divider XPFI
XRNO rhalf rfi vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad={2.5*0.29} as={2.5*0.29} pd={2*(2.5+0.29)} ps={2*(2.5+0.29)} $ divider XNOI
XRPO rhalf rfi vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} $ divider XPOI
Cwrai rai vss 1f $ wire
Cwrfi rfi vss 1f $ wire

* loads of half: the selection's inverter and the first TSPC stage's clock
XMHBP vreg rhalf vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)} $ selection XPHB and TSPC pfets
XMHBN vss rhalf vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ selection XNHB and TSPC nfets
XCRHALF rhalf vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ half wire, 10 fF
Cwrhalf rhalf vss 1f $ wire

* window, from the fall of ckb's predriver until xr rises
XMWP1 rw1 xr vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)} $ untimed
XMWP2 rwin rfb rw1 vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)} $ opens calpulse about when ckb rises
XMWN1 rwin xr vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ untimed
XMWN2 rwin rfb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ untimed
Cwrw1 rw1 vss 0.5f $ wire
Cwrwin rwin vss 1f $ wire

* selection gate and sampler driver, as the clock selection's
XMRG1P rgate rhalf vreg vreg sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)} $ selection XPG1
XMRG2P rgate rwin vreg vreg sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)} $ selection XPG2
XMRG1N rgate rhalf rg1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} $ selection XNG1
XMRG2N rg1 rwin vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)} $ selection XNG2
XMRSP calpulse rgate vreg vreg sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad={36*0.29} as={36*0.29} pd={2*(36+0.29)} ps={2*(36+0.29)} $ selection XPS
XMRSN calpulse rgate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} $ selection XNS
Cwrg1 rg1 vss 0.5f $ wire
Cwrgate rgate vss 3f $ wire
.ends injector
