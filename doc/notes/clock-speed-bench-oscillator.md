# Speed bench: judged against its own oscillator

The speed bench judges the tank buffer, the divide-by-32 and the clock selection against the oscillator's highest frequency at the same corner, temperature and supply. It is a command bench (benches/speed.py) that writes and runs two ngspice decks in the run folder, one after the other, and then computes the figures with meas/speed.py.

| Deck | Contains | Runs | Gives |
|---|---|---|---|
| speed_oscillator.sp | coil, vco, tank buffer, injector held off, bias block, loop filter, on their own supply | osc_top, osc_low (8.5 ns each) | f_osc_max_ghz, osc_swing_v |
| speed_sweep.sp | tank stand-in, tank buffer, div32 and csl with the top level's loads, the phase copy, the counter input on {vdd} | one sweep of 50 to 55 ns | f_max_ghz, margin_pct, the sampling delay, SELPULSE's settling, duty cycles and currents |

Both decks include the corner's header and the cells' netlist, and then state the point's temperature, vreg and vdd from SIGNOFF_TEMP, SIGNOFF_VREG and SIGNOFF_VDD. ngspice keeps the last .temp and .param, so the point holds in both decks even where a header carries the corner's own values.

## Oscillator runs

The oscillator is built and loaded as in the osc bench. Its two runs are:

| Run | Band | Trim | vctrl | Used for |
|---|---|---|---|---|
| osc_top | 15 | 31 | vcm + 0.32 V | f_osc_max_ghz, from 6 ns to the end |
| osc_low | 0 | 0 | vcm - 0.32 V | osc_swing_v, the smaller side's peak swing from 6.5 ns |

The script reads both files and computes the top frequency and the swing before it writes the sweep deck. The swing goes into the sweep deck as the value of the stand-in's amplitude source (vamp). meas/speed.py still refuses the run if the stand-in in speed.txt differs from the measured swing by more than 2 %, and speed_margin is judged against the oscillator's top at that point.

## Sweep

The sweep deck loads every net as circuits/mimvane.spice does. ck carries the output buffer with its 200 fF pad, the divider's clock pair and 30 fF, ckb the clock pair and 20 fF, half the selection and 10 fF, and SELPULSE and ph a real sampler (rspd, with its loop filter on share) and 20 fF each, with 10 fF more on ph for the calibration sampler's phase input. The loads have a supply of their own (vload), so the block currents are those of the tank buffer, div32 and csl alone.

The stand-in holds 0.97 of the oscillator's top for 3 ns and climbs at 9 GHz/us to 1.10 of it, about 2 % per divider period. The bench counts periods from 8 ns, once the AC-coupled stages have settled. A path that works to the end of the sweep reads a margin of 7 to 8.5 %, the last whole divider period, and f_sweep_end_ghz says where the sweep stopped. A path that fails in its first period gives no figure and fails the bench.

The phase copy is a second csl on a copy of half, with div from a divide-by-16 stand-in that slips 2.5 tank cycles over the run, so it meets every phase of div against half in steps of about 0.2 tank cycle. With half-rate retiming the selection's latency is about eight tank cycles, more than a divide-by-8 stand-in's period. Its SELPULSE carries 40 fF in place of a sampler.

The sampling delay (selpulse_delay_ps) runs from the tank's falling crossing to SELPULSE's fall. It is longer than a tank period, so meas/speed.py follows it back one stage at a time, each step shorter than the period of the edge it looks for: SELPULSE's fall, the latest fall of half, the latest rising crossing of the latch's slave output (sp - sn, written as slave), the latest falling crossing of ck - ckb, where the latches switch, and the latest falling crossing of the tank. It is read at the first good divider period (f_read_ghz). selpulse_spread_ps is the spread of the same delay over every good period of both copies. selpulse_settle_pct is the longest time from SELPULSE's 50 % rise to 98 % of VREG, as a share of a quarter tank period, over the good periods up to 5 % above the oscillator's top, and selpulse_peak_v is the lowest peak among them.

## CPU time

The earlier bench swept 3.0 to 4.2 GHz in 155 ns at every point, and its two oscillator runs took 10 ns each. With the top level's loads that sweep would have cost about 150 CPU s a point (a 73 ns development sweep at ss, -40 C took 70 CPU s). The sweep now brackets the oscillator's top and the oscillator runs take 8.5 ns, and the deck uses KLU with a 5 ps step limit.

| Corner | Points | Oscillator deck (CPU s) | Sweep deck (CPU s) | Total (CPU s) | margin_pct, worst |
|---|---|---|---|---|---|
| slow | -40 and 125 C, VREG 1.45 and 1.55 V | 11.7 to 13.5 | 38.2 to 42.5 | 213.9 | 8.04 (-40 C, 1.55 V) |
| typical | the same | 12.2 to 13.9 | 41.3 to 45.5 | 227.3 | 7.06 (-40 C, 1.45 V) |
| fast | the same | 11.9 to 15.3 | 44.7 to 53.9 | 244.3 | 8.37 (-40 C, 1.55 V) |

All twelve points took 685 CPU s (11.4 minutes), as the bench prints them (cpu_s_oscillator and cpu_s_sweep, speed bench runs at each corner on commit 368de66, schematic). At every point the path and its phase copy worked to the end of the sweep, so each margin is the sweep's cap rather than the path's limit.

## Oscillator figures so far

| Point | f_osc_max_ghz | osc_swing_v | Needed f_max (GHz) |
|---|---|---|---|
| typical, 27 C, 1.5 V | 3.517 | 0.408 | 3.69 |
| typical, -40 C, 1.45 V | 3.529 | 0.374 | 3.71 |
| slow, -40 C, 1.45 V | 3.373 | 0.257 | 3.54 |
| slow, -40 C, 1.55 V | 3.373 | 0.283 | 3.54 |
| slow, 125 C, 1.45 V | 3.353 | 0.184 | 3.52 |
| fast, 125 C, 1.45 V, vdd 1.71 V | 3.684 | 0.453 | 3.87 |
| fast, -40 C, 1.55 V | 3.688 | 0.567 | 3.87 |

These come from the speed bench runs at those points (schematic), the last one from the two-deck bench. Note that the smallest swing at slow is hot, not cold.

## Earlier fault

The bench once compared the clock path against a fixed 3.50 GHz and drove it from a stand-in of 0.4 V a side at every corner. The oscillator's top moves with the corner (3.486 GHz at typical, 3.318 GHz at slow and 3.662 GHz at fast in the osc bench), and its weakest band swings only about 0.26 V a side at ss, -40 C. So the bench passed the fast corner against too low a top and drove the slow corner with more swing than the tank gives. The oscillator runs above replaced both numbers.
