# DTC: delay per code over the corners and crossings

The DTC discharges a precharged ramp node through a mirrored current into a binary bank, and a low-threshold pfet (XMR1P) restores the edge when the ramp has fallen about one threshold below vreg. The delay per code is the unit capacitance times that swing over the ramp current. The two rows (dtc_range 220 ps or more, dtc_step 8 ps or less) allow the largest step to be at most 63 x 8 / 220 = 2.29 times the mean step of the point with the smallest range, over every corner and crossing.

## What failed

With the ramp current mirrored from the bias block's nbias and a bank of 1 um by 1 um MIM units, the dtc bench (schematic) gave:

| Point | Range (ps) | Largest step (ps) |
|---|---|---|
| typical | 301.1 | 6.30 |
| slow at -40 C | 544.3 | 11.36 |
| fast at 125 C, vdd 1.71 V, vreg 1.45 V | 125.3 | 2.92 |

dtc_step was missed at slow and -40 C, and dtc_range at fast and 125 C.

## Cause

Two effects moved the delay per code the same way.

- nbias comes from a beta multiplier, so its current rises with temperature, while the trip swing (one lvt pfet threshold) shrinks with temperature. At ss the range fell from 544 ps at -40 C to 309 ps at 125 C.
- The kit's MIM model adds its edge bias to each side of the drawn square. A 1 um unit is then 3.46 fF at the high capacitor corner and 1.97 fF at the low one (from the model's parameters), a ratio of 1.75 that rides with the slow and fast corners.

## Fix

The ramp current is now made inside the DTC from the trip threshold itself. XMREF1 is a copy of XMR1P at the same 10 uA, and the loop around XMREF2 holds its Vsg across a 42 kohm high_po resistor. The ramp current is a mirror of that resistor current, so when the threshold moves, the swing and the current move together, and the delay per code goes with R times C. The bank units are nfet gates (w = 0.6 um, l = 0.5 um), which follow the oxide of the trip device instead of the MIM corners. The ports are unchanged, and nbias now only biases XMREF1 and the trip sink, through a local filter. The output stage is untouched, and its 20 to 80 % rise into the injector is still 118 ps at typical.

Several smaller problems turned up on the way, each seen in a development deck (codes 0, 1, 2, 15, 16, 31, 32, 62 and 63, schematic) or in the full code sequence run the same way.

| Problem | Cause | Fix |
|---|---|---|
| The reference loop stopped regulating at 0.25 V on the resistor | a regular pfet_01v8 as XMREF2, with its well at vreg, had a threshold near 1 V | XMREF2 is a low-threshold pfet in its own well |
| At ss -40 C the loop ran out of headroom (fb at 0.05 V) | sref sits near 0.88 V there, and a regular nfet diode took 0.84 V | the diode XMND and the mirror XMCS are nfet_01v8_lvt, and XMREF2 is 24 um wide |
| The MSB step at ff 125 C changed by 4 ps with the codes before it | off units floated and charged through their switch's leakage | an nfet holds each off unit at vss |
| nbias moved by 28 mV at every edge | the trip sink's drain swing kicked its gate, which sat on nbias | XMREF1's bias and the trip sink take a 100 kohm, 200 fF copy of nbias (0.3 mV left) |
| With the sink on the mirror gate at about 3 uA, the output gave no edge after the first one at ff 125 C | too little sink current against XMR1P | the sink is a whole bias diode, 10 uA |
| At ff -40 C the first codes added under 1 ps each, and the largest step was 1.5 times the mean | at low codes the ramp fell within the input edge, so small units hardly counted | a fixed load of 32 units on the ramp |

The fixed load also raised the delay at code 0, from 218.6 ps to 316.6 ps at typical. Presets that take a DTC code from the old delay must be made again.

The attempts that set the final sizes, as mean delay per code from the development deck:

| Attempt | typical | slow | slow -40 C | fast | fast 125 C | largest / smallest |
|---|---|---|---|---|---|---|
| Threshold reference, 5 uA trip and reference current | 5.70 | 6.92 | 4.42 | 4.68 | 4.86 | 1.57 |
| Off units held, 30 % of the current taken from nbias | 5.24 | 5.95 | 4.68 | 4.44 | 3.48 | 1.71 |
| Trip and reference current 10 uA | 4.01 | 4.82 | 3.46 | 3.20 | 3.41 | 1.51 |

The nbias share made things worse because the beta multiplier's current is highest at ff 125 C with low resistors. The remaining spread is mostly the resistor corner, which is 13.8 % each way for high_po. No capacitor we tried moves against it.

## Results

dtc bench after the change, schematic. The first five rows are `signoff sim` runs. The last two are the full code sequence of the bench in a development deck with the same bias block and injector load.

| Point | Range (ps) | Largest step (ps) | Delay at code 0 (ps) |
|---|---|---|---|
| typical | 298.5 | 5.47 | 316.6 |
| slow | 356.8 | 6.41 | 381.4 |
| fast | 244.0 | 6.21 | 255.3 |
| slow at -40 C | 264.7 | 5.69 | 408.2 |
| fast at 125 C, vdd 1.71 V, vreg 1.45 V | 253.0 | 5.01 | 276.1 |
| ff, -40 C, vdd 1.89 V, vreg 1.55 V, high resistors and capacitors | 346.5 | 7.07 | 282.8 |
| ss, 125 C, vdd 1.71 V, vreg 1.45 V, low resistors and capacitors | 253.7 | 4.63 | 360.7 |

Both rows are met at all seven points. The tightest are the step with fast transistors and high passives (0.93 ps to spare) and the range at fast (24 ps to spare). The architecture's targets of a 5 ps step at slow and 250 ps at fast are not reached (6.41 ps and 244.0 ps).

## Supply sensitivity

At typical and code 32, vreg at 1.49 V and 1.51 V moves the delay from 465.1 ps to 458.8 ps, -0.32 ps/mV (development deck, schematic), against the architecture's 0.1 ps/mV. In an earlier iteration with the same restoring chain, about half of it was in the output inverter and a third in the ramp and trip, so the output stage, which is kept as it was for the injector, sets most of it.

## Resistor temperature coefficient in ngspice

The xhigh_po body is a behavioural resistor in the kit's model, and ngspice applies no temperature coefficient to it. An xhigh_po reference gave the same 52.5 kohm at -40 C and 125 C in operating points, although the model lists -2.47e-3 per kelvin. The reference therefore uses high_po, whose coefficient is applied. xhigh_po remains only in the two gate filters, where its value does not matter.
