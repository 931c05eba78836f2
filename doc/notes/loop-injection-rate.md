# Why the loop removes less per cycle than one injection pulse

The injector testbench gives a strength of 0.35: a pulse 20 ps from the tank's crossing moves the crossing by 7 ps. The first transistor loop removed only 21 % of its error in the first reference cycle (66 to 52 ps). We looked at the tank's own crossings in a loop run to see where the correction comes from.

The run is the loop bench at typical on the schematic, a 50 ps step with injection on (settling run) and the same step with the injector held off (injection-off run), both from the same presets. For every rising crossing of tp - tn we take its distance from the reference's grid of 32 crossings per cycle. Between pulses that distance changes by the same amount every oscillator period, about -0.3 ps here, which is the type-I path's frequency offset. At the pulse it jumps, and the jump less the usual step is what the injection did.

## The first cycles are the type-I path

Sampling edge error (ps, from the settled edge) in the two runs:

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| injection on | 70.7 | 61.4 | 48.8 | 36.7 | 26.9 | 19.3 | 13.6 | 9.4 |
| injection off | 65.4 | 55.0 | 44.1 | 32.8 | 21.3 | 10.0 | -0.9 | -11.6 |

For the first four cycles both runs fall by 9 to 13 ps per cycle. That is VCTRL, pulled up by about 20 mV by the late sample, running the oscillator about 3 MHz fast (-0.33 ps per oscillator period). Without injection the type-I path goes on at that rate and passes through zero, because the charge-sharing filter still holds the old error.

## The pulse far from the crossing

Injection's own phase jump per pulse, from the tank's crossings in the settling run:

| Cycle | Tank error at the pulse (ps) | Jump (ps) |
|---|---|---|
| 0 | 76 | +7.9 |
| 1 | 64 | -2.2 |
| 2 | 51 | -2.9 |
| 3 | 40 | -0.1 |
| 4 | 31 | +2.0 |
| 5 | 24 | +4.3 |
| 6 | 19 | +5.5 |

A 64 ps error is 74 degrees of the 312 ps tank period, so the pulse lands near the peak of the swing. It then mostly takes amplitude away (the differential peak fell from 0.817 to 0.788 V in cycle 1) and moves the crossing by 2 ps rather than the 22 ps that 0.35 times the error would give. Shorting a tank at a phase theta from its crossing leaves the inductor current and reduces the capacitor voltage by a factor (1 - k), so the crossing moves by atan((1 - k) tan theta) - theta. That is -k theta for small theta, the case the injector testbench measures, and falls towards zero as theta nears 90 degrees.

## The injection's zero is not the loop's zero

From cycle 4 on the jumps are positive, so the pulse holds the tank back while the type-I path pushes it forward. In lock the two balance at about +8 ps per pulse against -8 ps of drift over the cycle. At a strength of 0.35 that means the tank's crossing sits about 23 ps from the pulse's centre. The preset DTC code (55 in this run) put the pulse there. The tracker would walk the code over hundreds of cycles, but it moves one code per 16 decisions, so within a 25-cycle run it holds the preset.

## What this means for the model

The loop's rate per cycle is not one number. It is 13 % at 70 ps, 28 to 31 % between 10 and 30 ps and 45 to 52 % below 4 ps (settling run above). The model should take the injection's phase response as a function of the error at the pulse, not a constant strength, and carry the DTC's offset from the sampling lock point as a separate static term.
