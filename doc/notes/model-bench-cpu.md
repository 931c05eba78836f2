# Model bench: where its CPU time goes

The model bench (`python3 benches/loop.py --model`) runs at three corners in CI and again at every corner on the
filter fault's copy, so its CPU time counts six times. We split it by run at typical, each through
`signoff sim signoff/mimvane.toml model --corner typical` on the schematic, limited to two cores. Before is commit
3a7262a. The budget's and the model's own runs were timed apart, because the bench prints only their figures.

| Stage | Run | Before (CPU s) | After (CPU s) |
|---|---|---|---|
| characterisation | sampler (100 ns) | 23.4 | 21.8 |
| | clock group (9 ns) | 17.3 | 13.2 |
| | injection (19.5 ns) | 14.3 | 11.1 |
| | five band copies | 32.2 | 24.7 |
| | gain and trim, four copies | 28.3 | 19.6 |
| | trigger | 0.6 | 0.6 |
| supply | clock paths, two copies (8 ns) | 26.1 | 22.9 |
| | ripple on the reference path (1.1 us) | 14.6 | 14.8 |
| | injector | 2.9 | 2.8 |
| jitter budget | kicks (44 ns) | 28.2 | 24.9 |
| | edges (60 ns) | 9.6 | 8.2 |
| | noise and held tank | 4.2 | 3.6 |
| model (Icarus) | 12 lock runs, 5 supply-jitter runs | 15.5 | unchanged |
| whole bench | user and system time of `signoff sim` | 217.1 | 185.2 |

Two things were cut. The oscillator copies of the characterisation were kicked with 1 mA for 50 ps, which left the
swing growing until about 7 ns, so they ran 9 ns and read the frequency from the second half. They now start near
their swing and run 7 ns (note on the block characterisation). The transient decks now use KLU, except the supply
decks that time edges against a ripple (ripple and injector), where it moved the fitted sensitivities by up to
3.4e-11 s/V, within the fit's residual, and saved under a second.

The figures moved by little. lock_time_us stayed 18.286, supply_jitter_pp_ps went from 4.6870 to 4.6892 and
jitter_rms_ps from 0.8851 to 0.8866 ps. The band copies moved by up to 1.3 MHz (band 15) and Kvco from 87.91 to
86.97 MHz/V, because the old copies were read while their swing was still growing.

## What was tried and left out

The jitter budget's kick deck starts its oscillator with the same 1 mA kick and waits 9 ns before the first of its
24 charge kicks. Starting it with 8 mA and kicking from 5 ns saved a further 6 CPU s, but raised the oscillator's
share of the jitter from 0.139 to 0.176 ps (jitter_rms_ps 0.8917), so it was left as it was. The impulse
sensitivity fit is fragile in the number of kicks: fitted to the first 20, 16 or 12 kicks of the same run, the
oscillator's share reads 0.57, 1.98 and 1.60 ps (typical, schematic, estimate). The kick count was not cut, and
the oscillator term of the budget deserves a closer look.

The budget's edge deck runs 60 ns so that the reference buffer's coupling networks settle. Its slopes and trip
levels from the last cycle at 30, 40 and 50 ns agree with those at 60 ns within 1.5 % at typical, but it was not
cut, because slow, with high resistors and capacitors, was not run.
