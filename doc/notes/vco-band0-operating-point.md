# Band 0 settled on a false operating point

With the tank buffer, injector, bias and loop filter loading the osc testbench, band 0 drew
5.9 mA against 4.8 mA in band 1, and its swing was 0.94 V against 0.74 V. The band 0 to 1 step
came out 38.5 MHz where the unit gives about 27 MHz, so the 0 to 1 pair missed its overlap by
3.7 MHz and band 0 set the 2.00 V node maximum (osc testbench at typical, development
configuration osc2).

The operating point was wrong, not the tank. With every coarse bit switched in, the DC solution
put nbf at 1.3 kV and nbias at -1.07 V, and the transient kept it. The bias filter was an
xhigh_po resistor, whose model multiplies its body resistance by a voltage term that goes to
zero near 20 V and negative beyond. The solver found a consistent solution in that region, with
the tail segments' gates at 51 V.

The filter is now a 20 kohm high_po resistor, whose model is linear. Band 0 draws 4.9 mA and
its hold range starts 25 MHz below band 1 (quick deck at typical). With the artefact gone the
first pass's smallest overlap was 13 MHz, so the missed row came from this alone and not from
the extra load.

Note that the other xhigh_po resistors in the oscillator stay in place. They sit on nodes held
by the divider and the plate bias, and none of them has shown the problem at any corner.
