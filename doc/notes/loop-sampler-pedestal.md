# Loop bench: presets read the sampler before its pedestal

The loop bench's presets and its DTC search read each sampler's capacitor 100 ps after the sampling edge. The
capacitor still follows the sine for about 150 ps after selpulse's mid-swing, and when the switch opens it loses 20
to 47 mV (typical 30, slow 21, fast 47 mV over the last ten edges of the clean-clone run of 76e81c3). The shares and
the comparator take the level left after that. The bench therefore placed the lock edge and the searched code where
the level read at 100 ps met the preset VCTRL, some 100 to 150 ps from where the loop settles without injection. The
injection held the tank there against the loop, which showed as an equilibrium kick of 4 to 6 ps per pulse and a
formula offset of 105 to 130 ps (see the note on the equilibrium kick), while the direct figure, counted from the
same misplaced lock edge, read within 12 ps.

## Fix

held_level reads the capacitor 0.5 ns after the edge, where the level has settled at every corner, and the deck's
search does the same for both samplers. The characterisation's sampler fit already used the level just before each
share, so the preruns' level correction now measures only the assembled loop's own shift (19.1 mV at typical against
49.5 mV before).

| Corner | Search code | injection_offset_ps | kick_ps | timing_offset_ps | timing_offset_direct_ps | lock_error_ps |
|---|---|---|---|---|---|---|
| typical | 31 | -4.34 | 1.29 | -21.7 | -4.31 | 0.94 |
| slow | 54 | 3.72 | -1.55 | 43.6 | 10.58 | 3.28 |
| fast | 37 | -13.63 | 4.30 | -73.5 | 0.38 | 0.20 |

Loop bench, schematic, development runs with the 15 pF sampler coupling of the reference buffer; kick_ps and
timing_offset_ps re-read from their waveforms with the equilibrium kick. Every pulse of the last ten holds the
selected crossing at each corner. The formula's offset still differs from the direct one by 17 to 74 ps, because the formula multiplies the kick by 1/K - 1 (13 to 26 here) and a kick of a ps or two is within what
the loop's last cycles of settling leave.
