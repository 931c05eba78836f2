# Block characterisation for the model and the loop presets

The model bench and the loop bench both start with the same short block runs at their corner (model/characterise.py),
because benches share no results. The model bench writes the fitted parameters to model_parameters.txt in its run
folder and runs the model from them. The loop bench takes its bands, gain, trim step and sampler from them and then
pins the frequency with free-running runs of the assembled loop, as before.

```
signoff sim signoff/mimvane.toml model --corner slow --out build/model/slow
```

runs the model bench at one corner. It prints every fitted parameter, the supply sensitivities from model/supply.py,
`jitter_rms_ps` from model/budget.py, `lock_time_us` and `supply_jitter_pp_ps` from model/run.py, and `cpu_bench_s`,
the CPU time of every process it started (ngspice and Icarus). A stage that fails is reported by name after the others
have printed, and the bench then exits non-zero. The committed parameter sets
tests/cases/model_parameters_typical.txt, _slow.txt and _fast.txt are written by the same script with
`--model --write-parameters PATH`, run through `signoff sim` at that corner, and their first line names the command.

Every run is its own ngspice process with one thread, and as many run at once as the bench has cores
(`os.sched_getaffinity`). Each prints its CPU time as `cpu_NAME_s`, and `cpu_characterisation_s` is their sum.

## Runs

| Run | Deck | Gives |
|---|---|---|
| band0, band1, band2, band4, band8 | one oscillator copy each (coil, core, tank buffer, ck wire, injector held off), trim 16, VCM, 9 ns | every band at trim 16 |
| sampler | reference buffer with both samplers and filters, the DTC and the injector held off, 100 ns | sampler sine, share ratio, filter time constant, CALPULSE, REFCLK |
| trigger | the injector alone, fired once | delay from trig to the pulse's centre |
| gain_low, gain_high | copy on the band nearest 32 fref at VCM -/+ 0.32 V | Kvco and its second-order term |
| trim_low, trim_high | the same band at trims 0 and 31 | trim step |
| clock | the clock group with the clock selection and the injector held off, on that band, 9 ns | the band as loaded in the IP, VCM, selection and divider delays |
| injection | the band 8 copy with four pulses 12 tank periods apart | injection strength |

The first three rows run together, then the other six, which need the chosen band and the trig delay.

## Fits

Band. The bands switch capacitors, so 1/f^2 is linear in each band bit, and band 0 with the four single-bit bands
fixes every band. The copies lack the divider, selection and output buffer on ck, so all 16 are then moved by one
added capacitance until the chosen band matches the clock group's run. Every oscillator run is 9 ns long, and the
frequency is taken from the crossings of its second half. At slow the band 8 copy gave 3029.9 MHz this way and 3027.1 MHz
from a 6 ns run with the crossings after 3 ns (development runs at slow, schematic), because the amplitude is still
settling.

Gain and trim. Kvco and the trim step are taken on the band nearest 32 fref. A fixed capacitance step moves the
frequency by f^3 times a constant, so the loop presets scale both by (f / f_band)^3 for other bands.

Sampler. SELPULSE falls 1.5 and 0.5 ns either side of the sine's rising crossing, one offset per reference cycle, and
the held value is read off the sampling capacitor just before it shares. The sine is fitted over the cycles after the
third, once ref_s's mean has settled. The share ratio is the share node's step 1 ns after each sharing as a share of
the fresh sample's distance, the median over the sharings that move it 50 mV or more. The filter's time constant is
then fitted so that the model's equations (the share node moves share_ratio of the way to each fresh sample, VCTRL
follows it with filter_tau_s) reproduce the transistors' VCTRL over the whole run.

The model's share node does not feel the filter's second capacitor, which in the circuit pulls it back towards VCTRL
between sharings, so the fit leaves 8 to 11 mV rms on a VCTRL that swings about 300 mV. Fitting both figures to VCTRL
alone left 4 to 5 mV, but with a share ratio of 0.37 at typical and 0.80 at slow against the 0.48 that the share node
shows at every corner (sampler runs of the model bench, schematic), so the measured ratio is kept.

CALPULSE. The DTC steps from code 0 to code 48 halfway through the sampler run, and CALPULSE's fall after the
source's rising crossing gives calpulse_code0_s and dtc_step_s.

Injection. The pulses are placed from the band 8 copy's own crossings, the first 55 ps after a crossing, and every
pulse's centre at the switch gate and its jump are measured from lines through the tank's crossings 0.1 to 1.5 ns
before and after it. k is fitted to atan((1 - k) tan theta) - theta over the four pulses.

