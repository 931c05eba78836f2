# Loop settling at slow

At slow the 25-cycle settling run locked too slowly for the lock figure. The loop bench measured lock_error_ps 6.89 against the limit of 5 (slow corner, 100 MHz reference, schematic, settling CPU 787 s).

Sampling edge error from the settled edge, every cycle of that run (ps):

```
66.3 60.0 54.9 48.1 39.8 33.2 26.8 22.2 17.7 14.9 11.5 10.0 7.4 6.9 4.7 4.8 2.8 3.4 1.5 2.5 0.6 1.9 0.0
```

The error falls by 14 to 20 % per cycle near lock, against about 30 % at typical, so the last ten cycles still span most of 7 ps. On top of the decay there is an alternation with a period of two reference cycles, 1 to 2 ps peak to peak, which is the comparator's clock (clkh) rate. It did not show at typical.

Two things slow the loop down at slow. VCTRL ended 53 mV above its preset (0.882 V at the pulse against 0.829 V), about 4 MHz of the oscillator's 80 MHz/V, so the filter had to carry that change while the phase settled. In lock the injection then removes about 13 ps per cycle against the free-running drift, which at a strength of 0.35 puts the pulse some 37 ps from the tank's crossing. The injector's calibration pulse is known to be 20 ps late against the sampling path at slow ("Injector: calibration pulse delay drifts over the corners"), and the preset DTC code is taken from it, so part of that offset is expected.

The settling run is now 32 reference cycles at slow and fast, and stays 25 at typical. At the measured 31.5 CPU s per cycle at slow that is about 17 CPU minutes, within the 30 minutes allowed for one run. The better fix is a preset DTC code that puts the pulse on the sampling lock point, which needs the calibration pulse's corner drift fixed.

With the sampler, DTC, clock selection and divider changed since, the 32-cycle run at slow did not lock at all (settling CPU 871 s). share_pll fell from 0.795 to 0.651 V in the first cycles, no sampling edge fell between 37.5 and 68.7 ns, and VCTRL wandered between 0.49 and 0.79 V, below the window, so the bench stopped with "the sampling edge is not once per reference cycle". This looks like the start-up dip of "VCTRL dips at the start of the settling run", larger at slow.

## Runs at slow and fast so far

| Run | Slow | Fast |
|---|---|---|
| 25 cycles, blocks before the sampler, DTC and clock-path changes (loop bench, development run) | 6.89 ps, but CLK_OUT at 29.39 times the reference | not run |
| 32 cycles, changed blocks (loop bench, development run) | lost lock | 21.84 ps |
| 25 cycles, blocks of this release (loop bench in `make check` on a clean clone) | lost lock, CLK_OUT at 27.54 times the reference, 283 ps of drift | presets stop: the lock edge needs DTC code 64 |

All are schematic runs at a 100 MHz reference. None of them changed the cause: at slow and fast the preset lock
point and the injection's timing (CALPULSE against the sampling edge) sit tens of picoseconds apart, so injection
and the type-I path pull the edge to different places, and the start dip on share_pll adds to it. The row stays
open until the CALPULSE replica follows the real chain over the corners.
