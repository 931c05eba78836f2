# Logic bench: the cases that miss

A full logic bench run (benches/logic.py, every case at the three corners, model) with the second pass of the logic fails 11 of 198 cases, and the reset test gives 0 unknown outputs. It used the parameter sets fitted to the schematic at each corner, as the model bench had last written them to tests/cases before the run. The generator was still rewriting those sets during this work, so every figure below belongs to that one copy. The run took 226 CPU s on two cores. The causes come from traces of single cases (the bench's `+trace_s` option).

| Cases | Corners | What fails |
|---|---|---|
| r5_drift | all | one re-centre, but the timing error reaches 9.60 (typical), 10.88 (slow) and 9.00 ps (fast) first |
| r2 at 98.0 and 101.0 MHz, 0.8 Vpp, both offsets, and at 101.0 MHz, 1.2 Vpp, both offsets | slow | cal_fail |
| r8_band_write | slow | not locked 20 us after the write |
| c5_new_band | slow | cal_fail |

Every other case passes at every corner: R2 at typical and fast, R4's flip points (code error -0.05 in all twelve), C3's start phases, D1's three-sigma offsets, R8's dropout and phase step (relock 8.24 and 11.30 to 11.32 us), C1's 1 ms hold with 3 ps of mismatch, C5 at typical and fast (relock 21.76 us against its 40 us), C6 and the calibration that must fail.

## Tracking falls behind a 1 MHz/ms drift (R5, D5)

The tracker moves at most one code per 4096 decisions, 52 ps/ms at typical, while the locked instant moves about 59 ps/ms. The error grows until a restart re-centres the DTC. At slow that restart comes from the same-sign run rule (the longest run reached 256). At typical and fast it comes from the travel limit, because the runs stay shorter (241 and 79 decisions). The comparator sees only part of the timing error with injection on, and the chopped dead zone of its residual offset hides the rest. By the time of the restart the error has passed 8 ps. This is the tracking rate of D5, not a fault of the restart rules.

## The band search keeps a band that cannot lock (R2, C5)

In r2_slow_98.0mhz_0.8vpp_+10mv the band search keeps band 11 while the loop slips at trim 4 (VCTRL swings between 0.37 and 0.85 V through the band window). The trim search then decides on a slipping loop, ends at trim 9, and the count after it fails. At slow the held sine's mean (0.58 V) sits 0.16 V below VCM, so at 0.8 Vpp VCTRL can rise only about 0.12 V above VCM, and a band that is slow at trim 4 may never hold. r2_slow_101.0mhz_1.2vpp_+10mv fails the same way in band 13. In c5_slow_new_band, band 15 holds at trim 4 after the reference moves to 102.5 MHz but reads late, so the search clears its bit, and band 14 then needs trim 24 to 28, where the loop slips again and the flip points end at code 0. With an earlier fitted slow set the same cases failed in a different way. VCTRL was still moving by 57 mV after the last trim trial, so the trim search's short final waits (24 and 16 cycles) were too short for that set. Both causes lie in the sampler's mean level and the slow loop's speed, which the fitted sets are still settling.

## A BAND write costs more than 20 us at slow (R8, C5)

Writing the neighbouring band in lock drops injection and restarts from the trim search, which cannot succeed in the wrong band. A count that fails during the DTC search now ends the pass at once, and the band search runs. Relock took 6.20 us at typical and 19.80 us at fast. At slow the case ends before relock, so there is no figure from this run. A development run with a 1.78 us DTC search and an earlier fitted slow set relocked 20.3 us after the write in its trace, and the 2.42 us search adds about 0.6 us to that. Most of that is the band search (10.1 us) and the whole calibration after it, which the plan requires.

## After the lock-time repair at slow

With the 15 pF sampler coupling, the parameter sets regenerated from it, the DTC held at code 16 during the searches
and up to two trim steps after a first DTC pass outside 8 to 55 (see the note on the lock time at slow), the logic
bench misses 4 of 198 cases (development run of the logic bench, model with the regenerated sets). r5 drift still
misses at typical (no re-centre) and at slow (9.33 ps). r2 at slow misses only at 102.0 MHz and 0.8 Vpp, with both
offsets: the trim search's trial at trim 12 needs VCTRL within about 30 mV of the sampled sine's top (0.93 V), the
loop slips, the trial reads as a late injection, and the search ends at trim 11, and after two trim steps the DTC search still ends at code 63.
Moving the sampled sine's mean up to 0.65 or 0.70 V in the slow set (logic bench image, development runs) moves the
miss to other reference frequencies rather than removing it, so a trim search that does not decide on a slipping
loop is the repair. r8_band_write and c5_new_band at slow now pass.
