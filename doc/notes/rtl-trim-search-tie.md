# Trim search: a tie inside the comparator's dead zone

With a comparator offset of three sigma below zero (case d1_typical_offset_-3sigma of benches/logic.py, model at typical) the offset trim ends at code 0 and leaves +2.4 mV, since the search keeps the largest code whose residual is still positive. In the trim search, trim 25 put VCT_PLL only 3.4 mV above VCT_CAL. With the residual offset and noise, its two decisions (one a swap phase) disagreed, and the tie cleared the bit. The search ended at 24, one trim step low, where the DTC target sat at 57 codes. The DTC search then ended above 55 and, straight after a band search, raised cal_fail.

A tie now keeps the bit in every search. In the trim search that leaves the DTC target a few codes below 24 at worst, where 16 codes of range remain, instead of up to a whole trim step above it. The case then locks (same run).
