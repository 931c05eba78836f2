# Output buffer: plain chain loses edges under injection

We replaced the self-biased output buffer by a plain chain of five inverters (regular pfets, nfet_01v8_lvt nfets), so that no stage rests at its trip point and the buffer draws only switching current. The stage ratios were uneven on purpose, set so that the skews of neighbouring stages cancel at ss, 125 C.

| Stage | pfet (um) | nfet_01v8_lvt (um) | pfet/nfet | Fanout |
|---|---|---|---|---|
| 1 | 1.9 | 0.7 | 2.7 | load on ck about 4 fF |
| 2 | 3.7 | 1.95 | 1.9 | 2 |
| 3 | 7.6 | 3.3 | 2.3 | 2 |
| 4 | 18.6 | 7.15 | 2.6 | 2.4 |
| 5 | 46 | 13.5 | 3.4 | drives the 200 fF pad load |

It met both rows at every corner in the output bench (schematic, commit "Output buffer as a plain five-stage chain"), with the current taken from the buffer's own supply source:

| Corner | Duty cycle (%) | duty_error_pct | swing_pct | Output buffer current (mA) | CPU (s) |
|---|---|---|---|---|---|
| typical | 50.32 | 0.32 | 102.8 | 1.87 | 87 |
| slow | 49.61 | 0.39 | 91.7 | 1.69 | 84 |
| fast | 49.15 | 0.85 | 105.1 | 1.98 | 100 |

## What failed

Under injection at slow it lost CLK_OUT edges at almost every pulse offset (injection deck, slow, band 13, schematic, about 5 CPU minutes a run). The self-biased buffer loses edges only at the -78 ps pulse in the same deck.

| Sweep | Offsets (ps) | ck edges | CLK_OUT edges |
|---|---|---|---|
| up | -78.0, -30.7, +1.1, +26.9, +47.0 | 32, 32, 32, 33, 32 | 27, 29, 32, 32, 32 |
| down | +79.9, +55.4, +16.4, -10.7, -26.4 | 32, 32, 31, 32, 32 | 27, 32, 30, 31, 29 |

Only the pulses at +1.1, +47.0 and +55.4 ps kept every edge. Pulses at -10.7 and +16.4 ps, near where the loop sits in lock, cost one edge each, so the loop bench would fail at slow with this buffer.

## Cause

At slow a stage at fanout 2 only just reaches the rails in a half period, and a plain chain has nothing that pulls a node back to its trip point. A half-cycle that the injection shortens or shrinks comes out of each stage shorter still, as described in the note "Output buffer: pulses lost after an injection pulse", and the chain loses it. The same chain is also very sensitive in steady state. In development runs on the buffer alone with the ck recorded by the output bench at slow, most of 100 random chains (fanout 1.8 to 3, output pfet 34 to 48 um, ratios 2 to 4) stopped toggling or gave duty cycles of 36 to 74%, and small changes of one ratio moved the duty cycle by several percent.

## Fix

The self-biased buffer is back in the netlist. A buffer without static current needs something that restores each half-cycle at slow without a stage biased at its trip point. We have not found one (see also the note "Output buffer: passive duty-cycle loop"). Two ideas remain untried: a first stage that blends ck with ckb, which cancels the tank buffer's own duty-cycle error, and devices whose thresholds add up to about VREG in the self-biased stages, which would cut their quiescent current to leakage but slow them at slow.
