# Injector testbench: operating point fails at some corners

Once the sampler (rspd) was placed on selpulse and on calpulse as their load, the injector testbench and its shorter development deck stopped at the fast corner with "Transient op failed, timestep too small" (development deck, schematic, fast, with the replica tuned to typical). The same deck with the earlier injector ran, and a small change anywhere in the replica could make the failure come and go.

The printout of the failed operating point showed a bootstrap plate of a sampler at 225 V and the varactor models out of range in the oscillator. Both the sampler's bootstrap plates and the varactor gates are held only by capacitors or by resistors of several megohms, so Newton's method has no firm level for them. rshunt alone, a larger gmin and more source steps did not help at this corner.

The testbench now gives `.nodeset` guesses for the tank nodes (vreg), the varactor gates and their divider (0.82 and 0.56 of vreg), vcm and vctrl (0.51 of vreg) and the bootstrap plates of every sampler (0 for the bottom plate, vreg for the top), and sets `rshunt=1e12`. With these the operating point converges at typical, slow and fast and at both crossings. The guesses only start the iteration, so they do not move the solution.

The closed-loop deck carries the same samplers and the same oscillator. If its operating point fails at a corner, the same guesses are the first thing to try there.
