# Injector: pulse far wider than 40 ps

The first injector used a five-inverter delay chain into a three-input NAND and two buffer stages driving a 40 um pfet tank switch. In the injector development testbench at typical, the switch gate was low for 464 ps instead of 40 ps, and cutting the chain to three stages only brought it down to 330 ps. At vreg = 1.5 V each stage of this chain takes 50 to 80 ps with its load, and the 40 um switch gate (about 70 fF) gets edges of 80 ps from its driver. A single-stage chain made a glitch that the buffers swallowed, so the switch never turned on. The first testbench also left the oscillator at rest until an initial condition was added.

The pulse is now formed at the switch gate itself. The switch is split into twelve segments, and each segment gate has its own two-high nfet pull-down and restoring pfets. The pull-down's upper device takes the rising `fast` edge and the lower one the falling `late` edge, so the gate is low only between the two edges and no pulse has to survive a buffer chain. Both edges come from the same node (x3), through equally built paths, so their spacing scales with the corner.

| Corner | Width at vreg/2 (ps) | Lowest gate voltage (V) |
|---|---|---|
| typical | 39.8 | 0.21 |
| slow | 42.8 | 0.30 |
| fast | 35.5 | 0.11 |

These come from the injector testbench (schematic, twelve segments). Note that the gate does not settle at 0 V: at this width it turns around 0.1 to 0.3 V above ground, which the switch size takes into account (see the note on the switch being too small).
