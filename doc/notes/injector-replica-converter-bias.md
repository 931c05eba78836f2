# Injector: replica of the divider's converter idled at the wrong level

The divider's converter to CMOS (two split-gate stages and a self-biased inverter) is AC-coupled at its input and runs at 1.6 GHz, so its input stage's gates stand near their self-bias levels and its output (ai) never settles: it is at about 1.2 V when the slave's output edge arrives. A replica that sees one edge per reference cycle cannot be AC-coupled, because its gates would drift to a level the running divider never has.

The first DC-coupled attempt moved the slave output down to the converter's levels with a mirror current through a resistor from rsp. That current (about 70 uA) flowed through the latch's load resistor and pulled rsp's low level from 1.16 V to 1.01 V, and with the gates 0.45 V below rsp the input stage's output rested at the rail and the replica took 450 ps more than the divider to pass the edge (development chain deck, typical). With a 4 uA current and resistors of 0.35 by 16 to 26 um the latch levels were right, but the converter's delay then moved by about 1 ps per mV of its bias, because the bias did not follow the stage's own trip point.

The replica now keeps the divider's coupling capacitors and bias resistors, but biases the nfet gate from a copy of the input stage held at its trip point (vtn) and the pfet gate from a copy of the converter's mirror (vbq), each less a small step from a mirror current through its resistor. The gates therefore rest 25 to 35 mV below their self-bias levels, the stage's output rests near 1.1 V, and the levels follow the corner as the divider's self-bias does. The resistors' time constant is under 1 ns, so the levels are back within a few nanoseconds after every pulse whatever the duty cycle.
