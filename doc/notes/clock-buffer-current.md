# Tank buffer: over its current budget

The first tank buffer drew 0.96 mA at typical against its 0.8 mA budget, with 217 ps from the tank crossing to ck (speed bench, typical, 27 C, 1.5 V, schematic).

## Cause

Each side had two resistor-loaded nfet gain stages, self-biased at about 120 uA each. Those four stages took about 480 uA whether or not the clock was switching, half the budget, before any load was driven. The remaining chain (a self-biased slicer and two inverters per side) drove about 28 fF on ck and 33 fF on ckb, which costs some 300 uA at 3.2 GHz on its own.

The obvious cure, a self-biased CMOS inverter straight after the coupling capacitor, does not work when cold. Its trip point sits where both devices carry the same current, and at ss -40 C with vreg at 1.45 V the two thresholds add up to more than vreg. A self-biased 2:1 inverter there carries 0.1 uA at its trip point, against 5 uA at typical, so it has no gain left at 3 GHz.

## Fix

The gain stages are now split-gate inverters. The pfet gate is coupled from the input through its own MIM capacitor and held at the gate voltage of a small mirror (a 1 um pfet diode and an xhigh_po resistor, about 10 uA). The nfet gate is coupled too and self-biased from the stage output, so the stage settles where the nfet carries the mirror current, whatever the thresholds are. With 0.4 V on each tank node both devices are driven well past threshold at every corner.

| Stage | nfet (um) | pfet (um) | Bias |
|---|---|---|---|
| input | 2 | 6 | nfet self-biased, pfet from the mirror |
| second | 3 | 9 | nfet gate on the input stage output, pfet from the mirror |
| output | 2.75 | 11 | AC-coupled (128 fF), self-biased at its trip point |

The second stage is a 1.5x copy of the input stage. Its nfet gate is driven directly, so it switches exactly where the input stage output crosses its own mean. The output stage is coupled and self-biased, which keeps ck and ckb within 48 to 53% duty at every point run so far.

| Point | i_tank_buffer_ma | ck_delay_ps | ck_duty_pct |
|---|---|---|---|
| typical, 27 C, 1.5 V | 0.776 | 160 | 49.9 |
| typical, 125 C, 1.55 V | 0.854 | 151 | 52.4 |
| slow, -40 C, 1.45 V | 0.673 | 189 | 47.1 |

These were measured in the speed bench runs (schematic). The current is within the budget at typical, with 24 uA to spare. The csl flip-flop clocks on ckb are the largest single load (23 fF), and any growth there comes straight out of that margin.

Note that the buffer now loads each tank node with about 10 fF through its coupling capacitors, where the first one showed about 2 fF, plus the bottom plates of the larger capacitors, which sit on the tank side. The selpulse delay from the tank crossing also changed (264 ps at typical), so the calibration pulse copy in the injector must be checked against this buffer.
