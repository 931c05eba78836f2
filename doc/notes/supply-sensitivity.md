# Supply sensitivities of the reference path, the clock paths and the oscillator

The model moves each edge by `s sin(wt) + q cos(wt)` times the ripple amplitude when VREG carries a tone
`A sin(wt)`. `model/supply.py` fits these terms at the corner for the interface's paths:

| Path | Edge, measured from | Run |
|---|---|---|
| refclk | REFCLK's rise, from the source's rising crossing | ripple |
| dtc | the DTC's output rise, from REFCLK's rise (code 32) | ripple |
| injector | the switch gate's pulse centre, from the DTC's output rise | two VREG levels |
| select | SELPULSE's fall, from the tank's differential crossing | two VREG levels |
| outbuf | CLK_OUT's rise, from the tank's rising crossing | two VREG levels |
| pushing | oscillator frequency, VCTRL held | two VREG levels |

A positive figure means that the edge comes later while VREG is high. Every edge is read at half of the
instantaneous VREG.

## Ripple run

The reference buffer and the DTC run for 1.1 us with four tones of 10 mV on VREG at once (1, 3, 10 and 20 MHz,
at 0, 90, 180 and 270 degrees). The first 100 ns are left out, so that the filters inside both blocks (the
reference buffer's 5.5 MHz supply filter and trip capacitor, the DTC's 20 ns and 80 ns gate filters) have
settled. The last microsecond holds a whole number of cycles of every tone, and a least-squares fit of the 100
per-edge delays to a mean, a slope and the four tone pairs gives each tone's in-phase and quadrature part. The
fit also checks that VREG itself carries the four tones as intended. The reference is the specified 1.0 Vpp
sine from 50 ohm. The samplers' load on REF_S is 0.6 pF and the injector's input stages are 15 fF on the DTC
output, as on the refbuf testbench.

Note that this run needs `option trtol=1`. With the default truncation error and a 1 ns step limit the edges
landed tens of ps from where they belong (a 120 ps spread in a delay that should move by a few ps), and the
injector's 40 ps gate pulse was stepped over in most cycles. With the tighter error the fit leaves 0.4 to
1.0 ps rms per edge, which puts each fitted term within about 0.02 ps/mV. A full coil on the injector's
switch made the run three times slower, because the tank rang after every pulse, so the switch sees 2.5 pF a
side held at VREG through the coil's 2 ohm instead.

## Static runs

The injector's pulse path has no coupling network, and the self-biased stages of the tank buffer and output
buffer settle their bias in 0.5 to 6 ns (corners of 27 to 200 MHz). For these paths the response to ripple at
1 to 20 MHz is the static one, which we take from two copies at VREG - 25 mV and VREG + 25 mV. The tank
buffer's last stage (27 MHz) follows least closely at 20 MHz. The injector copies run a DTC and injector from
refclk edges one reference period apart (at slow, a second pulse only 5 ns after the first came out weak). The
clock copies run 8 ns of the oscillator with its tank buffer, divider, selection (div from a source every
5 ns, so that one sampling edge falls after the first 4 ns) and output buffer into 200 fF, with VCTRL held at
the nominal VCM through 10 kohm.

The static pushing includes the varactor bias divider (about 1.5 Mohm with the gate capacitance, a time
constant near a microsecond). Ripple at 1 to 20 MHz passes little of that share, so the static figure is an
upper bound for the model's purpose.

## Results

All figures are from the schematic, `signoff sim build/supply/dev.toml supply` at each corner (a development
configuration that runs `model/supply.py`). Each cell gives in-phase / quadrature in ps/mV, and the static paths
have no quadrature part. The band is the one nearest 3.2 GHz in each corner's parameter file (7, 12 and 3),
which ran at 3.25, 3.28 and 3.30 GHz.

