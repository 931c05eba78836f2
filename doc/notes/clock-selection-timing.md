# Clock selection: window timing

The first selection gate retimed div in two TSPC flip-flops on the falling edge of ck and formed selpulse in one three-input NOR of n1, n2 and ckb. At typical, -40 C, 1.45 V and 3.45 GHz the window (flip-flop clock-to-output plus a NOR with a two-high PMOS stack) took about 250 ps against a 145 ps half period, and selpulse peaked at 0.3 V to 0.9 V. A NAND and inverter in place of the three-input NOR gave full pulses, but one stage late and sometimes two per divider period, for the same reason.

A latch-based clock gate (flip-flops on the rising edge, a window register, and a latch open while ck is low) gave two pulses per period: the window register missed its setup because the window gate settled in the middle of the low phase, so the enable stayed high for two periods. Clocking the latch from ck delayed by two inverters removed a runt from a race between the latch opening and the NAND closing, but not the doubled pulse.

The gate now keeps every flip-flop on the falling edge of ck, registers the window once more (en), and forms selpulse as a NAND of ck and en followed by an inverter. The window logic has a whole period, and only the register's clock-to-output delay has to fit in half a period. In the speed bench (schematic) at typical this works to 3.80 GHz at -40 C, 1.55 V and 3.68 GHz at 125 C, 1.55 V. At 27 C and 1.5 V the divider counts correctly to the end of the sweep (4.17 GHz), but the gate drops one pulse at 3.38 GHz, works again from 3.44 to 3.68 GHz and fails above. The isolated miss depends on where the rippled div edge lands against the sampling edge, so it will move with the divider's delay. At 1.45 V the gate drops pulses near 3.3 GHz at 125 C and never pulses at -40 C. This is still open.
