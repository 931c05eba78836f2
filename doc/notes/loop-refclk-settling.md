# Loop bench: REFCLK still moving when the DTC search reads CALPULSE

REFCLK settles from the operating point with a time constant of about 2.4 reference cycles: in a reference buffer run at typical (development deck, schematic) its edge moved 13.7, 8.1, 5.2, 3.4, 2.3 and 1.5 ps in the first six cycles. The cause is the first stages' filtered supply (1 kohm and 29 pF), which sits at 1.325 V at the operating point, where the first stage idles at its trip point, and settles to 1.362 V once the stage toggles. Its trip replica follows it. An eight-cycle hold left REFCLK moving 2.9 ps a cycle when the search read CALPULSE, which would have moved the searched code by about half a step afterwards.

The first free-running prerun, whose reference runs from a crossing at time zero, now gives the levels at which the filtered supply and the trip replica settle, extrapolated geometrically from the means of its last three cycles, and the later preruns and the settling run start from them (initial conditions). The reference also starts at a rising crossing at time zero, so that ref_s's coupling capacitor starts at its running charge; started mid-sine, ref_s began 230 mV off and took five cycles to come within 3 mV. A reference that rested at zero until a later first crossing was tried first, but the first stage then idled at its trip point and the filtered supply drooped by up to 13 mV before the hold began, so in the settling run the oscillator's phase is now set by starting the tank late rather than by delaying the reference. The later preruns still delay their reference, because a tank started late leaves a four-cycle run too few settled sampling edges for its frequency (one such run read 3.299 GHz at slow), and they only pin the frequency and the sampler's level. The bench fails when REFCLK still moves 1 ps or more in the hold's last cycle. At typical it then moved 0.23 ps and was settled from the fifth cycle (loop bench development run, old clock path, schematic).

At slow REFCLK's edge also moves about 3 ps from one cycle to the next, with the samplers' kicks reaching the phase-lead network through ref_in, so a per-cycle bound failed there on a loop that had settled, and a trend over four cycles read -1.04 ps a cycle where six cycles read about -0.3 ps (loop bench development run at slow, half-rate clock path, schematic). The bench now judges the trend over the hold's last six cycles and prints the spread about it.
