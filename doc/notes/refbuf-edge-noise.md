# Reference buffer: random jitter per edge above its budget

The reference buffer's share of the jitter budget is 0.3 ps rms per edge at 0.8 Vpp. The refbuf bench now estimates it from the 0.8 Vpp copy: a .noise run from 1 kHz to 30 GHz at the operating point, where rin sits at the trip point, gives the integrated noise on s1, and the transient gives the slope of s1 where it crosses the trip node on the rising edge. The figure is refbuf_jitter_0p8_ps, their ratio. The block misses its budget by about six times:

| Corner | s1 noise (mV rms) | s1 slope (mV/ps) | jitter per edge (ps rms) | Run |
|---|---|---|---|---|
| typical | 2.29 | 1.24 | 1.84 | refbuf bench, typical |
| slow | 2.80 | 1.40 | 2.00 | refbuf bench, slow |
| fast | 1.80 | 0.97 | 1.86 | refbuf bench, fast |

These are schematic figures. The .noise run uses the default sparse solver, because KLU breaks .noise.

## Cause

The phase lead ahead of the slicer (CC2 and RB2) passes the sine at about half its amplitude, so rin crosses the trip point at only 0.113 mV/ps at 0.8 Vpp (refbuf_rin_slope_mv_per_ps, refbuf bench, typical). Everything on rin and in the first stage is divided by that slope. Printing the .noise terms of the same 0.8 Vpp copy at typical (a development run of the bench's noise analysis) splits the 2.29 mV on s1 as follows:

| Source | on s1 (mV rms) |
|---|---|
| MN1 channel | 1.85 |
| RB2 | 0.89 |
| MP1 channel | 0.86 |
| replica (MRN, MRP) | 0.41 |
| 50 ohm source | 0.29 |

The first stage's own channel noise dominates. s1 carries only a few tens of femtofarads, so that noise spreads over several GHz, and its total is set by kT over the load capacitance times the stage's gain rather than by the stage's current. RB2 puts its kT/C on the 0.65 pF at rin, about 80 uV. To reach 0.3 ps the noise referred to rin has to fall to about 34 uV rms from about 210 uV.

## Attempts

| Attempt | jitter per edge (ps rms) | refbuf_advance_0p8_ps | supply (uA) | Run |
|---|---|---|---|---|
| design as built | 1.84 | 964 | 439 | refbuf bench, typical |
| lead network at a third of the impedance (CC2 1.8 pF, RB2 370 ohm, CT 15 pF), same corner | 2.15 | 984 | 443 | refbuf bench, typical, with that change |
| as above, with the first stage and its replica twice as wide | 1.87 | 987 | 488 | refbuf bench, typical, with that change |
| 50 fF MIM capacitor on s1 to narrow the noise band | 1.37 | 696 | 441 | refbuf bench, typical, with that change |

The lower-impedance lead lowered the noise on s1 only from 2.29 to 2.15 mV, while rin's slope fell from 0.113 to 0.086 mV/ps. At a third of the impedance the 50 ohm source, the resistor's contacts and the pad's loading are a larger part of the network, so the same nominal corner no longer gives the same lead and amplitude. The wider first stage lowered the noise on s1 by only 10 %, as expected when its load capacitance sets that noise, and brought the block to 488 uA at typical. The capacitor on s1 cut the noise more than the slope, but it slowed the slicer by 268 ps at 0.8 Vpp, which the lead network would have to give back at a lower amplitude on rin.

A slicer stage's thermal noise referred to its input falls only with its transconductance times the time it takes to decide. By our estimate, keeping today's delay, the first stage would need about 25 times its transconductance, some 2 mA, and rin would need about 8 pF, so we see no sizing of this topology that meets 0.3 ps inside 0.5 mA. The design is left as it was. The ways forward are a larger slope at the slicer (a lead taken after a low-noise gain stage, or a lag added on the samplers' side in place of part of the lead) or a larger share of the jitter budget for this block.
