# Reference spur

The spur testbench puts the two causes of a reference spur side by side: VCTRL ripple at the
reference frequency and at half of it, turned into sidebands by the oscillator's gain, and the
phase kick of an injection that lands off the oscillator's crossing. Every part is measured in
the same run folder at the corner.

## How it is measured

1. The sampling group (reference buffer, both samplers and filters) runs on transistors for
   twelve reference cycles, driven by the sine through 50 ohm and by selpulse, calpulse and ph
   from 200 ohm and 1 kohm sources with real edges. Selpulse falls at the sine's rising zero
   crossing, so VCTRL settles at the locked voltage near the middle of the hold range. The
   oscillator hangs on VCTRL with its tail switched off, as the varactor load. The amplitudes
   at fref and fref/2 come from the last four cycles, after a straight line through the means
   of their two halves is taken out.
2. The oscillator (band 8, trim 16, with its tank buffer and injector) runs twice with VCTRL
   forced 20 mV either side of the locked voltage, which gives Kvco.
3. One injection is fired with its centre at the switch gate 8 ps after a rising crossing, the
   limit of the timing error row. The injector's delay is first taken with the tank at rest,
   and a second firing corrects where the first one landed. The phase the pulse moves, against
   the run without it, gives the injection strength, and the kick is scaled to exactly 8 ps.

A ripple of amplitude A at fm gives narrow-band FM with beta = Kvco A / fm and sidebands of
beta/2. A kick of dphi once per reference period, with the phase drifting back in between, is a
sawtooth of peak-to-peak dphi, whose sidebands at fref are dphi/(2 pi). At fref the two are
added in amplitude, and ref_dbc is the larger of the fref and fref/2 sidebands. The bench also
prints kick_bound_dbc, the kick read as a sine of peak dphi (dphi/2), which is 10 dB higher.

## Results

Spur testbench, schematic.

| Corner | ref_dbc | Kick (dBc) | Kick as a sine of peak dphi (dBc) | Ripple at fref (mV) | Ripple at fref/2 (mV) | Kvco (MHz/V) | Injection strength |
|---|---|---|---|---|---|---|---|
| typical | -44.1 | -44.2 | -34.2 | 0.061 | 0.101 | 78.8 | 0.24 |
| slow | -30.4 | -30.4 | -20.4 | 0.074 | 0.078 | 68.7 | 1.25 |
| fast | -41.7 | -41.7 | -31.8 | 0.049 | 0.156 | 68.0 | 0.31 |

The ripple's sidebands lie below -79 dBc at every corner, so the injection kick sets the spur.
The row's -40 dBc is met at typical and fast and missed at slow. The stretch row's -45 dBc is
missed at every corner. The calibration's swap, which moves charge at its input on every
toggle, is not in this bench.

## Slow corner

At slow the switch gate's pulse was 80 ps wide at vreg/2, against 40 ps at typical and 35 ps at
fast (the bench's first injection run at each corner). Such a pulse shorts the tank for a
quarter of a cycle, and one pulse 8.6 ps after the crossing moved the crossings 10.8 ps, an
injection strength of 1.25. That is 190 mrad of kick and -30.4 dBc. The fix belongs to the
injector, whose pulse must keep its typical width at slow. Note that an injection strength above
one also over-corrects the phase on every cycle.
