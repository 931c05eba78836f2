# Loop presets away from typical

The loop bench finds its band, trim, DTC code and control voltage from short runs before the settling run (see "Loop bench"). The first version of those presets was made at typical and failed at both other corners.

At slow it measured bands 7, 8 and 9 only, all of them below 3.2 GHz, took band 9 as the nearest and extrapolated the control voltage to 3.10 V, far beyond the oscillator's range and the supply. At fast the free-running run moved the DTC from code 0 to code 63 to measure CALPULSE against the code, and at code 63 no CALPULSE fell inside the measured span, so the bench stopped with "no sampling edges".

The presets now measure all 16 bands at trim 16 and VCM and take the nearest, then fit the gain and the trim step on that band. The trim search accepts a trim only if its control voltage lies within VCM +/- 0.32 V, and every control voltage the bench goes on with is checked against that window, with a message giving the voltage and the window when it is outside.

Two more faults showed up once the bands were right.

At fast, CALPULSE falls 200 to 370 ps before the reference crossing it belongs to (codes 48 and 0, prerun_dtc at fast). The run's last pulse therefore belongs to a crossing just past the end of the run, and the bench took exactly that pulse, so it again stopped with "no sampling edges". Pulses outside the span of the measured crossings are now dropped before the last pulse of each half is taken. CALPULSE is measured at codes 0 and 48 rather than 63, which keeps both points inside the range the search uses.

At slow the first trim search chose trim 28, but the free-running runs then measured 3.20196 GHz and moved VCTRL by 25 mV, and the lock edge came out at DTC code -2. The sampled sine's slope is about 0.18 mV/ps, so a 2 MHz error (25 mV at 80 MHz/V) moves the locked sampling edge by about 140 ps, some 30 DTC codes. Trim and DTC code are now chosen again from every measured frequency, for up to four free-running runs, and the runs stop once the frequency is within 0.3 MHz and the code is at least 8 codes from either end.

A free-running run of the assembled loop also came out some 20 MHz below what the band run predicted at every corner (3.17327 GHz against 3.2 GHz at fast), because the oscillator copies of the band run lack the divider, clock selection and output buffer on ck. At fast that needed 23 trim steps, more than the trim has, so the band is now chosen again, together with the trim, from every measured frequency.

| Corner | Band measured nearest | Band at VCM, trim 16 (GHz) | Kvco (MHz/V) | Trim step (MHz) | Band chosen | Trim | DTC | VCTRL preset (V) | VCM (V) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 8 | 3.2037 | 88.96 | 1.641 | 8 | 26 | 42 | 0.7538 | 0.7628 |
| slow | 12 | 3.1888 | 79.54 | 2.145 | 13 | 7 | 37 | 0.7949 | 0.7376 |
| fast | 2 | 3.1930 | 84.76 | 1.183 | 3 | 23 | 62 | 0.7360 | 0.7876 |

These come from the loop bench at each corner with a 100 MHz reference, on the schematic, with the blocks as they stood for the last runs. 
At 102.5 MHz the presets at typical chose band 10 (3.2757 GHz at VCM, Kvco 94.12 MHz/V, trim step 1.746 MHz) and then stopped in the sampler run with "Timestep too small" on a selpulse source at 102.4 ns. The deck wrote the pulse sources' delays and periods with five significant digits, so at 102.5 MHz their edges drifted by femtoseconds per cycle until two breakpoints nearly met. They are now written with ten digits, and the same sampler run then finished (99.6 CPU s, held level 0.6469 V, amplitude 0.3288 V). The whole presets at 97.5 and 102.5 MHz at every corner remain to be run.
