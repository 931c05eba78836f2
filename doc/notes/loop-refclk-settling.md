# Loop bench: REFCLK still moving when the DTC search reads CALPULSE

REFCLK settles from the operating point with a time constant of about 2.4 reference cycles: in a reference buffer run at typical (development deck, schematic) its edge moved 13.7, 8.1, 5.2, 3.4, 2.3 and 1.5 ps in the first six cycles. The cause is the first stages' filtered supply (1 kohm and 29 pF), which sits at 1.325 V at the operating point, where the first stage idles at its trip point, and settles to 1.362 V once the stage toggles. Its trip replica follows it. An eight-cycle hold left REFCLK moving 2.9 ps a cycle when the search read CALPULSE, which would have moved the searched code by about half a step afterwards.

Every free-running prerun now starts the filtered supply and the trip replica from the levels the run before ended with (initial conditions, averaged over its last reference cycle), and the settling run starts from the last prerun's. The reference also rests at zero until its first rising crossing, so that ref_s's coupling capacitor starts at its running charge; started mid-sine, ref_s began 230 mV off and took five cycles to come within 3 mV. The bench fails when REFCLK still moves 1 ps or more in the hold's last cycle. At typical it then moved 0.23 ps and was settled from the fifth cycle (loop bench development run, old clock path, schematic).
