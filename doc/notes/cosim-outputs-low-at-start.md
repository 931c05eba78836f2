# Extra step counted at time zero

After the redirect fix the smoke run printed steps = 13 while the phases showed 6 up and 6 down. d_cosim drives every output low at time zero, and the preset code 32 only arrives 125 ps later, so the first sample of the linearized code (0 at time zero, 32 at 20 ns) counted as a step.

The step count now starts at 60 ns, after reset has loaded the preset, and the run prints steps = 12. Decks that watch dtc should likewise ignore it until reset has acted.
