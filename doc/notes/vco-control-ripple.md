# Oscillator: second-harmonic ripple on VCTRL

The varactor wells sit directly on VCTRL, and the only capacitance there is the loop filter's
0.3 pF and the wire. The tank's common mode moves at twice the oscillator frequency, and it
reaches the wells through the coupling capacitors and the varactors. Both halves of the tank add
up at the wells, so VCTRL carries a ripple near 6.4 GHz of about 49 mV peak.

The varactor's capacitance is not linear in its well voltage, so this ripple does not average
out. To see how much it moves the frequency, the osc testbench repeats its band 8 run at vcm
with a 100 pF bench capacitor on VCTRL, which holds the ripple under 1 mV, and prints the
difference.

| Corner | Ripple on VCTRL (mV peak) | Ripple with VCTRL held (mV peak) | Frequency shift (MHz) | As control voltage (mV) |
|---|---|---|---|---|
| typical | 49.0 | 0.27 | +4.52 | 46.4 |
| slow | 27.1 | 0.15 | +1.99 | 25.5 |
| fast | 86.9 | 0.44 | +3.91 | 40.5 |

All figures are from the osc testbench on the schematic, band 8, trim 16, VCTRL at vcm, in its
15 ns runs. Its 4.2 ns runs read a shift of 4.05, 1.73 and 3.18 MHz, because they hold VCTRL at
its source for the first nanosecond and so leave out the start-up part of its offset (note on
the oscillator start-up in the osc testbench).

A capacitor on VCTRL was tried in a development copy of the same run at typical. With 0.3 pF
more the ripple fell to 32 mV and the shift to 2.2 MHz, and with 1 pF more to 18 mV and 0.8 MHz.

We left the wells as they are. The ripple is a fixed offset of the tuning curve, and the osc
testbench, like the IP, always has the filter on VCTRL, so the band rows and the gain already
include it. A capacitor or RC at the wells large enough to matter would have to be several times
the filter's 0.3 pF, as the runs above show, and at the loop's frequencies it adds to that
capacitor and moves the filter's slow pole. Note that any change of the capacitance on VCTRL
(the filter, the wire, a tap to another block) changes the ripple and with it this offset, so
the osc testbench must be rerun after such a change.

The ripple does matter where VCTRL is buffered, because a buffer rectifies it. A copy of the
control voltage for the calibration should therefore be taken ahead of VCTRL, not from it.
