* Ping-pong reference sampler with bootstrapped track switches
.subckt rspd ref selpulse ph out vreg vss

* local copy of ref
* The switches sit behind their own RC so that the kick of one sampler letting go lands on its own
* capacitor. The other sampler on ref_s sees it only through two 60 ps sections, after it has settled.
XRC ref local vss sky130_fd_pr__res_high_po w=5.73 l=0.9 $ 124 ohm with its contacts, wide for matching
XCL local vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.5 pF, feeds the switch's charge at the release
Cw20 local vss 3f $ wire

* phase and selpulse decode
XMPPH phb ph vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both share gates
XMNPH phb ph vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both share gates
* One inverter serves both sides, so their sampling paths match.
XMPSB selb selpulse vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast rise at the sampling instant
XMNSB selb selpulse vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of MPSB
Cw1 phb vss 2f $ wire
Cw2 selb vss 3f $ wire

* side A: tracks from the rise of ph until the fall of selpulse, shares while ph is low

* selpulse seen
XMQPA seena ph vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears while shared
XMQN1A seena selpulse qstacka vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets within 40 ps of the pulse
XMQN2A qstacka ph vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches MQN1
XMQINA seta seena vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set must rise well inside the pulse
XMQIPA seta seena vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ set must rise well inside the pulse
XMKPA seena seta vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMKNA seena seta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Cw3A seena vss 1f $ wire
Cw4A qstacka vss 1f $ wire
Cw5A seta vss 2f $ wire

* track = ph and not (selb and set)
XMTN1A trka phb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phase edge is not timed
XMTN2A trka selb tstacka vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked, fast fall at the sampling instant
XMTN3A tstacka seta vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ already on when selb rises
XMTP1A trka phb tpulla vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turn-on is not timed
XMTP2A tpulla selb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turn-on is not timed
XMTP3A tpulla seta vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turn-on is not timed
XMHNA holda trka vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold falls at the start of tracking, not timed
XMHPA holda trka vreg vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fast rise into MPD
XMDN1A tracka holda vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, delay only
XMDP1A tracka holda vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, delay only
XMDN2A latea tracka vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, delay only
XMDP2A latea tracka vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, delay only
Cw6A trka vss 1f $ wire
Cw7A tstacka vss 1f $ wire
Cw8A tpulla vss 1f $ wire
Cw9A holda vss 3f $ wire
Cw10A tracka vss 1f $ wire
Cw11A latea vss 1f $ wire

* bootstrap
XCBA boota bota sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, six times the gate load
XMCHA boota gatea vreg boota sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges the boot capacitor in hold
XMTOPA gatea ctla boota boota sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turn-on is not timed
* The control pulls down to the bottom plate, not to vss, to keep MTOP within 1.8 V.
XMCNA ctla tracka bota vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMCPA ctla tracka vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMBOTA bota gatea local vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bottom plate follows local
* The reset turns off with hold but on only after late, so ref is not loaded while the gate falls.
XMRS1A bota holda rstacka vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets the bottom plate
XMRS2A rstacka latea vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MRS1
XMCASA gatea vreg mida vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode, keeps MPD under 1.5 V
XMPDA mida holda vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fast gate fall
Cw12A boota vss 2f $ wire
Cw13A bota vss 6f $ wire, with the boot capacitor's bottom plate
Cw14A gatea vss 2f $ wire
Cw15A ctla vss 1f $ wire
Cw16A mida vss 1f $ wire
Cw17A rstacka vss 1f $ wire

* sampling
XMSWA capa gatea local vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 70 ohm
* Half-size dummy on hold takes up the channel charge that MSW leaves on the capacitor.
XMDMA capa holda capa vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of MSW
XCSA capa vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, 117 uV kT/C
Cw18A capa vss 3f $ wire

* share
XMSNA capa phb out vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 ns share time constant at ss -40 C
XMSPA capa ph out vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches MSN

* side B: tracks from the rise of phb until the fall of selpulse, shares while phb is low

* selpulse seen
XMQPB seenb phb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears while shared
XMQN1B seenb selpulse qstackb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets within 40 ps of the pulse
XMQN2B qstackb phb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches MQN1
XMQINB setb seenb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set must rise well inside the pulse
XMQIPB setb seenb vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ set must rise well inside the pulse
XMKPB seenb setb vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMKNB seenb setb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Cw3B seenb vss 1f $ wire
Cw4B qstackb vss 1f $ wire
Cw5B setb vss 2f $ wire

* track = phb and not (selb and set)
XMTN1B trkb ph vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phase edge is not timed
XMTN2B trkb selb tstackb vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked, fast fall at the sampling instant
XMTN3B tstackb setb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ already on when selb rises
XMTP1B trkb ph tpullb vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turn-on is not timed
XMTP2B tpullb selb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turn-on is not timed
XMTP3B tpullb setb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turn-on is not timed
XMHNB holdb trkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold falls at the start of tracking, not timed
XMHPB holdb trkb vreg vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fast rise into MPD
XMDN1B trackb holdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, delay only
XMDP1B trackb holdb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, delay only
XMDN2B lateb trackb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, delay only
XMDP2B lateb trackb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, delay only
Cw6B trkb vss 1f $ wire
Cw7B tstackb vss 1f $ wire
Cw8B tpullb vss 1f $ wire
Cw9B holdb vss 3f $ wire
Cw10B trackb vss 1f $ wire
Cw11B lateb vss 1f $ wire

* bootstrap
XCBB bootb botb sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, six times the gate load
XMCHB bootb gateb vreg bootb sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges the boot capacitor in hold
XMTOPB gateb ctlb bootb bootb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turn-on is not timed
* The control pulls down to the bottom plate, not to vss, to keep MTOP within 1.8 V.
XMCNB ctlb trackb botb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMCPB ctlb trackb vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMBOTB botb gateb local vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bottom plate follows local
* The reset turns off with hold but on only after late, so ref is not loaded while the gate falls.
XMRS1B botb holdb rstackb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets the bottom plate
XMRS2B rstackb lateb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MRS1
XMCASB gateb vreg midb vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode, keeps MPD under 1.5 V
XMPDB midb holdb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fast gate fall
Cw12B bootb vss 2f $ wire
Cw13B botb vss 6f $ wire, with the boot capacitor's bottom plate
Cw14B gateb vss 2f $ wire
Cw15B ctlb vss 1f $ wire
Cw16B midb vss 1f $ wire
Cw17B rstackb vss 1f $ wire

* sampling
XMSWB capb gateb local vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 70 ohm
* Half-size dummy on hold takes up the channel charge that MSW leaves on the capacitor.
XMDMB capb holdb capb vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of MSW
XCSB capb vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, 117 uV kT/C
Cw18B capb vss 3f $ wire

* share
XMSNB capb ph out vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 ns share time constant at ss -40 C
XMSPB capb phb out vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches MSN

Cw19 out vss 2f $ wire
.ends rspd
