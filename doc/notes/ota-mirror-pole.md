# OTA: ringing from a slow mirror pole

A 4/2 lvt mirror gave the buffer more loop gain, but its gate capacitance put the mirror pole near 560 MHz, below the buffer's unity-gain frequency. After a 0.3 V input step the output overshot by 29 mV and was still moving by 3 mV per 5 ns when the next decision came. The mirror is now 2/1, which costs about 1% of buffer gain (0.91 rather than 0.92 at the ends of the range). Raising the tail current to 25 uA made the settling slower again (6.4 ns against 5.2 ns), so the tail was kept at its nominal size. Both were measured in the OTA testbench at the typical corner.

The mirror was later changed to 4/0.5, the same gate area, for headroom at ss 125 C (note "OTA: PMOS pair starved at the top of the range at ss -40 C").