Comparator. The trim step (3.29, 3.27 and 3.33 mV at typical, slow and fast), the offset before trim (7.2 mV rms)
are the comparator testbench's and the mismatch runs' figures (see "Comparator: offset under mismatch and the
trim"). No short run gives them, so they are written as fixed design figures. The comparator's own input noise has
not been simulated, and cmp_noise_v is the two samplers' kT/C on 0.3 pF in quadrature (0.166 mV), a lower bound.

## What went wrong on the way

The first sampler run held the filters at a start level with `.ic`. Its operating point failed, the transient
operating point started the bias from zero, and VCM was still rising at the end of the run. A floating wire
capacitor on clkh, a net the sampler deck does not drive, made the matrix singular as well. The deck now starts from
its operating point, and the changing SELPULSE offsets alone move VCTRL enough for the filter fit.

With SELPULSE at -300, 0 and +300 ps the sine fit was poorly conditioned: the fresh samples gave a level of 0.387 V
and an amplitude of 0.457 V (sampler run at typical, schematic). With offsets of -1.5, -0.5, +0.5 and +1.5 ns it gives
0.639 V and 0.343 V, and the offsets cover the span the locked sampling instant can take.

The sampler run at a 6 ps maximum step took 55.8 CPU s. It has no oscillator, and at 15 ps it took 23.4 CPU s with
CALPULSE 1.6 ps and the sampler's zero 0.6 ps from the 6 ps run. At 30 ps CALPULSE moved 9 ps.

The clock run first tied the two samplers' inputs to VCM. Newton then failed, and gmin stepping printed errors from
the varactors' exponentials on its way to the operating point, which the bench counts as a failed run. The samplers'
input now stands at ref_s's mean (0.42 VREG) from a source.

A fixed guess of the trig-to-pulse delay put the pulses within 2 ps of the crossing at typical, where they show almost
nothing of k, and 15 ps from it at slow. The trigger run now measures the delay at the corner before the pulses are
placed.

## Results

Model bench at each corner through a development configuration (`--model --write-parameters`), schematic. These
runs wrote tests/cases/model_parameters_typical.txt, _slow.txt and _fast.txt.

| Figure | typical | slow | fast |
|---|---|---|---|
| band nearest 32 fref (copies) | 8 | 12 | 2 |
| that band in the clock group (GHz) | 3.1879 | 3.1775 | 3.1750 |
| Kvco (MHz/V), second-order term (MHz/V^2) | 87.91, -9.7 | 79.51, -49.5 | 82.94, +29.4 |
| trim step (MHz) | 1.637 | 2.150 | 1.182 |
| sampler level, amplitude (V), zero (ps) | 0.639, 0.343, -229.7 | 0.579, 0.345, -174.2 | 0.672, 0.337, -278.8 |
| share ratio, filter time constant (ns) | 0.480, 11.8 | 0.485, 17.6 | 0.475, 9.1 |
| CALPULSE at code 0 (ps), DTC step (ps) | 226.1, 4.49 | 660.7, 5.24 | -207.0, 3.76 |
| REFCLK, selection, divider delays (ps) | -863, 277, 74 | -645, 326, 90 | -1081, 217, 128 |
| pulses from the crossing (ps) | 54.4, 42.7, 30.2, 19.6 | 55.1, 42.2, 31.4, 22.6 | 54.5, 44.5, 33.2, 22.9 |
| crossing moved (ps) | 10.1, 11.1, 9.5, 6.8 | 11.1, 12.1, 10.7, 8.6 | 10.5, 11.5, 10.1, 7.7 |
| injection strength k | 0.363 | 0.377 | 0.388 |
| CPU of the characterisation (s) | 114.8 | 104.2 | 124.3 |

A pulse 54 ps from the crossing moves it by 19 % of that distance and one 20 ps from it by 35 %. With k = 0.363 the
law atan((1 - k) tan theta) - theta gives 10.1 and 6.7 ps for those two pulses at typical, against 10.1 and 6.8 ps
measured, so one k serves the whole range of a settling loop.

CALPULSE from this run lies within 5 ps of the assembled loop's at typical and 1 ps at slow (prerun_dtc of the loop
bench and of the presets), and the DTC step within 11 % (4.49 against 4.04 ps at typical). The clock group now
drives VCTRL through the loop filter, as the loop's free-running runs do. With VCTRL driven through 10 kohm instead,
the band came out 8 to 14 MHz above the assembled loop at all three corners, and at the same band, trim and VCTRL the
filter-driven clock group gave 3.20077 GHz against the loop's 3.20033 GHz (typical, band 8, trim 24).

With the loop filter's second capacitor 1000 times too large (the planted fault, on a patched copy of the circuits
through a development configuration), the fitted time constant is 12.4 us against 11.8 ns, and the share ratio 0.501.
