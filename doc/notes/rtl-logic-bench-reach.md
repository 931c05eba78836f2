# Logic bench cases the searches cannot reach

The model's logic bench (benches/logic.py with its parameter sets tests/cases/model_parameters_*.txt) was first run with the first pass of the logic and the typed-in placeholder sets over its 192 shorter cases, every case but drift and hold, at typical, slow and fast. 30 failed. Most failures come from analog facts that differ from the numbers the searches were planned on, so they are listed here with the traces that show them.

## What failed in the first pass and why

Fourteen reference-sweep cases (r2) at slow end in cal_fail or at trim 30. The sine on the samplers peaks at its level plus amplitude, 0.92 V at slow and 1.2 Vpp, only 0.18 V above VCM. The loop therefore holds a band at most about 14 MHz below the target, not the 27 MHz that VCM + 0.32 V would give. With bands 37.3 MHz apart and a trim span of 37.2 MHz at slow, the band search can keep a band that is slow at trim 4 whose first trim trial (16) is still out of reach. The loop then slips, VCT_PLL averages near the sine's mean below VCT_CAL, and the comparator reads late, so the search walks down. In r2_slow_97.5mhz_1.2vpp_+10mv, band 9 counts 126 at trim 4 and band 10 counts 128 but reads late, and at trim 16 VCTRL swings down to 0.22 V and the search ends at trim 5.

Eight r2 cases at fast and 0.8 Vpp end in cal_fail because one trim step (2.1 MHz, about 22 mV of VCTRL on a 0.25 V sine) moves the sampling instant by about 155 ps, 43 DTC codes, against the 65 to 110 ps the trim search's DTC of 24 was set for. In r2_fast_99.0mhz_0.8vpp_+10mv, trim 17 is early by 18.5 mV and trim 18 late by 3.2 mV, so the search keeps 17 and both flip points lie at or beyond code 63.

The band-write case (r8_*_band_write) writes a neighbouring band, which cannot lock, so the repeated trim search fails and the band search runs again. Relock takes about 20.5 us against the case's 20 us.

The 160 ps reference phase step (r8_*_phase_step) leaves the window count at 128, so nothing restarts, and the tracker at 4096 decisions a code cannot remove 20 to 22 ps of error within the case. The same-sign run rule of the second pass restarts it.

The drift case r5_typical_drift (1 MHz/ms for 2 ms) ends at 13.3 ps with no re-centre. The tracker moves at most one code (4.3 ps at typical) per 4096 decisions, 52 ps/ms, while the locked instant moves about 59 ps/ms.

c5_typical_new_band and c5_fast_new_band end in cal_fail after the reference moves to 102.5 MHz, for the first reason above.

## Attempts of the first pass

| Change | Cases failing | Kept |
|---|---|---|
| a tie keeps the bit in every search | d1_typical_offset_-3sigma passes (see the note on the trim search tie) | yes |
| phase 1 of the DTC search over 16 codes either side of phase 0 | the four r4 cases pass at every corner | yes |
| after a band kept as slow, trim bit 4 preset so the search starts at 24 | 35 of 192 (30 before) | no |
| DTC 12 instead of 24 during the band and trim searches (development copy) | 22 of 192: fast r2 from 8 to 1, c5_fast passes, slow unchanged | no at the time |

Those runs used the typed-in placeholder parameter sets.

## Second pass

The generator replaced the placeholder sets with sets fitted to the schematic while this work ran, and rewrote them several times. To compare the changes on equal terms, every row below ran on one frozen copy of the three fitted sets (the copy in tests/cases at the time), with benches/logic.py pointed at that copy and at the logic of each step. Each row adds one change to the row above it. All 198 cases ran in each row, on two cores.

| Logic | Cases failing | Cases that changed | CPU s |
|---|---|---|---|
| first pass (DTC 24 in the searches, no run rule, DTC search of 3.02 us) | 17 | | 300 |
| DTC 12 during the band and trim searches | 16 | slow r2 from 8 to 7 (four pass, three others fail), r5_fast_drift re-centres | 197 |
| same-sign run of 256 in tracking restarts | 13 | the three r8_phase_step cases pass (relock 11.3 us), r5_slow_drift re-centres | 191 |
| DTC search of 2.42 us, offset search of 0.40 us | 11 | r2_slow_102.0mhz_1.2vpp_+10mv and r8_fast_band_write pass (relock 19.80 us) | 243 |
| a failed count ends the DTC search at once | 11 | none | 226 |

The first-pass runs on the placeholder sets (31 failures) and on the fitted sets (17) show how much the parameter sets move the slow and fast r2 cases. With the placeholders, DTC 12 took the count from 31 to 14, mostly at fast and 0.8 Vpp, where one trim step was worth 43 codes. With the fitted sets one trim step is worth 15 to 30 codes at the sine's crossing (0.8 to 1.2 Vpp), and the held code matters less. We keep 12 because it is the value that holds for trim steps up to 43 codes, and the cases that fail with it fail for the band search's reasons, not the DTC's (see the note on the logic bench cases that miss). The last change moved no case in this run, because the written band at fast fails its trim search by its end code and the slow band write misses either way. It saves about 0.9 us of each failing pass whose count comes back during the DTC search.

The phase-step, drift and band-write figures are in the note on the cases that miss. The slow r2 and c5 cases still need more upward reach of VCTRL above VCM, or a band search that rejects a band which slips at trim 4. The drift cases need the tracking rate of D5.
