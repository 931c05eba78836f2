# Speed bench: judged against its own oscillator

The speed bench judges the tank buffer, the divide-by-32 and the clock selection against the oscillator's highest frequency at the same corner, temperature and supply. It is a command bench (benches/speed.py) that writes and runs two ngspice decks in the run folder, one after the other, and then computes the figures with meas/speed.py.

| Deck | Contains | Runs | Gives |
|---|---|---|---|
| speed_oscillator.sp | coil, vco, tank buffer, injector held off, bias block, loop filter, on their own supply | osc_top, osc_low (10 ns each) | f_osc_max_ghz, osc_swing_v |
| speed_sweep.sp | tank stand-in, tank buffer, div32, csl and its phase copy, the counter input on {vdd} | one 155 ns sweep | f_max_ghz, margin_pct and the delays, duty cycle and currents |

Both decks include the corner's header and the cells' netlist, and then state the point's temperature, vreg and vdd from SIGNOFF_TEMP, SIGNOFF_VREG and SIGNOFF_VDD. ngspice keeps the last .temp and .param, so the point holds in both decks even where a header carries the corner's own values.

## Oscillator runs

The oscillator is built and loaded as in the osc bench. Its two runs are:

| Run | Band | Trim | vctrl | Used for |
|---|---|---|---|---|
| osc_top | 15 | 31 | vcm + 0.32 V | f_osc_max_ghz, from 6.5 ns to the end |
| osc_low | 0 | 0 | vcm - 0.32 V | osc_swing_v, the smaller side's peak swing from 7.5 ns |

The script reads both files and computes the top frequency and the swing before it writes the sweep deck. The swing goes into the sweep deck as the value of the stand-in's amplitude source (vamp). meas/speed.py still refuses the run if the stand-in in speed.txt differs from the measured swing by more than 2 %, and speed_margin is judged against the oscillator's top at that point.

## Sweep

The stand-in holds 3.0 GHz for 5 ns and climbs to 4.2 GHz at 8 GHz/us, so the sweep lasts 155 ns. The first counted period is near 3.05 GHz, which is below every top the oscillator reaches. The phase copy's divide-by-8 stand-in slips three tank cycles every 155 ns (slip_time in the deck). This rate must stay fixed, because it sets which phase of div meets ck at each frequency, and the first failure at slow, -40 C, 1.45 V moves by about 0.1 GHz with it (see the note on clock path speed at the slow corner).

We kept the full sweep. Where the path works to the end (typical, 27 C, 1.5 V) the figure is read at the last period near 4.16 GHz, and a shorter sweep would cap margin_pct below what the path does. A sweep that stops once both copies have failed would save time only at the points that already miss.

## CPU time

The bench used to run all three parts in one deck. The oscillator was switched off for the sweep but was still solved at every step, so a point took 5 to 6 CPU minutes. With the oscillator in its own deck a point now takes under 2 CPU minutes.

| Point | Bench | f_osc_max_ghz | osc_swing_v | f_max_ghz | margin_pct | CPU s |
|---|---|---|---|---|---|---|
| typical, 27 C, 1.5 V | one deck | 3.517 | 0.4084 | 4.164 | 18.39 | 304 |
| typical, 27 C, 1.5 V | two decks | 3.517 | 0.4084 | 4.164 | 18.40 | 114 (16.9 + 97.4) |
| slow, -40 C, 1.45 V | one deck | 3.373 | 0.2571 | 3.117 | -7.60 | over 368 |
| slow, -40 C, 1.45 V | two decks | 3.373 | 0.2571 | 3.117 | -7.60 | 110 (16.9 + 93.1) |
| slow, 125 C, 1.45 V | two decks | 3.353 | 0.1844 | 3.353 | 0.00 | 103 (20.0 + 83.1) |
| fast, -40 C, 1.55 V | two decks | 3.688 | 0.5670 | 4.162 | 12.85 | 117 (15.9 + 100.9) |

These come from the speed bench runs at those points (schematic), run one point at a time on a loaded machine. f_max_ghz is the same to within 0.1 MHz, far less than the 2 % step of one divider period, and every other figure of the bench (delays, duty cycle, swing of ck and the three currents) agrees to four digits. The two-deck CPU seconds are the oscillator deck plus the sweep deck, as the bench prints them (cpu_s_oscillator, cpu_s_sweep). The one-deck figure at typical is ngspice alone on the deck of that run, repeated with a timer. At slow it was read from the process while the run was still going, so the run took more. The slow, 125 C point gives the same f_max_path_ghz (3.422) and f_max_phase_ghz (3.353) as its one-deck run in the note on clock path speed at the slow corner.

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
