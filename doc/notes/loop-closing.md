# Closing the loop

We closed the loop first on behavioural stand-ins (benches/loop_standins.spice: an ideal tank with a tanh gain cell,
a counter-based divider, ideal switches), then on transistors. The blocks arrived together, so the second step put
every transistor block in at once rather than one at a time; the breakages below are what that swap showed, in the
order they were found. Every run is the loop bench at typical on the schematic.

## Stand-ins

The stand-in loop locked from a 50 ps step within about 10 reference cycles and settled to 3 to 5 ps of peak-to-peak
drift (the stand-in tank's own numerical chatter sets that floor). It set the loop's numbers: the detector gain of the
0.5 V sine, a Kvco near 75 to 90 MHz/V and a charge-sharing filter with poles above 5 MHz give a correction of about 8%
of the error per reference cycle without injection. The stand-in tank first chattered around its zero crossings because
its tuning capacitance was a ddt() current; sensing dV/dt through an auxiliary capacitor fixed that.

## Transistors

1. The first transistor run did not lock. VCTRL wandered over 0.2 V and the sampling period moved by 40 ps per cycle.
   The injector of that time shorted the tank for 330 ps, a whole oscillator period, every reference cycle. The
   injector now forms its 40 ps pulse at the switch gate (injector notes).
2. The injection landed 1.3 ns after the reference crossing (reference buffer 640 ps, DTC 200 to 500 ps, pulse
   generator 350 ps), while the sampling instant must sit within about 0.9 ns of the crossing. Aligning the two modulo
   an oscillator period locks the loop, but the calibration compares the two sampled voltages in absolute time, so it
   would have walked the DTC to an end. The reference buffer now slices a phase-advanced copy of the sine, so that
   REFCLK comes about 1 ns before the crossing (refbuf notes).
3. vcm sagged by 53 mV in the assembled loop, because the samplers' current reached it through ref_s's bias
   resistor. The oscillator's characterisation, which has no samplers, then predicted a frequency 20 MHz off. The loop
   bench now corrects the control voltage from the free-running frequency of the assembled loop, and ref_s has its own
   divider.
4. A servo on ref_s's mean, and then a resistor from vcm, left ref_s drifting for hundreds of ns after the start,
   longer than the whole run (refbuf notes).
5. The tank buffer, the injector's 192 um switch and the real bias moved every band down by about 70 MHz against the
   oscillator's first estimate of its load, and one pair of bands stopped overlapping (osc bench, -3.7 MHz). The
   oscillator was retuned for the real loads.
6. One transistor loop run costs about 40 ms of CPU per 5 ps step with some 650 devices, so 300 ns of loop take about
   40 CPU minutes. The bench now presets from short runs (a few oscillator and sampler copies, 60 ns free-running
   runs), leaves the calibration path out of the free-running runs and settles for 25 reference cycles.
