# Injector: switch far too small for the strength target

The first switch was sized at 40 um on an estimate of 60 ohm. The kit's pfet_01v8 (l = 0.15) measures 117 ohm for 36 um with its gate at 0 and both terminals at vreg = 1.5 V (4.2 kohm um, operating point at typical). With an ideal 40 ps gate pulse (18 ps edges) on a 36 um switch, a pulse 20 ps after the crossing moved it by 2.75 ps and one 20 ps before by 3.18 ps, a strength of 0.15 (development run on the real oscillator, band 8, trim 16, typical).

The driven gate pulse is rounder than that ideal pulse and bottoms out 0.1 to 0.3 V above ground, so it delivers about two thirds of the ideal pulse's conductance-time product. With six 16 um segments the strength was 0.22 at typical. The switch is now twelve segments of 16 um (192 um), each with its own gate driver, and the drivers ahead of them were scaled with the segment count.

| Corner | Strength | Pulse after crossing | Pulse before crossing |
|---|---|---|---|
| typical | 0.35 | 0.29 | 0.41 |
| slow | 0.36 | 0.36 | 0.37 |
| fast | 0.35 | 0.22 | 0.49 |

Strength is the crossing shift divided by the offset, with pulses about 20 ps after and before the crossing, measured in the injector testbench. The slow corner holds its strength because the pulse widens as the switch weakens.

The cost is supply current. The twelve gate drivers and their predrivers take 0.35 to 0.40 mA from vreg at 100 MHz, which is more than the 0.3 mA planned for the DTC and the injector together.

The strengths after and before the crossing also differ, so the pulse acts a few picoseconds away from its half-swing centre. The injector testbench prints this offset as centre_error_ps (see the note on the injection centre offset).
