# Random jitter budget

ngspice's devices are silent in a transient, so the IP's random jitter is an estimate, made by
`model/budget.py` from device noise at each block's bias points, the edge slopes and the oscillator's impulse
sensitivity, all simulated at the corner, and from a per-cycle model of the loop. Every figure below is such an
estimate, from the schematic, never a jitter measured on a noiseless run. The jitter row is judged at slow
(1.5 ps rms from 10 kHz to 50 MHz); the plan's budget is 0.62 ps.

## Sources

| Source | How its noise is found | Where it enters the loop |
|---|---|---|
| Reference source | the crystal oscillator the IP is specified for: -140 dBc/Hz at 10 kHz, a -160 dBc/Hz floor, 20 dB a decade between them (our assumption for the shape) | sampled sine and injection |
| Reference buffer | .noise of s1 with rin at its trip point, divided by s1's slope through the trip level on a rising edge | injection |
| DTC | the ramp's current noise (ramp held at the restoring stage's switching level, input high) integrated over the ramp time and divided by the current, plus the restoring stage's own noise over its slope | injection |
| Injector | its first stage's noise with the input held at its switching level, over that stage's slope | injection |
| Sampler | integrated noise on the tracking capacitor (kT/C), over the sine's slope | sampled sine |
| Loop filter | .noise at VCTRL with one sampler sharing into the filter | VCTRL |
| Oscillator | impulse sensitivity from 24 kicks of 10 fC in one transient, and each tank node's short-circuit noise current with the tank held at 12 points of its cycle | the oscillator's own phase |

The edges and slopes are taken at 0.8 Vpp, the smallest reference the IP is specified for, where the reference
buffer is slowest. An edge's noise is read once per reference cycle, so everything above 50 MHz folds into a
white floor while the noise below stays where it is.

The oscillator's white noise turns into phase through the mean square of the sensitivity times the noise density
near the carrier. Its slow noise (flicker) turns into phase through the cycle's mean of the sensitivity times the
noise amplitude, taken for each tank node on its own, because the two halves of the pair are independent sources.
A symmetric tank makes that mean nearly vanish. The kicks alternate in sign, and the crossings are fitted with a
period that may drift as a cubic, so that an amplitude still settling does not read as a mean sensitivity.

The loop is stepped once per reference cycle: the sampler reads the output's error against the sampled sine,
the share node takes `share_ratio` of it, VCTRL follows through `filter_tau_s`, the oscillator runs a cycle at
`kvco_hz_v`, and the injection removes `injection_strength` of the error against the injected edge. Each source's
spectrum is shaped by its own transfer function and integrated from 10 kHz to 50 MHz.

## Results

Runs of `signoff sim build/supply/dev.toml budget` (a development configuration that calls `model/budget.py`)
at each corner, schematic, with the loop parameters of the placeholder parameter files in `tests/cases/`
(`kvco_hz_v` 85, 80 and 89 MHz/V, `injection_strength` 0.30, 0.28 and 0.33, `sampler_amplitude_v` 0.31,
`share_ratio` 0.5, `filter_tau_s` 20, 24 and 16 ns at typical, slow and fast). Fitted values from the model's
characterisation will replace them.

| Source (ps rms, share of the variance) | typical | slow | fast |
|---|---|---|---|
| reference source | 0.072 (0.9 %) | 0.070 (0.7 %) | 0.076 (0.9 %) |
| reference buffer | 0.761 (94.7 %) | 0.805 (91.6 %) | 0.808 (96.3 %) |
| DTC | 0.159 (4.1 %) | 0.219 (6.8 %) | 0.123 (2.3 %) |
| injector | 0.014 | 0.022 | 0.010 |
| sampler | 0.018 | 0.020 | 0.016 |
| loop filter | 0.020 | 0.028 | 0.016 |
| oscillator | 0.034 (0.2 %) | 0.068 (0.7 %) | 0.056 (0.5 %) |
| total, estimate | 0.78 | 0.84 | 0.82 |

| Figure | typical | slow | fast |
|---|---|---|---|
| Reference buffer, per edge (ps rms) | 1.82 | 2.00 | 1.83 |
| DTC, per edge (ps rms) | 0.32 | 0.47 | 0.24 |
| Injector, per edge (ps rms) | 0.035 | 0.057 | 0.024 |
| Sampler noise on the tracking capacitor (uV rms) | 102 | 112 | 94 |
| DTC ramp current at the trip (uA) | 421 | 309 | 520 |
| Oscillator alone at 1 MHz (dBc/Hz) | -118.6 | -110.9 | -111.6 |
| Impulse sensitivity, rms over the cycle (rad/fC) | 6.8e-4 | 8.1e-4 | 5.5e-4 |
| CPU (s): edges, kicks, noise, held tank | 9, 30, 2, 2 | 8, 27, 2, 2 | 9, 31, 3, 9 |

The reference buffer's per-edge figures agree with its own testbench (1.84 and 2.00 ps at typical and slow,
note on the reference buffer's edge noise). The slow estimate, 0.84 ps, is inside the row's 1.5 ps and the
stretch row's 1.0 ps but over the plan's 0.62 ps, and the reference buffer alone takes 0.80 ps of it against a
share of 0.3 ps. `doc/plots/phase_noise.png` shows the slow run by source.

The injection passes an edge's white jitter with a variance of k / (2 - k) of its own, so the estimate rests on
the injection strength. The same slow run, scored again with other strengths: 0.71 ps at 0.21 (the rate the
first transistor loop showed, note on the loop's injection rate), 0.88 ps at 0.30 and 1.04 ps at 0.40.

## Not in the estimate

- The tank buffer, divider, selection and output buffer add their own edge noise to CLK_OUT after the loop. They
  are not simulated here.
- The OTAs and comparator act only through the DTC tracking, which steps at most once per 82 us, below the band.
- The regulator is not built, so its noise (0.3 ps in the plan) is missing.
- The oscillator's tail noise reaches the phase through the tank's common mode and the varactors' amplitude
  dependence, which a differential impulse sensitivity does not see.

## On the way

- A first oscillator estimate gave -95 dBc/Hz at 1 MHz at typical. The two tank nodes' noise had been combined
  into one source, and the first kicks came while the amplitude was still growing (0.72 V of 0.81 V at 5 ns), so
  the fitted sensitivity carried a mean of 0.38 of its rms. Each node is now its own source, the kicks start at
  9 ns and alternate in sign, and the fit takes a drifting period (which alone brought the mean to 0.13 of the
  rms). The figure is now -118.6 dBc/Hz. Leeson's formula with Q = 10, 0.8 V of differential peak and a noise
  factor of 3 gives about -121 dBc/Hz.
- The sampler's operating point held instead of tracking (13 uV on the capacitor at typical and fast), because
  its set latch has two stable states. The noise deck now holds selpulse high with ph high, in which the side
  tracks whatever its latch holds.
