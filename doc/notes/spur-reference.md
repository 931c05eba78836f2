# Reference spur

The spur testbench puts the two causes of a reference spur side by side: VCTRL ripple at the
reference frequency and at half of it, turned into sidebands by the oscillator's gain, and the
phase kick of an injection that lands off the oscillator's crossing. Every part is measured in
the same run folder at the corner.

## How it is measured

1. The sampling group (reference buffer, both samplers and filters) runs on transistors for
   twelve reference cycles, driven by a 1.2 Vpp sine through 50 ohm and by selpulse, calpulse
   and ph from 200 ohm and 1 kohm sources with real edges. Selpulse falls at the sine's rising
   zero crossing, so VCTRL settles at the locked voltage near the middle of the hold range. The
   oscillator hangs on VCTRL with its tail switched off, as the varactor load. The amplitudes
   at fref and fref/2 come from the last four cycles, after a straight line through the means
   of their two halves is taken out. A sine at fref fitted to ref_s over the same four cycles
   gives S, the slope at its crossing. The same run times the injector from its trigger with
   the tank at rest.
2. Two 6 ns runs of the oscillator at the locked voltage and trim 16, in bands 4 and 12, fit
   1/f^2 as a straight line in the band code. The runs that follow use the band nearest 32
   times the reference (13 at slow, 9 at typical and 3 at fast, within one band of the loop
   bench's presets). The post-processing repeats the choice from the two runs and stops if the
   runs used another band or if the chosen band lies more than 60 MHz from 3.2 GHz.
3. The oscillator (with its tank buffer and injector) runs at VCTRL = VCM - 0.32, - 0.16, 0,
   + 0.16 and + 0.32 V in that band. The gain at each point is the slope of a parabola through
   it and its neighbours, so each end of the hold range gets its own slope. The largest of the
   five sets K, and it also bounds the ripple's FM.
4. The injector's trigger is held high for half a reference period, as REFCLK holds it through
   the DTC. A run 20 mV above the locked voltage is the reference for the kicks. A first
   injection finds where the pulse lands with the tank running. Two more put the pulse's centre
   at the switch gate (vreg/2) 8 ps after and 8 ps before a rising crossing. The crossings from
   0.5 ns after the pulse on, against the run without it, give each shift. A straight line
   through the two (landing, shift) points gives the injection strength beta (its slope) and
   the point where a pulse moves nothing (its zero, printed as kick_centre_ps).

The post-processing also stops when the trigger falls before the pulse has ended, when a pulse
lands outside 3 to 15 ps on its side of the crossing, or when a pulse moves the crossing away
from itself.

## Spur of a periodic kick

In lock, the oscillator drifts between two pulses by exactly what each pulse takes back. If the
crossing sits e before the pulse acts and the injection strength is k, each pulse moves the
phase by k e, so the phase error is a sawtooth: a ramp of k e over the reference period and a
step back of k e at the pulse. This holds for any strength below 2, and above 1 the error just
changes sign at each pulse. A sawtooth of peak-to-peak A has a fundamental of amplitude A/pi
(Wolfram MathWorld, "Sawtooth Wave", its Fourier series). A phase modulation of small index m
puts J1(m), about m/2, into each sideband (J. O. Smith III, "Mathematics of the Discrete Fourier
Transform (DFT)", section "Bessel Functions"). With dphi = 2 pi f0 k e, each sideband at fref is
therefore dphi/(2 pi) = f0 k e relative to the carrier. At 3.2 GHz the -40 dBc row allows
k e = 3.1 ps, so a strength of 0.4 at 8 ps (3.2 ps) is already just over it. The test of
`kick_sideband` checks this against the spectrum of a sampled sawtooth phase.

The ripple is narrow-band FM. A ripple of amplitude A at fm gives an index of Kvco A / fm and
sidebands of half that (same section). At fref the ripple's sideband and the kick's are added
in amplitude, as if in phase, which is a bound.

In the loop the injection does not act against a fixed crossing. The type-I path pulls the
crossing towards the instant at which the sampled sine gives the oscillator its lock
frequency, and the injection pulls it towards the pulse, D away from that instant. Per
reference period the loop removes K of its own error, with K = Kvco S Tref / fosc, and the
pulse removes beta of its own. If the crossing sits e from the pulse when the pulse comes, the
pulse moves it by beta e and the loop moves it back by K (D - e (1 - beta)) over the period,
so in lock e = K D / (beta + K - beta K) and each pulse kicks the crossing by

    beta K D / (beta + K - beta K)

which the bench takes at D = 8 ps, the timing error row's limit counted from where the pulse
acts. With beta 0.45 and K 0.095 that is 0.68 ps, a fifth of the 3.6 ps the injection alone
would take from a fixed crossing (kick_stiff_ps). The kick grows with K, so the bench takes the
largest K in reach: the largest gain over the hold range and the 1.2 Vpp input, the top of the
reference's range. The loop bench measures e and the kick per pulse in lock and recovers D from
the same relation, which ties the two benches together.

Note that S is the slope of ref_s, not of the source. At 1.2 Vpp ref_s swings 0.44 V at
typical, 0.73 of the source's 0.6 V, because CC1 (5 pF, 320 ohm at 100 MHz) forms a divider
with RB1 and the two samplers' inputs. S is therefore 0.27 to 0.28 mV/ps rather than the
0.377 mV/ps of the source, and K is 0.06 to 0.07 rather than 0.1 or more.

## Results

Spur testbench, schematic, at the three corners (runs build/spur/CORNER of signoff sim, one
corner at a time). kick_ps is the equilibrium kick at D = 8 ps, kick_stiff_ps the larger of the
two measured shifts at 8 ps either side of the half-swing centre.

| Corner | ref_dbc | beta | K | Largest Kvco (MHz/V) | Kvco at VCM -0.32 / 0 / +0.32 V (MHz/V) | S (mV/ps) | kick_ps | kick_stiff_ps | Band | Ripple fref / fref/2 (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | -55.9 | 0.448 | 0.0669 | 78.0 | 58.0 / 78.0 / 66.7 | 0.275 | 0.495 | 4.87 | 9 | 0.051 / 0.097 | |
| slow | -55.5 | 0.435 | 0.0708 | 80.9 | 80.9 / 73.8 / 46.7 | 0.280 | 0.518 | 3.76 | 13 | 0.067 / 0.075 | 158 |
| fast | -56.6 | 0.508 | 0.0607 | 72.3 | 30.0 / 63.3 / 72.3 | 0.269 | 0.458 | 5.69 | 3 | 0.034 / 0.151 | 198 |

The largest gain sits at VCM at typical, at the bottom of the hold range at slow and at its
top at fast, so every point of the range is needed. CPU is the bench's user time on a loaded
machine, and the typical run was not timed.

The injection kick sets the spur at every corner. The ripple's sidebands lie below -90 dBc at
fref and between -79 and -85 dBc at fref/2. At D = 8 ps every corner meets the -40 dBc row and
the -45 dBc stretch row. The kick grows in proportion to D, so these figures hold only for a
part that meets the timing row. Slow does not: its timing error is 32.17 ps (timing bench,
listed in signoff/pending), which makes the kick four times as large and the sideband 12.1 dB
higher, so at slow the spur meets the -40 dBc row and misses the stretch row (the README's
results table gives the figure).

## Earlier reading, against a fixed crossing

Until the equilibrium above was taken, the bench counted each pulse's shift at 8 ps as the
kick, which is the injection acting against an infinitely stiff loop. The figures and the
attempts of the two sections below were made on that reading and are kept for the injector's
design. On it the row was missed at every corner:

| Corner | ref_dbc | Band | f0 (GHz) | Kvco near lock (MHz/V) | Strength | Strength after / before | Centre (ps) | Kick at 8 ps (ps) | Pulse width (ps) |
|---|---|---|---|---|---|---|---|---|---|
| typical | -36.1 | 9 | 3.2091 | 80.6 | 0.448 | 0.287 / 0.614 | +2.87 | 4.87 | 39.5 |
| slow | -38.4 | 13 | 3.2055 | 76.7 | 0.435 | 0.400 / 0.471 | +0.64 | 3.76 | 42.3 |
| fast | -34.8 | 3 | 3.1844 | 62.1 | 0.508 | 0.305 / 0.719 | +3.20 | 5.69 | 35.4 |

## Faults found at the slow corner

The first figure at slow was -30.4 dBc with a strength of 1.25 (spur testbench at slow,
schematic, band 8, pulse 8 ps after the crossing only), against 0.363 from the injector's own
testbench. Three things were wrong in the testbench.

The trigger was a 200 ps pulse. The injector's input stage is slow at this corner (its first
node reaches mid-rail about 150 ps after the trigger), so the trigger fell back while that node
was still falling, and the node stopped at 0.41 V. The enable gate then fell only to 0.44 V, and
the switch gate got a runt, 80 ps wide at vreg/2 and 73 ps late. The runt shorted the tank for
a quarter of a cycle and moved the crossing by 10.8 ps. A development run of the first
transient at slow with the trigger held for 3 ns gave a 42.3 ps pulse that bottoms out at
0.31 V, as in the injector testbench. At typical and fast the old pulse widths (40 and 35 ps)
matched the injector testbench, so the short trigger mattered at slow only. The trigger is now
held for half a reference period, and the post-processing checks that it stays high until the
pulse has ended.

Band 8 was used at every corner. At slow it runs at 3.019 GHz, not where the loop locks, and
the switch's effect on the tank, and so the strength, depends on the band. The band is now
chosen as described above.

Only the pulse after the crossing was measured. The timing error can take either sign, and a
pulse before the crossing kicks harder at every corner (see the table).

Other parts of the measurement were checked and found right. The crossings after the pulse
pair one to one with the run without it. The tank has settled when the pulse comes (amplitude
within 0.3% of its value at the end of the run, period within 0.01 ps, at every corner). The
shift stays within 0.05 ps from 0.5 ns to 3.3 ns after the pulse at slow and typical and
within 0.24 ps at fast, so the amplitude's recovery moves the result little. With the trigger
held, the strength at slow is real: 0.40 for a pulse 8 ps after the crossing, and 0.435 as the
slope over 8 ps either side, against 0.363 over 20 ps either side in the injector testbench.
With these fixes and the pulse after the crossing alone, slow would give -39.8 dBc.

## What would have met the row on the earlier reading

Each sideband is f0 k (8 ps + |c|) with c the pulse's centre offset, so at 3.2 GHz the row
needs k (8 ps + |c|) of 3.1 ps or less at every corner. With c at zero that is a strength of 0.39
or less at 8 ps, which the slow corner's figures put at about 0.33 over the injector testbench's
20 ps. Four attempts were made in development copies of the spur testbench, each with the
injector netlist edited in the copy only (schematic, same deck as the table above).

| Attempt | Corner | Band | Strength | Centre (ps) | Kick at 8 ps (ps) | ref_dbc | centred_dbc |
|---|---|---|---|---|---|---|---|
| switch of 10 segments (m = 10) | slow | 12 | 0.392 | +0.54 | 3.35 | -39.4 | -40.0 |
| switch of 10 segments | typical | 8 | 0.404 | +2.67 | 4.31 | -37.2 | -39.7 |
| switch of 8 segments (m = 8) | slow | 12 | 0.350 | +0.69 | 3.04 | -40.2 | -40.9 |
| switch of 8 segments | typical | 8 | 0.361 | +2.58 | 3.82 | -38.2 | -40.7 |
| switch of 8 segments | fast | 3 | 0.408 | +3.01 | 4.50 | -36.8 | -39.6 |
| gate pull-down 11 um instead of 16 um | typical | 9 | 0.506 | +1.63 | 4.88 | -36.1 | -37.7 |
| 8 segments and the 11 um pull-down | typical | 8 | 0.410 | +1.55 | 3.92 | -38.0 | -39.5 |

Fewer segments lower the strength, and with 8 segments slow meets the row. At typical and fast
the centre offset of 2.6 to 3.0 ps keeps the early pulse at 3.8 to 4.5 ps of kick. A narrower
gate pull-down moves the centre towards the half-swing point (2.87 to 1.63 ps at typical) but
widens the pulse, so the strength rises and the spur hardly moves. The best worst-corner figure
of these attempts is -36.8 dBc (8 segments, fast), against -34.8 dBc at fast as the injector
stands. Meeting the row needs both a strength near 0.35 at 8 ps and a centre offset under
about 0.5 ps at every corner, or a timing error well under 8 ps. By the slow corner's ratio, a
strength of 0.35 at 8 ps is about 0.29 over 20 ps, just under the injector's 0.3 to 0.5 row and
the 0.35 that the oscillator's pushing budget counts on, so the injector, the timing error and
the spur have to be traded together. The circuits were not changed.
