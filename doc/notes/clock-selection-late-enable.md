# Clock selection: the enable rose inside half's high phase at ss, -40 C

At ss, -40 C, 1.45 V the speed bench's path passed a runt of 0.87 V at 3.66 GHz, and the pulses before it had been narrowing (290, 264 and 230 ps at 3.42, 3.50 and 3.58 GHz). SELPULSE started 155 to 245 ps after half's rise, so the pulse was cut at its start. The enable register's output en rose 330 to 370 ps after half's fall, later than half's next rise about a tank period (273 ps) after that fall (25 ns development deck at 3.66 GHz with the top level's loads, schematic).

Most of the delay was halfb. Its inverter (4/1.5 um) carried the clocks of all four flip-flops, still sized for the full rate, and half peaked at only 1.18 V there, so halfb rose 167 ps after half fell and stopped at 1.08 V. Then b4 fell through 1 um devices and the 2.5 um pfet lifted en against the NAND's 8 um enable device.

## Fix

The first three flip-flops run at half rate and have a whole tank period, so their clock devices were halved (1 um pfets, 0.75 um nfets). The enable register's b4 discharge went to 2 um, its output pfet to 5 um, and the NAND's enable device to 5 um. en then rises 260 to 280 ps after half's fall at 3.66 GHz. A 6/2 um halfb inverter brought it to 225 to 240 ps, but its load on half slowed the sampling edge by 20 to 60 ps, so it was not kept. The runt went away, and the next limit at that point was the divider's count (see the note on half's swing).
