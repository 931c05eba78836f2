* Forwarded clock driver, four inverters into the 200 fF pad load
.subckt outbuf ck out vreg vss

* Fanout stays near 2.5 a stage, because at 3.2 GHz and 1.5 V a larger step no longer
* reaches the rails within a half period. The pfets are 2.6 times the nfets for a 50% duty cycle.
XN1 s1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ keeps the ck load near 4 fF
XP1 s1 ck vreg vreg sky130_fd_pr__pfet_01v8 w=1.82 l=0.15 ad=0.5278 as=0.5278 pd=4.22 ps=4.22 $ 2.6 times the nfet
XN2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout about 2.8
XP2 s2 s1 vreg vreg sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 2.6 times the nfet
XN3 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fanout 2.5
XP3 s3 s2 vreg vreg sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ 2.6 times the nfet
XN4 out s3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fanout 2.4, then about 3 into 200 fF
XP4 out s3 vreg vreg sky130_fd_pr__pfet_01v8 w=31.2 l=0.15 ad=9.048 as=9.048 pd=62.98 ps=62.98 $ 2.6 times the nfet

Cw1 s1 vss 1f $ wire
Cw2 s2 vss 2f $ wire
Cw3 s3 vss 3f $ wire

.ends outbuf
