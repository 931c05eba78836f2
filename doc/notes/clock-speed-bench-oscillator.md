# Speed bench: judged against a fixed oscillator

The speed bench used to compare the clock path against a fixed 3.50 GHz and drove it from a tank stand-in of 0.4 V a side at every corner. Neither holds. The oscillator's highest frequency moves with the corner (3.486 GHz at typical, 3.318 GHz at slow and 3.662 GHz at fast in the osc bench), and its weakest band swings only about 0.26 V a side at ss, -40 C. So the bench passed the fast corner against too low a top and drove the slow corner with more swing than the tank gives.

## Fix

The bench now starts with two short runs of the oscillator itself, built and loaded as in the osc bench (coil, vco, its own tank buffer, an injector held off, bias block and loop filter), at the bench's own corner, temperature and supply.

| Run | Band | Trim | vctrl | Used for |
|---|---|---|---|---|
| osc_top | 15 | 31 | vcm + 0.32 V | f_osc_max_ghz, from 6.5 ns to the end |
| osc_low | 0 | 0 | vcm - 0.32 V | osc_swing_v, the smaller side's peak swing from 7.5 ns |

Each run is 10 ns long. The control block measures the weak band's swing and sets the stand-in's amplitude source (vamp) to it before the sweep. The oscillator's supply is then switched off, so it takes no part in the sweep. meas/speed.py reads both oscillator files, computes the top frequency and the swing on its own, and refuses the run if the stand-in in speed.txt differs from the measured swing by more than 2 %. speed_margin is judged against the oscillator's top at that point.

The sweep now holds 3.0 GHz for 5 ns and climbs to 4.2 GHz at 8 GHz/us (155 ns), where it used to start at 2.8 GHz. The first counted period is near 3.05 GHz, which is below every top the oscillator reaches. The dead oscillator still costs device evaluations during the sweep, so a point takes 5 to 6 CPU minutes (297 to 357 s in the speed bench runs at slow, typical and fast, schematic), more than the 4 minutes we aimed at.

The oscillator figures of the runs so far:

| Point | f_osc_max_ghz | osc_swing_v | Needed f_max (GHz) |
|---|---|---|---|
| typical, 27 C, 1.5 V | 3.517 | 0.408 | 3.69 |
| typical, -40 C, 1.45 V | 3.529 | 0.374 | 3.71 |
| slow, -40 C, 1.45 V | 3.373 | 0.257 | 3.54 |
| slow, -40 C, 1.55 V | 3.373 | 0.283 | 3.54 |
| slow, 125 C, 1.45 V | 3.353 | 0.184 | 3.52 |
| fast, 125 C, 1.45 V, vdd 1.71 V | 3.684 | 0.453 | 3.87 |

These come from the speed bench runs at those points (schematic). Note that the smallest swing at slow is hot, not cold. The deck's own measures of the weak band's extremes (op_max, op_min, on_max, on_min) are printed as well.
