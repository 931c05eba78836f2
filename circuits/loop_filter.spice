* Charge-sharing capacitor and RC stage
.subckt loop_filter in out vss
XC1 in vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, equal to a sampling capacitor, shares half per cycle
XR in out vss sky130_fd_pr__res_high_po w=0.69 l=62 $ 30 kohm, second pole near 30 MHz
XC2 out vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, keeps the slow pole at 6 MHz
.ends loop_filter
