# Output buffer at the slow corner

The output buffer is a chain of seven inverters from ck to CLK_OUT. Stages 1, 3, 5 and 6 are AC-coupled through a MIM capacitor about five times their gate and self-biased at their own trip point by an xhigh_po resistor from output to gate. Stages 2, 4 and 7 are plain inverters. The nfets are nfet_01v8_lvt, and CLK_OUT is ck inverted. ck sees 3.3 fF, against 3.0 fF with quarter-size nfets and 2.7 fF for the old four-stage chain (charge drawn on one rising edge in the output buffer testbench at typical, schematic).

The feedback resistors and the nfet sizes were changed after the buffer lost pulses under injection (see the note "Output buffer: pulses lost after an injection pulse").

| Stage | pfet (um) | nfet_01v8_lvt (um) | Input | Feedback resistor |
|---|---|---|---|---|
| 1 | 2 | 0.8 | AC-coupled, 19 fF | 26 kohm |
| 2 | 3.3 | 1.32 | plain | |
| 3 | 5.4 | 2.16 | AC-coupled, 52 fF | 10 kohm |
| 4 | 9 | 3.6 | plain | |
| 5 | 16 | 6.4 | AC-coupled, 153 fF | 8.6 kohm |
| 6 | 30 | 10 | AC-coupled, 287 fF | 4.3 kohm |
| 7 | 50 | 16 | plain, drives the 200 fF pad load | |

## What failed

The four-stage chain that was there before never toggled at the slow corner in the output bench, and at typical it gave a duty cycle of 57.1% and a swing of 75.4% of VREG. Both figures come from the first form of the output bench (12 ns run, read from 6 ns, schematic). At fast it met both rows (50.8%, 100.8%).

## Cause

At ss, 125 C and 1.45 V a regular pfet carries about 100 uA per um at full gate drive, no more than at typical, and a ring of fanout-2 inverters gives 58 ps a stage (development ring run at slow, schematic). A stage at 3.2 GHz therefore does not finish its swing within the 156 ps half period. When its input stops short of a rail, the longer half-cycle comes out longer still, so a plain chain stretches any duty-cycle error stage by stage until it stops switching. The input does not help either: at slow, ck from the tank buffer swings 0.11 to 1.39 V with a duty cycle of 54 to 55% (output bench, slow, schematic).

## Fix

Every second stage is AC-coupled and self-biased, so its input is centred on its own trip point whatever the duty cycle and level of the stage before it. The plain stages between them give the gain, and the last stage drives CLK_OUT directly from stage 6. The coupling capacitors started at three times the gate. That left only 0.9% above the swing row at slow, because each coupling gave away a quarter of the swing and a 1% step in ck's duty cycle in a single cycle grew to 57% and then 40% at CLK_OUT. At five times the gate the worst cycle has 96% swing.

Results of the output bench (`signoff sim signoff/mimvane.toml output`, schematic), read between 12 and 20 ns:

| Corner | Band | Frequency (GHz) | Duty cycle (%) | duty_error_pct | swing_pct | Output buffer current (mA) |
|---|---|---|---|---|---|---|
| typical | 8 | 3.191 | 49.30 | 0.70 | 103.8 | 2.42 |
| slow | 13 | 3.220 | 50.41 | 0.41 | 95.7 | 2.19 |
| fast | 3 | 3.207 | 49.04 | 0.96 | 105.9 | 2.65 |

Two crossings were run on the design before the injection fix (nfets a quarter of the pfet, 23 to 46 kohm feedback, output stage 56/18 um). At fast, 125 C, vdd 1.71 V and vreg 1.45 V it gave a duty cycle of 50.08% and a swing of 103.7%, and that crossing has not been run on the shipped buffer. At slow, -40 C it did not toggle (see below).

A swing above 100% is real. CLK_OUT overshoots the rails by up to 60 mV (fast) through the gate-drain capacitance of the last stage.

## Attempts that did not work at slow

Each was run on the output buffer alone at slow (125 C), with ck as a piecewise-linear copy of the ck recorded by the output bench at that corner (development runs, schematic).

| Attempt | Result at slow | Typical current (mA) |
|---|---|---|
| Plain chains of four to eight stages at fanout 1.5 to 2.5 behind one AC-coupled input stage | none toggled. With eight stages at fanout 1.5 the duty cycle went 48, 59, 37, 71% over four stages and the chain stopped at stage 6 | 1.6 to 2.4 |
| The same chains with a duty-cycle loop (an OTA compares the low-passed CLK_OUT with VREG/2 and sets the input stage's bias) | the chain stopped before the loop could act, and at typical the loop rang for more than 10 ns | 1.9 |
| Every stage AC-coupled, or every stage but the last, with couplings three times the gate | duty cycle 50 to 53% at every node, but CLK_OUT swung only 35 to 58% of VREG because each coupling lost a quarter of the swing | 1.2 to 2.0 |

## The slow, cold crossing

At ss, -40 C and 1.45 V the design before the injection fix did not toggle (output bench, slow, temp = -40, schematic). ck arrived at 0.02 to 1.28 V with a 46% duty cycle there. The regular pfet's threshold is about 0.84 V when cold (see the note "Clock path speed at the slow corner"), so a stage biased at its trip point on 1.45 V has both devices near threshold and little gain at 3.2 GHz. In the development run with nfet_01v8_lvt, stage 1 gives 0.24 to 1.0 V, stage 2 stretches its 42% duty cycle to 17 to 22%, and stage 3 cannot bring it back. None of these attempts toggled:

| Attempt | Run |
|---|---|
| The same chain with regular nfets and couplings three times the gate | output bench, slow, temp = -40 |
| The design before the injection fix | output bench, slow, temp = -40 |
| nfet_01v8_lvt, and stages 1 to 3 or 1 to 6 all AC-coupled | development runs at slow, -40 C, with the ck recorded there |

The shipped buffer toggles at the slow_cold crossing (vdd 1.71 V, vreg 1.45 V) but fails output_duty and output_swing there (listed in signoff/pending, crossings).

A fix will need a faster ck at that point from the tank buffer, or split-gate input stages whose pfet gates are biased from a mirror, as in the tank buffer, so that the quiescent current does not rest on the two thresholds.

## Narrowed ck pulses

The injection can leave one ck pulse narrower than the rest (see the note "CLK_OUT loses one pulse per reference cycle"). Before the injection fix we checked both chains on the ck recorded by the output bench at typical, with one high half-period shortened and the following low half-period lengthened by the same time (development runs, schematic). The old four-stage chain lost the pulse at 40 ps and gave an 84% swing at 20 ps. The seven-stage chain keeps it at 40 ps (102% swing in that cycle) and loses it at 50 ps.
