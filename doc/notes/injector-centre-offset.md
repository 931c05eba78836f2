# Injector: pulse acts away from its half-swing centre

A pulse placed 20 ps after the tank's crossing and one placed 20 ps before it should move the crossing by equal and opposite amounts. They do not, and the difference grows at the fast corner. Fitting a line through the two shifts gives the offset at which a pulse leaves the crossing where it is, measured from the gate's half-swing centre.

| Corner | Strength after | Strength before | Offset of the zero-shift point (ps) |
|---|---|---|---|
| typical | 0.29 | 0.41 | 3.3 |
| slow | 0.36 | 0.37 | 0.3 |
| fast | 0.22 | 0.49 | 7.7 |

A positive offset means that the pulse has no effect when its half-swing centre sits that far after the crossing, so it acts as if it came earlier than its centre. The gate falls faster than it rises (19 ps against 26 ps at typical, 20% to 80%), which is the likely cause. These are from the injector testbench, pulses about 20 ps either side of the crossing.

This is still open. The plan allows 1.5 ps for this term. A constant part could be taken out of the calibration pulse delay, but the spread over the corners (7.4 ps) cannot. Equal fall and rise edges at the switch gate are the likely fix, which needs a stronger restore than the pfets give now (see the note on the slow gate restore).
