# KLU stops the loop's free-running run at slow

With `option klu` in every deck of the loop bench, the free-running run at the slow corner (prerun_dtc, the IP without its calibration path and VCTRL clamped at 0.993 V) stopped at 20 fs. ngspice printed "-23975.7 out of range for cosh" from the varactor's model inside the oscillator, then "Timestep too small" at a node of the other varactor. The bands, gain and sampler runs before it, also with KLU, ran normally.

The same deck with only the KLU line removed ran its first 0.3 ns with no error, and with KLU put back it failed again at the same point (loop presets development run at slow, schematic). The first Newton steps from the .ic on the control nodes evidently take a different path with KLU, one that throws a varactor far outside its range.

The loop bench's decks now use the default sparse solver. The tools notes put KLU's gain on the whole loop at 9 %, which is not worth a start that fails at one corner.
