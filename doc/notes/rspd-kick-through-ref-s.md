# Sampler: one sampler's release kicks the other through REF_S

Both samplers hang on the reference buffer's REF_S. When a sampler's switch lets go, hold starts both the dummy's turn-on and the gate's fall, so the dummy draws charge through the still conducting switch before the switch's own channel charge follows. REF_S jumps by about +10 mV and then -10 mV within 100 to 150 ps of the pulse's fall. A sampler that opens inside that window holds the kick as well as the sine. We swept the calibration pulse's delay d against selpulse in the sampler pair bench (a development deck, both samplers and their filters wired as in mimvane_sampling, 0.8 Vpp from 50 ohm, each pulse through a copy of the selection gate and its output stage). The held difference (calibration minus loop) had the wrong sign from d = 5 to 40 ps and from -40 to -5 ps:

| d (ps) | 0 | 5 | 10 | 20 | 30 | 40 | 60 | 100 |
|---|---|---|---|---|---|---|---|---|
| held difference (mV) | 0.0 | -4.6 | -8.2 | -10.3 | -8.2 | -4.2 | +4.7 | +17.1 |
| slope of REF_S times d (mV) | 0 | +1.0 | +1.9 | +3.8 | +5.7 | +7.6 | +11.4 | +19.1 |

These are schematic figures from the sampler pair bench at typical with the previous sampler. Calibration settles at d = 0, where the wrong sign makes its null unstable, and chopping cannot remove a kick that follows the pulse timing.

## Fix

Each sampler now reaches REF_S through its own series resistor (XRC, res_high_po 5.73/0.9, 124 ohm with its contacts) and a 0.5 pF MIM capacitor on the far side (XCL, node `local`). Both switches and the bootstrap's bottom-plate follower of that sampler sit on `local`. The kick is taken up by the sampler's own capacitor, and the other sampler sees it only through two RC sections of about 60 ps each, by which time the positive and negative halves have mostly cancelled. The ping-pong sides of one sampler share the network, which is safe because they never sample in the same cycle.

The held difference is now monotonic in d from -100 to +100 ps at every corner (sampler pair bench, 0.8 Vpp, d in steps of 5 ps near zero and 20 ps beyond 40 ps):

| Corner | smallest step between neighbouring points (mV) | largest departure from slope times d (mV) | Run |
|---|---|---|---|
| typical | 0.83 | 1.6 | sampler pair bench, typical |
| slow | 0.86 | 0.55 | sampler pair bench, slow |
| slow, -40 C | 0.85 | 0.73 | sampler pair bench, slow, temp -40 |
| fast | 0.75 | 3.0 | sampler pair bench, fast |

Within +/-20 ps the difference follows the slope to within 0.1 mV at typical and slow and 0.45 mV at fast. At fast some kick still reaches the other sampler between 20 and 60 ps, so the difference grows at about 0.65 of the slope there. It never turns back.

## Side effects

The network is a linear lag common to both samplers, so calibration does not see it, but the loop does. Note the following changes against the previous sampler (schematic, same benches):

| Figure | before | now | Run |
|---|---|---|---|
| held level of the loop's sampler at d = 0 (mV) | 694.6 | 671.8 | sampler pair bench, typical |
| REF_S slope at the sampling instant (mV/ps) | 0.191 | 0.164 | sampler pair bench, typical |
| REF_S mean minus VCM (mV) | -50.1 | -49.3 | sampler pair bench, typical |
| pedestal at VCM (mV) | -43.8 | -37.8 | rspd bench, typical |
| selpulse input charge as capacitance (fF) | 13.4 | 13.4 | rspd bench, typical |
| supply current (uA) | 40.9 | 40.9 | rspd bench, typical |

The two 0.5 pF capacitors load REF_S behind the buffer's 5 pF coupling capacitor, which costs about 14 % of the sine at REF_S and some of its lead. Together with the network's own lag (111 ps at typical, 149 ps at slow, from the rspd bench) the loop's sampler holds about 25 mV less at the same selpulse timing, which is the same as sampling about 150 ps later on the sine. The table's difference is only 22.8 mV because the current copy of the selection gate puts selpulse 13 ps later than the copy used for the first column. The loop therefore locks with the sampling edge later against REFCLK, and the DTC code it needs moves with it. The mismatch of the two networks adds to the samplers' timing mismatch in proportion to the lag (about 1 ps for 1 % of RC).

## Tracking

The switch now charges its capacitor from `local`, not through the line, so its own tracking is faster. The rspd bench measures the lag to a 40 mV step as the area between each node and its final value (the Elmore delay, equal to tau for one pole):

| Corner | switch lag, VCM - 0.32 / VCM / VCM + 0.32 V (ps) | network lag (ps) | total from the port (ps) | Run |
|---|---|---|---|---|
| typical | 15.9 / 16.9 / 18.0 | 111 | 128 | rspd bench, typical |
| slow | 28.6 / 30.5 / 32.7 | 149 | 179 | rspd bench, slow |
| slow, -40 C | 16.0 / 17.2 / 18.5 | 142 | 159 | rspd bench, slow, temp -40 |
| fast | 9.4 / 9.9 / 10.4 | 83 | 93 | rspd bench, fast |

The previous sampler's time constant (e^-1 to e^-2 of the step, 50 ohm source included) was 35.0 to 36.5 ps at typical and 49.8 to 53.4 ps at slow (rspd bench of the previous revision, typical and slow). The switch alone now stays within 40 ps at slow, and the level dependence is 4 ps there. The network's lag does not depend on the level.
