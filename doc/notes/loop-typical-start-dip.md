# VCTRL dips at the start of the settling run

After the sampler, DTC, clock selection and divider changed, the loop bench at typical measured lock_error_ps 11.71 against the limit of 5, where the run before those changes had given 0.85 (both 100 MHz reference, schematic). CLK_OUT ran at 32.0055 times the reference in that run, so the runt of "CLK_OUT loses one pulse per reference cycle" was gone.

The presets were sound (band 8, trim 26, DTC 42, VCTRL 0.7538 V, free-running at 3.19989 GHz), and the first sampling edge came 44 ps late as intended. Then share_pll fell from 0.756 to 0.569 V at the first charge sharing, around 10 ns, and VCTRL followed to 0.647 V by 20 ns. The oscillator ran some 9 MHz slow, the error grew to 32 ps by the fourth cycle instead of shrinking, and the rest of the run was spent recovering at about 10 % per cycle. The earlier run had moved share_pll by only +27 mV at the same point.

The first sample is taken at 4.3 ns, about 0.3 ns after the reference source starts from zero, so it sees a reference buffer and samplers that have not yet run a single cycle. One attempt to start closer to lock was to run the reference from time zero with the same crossings (a phase in place of the delay), with the same cells and presets. That was worse: share_pll was already at 0.571 V by 5 ns, the first edge came 315 ps late and the run did not settle in 25 cycles (lock figure 121 ps, ngspice run of the loop deck from the bench's preset file, schematic). The deck keeps the delayed start.

This is open, and with it lock_typical. The sampler's first charge sharing must be understood before the settling run can start close to lock. Setting the samplers' hold capacitors to the preset VCTRL with .ic is the next thing to try.

At fast, with the same blocks, the 32-cycle run settled 345 ps away from the preset lock edge (-382.9 ps against -37.8 ps), with VCTRL at 0.682 V against a preset of 0.736 V, and measured lock_error_ps 21.84 (settling CPU 1466 s, CLK_OUT at 32.0088 times the reference, schematic).
