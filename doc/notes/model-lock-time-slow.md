# Lock time at slow: DTC search past the window's end

With the half-rate clock path, four of the twelve lock-time conditions at slow ended in cal_fail (model bench, slow,
model fitted to the schematic, clean-clone run of 76e81c3): 0.8 Vpp at 97.5 and at 102.5 MHz, with both signs of the
comparator offset. Typical and fast still locked in 18.29 us.

## Cause

Traced with the logic bench's trace output on that run's parameter file. At 97.5 MHz the trim search ended at trim 7
and the DTC search at code 58, past the 55 at which a pass fails. At 102.5 MHz the band search kept band 14, and the
trim search, starting from trim 16, met a trial the loop could not reach. Trim 16 of band 14 needs VCTRL 0.25 V above
VCM, while at 0.8 Vpp the sampled sine reaches only 0.11 V above it at slow. A slipping loop's samples average near
the sine's mean and read as an early sampling instant, so the search went down to trim 4 and the count failed.

Two things changed with the half-rate path. The sampling edge comes about 280 ps later at slow, so at the search's
DTC code the lock sits 41 degrees up the sine instead of 32, where the slope is lower. One trim step (2.14 MHz at
slow, against 1.64 at typical and 1.18 at fast, because the small trim capacitors follow the capacitor corner by
+30 and -25 %) then moves the locked sampling instant by 46 to 55 codes at 0.8 Vpp. That is as much as the 48 codes
between 8 and 55, so no trim leaves the DTC code inside the window in some conditions.

## Attempts

Each was judged on the twelve conditions at every corner, and on the same runs with the sampled sine's phase moved
by -100 to +100 ps in 25 ps steps, which stands in for the spread of the reference path (108 runs a corner, logic
bench image with the model, development runs).

| Attempt | Slow | Typical | Fast |
|---|---|---|---|
| As built (search at DTC code 12) | 8 of 12; 6 to 11 over the phase sweep | 12; 9 to 12 | 12; 10 to 12 |
| One trim step toward a first DTC pass outside 8 to 55 | 10; 5 to 12 | 12; 11 to 12 | 12; 10 to 12 |
| The same, searched at code 16 | 9; 5 to 11 | 12; 11 to 12 | 12; 11 to 12 |
| Sampler coupling 15 pF instead of 5 pF, one trim step, code 16 | 12; 10 to 12 | 12; 12 | 12; 12 |
| 15 pF, as built otherwise | 8; 8 to 10 | 12; 12 | 12; 10 to 12 |
| 15 pF, up to two trim steps, code 16 | 12; 12 at every phase | 12; 12 | 12; 12 |

Moving the sampler's mean level alone (0.66 to 0.74 V at slow) gave 8 to 11 of 12 and was dropped.

## Fix

The sampler's coupling capacitor in the reference buffer is 15 pF. The 5 pF one lost 31 % of the sine to the
samplers' load and led the pad by 7 degrees. With 15 pF the sampled amplitude is 0.419 V per volt of the pad's
peak-to-peak swing instead of 0.343 at slow, and the sine lags 132, 161 and 180 ps more at slow, typical and fast
(characterisation runs of the model bench, schematic). Both lower the lock's angle on the sine and shorten a trim step
in DTC codes. The sequencer holds the DTC at code 16 during the band and trim searches, and when the first, binary
pass of the DTC search lands below 8 or above 55 it steps the trim toward it, at most twice, and searches again. The
longest lock over the phase sweep is then 19.13 us at slow and 18.29 us at typical and fast.

A trim bank whose step does not follow the capacitor corner would leave more margin. The trim unit is a 1.06 um MIM
square, whose edge term moves it far more than the large capacitors, and a bank of larger units in series was not
tried.
