# Tank buffer: self-biased inverter front end has no gain when cold

The first tank buffer coupled each tank node through a MIM capacitor into a self-biased CMOS inverter, followed by two inverters. At ss, -40 C and vreg 1.45 V it produced no clock at all above 2.5 GHz. The operating point showed why: the two thresholds add up to nearly the whole supply, so the self-biased inverter sat at 2 uA and its gain at 3.5 GHz was 1.7 dB per stage with a fanout of one (15 uA and 7 dB at typical). Low-threshold PMOS (pfet_01v8_lvt at 0.35 um) raised the bias only to about 15 uA.

The gain stages are now NMOS (nfet_01v8_lvt) with poly resistor loads, self-biased through a resistor from drain to gate. Their current is set by the load resistor, not by the two thresholds, and two of them swing 0.25 V to 1.35 V at 3.7 GHz at ss, -40 C. A second AC coupling then recentres the swing on a CMOS slicer, because the resistor-loaded output rests at the NMOS gate-source voltage, well above the slicer's trip point. This was measured in the tank-buffer development runs (3.2 GHz at typical, 3.7 GHz at ss, -40 C, 1.45 V). The cost is current: the buffer draws 1.0 mA at typical against its 0.8 mA budget.
