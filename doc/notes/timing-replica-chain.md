# Timing: the replica chain does not follow the real chain

Calibration puts the injection's centre on the tank's crossing only if the replica chain (pulse centre to calpulse's fall) takes as long as the real chain (falling differential crossing to selpulse's fall). The timing bench measures both on transistors. Their difference is the term `replica_ps`, and it dominates the timing error at every corner that runs.

| Run (schematic, nominal, from 18:15 UTC) | Replica (ps) | Real at 3.12 GHz (ps) | Real at 3.28 GHz (ps) | replica_ps at 3.12 / 3.28 GHz |
|---|---|---|---|---|
| timing bench, typical | 248.2 | 288.2 | 284.7 | 40.0 / 36.6 |
| timing bench, slow | 300.5 | 323.4 | 315.4 | 22.9 / 14.6 |
| timing bench, fast | 184.8 | 213.5 | 212.3 | 28.7 / 28.1 |

The real delays are read at the tank's own frequency and taken to the target along the line through the two runs. At slow the band nearest 3.28 GHz was band 15, at 3.30 GHz, so that delay is taken back 20 MHz along the line.

There are two causes. The first is the one of finding T3 of the design review: the two chains do not match at typical and drift apart over the corners. The second is new. The real chain starts from a sine, and its first stage switches later on a slower slope, so its delay falls as the frequency and the tank's swing rise. It moved 3.5 ps from 3.12 to 3.28 GHz at typical, 8.0 ps at slow and 1.3 ps at fast in the runs above, and 6.7 ps at typical on the tank buffer of an hour earlier. A replica driven by a sharp edge cannot follow that, so even a replica matched at mid-band leaves 2 to 4 ps at each end, a third to a half of the 8 ps budget. On the clock path of an hour earlier the real delay at slow grew by 135 ps between 3.10 and 3.28 GHz, which was the clock path running out of speed (finding T1).

The fix belongs to the injector and the tank buffer. We propose:

- match the replica at mid-band (3.2 GHz) with the tank buffer and clock selection as they now stand, and rerun the timing bench at all three corners;
- make the tank buffer's first stage steeper (more gain at the crossing), so that its delay depends less on the input slope, and show the spread over 3.12 to 3.28 GHz in the timing bench;
- close T1 first at slow, because no replica can follow a chain that is near its speed limit;
- reduce the replica's mismatch: over the eight measured samples at typical its delay spread from 231 to 262 ps, against 264 to 277 ps for the real chain (see the bench note).

The injector, tank buffer and clock selection were still changing during these runs (the nominal replica delay at typical read 148 ps and then 248 ps in runs 25 minutes apart), so the figures must be read again once that work has landed.
