# Output buffer: current above its budget

Two- and three-stage chains from a 4 fF input did not reach the rails at 3.2 GHz and 1.5 V. A 16 um pfet charges 200 fF to only 0.97 V in a half period. The 200 fF load alone takes 0.96 mA at full swing, which leaves 0.24 mA (about 50 fF) for the whole chain, and at this frequency every stage needs a fanout near 2.5. The four-stage chain in the netlist reaches 0.04 to 1.39 V with a 50.0% duty cycle and draws 1.41 mA at the typical corner, above the 1.2 mA budget. Smaller chains (0.93 to 1.25 mA) did not reach 1.3 V or lost the duty cycle (41 to 66%), measured in sweeps of the output buffer testbench at the typical corner.

At the slow corner the same chain does not toggle at 3.2 GHz at all (the 50% crossings are never reached in the output buffer testbench). A six-stage chain with a fanout of 2 drew 1.8 to 2.0 mA at the slow corner and still reached only 1.15 V with a 30% duty cycle, so the slow corner needs either a larger current budget or a different output stage.
