# Oscillator gain peaked at vcm

With every varactor gate biased at one voltage (0.28 V across the varactor at vctrl = vcm),
the gain in band 8 was 113 MHz/V at vcm and fell to 0.62 of that at the ends of the hold range
(osc testbench at typical, before the change). The C-V curve of cap_var_lvt is only about
0.4 V wide, so the hold range of vcm +/- 0.32 V reaches its flat ends. Wider varactor
fingers made it worse, because the gate resistance then dominates the varactor loss.

The varactors are now split into two halves whose gate bias differs by 0.4 V. Their steep
regions overlap, and the gain stays within 0.75 to 1.0 of its value at vcm. Note that a
span of 52 MHz over 0.64 V with that flatness needs a gain near 95 MHz/V at vcm, above the
75 MHz/V of the loop budget.
