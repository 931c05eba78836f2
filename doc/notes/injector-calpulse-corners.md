# Injector: calibration pulse delay drifts over the corners

This note covers the replica of the full-rate sampling path, which the replica of the half-rate path has replaced (see the note on the half-rate calibration pulse).

The calibration pulse must fall after the injection pulse's centre by the same delay by which selpulse falls after the tank's crossing, so that the two samplers agree when the injection centre sits on the crossing. The real chain is the tank buffer (two mirror-biased split-gate stages and an AC-coupled, self-biased output stage), ck, the clock selection's NAND and inverter, and selpulse with a sampler and 20 fF of wire on it. The timing bench measures both chains on transistors in one deck and reports their difference as `replica_ps` (real minus replica, so a positive value means calpulse falls early).

## Replica

The replica starts from c0, the quarter-size copy of the fast driver, which rises a fixed number of stages ahead of the pulse centre. It then runs through:

1. one mirror-limited stage (d1, d2). d2 rises on the current of two pfets whose gates sit at vbr with no coupling: a regular one (2.4 um) and a high-threshold one (3.28 um);
2. two small split-gate stages (d3, d4) with coupled, mirror-biased pfet gates. d4's pfet is about two mirror units;
3. copies of the tank buffer's three stages at full size (ra, rf, rck), the first two with the tank buffer's coupling caps and bias resistors, all with their nfet gates driven directly;
4. a copy of the clock selection's NAND and inverter, opened by c0, driving calpulse.

The replica has its own mirror reference (1 um pfet, xhigh_po of l = 4), equal to the tank buffer's. The loads on c0 and rck are MOS gates, as on the real fast and ck nodes. We drive the nfet gates directly because an AC-coupled, self-biased gate idles at mid-rail between calibration edges, which would leave calpulse half on when c0 opens the NAND.

## Matching the corners

The real chain's delay grows by 1.18 from typical to slow and shrinks to 0.787 at fast (timing bench, mid-band). Its stages sit at their trip points and are paced by the tank's sine and by their mirror currents, so they follow the corner less than logic does. Every gate-paced stage of the replica we measured grows by 1.14 to 1.4 at slow and shrinks to 0.71 to 0.86 at fast, so any mix of them that matches at typical leaves calpulse 10 to 12 ps early at fast (ff, -40 C). The one element we found that goes the other way is a high-threshold pfet biased from the regular-threshold mirror. At vbr it runs near its threshold, so its current falls when cold and rises when hot. Widening it by 1 um lengthens the replica by about 9.5 ps at fast and shortens it by 0.2 ps at typical and 1.2 ps at slow.

