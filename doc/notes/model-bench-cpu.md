# Model bench: where its CPU time goes, and why it was not cut

The model bench (`python3 benches/loop.py --model`) runs at three corners in CI and again at every corner on the
filter fault's copy, so its CPU time counts six times. We split it by run at typical through
`signoff sim signoff/mimvane.toml model --corner typical` on the schematic, limited to two cores (commit 3a7262a,
217 CPU s in all). The budget's and the model's own runs were timed apart, because the bench prints only their
figures.

| Stage | Run | CPU s |
|---|---|---|
| characterisation | sampler (100 ns) | 23.4 |
| | clock group (9 ns) | 17.3 |
| | injection (19.5 ns) | 14.3 |
| | five band copies (9 ns) | 32.2 |
| | gain and trim, four copies (9 ns) | 28.3 |
| | trigger | 0.6 |
| supply | clock paths, two copies (8 ns) | 26.1 |
| | ripple on the reference path (1.1 us) | 14.6 |
| | injector | 2.9 |
| jitter budget | kicks (44 ns) | 28.2 |
| | edges (60 ns) | 9.6 |
| | noise and held tank | 4.2 |
| model (Icarus) | 12 lock runs, 5 supply-jitter runs | 15.5 |

At slow the same bench took 186 CPU s.

## Shorter oscillator copies

The characterisation's oscillator copies are kicked with 1 mA for 50 ps, so their swing is still growing when the
frequency is read from the second half of the 9 ns run (band 0 at typical from 0.59 to 0.80 V). Kicked with 8 mA
for 150 ps, they start near their swing, and 7 ns runs read after 3 ns cut the characterisation from 116 to 91 CPU
s at typical. The typical figures hardly moved (jitter_rms_ps 0.8866 against 0.8851, supply_jitter_pp_ps 4.689
against 4.687, lock_time_us 18.286 unchanged). At slow, though, the settled copies read every band 2.7 to
4.5 MHz higher and Kvco 76.6 against 79.5 MHz/V, and the model then missed calibration at 102.5 MHz and 0.8 Vpp
(cal_fail), so lock_time_us read 100 us in place of 18.286 us. The slow lock rests on copies read before their swing
settles, which the model's owner should look at. The change was taken out, because it would turn a met row into a
missed one.

## KLU

KLU saved 10 to 25 % of the characterisation's decks at typical, but none at slow, where the runs took the same CPU
time with and without it (sampler 20.3 and 20.3 s, band copy 5.8 and 5.8 s, kicks 23.8 and 24.1 s) or more (clock
group 14.8 against 17.3 s), and the supply's clock-path deck took 62.0 against 21.4 s. In the supply's edge-timing
decks it also moved the fitted sensitivities by up to 3.4e-11 s/V. It was left out of the model bench.

## Jitter budget

Starting the budget's kick deck with 8 mA and kicking from 5 ns in place of 9 ns saved 6 CPU s, but raised the
oscillator's share of the jitter from 0.139 to 0.176 ps. The impulse sensitivity fit is fragile in the number of
kicks: fitted to the first 20, 16 or 12 of the same run's 24 kicks, the oscillator's share reads 0.57, 1.98 and
1.60 ps (typical, schematic, estimate). Neither the start nor the kick count was changed, and the oscillator term of
the budget deserves a closer look.

The edge deck's slopes and trip levels from the last cycle at 30, 40 and 50 ns agree with those at 60 ns within
1.5 % at typical, but it was not cut, because slow, with high resistors and capacitors, was not run.
