# Loop bench: the characterised sampler sine sits tens of mV off in the assembled loop

With the DTC search moved into the settling run's hold, the first runs at typical (old clock path, schematic) put the searched code at 0 or 63. The presets had chosen the trim so that CALPULSE at the predicted code would meet the lock edge predicted from the characterisation's sampler sine, but in the hold the PLL sampler held 0.811 V where the clamped VCTRL was 0.761 V, so the real lock edge lay 246 ps before the predicted one and the code needed was about -10.

The samplers' charge moves ref_s's mean with the levels they track from, so the sine that the sampler deck fits is not the one the assembled loop sees. The free-running preruns now read the PLL sampler's held level and CALPULSE at the preset code and correct the sine's level and CALPULSE's offset before the next choice of trim. The level is only corrected from a prerun whose sampling edge falls within 300 ps of the predicted lock edge, because a first attempt that read it 4.3 ns after the crossing took the fit's amplitude error for a level shift (+88 mV) and moved the lock edge the wrong way by 215 ps. Every prerun after the first therefore places its reference from the sampling edges of the run before.

At typical the corrections were +46.5 mV and then +3.6 mV, and the hold's search then found code 28 with the sampling edge 24 ps from its lock point (loop bench development run, old clock path, schematic).
