* Tank buffer
.subckt tank_buffer p n ck ckb vreg vss

* The first two stages are split-gate inverters. Their pfet gates sit at the mirror voltage vbp,
* so the quiescent current does not depend on the two thresholds, which add up to more than vreg
* at ss -40 C. The output stage is AC-coupled and self-biased to keep ck near 50% duty.

* pfet bias, about 25 uA
XPR vbp vbp vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} $ mirror unit
XRR vbp vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=4 $ 2.5 times the first mirror current for rail-to-rail ck from 0.26 V a side, l = 9 left ck at 83 % of vreg at ss -40 C
Cwvbp vbp vss 1f $ wire

* ck from n, input stage
XCNN gnN n sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, six times the nfet gate
XCPN gpN n sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, four times the pfet gate
XRNN gnN aN vss sky130_fd_pr__res_xhigh_po w=0.35 l=8 $ self-bias, corner far below 3 GHz
XRPN gpN vbp vss sky130_fd_pr__res_xhigh_po w=0.35 l=8 $ mirror bias, corner far below 3 GHz
XNAN aN gnN vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ matched to the pfet at the mirror current
XPAN aN gpN vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)} $ six mirror units, about 150 uA quiescent
Cwgnn gnN vss 1f $ wire
Cwgpn gpN vss 1f $ wire
Cwan aN vss 1.5f $ wire

* ck from n, second stage
* a 1.5x copy of the input stage whose nfet gate takes aN directly, so it switches where aN
* crosses its own mean
XCFN gfN aN sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF, five times the pfet gate
XRFN gfN vbp vss sky130_fd_pr__res_xhigh_po w=0.35 l=8 $ mirror bias
XNFN fN aN vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ 1.5 times the first stage
XPFN fN gfN vreg vreg sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad={9*0.29} as={9*0.29} pd={2*(9+0.29)} ps={2*(9+0.29)} $ 1.5 times the first stage
Cwgfn gfN vss 1f $ wire
Cwfn fN vss 1.5f $ wire

* ck from n, output stage
XCCN gcN fN sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF, keeps 85% of the swing on the gate
XRCN gcN ck vss sky130_fd_pr__res_xhigh_po w=0.35 l=8 $ self-bias at the trip point
XPON ck gcN vreg vreg sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad={11*0.29} as={11*0.29} pd={2*(11+0.29)} ps={2*(11+0.29)} $ about 28 fF rail to rail at 3.7 GHz, cold
XNON ck gcN vss vss sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.15 ad={2.75*0.29} as={2.75*0.29} pd={2*(2.75+0.29)} ps={2*(2.75+0.29)} $ a quarter of the pfet, even edges
Cwgcn gcN vss 1f $ wire

* ckb from p, input stage
XCNP gnP p sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as the ck side
XCPP gpP p sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as the ck side
XRNP gnP aP vss sky130_fd_pr__res_xhigh_po w=0.35 l=8 $ as the ck side
XRPP gpP vbp vss sky130_fd_pr__res_xhigh_po w=0.35 l=8 $ as the ck side
XNAP aP gnP vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ as the ck side
XPAP aP gpP vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)} $ as the ck side
Cwgnp gnP vss 1f $ wire
Cwgpp gpP vss 1f $ wire
Cwap aP vss 1.5f $ wire

* ckb from p, second stage
XCFP gfP aP sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ as the ck side
XRFP gfP vbp vss sky130_fd_pr__res_xhigh_po w=0.35 l=8 $ as the ck side
XNFP fP aP vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)} $ as the ck side
XPFP fP gfP vreg vreg sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad={9*0.29} as={9*0.29} pd={2*(9+0.29)} ps={2*(9+0.29)} $ as the ck side
Cwgfp gfP vss 1f $ wire
Cwfp fP vss 1.5f $ wire

* ckb from p, output stage
XCCP gcP fP sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ as the ck side
XRCP gcP ckb vss sky130_fd_pr__res_xhigh_po w=0.35 l=8 $ as the ck side
XPOP ckb gcP vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} $ the divider's clock pair and 20 fF of wire, lighter than ck
XNOP ckb gcP vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} $ a quarter of the pfet, even edges
Cwgcp gcP vss 1f $ wire
.ends tank_buffer
