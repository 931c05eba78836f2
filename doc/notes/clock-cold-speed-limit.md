# Clock path speed at ss, -40 C, vreg 1.45 V

The speed row asks the divider and the clock selection to work 5% above the oscillator's highest frequency, 3.675 GHz against the 3.50 GHz placeholder, at every corner with vreg down to 1.45 V and the temperature down to -40 C. At ss, -40 C and 1.45 V the kit's logic is too slow for this within the power budget.

A five-stage ring of fanout-one inverters (nfet_01v8_lvt 1 um, pfet_01v8 2 um) gives 51 ps per stage there, against 36 ps at typical. The same ring with nfet_01v8 does not oscillate at all. A two-inverter chain with a fanout of two, driven by an ideal 40 ps square wave, no longer swings rail to rail at 3.7 GHz (0.5 V to 1.3 V into 25 fF), while the same chain at a fanout of one still works at 4.2 GHz. Driving the 25 fF on ck at 3.7 GHz therefore needs a taper of about 1.3 per stage and roughly 0.6 mA per side, which is above the whole tank buffer budget.

The TSPC first stage of the divider, sized as in div32 and driven by an ideal 30 ps clock, divides correctly to 4.0 GHz at ss, -40 C, so the divider alone is not the limit. The limits are the clock edges it receives and the selection logic, whose flip-flop clock-to-output delay is about half a period at 3.5 GHz there.

Measured in the speed bench (schematic) at each point of the slow corner: only ss, 125 C, 1.55 V gave a figure, 3.34 GHz (margin -4.5%). The other three points fail below the sweep's 3.2 GHz start.
