# Injector: calibration pulse delay drifts over the corners

The calibration pulse must fall after the injection pulse's centre by the same delay by which selpulse falls after the tank's crossing, so that the two samplers agree when the injection centre sits on the crossing. The real chain is the tank buffer (two mirror-biased split-gate stages and an AC-coupled, self-biased output stage), ck, the clock selection's NAND and inverter, and selpulse with a sampler and 20 fF of wire on it.

## Replica

The replica starts from c0, the quarter-size copy of the fast driver, which rises a fixed number of stages ahead of the pulse centre. It then runs through:

1. one mirror-limited stage (d1, d2). d2 rises on the current of a 3.1 um mirror pfet whose gate sits at vbr with no coupling;
2. two small split-gate stages (d3, d4) with coupled, mirror-biased pfet gates;
3. copies of the tank buffer's three stages at full size (ra, rf, rck), the first two with the tank buffer's coupling caps and bias resistors, all with their nfet gates driven directly;
4. a copy of the clock selection's NAND and inverter, opened by c0, driving calpulse.

The replica has its own mirror reference (1 um pfet, xhigh_po of l = 4), equal to the tank buffer's. The loads on c0 and rck are MOS gates, as on the real fast and ck nodes. In the testbench calpulse carries a sampler and 20 fF, the same load as selpulse.

We drive the nfet gates directly because an AC-coupled, self-biased gate idles at mid-rail between calibration edges, which would leave calpulse half on when c0 opens the NAND.

## Results

Figures from the injector testbench (schematic), with the real selpulse from tank r's tank buffer and clock selection. The difference is pulse centre to calpulse fall minus crossing to selpulse fall, so a positive value means calpulse is late.

| Point | Crossing to selpulse (ps) | Centre to calpulse (ps) | Difference (ps) | Strength | Width (ps) |
|---|---|---|---|---|---|
| typical | 252.65 | 258.48 | +5.8 | 0.363 | 39.7 |
| slow | 320.74 | 309.65 | -11.1 | 0.363 | 42.5 |
| fast | 208.84 | 195.38 | -13.5 | 0.352 | 35.4 |
| ss, -40 C, vreg 1.45 V | 351.47 | 481.91 | +130.4 | 0.304 | 56.3 |
| ff, 125 C, vdd 1.71 V, vreg 1.45 V | 239.73 | 192.57 | -47.2 | see below | 34.5 |

At ff, 125 C the testbench's two-sided strength is not valid. The crossing it takes after the late pulse is one oscillator period away (a shift of -289.6 ps for a 19.8 ps offset), so only the pulse before the crossing was measured (strength 0.44).

The same replica in a one-tank cut of the testbench (the injector enabled on tank r, its pulse 1.6 ns before the sampled crossing) gave +4.1 ps at typical, +3.9 ps at slow and -3.9 ps at fast. The real chain differs between the two decks by 2 ps at typical, 15 ps at slow (305.7 ps against 320.7 ps) and 10 ps at fast (199.3 ps against 208.8 ps). In the one-tank cut the measured tank has just taken a pulse, and in both decks the tank and the tank buffer's coupling networks are still settling when the window comes. At slow the tank's swing is still rising through the window (0.58 V at 5.5 ns, 0.61 V at 6.8 ns, 0.63 V at 8.3 ns in the testbench), and the tank buffer's output coupling network has a time constant of several nanoseconds. We have not separated these causes. A window after 30 ns or more is needed before the corner figures can be trusted to better than 10 to 15 ps.

The 2.5 ps limit is not met.

## Attempts

Each attempt was sized by hand and run at three corners in the one-tank cut of the testbench (schematic). The difference is as in the table above. The clock selection was being changed while these ran, so the rows compare to within a few picoseconds.

| Replica between c0 and the tank buffer copies | typical | slow | fast |
|---|---|---|---|
| six split-gate stages with coupled pfet gates, MIM loads on c0 and rck | -62.0 | -30.8 | -60.0 |
| high_po resistor and MIM cap into the first split-gate stage | +33.4 | +97.4 | -0.9 |
| one mirror-limited stage, MIM loads on c0 and rck | +16.3 | +26.5 | -22.3 (against the copy of the output gate) |
| one mirror-limited stage and two split-gate stages, MOS loads (current design) | +4.1 | +3.9 | -3.9 |

Split-gate stages whose pfet gate is kicked through a coupling cap behave like inverters. From typical to slow their delay grew 37%, while the real chain grew 20%, because the real tank buffer stages sit at their trip point and are paced by the tank's sine rather than by their own drive. An RC of high_po and MIM grew even more at slow (40%), because both the resistor and the cap are at their high corner there and the slow ramp reaches the stage's threshold late. A stage paced by the mirror current grows less (12% to 16%), but on its own it speeds up too much at fast. MIM loads on c0 and rck made things worse, since the real fast and ck nodes are loaded by gates, which do not follow the cap corner.

An xhigh_po resistor placed in series between a logic node and a MIM cap stopped the transient at its first step with "timestep too small" (one-tank cut, typical). The high_po resistor in the same place ran.

## Open

At both crossings the difference is far outside the limit. At ss, -40 C, vreg 1.45 V calpulse falls 130 ps late. The mirror-limited stage slows down most there, because its current is (vreg less the pfet's source-gate voltage) over an xhigh_po resistor, and at that point vreg is lowest, the pfet threshold highest and the resistor largest. In the testbench the calpulse delay grew from 258 ps at typical to 482 ps there (a factor of 1.86), while the real chain grew from 253 ps to 351 ps (1.39). The tank buffer's stages share the same kind of reference, but they are paced by the tank's sine. At ff, 125 C, vreg 1.45 V the same stage runs fastest (the resistor is smallest when hot), and calpulse falls 47 ps early. A reference for this one stage that keeps its headroom at ss and -40 C and moves less with temperature (for example a separate lvt mirror unit, or a current taken from the bias generator) is the next thing to try, and the testbench must be rerun at all five points after it.

One such run was made, not yet adopted. With d1 and d2 on their own mirror of lvt pfets (l = 0.35, same widths, xhigh_po of l = 4), the delay from c0 to ra in the one-tank cut went from 194 ps at typical to 252 ps at slow, 146 ps at fast and 254 ps at ss, -40 C. The ss, -40 C collapse is gone (a factor of 1.31 against 1.39 for the real chain in the testbench), but the stage now moves with the corner like a gate again (+30% at slow), so after retuning at typical we expect about +28 ps at slow and -11 ps at fast. This has not been retuned or run in the testbench.

The replica adds about 55 uA at typical to the injector's supply (412 uA against 358 uA, injector testbench at typical), mostly the mirror stages' static current.

Any change to the tank buffer or to the clock selection's output gate needs the injector testbench rerun. The testbench figures above are from the tank buffer and clock selection whose files begin "* Tank buffer" and "* Clock selection and ping-pong phase", with the netlists of the files whose md5 sums begin 13f73478 and 112acb06. A later tank buffer file (md5 507df401) differs from the first in its comments only.
