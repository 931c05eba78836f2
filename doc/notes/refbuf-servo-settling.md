# Reference buffer: slow REF_S servo

The first REF_S servo had a 5 kohm RB1, a 3 MHz sense filter and a 1 uA error amplifier with 4 pF of Miller compensation, for a crossover near 600 kHz. The samplers start drawing their 20 uA only once the transient runs, so every start is a load step on REF_S. That servo slewed at 0.25 V/us and was still 59 mV low after 1.5 us (refbuf bench at typical, 49 mV of drift over the last 0.5 us). A second try with a 4 uA degenerated pair was still 37 mV low after 1 us. A loop bench that runs about 1 us would have seen the whole recovery.

We moved the servo's other poles up to about 10 MHz (RB1 1.5 kohm, sense filter 100 kohm and 0.15 pF, MS 40/0.5 for gm) and cut the Miller capacitor to 1.2 pF, so the crossover is near 2 MHz and the step's error is 30 mV to begin with. REF_S is then within 4 mV of VCM after 1 us at typical, and it drifts by about 2 mV between 0.8 and 1.0 us (refbuf bench, typical).

In the closed loop even that was too slow. The loop bench presets its codes from runs of 40 to 120 ns and settles a phase step within 250 ns, and ref_s was still 60 mV above its final mean 40 ns into a free-running run (loop bench at typical, prerun.txt). We removed the servo and first went back to a 3.3 kohm resistor from vcm. That failed in a new way: the bias block's vcm is a high-impedance divider, and the samplers' tens of uA pulled it, and ref_s with it, down by 2 mV/ns for over 140 ns (loop bench at typical, sampler.txt, from 0.74 V to 0.39 V). ref_s now has its own divider of two 2 kohm resistors with 5 pF, reached through 1 kohm, and the coupling capacitor went from 10 pF to 5 pF. ref_s's mean then sits a fixed amount below mid-rail and settles in about 10 ns. The offset is static, so the loop takes it up as a shift of its locked control voltage, and the loop bench measures the sampler's held level directly.
