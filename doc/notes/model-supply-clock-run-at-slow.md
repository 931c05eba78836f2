# Model bench: no SELPULSE in the supply run's clock copy at slow

The supply sensitivities come from two copies of the clock group at VREG 25 mV either side of the corner's, each fed a DIV stand-in that rises at 3 ns with a 5 ns period. With the half-rate selection the copy at 1.425 V gave no SELPULSE in its 8 ns run at slow, so the model bench stopped before its figures (model bench at slow, schematic). A 10 ns run did not help: that copy lets the stand-in's first window pass and gives its first SELPULSE at 10.23 ns, in the second window, while the copy at 1.475 V fires in both (6.34 and 10.22 ns). The run now lasts 13 ns, which covers the second window at every corner, for about 8 CPU s more a corner.
