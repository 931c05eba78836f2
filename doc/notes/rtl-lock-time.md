# Time from reset to lock

The first complete sequencer locked 18.9 us after reset in tests/rtl/tb_mimvane_logic.sv (ideal stand-in at 100 MHz, so the figure is the logic's own time with no extra settling). The band search took 10.5 us and the DTC search 3.0 us, which leaves too little of the 20 us limit for a model whose loop settles more slowly than its waits.

Three changes brought it to 17.4 us. The count window opens at once when the counter is idle instead of after a two-cycle gap. Each wait is counted from the code change to the decision, where it had been one cycle longer. The DTC search was rebuilt as a search over the whole range in one swap phase and a narrower one in the other.

The noise-averaged DTC search (see the note on the DTC search and comparator noise) then added 1.1 us, so the logic now locks 18.53 us after reset at 100 MHz and 18.84 us at 98.3 MHz (same bench). At 97.5 MHz the cycles are 2.5 % longer. The band search alone is 10.2 us, four waits of five slow-corner loop time constants and four windows of 128 reference cycles, and neither can shrink without giving up the settling the band search needs.

The second pass took 0.7 us off. The offset search now evaluates two cycles after each trim change instead of three, because the trim reaches the comparator within the cycle and the swap is tied, so there is nothing else to settle (0.48 to 0.40 us). The DTC search keeps its 32 summed decisions but settles for 2 instead of 6 and waits two cycles less on every binary trial (3.02 to 2.42 us, see the note on the DTC search and comparator noise). Reset to lock is now 17.83 us at 100 MHz and 18.15 us at 98.3 MHz in the same bench, with Start 1.04, Offset 0.40, Band 10.14, Trim 3.40, Dtc 2.42 and Lock 0.34 us. The model's logic bench gave 17.40 to 18.29 us over the reference sweep, start phases and offsets at each of the three corners (benches/logic.py, fitted parameter sets).

The remaining 1.7 us against the plan's 16.1 us is in three places. Each band trial spends about five cycles after its window closes while the count comes back through the synchroniser (0.5 us in all). Each trim trial takes two decisions after its wait (0.2 us). The DTC search is 0.8 us over its plan, and summing fewer decisions would cost accuracy that the quantisation budget does not have. The band search's settling wait and window stay as they are (C3).
