# Tank buffer: over its current budget

The first tank buffer drew 0.96 mA at typical against its 0.8 mA budget, with 217 ps from the tank crossing to ck (speed bench, typical, 27 C, 1.5 V, schematic).

## Cause

Each side had two resistor-loaded nfet gain stages, self-biased at about 120 uA each. Those four stages took about 480 uA whether or not the clock was switching, half the budget, before any load was driven. The remaining chain (a self-biased slicer and two inverters per side) drove about 28 fF on ck and 33 fF on ckb, which costs some 300 uA at 3.2 GHz on its own.

The obvious cure, a self-biased CMOS inverter straight after the coupling capacitor, does not work when cold. Its trip point sits where both devices carry the same current, and at ss -40 C with vreg at 1.45 V the two thresholds add up to more than vreg. A self-biased 2:1 inverter there carries 0.1 uA at its trip point, against 5 uA at typical, so it has no gain left at 3 GHz.

## Fix

The gain stages are now split-gate inverters. The pfet gate is coupled from the input through its own MIM capacitor and held at the gate voltage of a small mirror (a 1 um pfet diode and an xhigh_po resistor). The nfet gate is coupled too and self-biased from the stage output, so the stage settles where the nfet carries the mirror current, whatever the thresholds are. With 0.4 V on each tank node both devices are driven well past threshold at every corner.

| Stage | nfet (um) | pfet (um) | Bias |
|---|---|---|---|
| input | 2 | 6 | nfet self-biased, pfet from the mirror |
| second | 3 | 9 | nfet gate on the input stage output, pfet from the mirror |
| output | 2.75 | 11 | AC-coupled (128 fF), self-biased at its trip point |

The second stage is a 1.5x copy of the input stage. Its nfet gate is driven directly, so it switches exactly where the input stage output crosses its own mean. The output stage is coupled and self-biased, which keeps ck between 47% and 53% duty at every point of the speed bench.

With the first mirror (reference resistor l = 10, about 10 uA) and the 0.4 V stand-in of the earlier speed bench:

| Point | i_tank_buffer_ma | ck_delay_ps | ck_duty_pct |
|---|---|---|---|
| typical, 27 C, 1.5 V | 0.777 | 160 | 49.9 |
| typical, 125 C, 1.55 V | 0.855 | 151 | 52.4 |
| slow, -40 C, 1.45 V | 0.674 | 189 | 47.1 |

These were measured in the speed bench runs (schematic). The current is within the budget at typical, with 23 uA to spare, and the delay from the tank crossing to ck fell from 217 to 160 ps. The csl flip-flop clocks on ckb are the largest single load (23 fF), and any growth there comes straight out of that margin.

Note that the buffer now loads each tank node with about 10 fF through its coupling capacitors, where the first one showed about 2 fF, plus the bottom plates of the larger capacitors, which sit on the tank side. The selpulse delay from the tank crossing also changed (264 ps at typical), so the calibration pulse copy in the injector must be checked against this buffer.

## Mirror current for the weakest band

The speed bench now drives the buffer with the weakest band's own swing, which at slow is 0.257 V a side at -40 C and 0.184 V at 125 C. The first mirror was sized with the 0.4 V stand-in. A shorter reference resistor (XRR) raises the current of every split-gate stage, and we tried three lengths.

| XRR l | Point | i_tank_buffer_ma | ck_delay_ps | ck_duty_pct | ck_swing_pct |
|---|---|---|---|---|---|
| 4 | typical, 27 C, 1.5 V | 0.861 | 138 | 49.8 | 108 |
| 4 | slow, -40 C, 1.45 V | 0.675 | 184 | 46.9 | 104 |
| 4 | slow, 125 C, 1.45 V | 0.784 | 174 | 51.7 | 100 |
| 4 | fast, 125 C, 1.45 V, vdd 1.71 V | 0.941 | 116 | 51.7 | 104 |
| 8 | typical, 27 C, 1.5 V | 0.802 | 153 | 49.9 | 107 |
| 9 | typical, 27 C, 1.5 V | 0.791 | 156 | 49.9 | 107 |
| 9 | slow, -40 C, 1.45 V | 0.497 | | | 84 |

These come from the speed bench runs (schematic), read at 3.2 GHz. l = 4 is 2.5 times the first mirror's current. l = 9 meets the budget at typical, but at slow, -40 C, 1.45 V ck then swings only 0.03 to 1.24 V near 3.2 GHz and the divider miscounts from the first counted period, so that run gave no figures beyond the waveform. The buffer therefore keeps l = 4 and is 61 uA over its budget at typical. The whole clock path draws 1.10 mA there (0.861 + 0.107 + 0.134 mA), within the 1.9 mA of the three budgets together.

The coupling capacitors are unchanged, so the buffer's load on the tank changes only through the bias of the input devices behind them. The osc bench was not rerun with the new mirror.
