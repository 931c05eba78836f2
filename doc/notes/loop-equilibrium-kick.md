# Loop bench: the equilibrium kick

The loop bench derives the injection's offset D from the residual e, the kick per pulse and the loop gain K with
D = e (beta + K - beta K) / K and beta = -kick / e. That relation holds in lock, where each pulse takes back exactly
what the tank drifts against the reference while it runs free between pulses. kick_ps is therefore read from the
free-running period. For every pair of consecutive pulses of the last eleven, we fit a straight line through crossing
time against crossing count over the span between them, two tank periods clear of either pulse, and take the
reference period less 32 fitted periods. A slow tank drifts later, so its kick is negative (earlier).

We prefer this to the shift across the pulse itself. In the same model D = e + kick + drift / K, with drift what the
tank moves between pulses, and the formula is that relation with drift = -kick. The loop still settles slightly in
the last ten cycles, and an error in the drift counts 1/K times while the kick counts once. Reading the kick as the
drift it cancels keeps the residual settling out of the 1/K term. The earlier window fit (three periods
either side of the pulse after a guard of two) read the shift at the pulse, including that settling.

## Figures

Loop bench, schematic, re-read from the saved waveforms of the clean-clone run of 76e81c3 with the old and the new
measurement. e, K and the direct figure do not change.

| Corner | e (ps) | K | Window kick (ps) | Equilibrium kick (ps) | timing_offset_ps, window / equilibrium | timing_offset_direct_ps |
|---|---|---|---|---|---|---|
| typical | 11.586 | 0.0540 | -5.495 | -5.781 | 107.8 / 112.8 | -5.3 |
| slow | 9.450 | 0.0326 | -3.681 | -4.080 | 118.6 / 130.4 | 11.2 |
| fast | 9.829 | 0.0569 | -5.395 | -5.748 | 99.2 / 105.1 | 2.5 |

The window kick did not overstate the kick. Between pulses the tank runs at 312.68 ps (typical) against the 312.50 ps
of 32 fref, about 1.8 MHz slow, and the pulse has to take back 5.8 ps every reference period. The period is flat from
the second tank period after the pulse on, while the amplitude is still recovering, so the guard hardly matters. A
guard of one to four periods moves the kick by 0.1 ps or less, and reading the period end to end instead of by the
fit moves it by 0.1 to 0.2 ps. Over the last ten pulses the kick alternates by 0.2 ps with the half-rate pulse
spacing (plus and minus 0.95 ps) and still grows by about 0.05 ps a cycle. Any such error enters D multiplied by
1/K - 1, which is 17 at typical and 30 at slow, so D carries a few ps of method uncertainty on its own.

## Why the two offsets disagree

The formula puts the pulse 105 to 130 ps from the loop's own crossing and the direct figure puts it within 12 ps.
They measure from different points. The direct figure counts from the lock edge found in the hold, where the PLL
sampler's level read 100 ps after its sampling edge equals the preset VCTRL. When the sampling switch opens, the
capacitor then loses a pedestal, and after the release share_pll settles near the level that is left, not the one
read at 100 ps. At typical the sampler reads 0.833 V at 100 ps, keeps 0.803 V, and share_pll averages 0.808 V, so
the tank runs slow at a sampling edge only 17 ps from the hold's lock edge. The type-I path would only stop that
drift some 107 ps further on (5.8 ps / K), and that is where the formula counts from.

| Corner | Pedestal over the last ten edges (mV) | S at the sampling edge (mV/ps) | Pedestal / S (ps) | Formula less direct (ps) |
|---|---|---|---|---|
| typical | 30.0 | 0.201 | 149 | 118 |
| slow | 20.6 | 0.166 | 124 | 119 |
| fast | 46.7 | 0.213 | 219 | 103 |

The pedestal accounts for the direction and the size of the gap, but not for the exact figure. The share node does
not sit exactly on the kept level (5 mV above it at typical, 10 mV at fast) and the preset frequency was only
pinned within 0.6 MHz, so no closer match was attempted. The typical injection-off run agrees with this reading: its
sampling edge ends 49 ps past the settled edge and still moves later by 3.6 ps a cycle, away from the hold's lock
edge rather than towards it. A direct figure that means the loop's own crossing would need the lock edge taken
from the kept level, or from a longer injection-off run.
