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

## CPU of the clean-clone run, and what could be cut

The clean-clone run of 76e81c3 (CI on 8 cores, 8 jobs) took 199 CPU minutes in all. The loop, model and timing benches
print their own CPU, and the other benches are given here by the span of their run folder's file times, which is wall
time and an upper bound on their CPU. Figures are CPU seconds (schematic).

| Bench | typical | slow | fast | Whole bench |
|---|---|---|---|---|
| loop | 1874 | 1199 | 1610 | 4683 |
| timing (three corners and 12 samples at typical, 98 to 107 each) | 100 | 138 | 178 | 1624 |
| model | 352 | 346 | 445 | 1143 |
| filter_units fault (the model bench again) | 326 | 313 | 368 | 1007 |
| spur (wall) | 572 | 548 | 590 | 1710 |
| speed, 12 points (wall) | | | | 813 |
| osc (wall, KLU) | 184 | 149 | 218, stopped | 551 |
| output (wall) | 165 | 183 | 204 | 552 |
| dtc and its fault (wall) | 100 | 98 | 102 | 517 |

CPU time on this machine moves about twofold with the load, so only runs made side by side can be compared. The same
characterisation decks took 184 CPU s at typical in the clean-clone run and 85 s in a run on a quiet machine, and the
preruns 80 against 46 s. The osc deck at typical took 55.5 CPU s on the default solver and 64.7 s with KLU when both
ran at once, so the return to the default solver did not add to the total at typical.

### Step control in the settling run

At fast the settling run cost 30 % more than at typical, because ngspice rejects far more time points there. In the
first 108 ns of the settling deck (the hold and three cycles after it, on the presets of the clean-clone run) it
rejected 3730 of 24074 time points at fast, 985 of 19568 at typical and 24 of 18090 at slow. The DTC tracker is an
XSPICE device, and with any XSPICE device in a deck ngspice lowers trtol from 7 to 1 for the whole circuit. The preset
runs and the characterisation have no XSPICE device and run at 7. The operating point at fast also needs true gmin
stepping after dynamic gmin stepping fails, which costs about 10 CPU s more per deck of the whole loop.

With `set xtrtol=7` ngspice keeps trtol at 7, rejects no time point and steps at the 6 ps limit throughout. Newton
iterations in those 108 ns fell by 20.6 % at fast, 6.7 % at typical and 0.2 % at slow, and two pairs of runs side by
side at fast took 136 and 140 CPU s at trtol 1 against 109 s at trtol 7. That would save about 5 CPU minutes of the
clean-clone run, nearly all at fast. The change was not kept, because it moves the loop's figures by more than their
tolerance. The whole bench moved as follows (schematic, from the clean-clone run to a run with trtol 7):

| Figure | typical | slow | fast |
|---|---|---|---|
| lock_error_ps | 1.26 to 1.33 | 2.21 to 2.23 | 1.39 to 1.24 |
| injection_offset_ps | 11.59 to 12.60 | 9.45 to 9.47 | 9.83 to 13.58 |
| timing_offset_direct_ps | -5.29 to -4.86 | 11.25 to 11.16 | 2.52 to 8.36 |
| lock_edge_ps | 471.3 to 471.6 | 1026.4 to 1026.4 | 8.2 to 13.1 |
| step_error_pct | 93.80 to 85.49 | 396.89 to 396.72 | 87.86 to 81.92 |

The steps that trtol 1 cuts near fast edges change the tank's numerical frequency (the trapezoidal rule lowers an
LC tank's frequency by about 0.12 % at 6 ps), so the oscillator drifts against the reference in the hold by a
different amount than the preset runs predict: -1.49 ps a cycle at fast in the clean-clone run, +0.62 with trtol 7.
The injection then absorbs a different frequency error. trtol 2 and 3 already move the search's offset to lock from
-26.3 ps to -33.3 and -34.7 ps (-35.3 ps at 7), so no setting in between keeps the figures and saves much. The
figures of the loop at fast are therefore uncertain by a few ps from the time step alone.

### Other attempts

- `option bypass=1` saved 12 % of the first 25 ns at typical, but moved prerun1's frequency from 3.19959 to 3.20006 GHz
  and the band 8 copy by 16 ppm, and at fast the settling deck lost its sampling edge in the hold. Not kept.
- The preruns stop once the level is corrected, the frequency is within 2 MHz and the DTC code lies inside its margin.
  A replay of the preset search on the clean-clone run's waveforms shows that the fourth prerun at typical ran because
  the code after the third was 7 against a margin of 8, while the level shift was already 4.62 mV. A stop on the level
  shift alone would have saved no run at any corner without accepting a code inside the margin.
- A prerun needs three sampling edges after its first cycle, so four cycles is the shortest run.
- The band copies as successive runs of one ngspice gave the same frequency within 0.1 Hz and saved about 0.6 CPU s a
  run (the netlist is read once), some 3 CPU s a characterisation, which is too little to give up running them side
  by side.
- The speed sweep took 19.0 CPU s with KLU and 21.2 s on the default solver (typical, -40 C, 1.45 V, side by side), so
  it keeps KLU.
