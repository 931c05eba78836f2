# Tank buffer: self-biased inverter front end has no gain when cold

The first tank buffer coupled each tank node through a MIM capacitor into a self-biased CMOS inverter, followed by two inverters. At ss, -40 C and vreg 1.45 V it produced no clock at all above 2.5 GHz. The operating point showed why: the two thresholds add up to nearly the whole supply, so the self-biased inverter sat at 2 uA and its gain at 3.5 GHz was 1.7 dB per stage with a fanout of one (15 uA and 7 dB at typical). Low-threshold PMOS (pfet_01v8_lvt at 0.35 um) raised the bias only to about 15 uA.

The second version used nfet_01v8_lvt gain stages with poly resistor loads, self-biased through a resistor from drain to gate, followed by a second AC coupling, a CMOS slicer and two inverters. Their current was set by the load resistor rather than by the thresholds, and two of them swung 0.25 V to 1.35 V at 3.7 GHz at ss, -40 C (tank-buffer development runs). It cost 0.96 mA at typical, and the slicer after them still had too little gain when cold, so ck stopped swinging rail to rail near 2.8 GHz at ss, -40 C, 1.45 V.

The buffer now uses split-gate stages, whose pfet gates are biased from a mirror and whose nfet gates are self-biased, as described in the note on the tank buffer's current. Their quiescent current no longer depends on the sum of the thresholds. In the tank-buffer development runs, with 28 fF on ck and 33 fF on ckb and the 10%/90% rail criterion, ck and ckb swing rail to rail up to these frequencies:

| Corner | Rail to rail up to (GHz) |
|---|---|
| typical, -40 C, 1.45 V | 4.0 |
| slow, -40 C, 1.45 V | 3.4 |
| slow, 125 C, 1.45 V | 3.8 |
| fast, -40 C, 1.55 V | 4.0 |
| fast, 125 C, 1.55 V | 4.0 |

The frequency steps were 0.2 GHz up to 4.0 GHz. At slow, -40 C, 1.45 V the buffer is no longer what limits the clock path (see the note on the cold speed limit).
