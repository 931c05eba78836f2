# Divider: half stops short of the rails at ss, -40 C

The divider's first stage is now a current-mode master-slave divide-by-2 on ck and ckb. Its slave output (sp, sn) swings about 0.4 V below VREG, and two split-gate stages and an AC-coupled inverter, as in the tank buffer, turn sp into the half-rate clock half. The clock selection takes half in place of ck, so half's fall is the sampling edge and half's rise opens SELPULSE.

The first converter had a 5 um pfet and a 1.5 um nfet in the half driver and a 4.5/1.5 um second stage. At ss, -40 C, 1.45 V and 3.6 GHz half peaked at only 1.24 to 1.27 V with the selection's gate and the first TSPC stage on it, so the selection's NAND was only partly driven and SELPULSE took 108 ps from its 50 % point to 98 % of VREG (25 ns development deck at a fixed tank frequency, tank buffer, div32, csl, output buffer with its pad and the sampler on SELPULSE, schematic).

## Fix

The second stage went to 6/2 um with a 50 fF coupling capacitor and the half driver to 8/2.5 um with 98 fF. In the same deck half then reaches 1.34 to 1.37 V at ss, -40 C and 1.45 V at 125 C, and the divider draws 0.46 mA at typical, 3.2 GHz. The tank buffer was left as it was, because ck and ckb only steer the latches' clock pairs, which need a few hundred millivolts.

## The divider miscounts at 3.65 GHz cold

With those sizes the speed bench's path at ss, -40 C, 1.45 V stopped at 3.58 GHz (margin 6.2 %), and once the selection's enable was fixed (see the note on the late enable) the next period counted 34 tank cycles at 3.66 GHz. half still toggled once per two tank cycles there, but it peaked at only 1.16 to 1.19 V, and the first TSPC stage, clocked by half, lost a count (development sweeps of the speed bench's deck at that point, schematic).

A larger half driver (12/3.5 um with 128 fF) did not help: half rose to 1.21 V and the path stopped at 3.57 GHz, because the second stage's output fi itself swung only 0.06 to 1.10 V. The converter's mirror resistor went from l = 8 to l = 6 (about 30 % more current in both split-gate stages) and the second stage to 2.5/7.5 um. half then peaks at 1.30 V and the path and its phase copy work to the end of the sweep at that point (3.66 and 3.68 GHz, margin 8.5 %, capped by the sweep). The 31 uA this costs at typical came back from the tank buffer's ckb output stage, which only drives the latches' clock pair and 20 fF now (8/2 um in place of 11/2.75 um, ckb's duty 50.5 % at typical and 46.8 % at ss, -40 C).
