# Reference buffer: injection lands after the sampled crossing

In the assembled loop the injection must land on the oscillator crossing whose selpulse samples the sine, and the sampling instant sits where the sine equals the control voltage, which holds it within about 0.9 ns of the sine's rising crossing. The injection path was too late for that. The buffer alone took 640 ps at 0.8 Vpp (refbuf bench, previous revision), and the DTC, the injector and the path from the tank to the sampler add about 0.9 ns at mid code, so a mid-code injection put the sampling instant near 1.5 ns after the crossing.

The fix is a passive phase lead ahead of the slicer. The clock path's coupling capacitor (CC2, 0.6 pF) and the first stage's bias resistor (RB2, 1.1 kohm, returned to the replica's trip node) form a high-pass with its corner above the reference, so the first stage sees the sine about 50 degrees early and at about half its amplitude. The trip node carries 5 pF (CT) because the lead network's current flows into it, and the replica still follows the filtered supply to about 30 MHz. The first stage and its replica moved to lvt devices at twice the old width, so the slicer's own delay is about 440 ps and changes by tens of picoseconds over the input range (see the note on the weak first stage).

We measure refbuf_advance_ps from the sine's rising crossing at the pad to refclk's rise at vreg/2. Positive means refclk comes first. The target is 1000 +/- 150 ps at typical and 1.0 Vpp, without the 50 ohm source's delay.

| Corner | 0.8 Vpp | 1.0 Vpp | 1.2 Vpp | Run |
|---|---|---|---|---|
| typical | 964 | 982 | 999 | refbuf bench, typical |
| slow | 750 | 773 | 797 | refbuf bench, slow |
| fast | 1178 | 1192 | 1205 | refbuf bench, fast |

The lead follows the corner of the kit's resistor and MIM capacitor, and the slicer is slower at slow, so both move the advance the same way. The spread of about +/-200 ps around typical is left to the DTC and the oscillator trim. Note that the sine at ref_s also leads the pad, by about 150 ps, through CC1 and RB1 (a 10 MHz corner), so by that estimate refclk leads the sampled sine by about 830 ps at typical.

Each sampler now reaches ref_s through its own RC, and the two 0.5 pF capacitors load ref_s behind CC1. The held sine therefore lags by more than it did. At the same selpulse timing the loop's sampler holds about 23 mV less at 0.8 Vpp (sampler pair bench, typical), and the filtered level in the refbuf bench fell from 0.755 to 0.718 V at 1.0 Vpp (refbuf bench, typical). The buffer's own advance did not change.
