# Loop bench run time

A reference cycle of the whole transistor loop cost about 45 CPU s at a 5 ps maximum step, so the 25-cycle settling run took 2087 to 2307 CPU s at typical, close to the 30 CPU minutes past which the specification's two-run form would replace it. We aim at 15 CPU minutes for the settling run.

The settling run now steps at 6 ps at most, which is still about 50 points per oscillator period, and ngspice takes nearly every step at that limit (16802 points in the 100 ns injection-off run). The preset runs are smaller decks than the loop, as described in "Loop bench". KLU was tried and dropped (see "KLU stops the loop's free-running run at slow").

| Run | typical, first run | typical, second run | slow, 25 cycles |
|---|---|---|---|
| bands (16 oscillators, 9 ns) | 276 | 287 | 314 |
| gain (4 oscillators, 9 ns) | 55 | 57 | 49 |
| sampler (3 reference buffers with both samplers, 140 ns) | 152 | 104 | 99 |
| prerun_dtc (IP without calibration, 60 ns) | 168 | 93 | 104 |
| prerun0 and later (the same) | 175 | 128 | 90 + 128 |
| settling (25 cycles) | 856 | 813 | 787 |
| injection off (10 cycles) | 322 | 335 | |
| whole bench | 2003 | 1818 | 1570 |

The figures are from the loop bench on the schematic, on a machine shared with other runs, and the blocks changed between the two typical runs. The settling run costs 31 to 34 CPU s per reference cycle, so the 25 cycles at typical meet the 15-minute aim with little to spare, and the 32 cycles now run at slow and fast took 871 and 1466 CPU s. The two-run form is not built, because no corner needs more than 30 CPU minutes for its settling run.

With the held start (four reference cycles before the step) and shorter preset runs (the sampler deck 100 ns, free-running runs 40 ns where the DTC code does not step), the clean-clone run of this release took these CPU seconds (loop bench, schematic):

| Run | typical | slow | fast |
|---|---|---|---|
| bands | 272 | 262 | 278 |
| gain | 50 | 44 | 53 |
| sampler | 70 | 74 | 72 |
| prerun_dtc | 86 | 89 | 110 |
| free-running runs | 77 | 71 + 67 | 72 |
| settling (4 + 25 cycles) | 853 | 704, stopped | 1064 |
| injection off (4 + 10 cycles) | 377 | | |
| whole bench | 1784 | 1310, the sum of its printed runs | 1648 |

## Presets from the characterisation

The bands (16 oscillators, 272 CPU s at typical), gain (50) and sampler (70) runs are gone. The bench now runs the
block characterisation of the model bench (see "Block characterisation for the model and the loop presets"), thirteen
small decks side by side, and its first free-running run (prerun_dtc) already starts at the band and trim chosen from
it. Each oscillator copy is its own process: four copies in one deck cost 54.6 CPU s against 6 to 8 s each alone
(development runs at typical, 9 ns, schematic), because the cost of a deck grows faster than its size.

CPU seconds of the loop bench at typical, and of the presets alone at slow and fast (`--presets-only`), on the
schematic, on a machine shared with other runs:

| Run | typical | slow | fast |
|---|---|---|---|
| characterisation (13 runs) | 99.4 | 143.6 | 111.0 |
| prerun_dtc | 108.2 | 117.7 | 109.1 |
| later free-running runs | 97.6 | 53.5 | 84.1 |
| settling (4 + 25 cycles) | 975.0 | | |
| injection off (4 + 10 cycles) | 501.9 | | |
| whole bench | 1782.1 | 314.8, presets only | 304.2, presets only |

The presets now cost 304 to 315 CPU s at each corner against 555 to 607 s before. The characterisation took 99 to
144 CPU s a corner in these runs and 104 to 124 s in the model bench's, inside the plan's three CPU minutes. The
settling and injection-off runs are unchanged decks, and they took 14 % and 33 % more than in the clean-clone run of
the last release (853 and 377 s) while other runs shared the machine, so the whole bench came out at about the same
total.
