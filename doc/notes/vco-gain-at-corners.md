# Oscillator gain at the ends of the hold range

The two varactor halves keep the gain in band 8 within 0.78 to 1.01 of its value at vcm at
typical. At the other corners the C-V curves move against the fixed gate bias, and the gain
at one end of the hold range falls below 0.7 of the value at vcm (osc testbench):

| Corner | Kvco at vcm | Lowest ratio | Highest ratio |
|---|---|---|---|
| typical | 97.5 MHz/V | 0.78 | 1.01 |
| slow | 77.9 MHz/V | 0.60 at vcm + 0.32 V | 1.06 |
| fast | 96.3 MHz/V | 0.67 | 1.12 |

At slow the varactor threshold is higher, so at the top of the hold range the varactors run
onto the flat part of their curve (46 MHz/V between vcm + 0.17 and vcm + 0.32 V). Raising the
gate bias of the upper half, or spreading the two halves further than 0.4 V, should recover
the slow end at some cost in peak gain at typical. This is open.