The sizes were then set from the sensitivities around the design whose md5 sum begins 608e76a3 (chain deck of the timing bench run on its own in the sign-off's ngspice settings, one band, schematic, nominal):

| Change | typical (ps) | slow (ps) | fast (ps) |
|---|---|---|---|
| XD2P 0.5 um wider | -12.4 | -13.4 | -12.1 |
| XD4P 0.5 um wider | -8.2 | -10.5 | -7.3 |
| XD2H 1 um wider | -0.2 | -1.2 | +9.5 |
| XD1N from 1 to 2 um | -4.1 | -6.2 | -3.3 |

The values are the change in the replica delay. XD2P moves all three corners alike and sets the delay at typical. XD2H sets fast against typical. XD4P and XD1N take out delay that grows at slow, and their gain flattens beyond about 2.2 um.

## Results

Timing bench, schematic, nominal, no mismatch samples, with the injector whose md5 sum begins 8f2cb86c.

| Corner | replica_ps at 3.12 GHz | replica_ps at 3.28 GHz | timing_error (ps) |
|---|---|---|---|
| typical | +2.6 | -0.9 | 5.9 |
| slow | +4.0 | -4.3 | 8.2 |
| fast | +1.7 | +1.1 | 4.3 |
| ss, -40 C, vreg 1.45 V | -205 (see below) | -266 (see below) | not measured |
| ff, 125 C, vdd 1.71 V, vreg 1.45 V | +47.9 | +44.7 | 50.8 |

At ss, -40 C the bench stopped with "calpulse does not fall after the injection", because calpulse was still high at the end of the 7.6 ns run, 493 ps after the pulse centre. The chain deck run on its own with the transient taken to 8.6 ns (bands 10 and 14, sign-off settings) gives a replica of 557 ps against a real chain of 352 ps at 3.12 GHz and 291 ps at 3.28 GHz, the figures in the table. At ff, 125 C calpulse falls 45 to 48 ps early (replica 197.4 ps against 245.3 and 242.5 ps).

At mid-band the replica is within 2.5 ps of the real chain at typical, slow and fast. At the band ends it is not, because the real chain's delay falls as the frequency rises (3.6 ps from 3.12 to 3.28 GHz at typical, 8.0 ps at slow, 1.3 ps at fast) and the replica is driven by a sharp edge that cannot follow that. At slow the best a fixed replica can do is about 4 ps at each end. The timing bench note describes this second cause.

In the injector testbench (schematic, same injector) the injection strength is 0.363 at typical, 0.363 at slow and 0.353 at fast, as before, since the switch and the pulse generator did not change. The injector draws 411.8 uA at typical, 394.9 uA at slow and 471.0 uA at fast, against 412.4, 395.2 and 472.9 uA with the replica as it was, so the replica's share of the supply current did not grow. The testbench's own comparison puts calpulse 25.4 ps late at typical, 17.7 ps at slow and 23.9 ps at fast. Its real chain is faster than the timing bench's (252.7 ps against 272.2 ps at typical). There ck carries 16 fF, the clock selection and a gate copy, where the timing bench has the divider, the output buffer, the clock selection and 30 fF of wire, and we have not separated the causes. The timing bench is the reference for the replica, and the testbench's comparison needs its loads brought up to the top level before it can be read again.

## Attempts

Each attempt was run in the chain deck of the timing bench at one band per corner (band 6 at typical, 10 at slow, 0 at fast; schematic, nominal). The figure is the real chain's mid-band delay (270.5 ps at typical, 319.6 ps at slow, 212.9 ps at fast, the mean of its two target-frequency values) minus the replica delay. These runs used plain ngspice settings. The sign-off runs use the hsa compatibility mode, which moved the replica by up to 2.5 ps at slow, so the rows compare with each other and the final figures come from the timing bench itself.

| Replica | typical | slow | fast |
|---|---|---|---|
| as it was (regular XD2P 3.1 um, XD4P 3 um) | +22.3 | +21.3 | +29.0 |
| the same, retuned at typical (XD2P 2.55 um) | +1.4 | -2.6 | +12.3 |
| c0 from a faithful quarter copy of the pulse generator's input, XD2P 8 um | -17.8 | -37.7 | -7.1 |
| xhigh_po (0.35 by 0.5 um) slowing the edge into the tank buffer copy | -3.7 | -11.6 | +9.4 |
| rck loaded with ck's 30 fF of wire | -12.2 | -24.3 | +2.6 |
| tank buffer copy with its pfet gates held at vbr, no coupling | -107.2 | -119.3 | -56.5 |
| MOS gate load on d2, XD1N 2 um | -29.5 | -31.3 | -12.0 |
| d3's nfet at l = 0.3, XD2P 3.1 um | -18.6 | -19.5 | -10.3 |
| d3's nfet at l = 0.3, XD2P 4 um | +6.5 | +7.5 | +11.3 |
| d2 pulled up by 1.5 um regular and 7 um high-threshold pfet | -25.7 | -13.2 | -27.8 |
| 2.8 um regular and 3.4 um high-threshold, XD4P 1.5 um | +0.1 | -1.4 | +1.2 |

The faithful c0 copy needs a full-size first stage, which doubles the copy's load on the DTC output, and it made slow worse, so it was dropped. The RC into the tank buffer copy behaved like one more gate (the tank buffer copy's input stage switches on the RC's slope and follows the corner like logic). The long-channel mirror for d2 (1 um pfets) was not usable: its reference sat at 0.23 V at typical, because the l = 1 pfet needs 1.27 V of source-gate voltage at 4 uA, so it would collapse at vreg 1.45 V.

The last row in the sign-off environment gave +1.9 / -1.6 ps at typical, +0.1 / -8.2 ps at slow and +0.6 / 0.0 ps at fast (timing bench, nominal, 3.12 / 3.28 GHz, injector md5 608e76a3). XD1N at 2 um and XD4P at 2.15 um then took 1.5 ps out of slow against typical, and XD2P and XD2H were reset around them. With XD2P at 2.42 um this gave +3.3 / -0.2 ps at typical, +5.0 / -3.2 ps at slow and +2.6 / +2.0 ps at fast (timing bench, md5 626c6d3d), and XD2P at 2.4 um centred slow for the figures above.

## Earlier structures

Each of these was sized by hand and run at three corners in a one-tank cut of the injector testbench (schematic), against a real chain that has since changed. The difference is calpulse's delay minus selpulse's, so a positive value means calpulse is late.

| Replica between c0 and the tank buffer copies | typical | slow | fast |
|---|---|---|---|
| six split-gate stages with coupled pfet gates, MIM loads on c0 and rck | -62.0 | -30.8 | -60.0 |
| high_po resistor and MIM cap into the first split-gate stage | +33.4 | +97.4 | -0.9 |
| one mirror-limited stage, MIM loads on c0 and rck | +16.3 | +26.5 | -22.3 |
| one mirror-limited stage and two split-gate stages, MOS loads | +4.1 | +3.9 | -3.9 |

MIM loads on c0 and rck made things worse, since the real fast and ck nodes are loaded by gates, which do not follow the cap corner. An xhigh_po resistor placed in series between a logic node and a MIM cap stopped the transient at its first step with "timestep too small". The high_po resistor in the same place ran.

## Open

The replica is within 2.5 ps of the real chain at mid-band at the three corners, but not at the band ends at slow (+4.0 and -4.3 ps) or at 3.12 GHz at typical (+2.6 ps). The timing error at slow is 8.2 ps against a limit of 8 ps. At slow no fixed replica can do better than about 4 ps at each end, so that figure waits for the tank buffer (see the timing bench note).

Both crossings are far off. The replica as it was, run in the chain deck on its own at the same points and bands in the sign-off's ngspice settings, gave +61.9 / +58.7 ps at ff, 125 C and -116 / -178 ps at ss, -40 C, so the present one is better when hot and worse when cold. At ss, -40 C the real chain itself moves by 61 ps across the band (352 ps at 3.12 GHz, 291 ps at 3.28 GHz), which is the clock path near its speed limit (finding T1). The mirror reference (vreg less a pfet's source-gate voltage, across xhigh_po) has least headroom at ss, -40 C and vreg 1.45 V, so every mirror-biased stage of the replica slows down there. The tank buffer's stages share that kind of reference but are paced by the tank's sine. The high-threshold pfet in d2 is all but off at ss, -40 C, which adds to the delay there. A reference for the replica that keeps its headroom when cold, and a corner element that tracks the fast corner without a high-threshold device, are the next things to try, and the timing bench must then be rerun at all five points.

The high-threshold pfet runs near its threshold, so its current depends strongly on its own threshold. The timing bench has not been run with mismatch samples on this replica.

Any change to the tank buffer or to the clock selection's output gate needs the timing bench rerun at all three corners. The figures above are from the tank buffer and clock selection whose md5 sums begin 507df401 and 112acb06.
