# Divider: half stops short of the rails at ss, -40 C

The divider's first stage is now a current-mode master-slave divide-by-2 on ck and ckb. Its slave output (sp, sn) swings about 0.4 V below VREG, and two split-gate stages and an AC-coupled inverter, as in the tank buffer, turn sp into the half-rate clock half. The clock selection takes half in place of ck, so half's fall is the sampling edge and half's rise opens SELPULSE.

The first converter had a 5 um pfet and a 1.5 um nfet in the half driver and a 4.5/1.5 um second stage. At ss, -40 C, 1.45 V and 3.6 GHz half peaked at only 1.24 to 1.27 V with the selection's gate and the first TSPC stage on it, so the selection's NAND was only partly driven and SELPULSE took 108 ps from its 50 % point to 98 % of VREG (25 ns development deck at a fixed tank frequency, tank buffer, div32, csl, output buffer with its pad and the sampler on SELPULSE, schematic).

## Fix

The second stage went to 6/2 um with a 50 fF coupling capacitor and the half driver to 8/2.5 um with 98 fF. In the same deck half then reaches 1.34 to 1.37 V at ss, -40 C and 1.45 V at 125 C, and the divider draws 0.46 mA at typical, 3.2 GHz. The tank buffer was left as it was, because ck and ckb only steer the latches' clock pairs, which need a few hundred millivolts.