| Path | Tone | typical | slow | fast |
|---|---|---|---|---|
| refclk | 1 MHz | -0.49 / +0.14 | -0.48 / +0.20 | -0.55 / +0.11 |
| refclk | 3 MHz | -0.34 / +0.31 | -0.23 / +0.33 | -0.45 / +0.26 |
| refclk | 10 MHz | +0.11 / +0.24 | +0.17 / +0.10 | -0.04 / +0.37 |
| refclk | 20 MHz | +0.19 / -0.07 | +0.09 / -0.16 | +0.20 / +0.14 |
| dtc | 1 MHz | -0.44 / +0.00 | -0.50 / -0.02 | -0.31 / +0.02 |
| dtc | 3 MHz | -0.42 / +0.01 | -0.52 / +0.01 | -0.29 / -0.01 |
| dtc | 10 MHz | -0.40 / -0.00 | -0.49 / -0.01 | -0.26 / -0.00 |
| dtc | 20 MHz | -0.41 / -0.02 | -0.51 / -0.03 | -0.28 / -0.01 |
| injector | 1 to 20 MHz | -0.60 | -0.68 | -0.46 |
| select | 1 to 20 MHz | -0.21 | not fitted | -0.17 |
| outbuf | 1 to 20 MHz | -0.52 | -0.45 | -0.41 |

| Figure | typical | slow | fast |
|---|---|---|---|
| Pushing (MHz/V) | -65.2 | -61.3 | -64.7 |
| DTC, static (ps/mV) | -0.35 | -0.43 | -0.28 |
| REFCLK after the source crossing (ps) | -913 | -710 | -1118 |
| DTC delay at code 32 (ps) | 517 | 615 | 424 |
| Injector, DTC edge to pulse centre (ps) | 396 | 486 | 319 |
| Fit residual per edge, refclk and dtc (ps rms) | 0.65, 0.97 | 0.44, 0.61 | 0.94, 0.91 |

At slow the clock selection gave no SELPULSE in the copy at VREG 1.425 V (band 12, 3.28 GHz), so the selection
path's sensitivity could not be fitted there and the run fails, as it must. The slow figures of the other paths
come from the same run: the ripple and injector fits from its record of what was fitted, the pushing and the
output buffer from its clock waveforms, read the same way by hand. This is the clock selection's known shortfall
at slow (the note on the clock path at the slow corner).

The clock runs are short, and the tank's amplitude is still settling in them. The same runs at 10 ns, with the
sampling edge a nanosecond later, gave -0.20 against -0.17 ps/mV for the selection at fast, -0.51 against
-0.45 ps/mV for the output buffer at slow and -63.9 against -64.7 MHz/V of pushing at fast. The static terms
therefore carry about 15 %.

## Against the plan

The plan allows the reference path (reference buffer, DTC and injector) 0.25 ps/mV in all, the DTC 0.1 ps/mV,
the output buffer 0.15 ps/mV (0.45 ps peak to peak for 1.5 mV) and the oscillator 28 MHz/V of pushing. Every
path is over:

| Quantity | Plan | typical | slow | fast |
|---|---|---|---|---|
| Reference path, sum of the in-phase parts at 1 MHz (ps/mV) | 0.25 | -1.53 | -1.67 | -1.32 |
| DTC at 1 MHz (ps/mV) | 0.1 | -0.44 | -0.50 | -0.31 |
| Output buffer, with the tank buffer (ps/mV) | 0.15 | -0.52 | -0.45 | -0.41 |
| Pushing, static (MHz/V) | 28 | -65.2 | -61.3 | -64.7 |

The reference path's sum at 1 MHz is five to seven times its share. For 1.5 mV of ripple that is about 4.5 ps
peak to peak at the injection centre at typical, where the plan allowed 0.75 ps for the whole reference path.
All three stages speed up with VREG, so their terms add. The DTC's ripple figure is 12 to 26 % above its static
one. Its gate filters (20 and 80 ns) are the likely reason, since they hold the ramp current's bias while the rest
of the stage follows VREG. The reference buffer's response turns over between 3 and 10 MHz and its quadrature
part peaks there, which fits its 5.5 MHz supply filter and trip capacitor lagging VREG. No circuit was changed
for this. The model carries the figures as they are, and the supply_jitter row will show what they cost.

## CPU time

A corner costs three ngspice runs, two at a time, in 40 to 53 s of wall time: at typical 15.4 s for the ripple
run, 3.0 s for the injector run and 39.8 s for the clock run (58.2 CPU s), at slow 18.6, 2.2 and 39.8 s
(60.6 CPU s) and at fast 20.9, 4.7 and 52.3 s (77.9 CPU s), with other jobs on the machine. The clock run takes
the most, with two oscillators at 6 ps steps. At 10 ns it took 52 to 56 s at every corner, which is why it now
runs for 8 ns.
