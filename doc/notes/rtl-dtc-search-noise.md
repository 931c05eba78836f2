# DTC search: dither, swap phase and comparator noise

The DTC search has to find the flip point of each swap phase to about a quarter code, because the code in use is their mean rounded to a whole code. It took three tries.

The first search toggled the swap on every cycle, as tracking does, and decided each dithered trial on one decision of the phase under test. Decisions of one phase fall on every other cycle, so they saw only two of the four positions of the dither pattern, and a half-code dither was invisible to them. In tests/rtl/tb_mimvane_logic.sv (ideal stand-in, share of 0.5 per reference cycle) the mean flip point missed the stand-in's own by 0.2 to 0.32 code.

We then held the swap in the phase under test and took four decisions on the two dithered trials. Without comparator noise the mean came within 0.17 code. With the model's 0.5 mV of comparator noise (about 0.6 code) added to the stand-in, a development run of the same bench missed by up to 0.32 code, because one noisy decision near the flip point decides a bit for good.

The search now uses its binary part only to get near the flip point, in whole codes. The position then moves a quarter code up or down on every decision, and its mean over 32 decisions after 6 settling ones is the flip point, with the noise averaged down. In the unit bench the mean lands within -0.16 to +0.20 code of the stand-in's without noise, and within -0.20 to +0.03 code with 0.5 mV of noise (development run). It costs about 1.1 us more than the pure binary search.

The model's logic bench then failed its case with flip points at 20.05 and 10.05 (benches/logic.py, case r4_typical_flip_20.05_10.05, code error 0.95), because phase 1 searched only 8 codes either side of phase 0's flip point. It now searches 16 codes either side, and the four flip-point cases pass at typical, slow and fast (benches/logic.py run over cases r2, r4, c3, d1, r8, c5, c6 and cal_fail).

## Shorter search

The search took 3.02 us against the plan's 1.6 us, so we tried fewer dither decisions, fewer settling decisions and shorter binary waits. Each setting ran in development copies of tests/rtl/tb_mimvane_logic.sv with comparator noise added to the stand-in and six seeds, about 50 searches a setting. The table gives the mean flip point's miss against the stand-in's own, in codes. The waits are the cycles from a trial's code change to the comparator's evaluation for the six binary trials of phase 0.

| Settling, summed decisions | Binary waits | Search time | 0.166 mV noise, max / rms | 0.5 mV noise, max / rms |
|---|---|---|---|---|
| 6, 32 | 7, 7, 6, 6, 5, 5 | 3.02 us | 0.22 / 0.085 | 0.30 / 0.113 |
| 2, 32 | 5, 5, 4, 4, 3, 3 | 2.42 us | 0.27 / 0.100 | 0.27 / 0.131 |
| 2, 32 | 4, 4, 3, 3, 3, 3 | 2.30 us | 1.17 / 0.46 | not run |
| 4, 16 | 7, 7, 6, 6, 5, 5 | 2.30 us | 0.26 / 0.120 | 0.43 / 0.182 |
| 2, 16 | 5, 5, 4, 4, 3, 3 | 1.78 us | 0.40 / 0.154 | 0.43 / 0.209 |

The miss grows with fewer summed decisions much more than with shorter settling. The budget carries 0.63 step of DTC quantisation, that is 0.5 for the rounding and about 0.13 for the mean, and only 32 decisions stay near it. The search therefore keeps 32 decisions and takes its saving from the settling and the waits (second row). The waits one cycle shorter (third row) let an early binary decision go wrong after the 20-code jump from the held code, which the dither cannot recover in time.

With that setting the twelve flip-point cases of the model's logic bench (benches/logic.py, r4 cases, fitted parameter sets of the three corners) gave a mean flip point between -0.13 and +0.15 code from the aligned one and a code error of -0.05 in every case.
