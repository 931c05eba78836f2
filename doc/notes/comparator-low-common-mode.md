# Comparator: no decision at the bottom of the hold range

The first comparator was a plain StrongARM latch with an lvt NMOS input pair driven straight from the OTA outputs. At an input common mode of 0.43 V (vcm - 0.32 V at typical) it did not decide within the 10 ns evaluation phase, and at 0.55 V it took 2.2 ns. The input pair carries about 1 uA at 0.43 V of gate drive, and every coulomb that discharges the latch nodes has to pass through it. A PMOS-input latch fails the same way at the top of the range.

Both inputs then passed through lvt PMOS source followers with a 60 kohm load to vreg, which lifted the latch's common mode to roughly 0.85 to 1.35 V. The follower current fell as its output approached vreg, so the top of the range was compressed rather than clipped. This was measured in a transient run of the StrongARM alone at the typical corner (common mode 0.43, 0.55, 0.75 and 1.07 V).

At ss -40 C that compression became a near cutoff, and the followers were replaced by resistive dividers to vreg (note "Comparator: level shift that ran out of room at ss -40 C").
