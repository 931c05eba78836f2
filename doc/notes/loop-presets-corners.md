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
At 102.5 MHz the presets at typical chose band 10 (3.2757 GHz at VCM, Kvco 94.12 MHz/V, trim step 1.746 MHz) and then stopped in the sampler run with "Timestep too small" on a selpulse source at 102.4 ns. The deck wrote the pulse sources' delays and periods with five significant digits, so at 102.5 MHz their edges drifted by femtoseconds per cycle until two breakpoints nearly met. They are now written with ten digits, and the same sampler run then finished (99.6 CPU s, held level 0.6469 V, amplitude 0.3288 V). The whole presets at both ends of the range have since been run at every corner (see below).

## Control ripple in the free-running runs

The free-running runs clamped VCTRL itself through 10 ohm. That also removed the tank's second-harmonic ripple that the varactor wells put on VCTRL, which moves the frequency by 2.0 to 4.5 MHz (see "Oscillator: second-harmonic ripple on VCTRL"). The presets therefore set VCTRL 25 to 46 mV too high, and the loop settled far from the preset lock edge: 70 ps at typical, and at fast the sampling edge drifted 420 ps over 25 cycles with CALPULSE steady at -224 ps, because the type-I path was still carrying the missing 4 MHz when the run ended (loop bench at fast, lock_error_ps 121.2, CLK_OUT at 32.044 times the reference, schematic). The clamp now holds the filter's input (share_pll), so VCTRL carries its ripple as in lock. At typical the settled edge then came 47 ps from the preset lock edge instead of 70 ps.

## Trim choice

The trim was first chosen as the one nearest mid-range whose DTC code lay at least 8 codes from either end, and the free-running runs went on until the frequency was within 0.3 MHz. A trim step moves the frequency by 1.2 to 2.1 MHz, so at fast the runs alternated between trims 23 and 24 (3.20082 and 3.19929 GHz) and ended at code 64. The chooser now takes the band nearest the measured one and in it the trim whose predicted DTC code is nearest 32, and the runs stop once the code lies within the margin and the frequency within 2 MHz of the target. The lock point's control voltage is computed from the measured frequency, so 2 MHz moves it by at most 24 mV from the measured point.

## Operating point

At fast a free-running run at trim 19 found no operating point by Newton, gmin or source stepping, and ngspice's transient operating point, whose default runs 10 us in 100 ns steps, was still running after 18 CPU minutes (loop bench at fast, prerun1, schematic). The same deck converges without the signoff's ngspice settings, which select HSPICE compatibility, so a manual rerun does not show it. Every deck of the loop bench now sets `optran 1 1 1 1n 20n 0`: the usual three methods are tried first, and the fallback is a 20 ns transient in 1 ns steps, which found the point of that deck at once.

## Both ends of the reference range

The presets were run alone (`benches/loop.py --presets-only --reference-mhz F`) at 97.5 and 102.5 MHz at every corner, on the blocks of this release. Each found a band, trim, DTC code and control voltage inside their windows (loop bench presets, schematic).

| Corner | Reference (MHz) | Band measured nearest | Band chosen | Trim | Free-running (GHz) | DTC | VCTRL preset (V) | VCM (V) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 97.5 | 5 | 6 | 16 | 3.12064 | 11 | 0.7315 | 0.7629 | 727 |
| typical | 102.5 | 10 | 10 | 29 | 3.27889 | 41 | 0.7664 | 0.7629 | 624 |
| slow | 97.5 | 10 | 10 | 27 | 3.12087 | 18 | 0.7225 | 0.7376 | 637 |
| slow | 102.5 | 14 | 14 | 26 | 3.28021 | 13 | 0.7297 | 0.7376 | 588 |
| fast | 97.5 | 0 | 0 | 23 | 3.11975 | 39 | 0.7070 | 0.7879 | 768 |
| fast | 102.5 | 5 | 6 | 10 | 3.27898 | 42 | 0.7208 | 0.7880 | 704 |

The free-running frequency is that of the last run, at the trim in the table. The settling runs at these references were not made.

## Presets from the characterisation

The bands, gain, trim step and sampler now come from the block characterisation that the model bench also runs (see
"Block characterisation for the model and the loop presets"), and the first free-running run starts at the band and
trim chosen from it. Its clock group drives VCTRL through the loop filter, so the first run came within 1.6 to 3.3
MHz of the target at every corner; one more free-running run then moved the DTC code inside its window. The presets
land where the last release's did, except the trim and DTC code at slow.

| Corner | Band | Trim | DTC | VCTRL preset (V) | VCM (V) | First run (GHz) | Last run (GHz) | CPU (s) | Last release |
|---|---|---|---|---|---|---|---|---|---|
| typical | 8 | 24 | 29 | 0.7605 | 0.7629 | 3.19840 | 3.20098 | 305.2 | band 8, trim 25, DTC 25 |
| slow | 12 | 26 | 17 | 0.7667 | 0.7376 | 3.20178 | 3.20090 | 314.8 | band 12, trim 28, DTC 44 |
| fast | 3 | 19 | 47 | 0.7187 | 0.7879 | 3.19671 | 3.19964 | 304.2 | band 3, trim 19, DTC 46 |

Typical is from the loop bench, slow and fast from `--presets-only`, all with a 100 MHz reference on the
schematic. At slow the trim search took trim 27 first. Its free-running run was within 2 MHz, but the lock edge it
gave did not fall inside the DTC window, and trim 26 then gave code 17. The loop at typical then
settled to a lock figure of 1.138 ps (limit 5 ps), with the settled edge 49.7 ps after the preset lock edge, as in
the last release (47 ps).
