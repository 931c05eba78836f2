# Injector: calibration pulse delay drifts over the corners

The calibration pulse must fall after the injection pulse's centre by the same delay by which selpulse falls after the tank's crossing. Its chain is a copy of the injector's input stages and enable gate, five inverters with a MIM load, a dc-coupled copy of the tank buffer's last two stages, and a copy of the clock selection's output gate. The inverters were sized to match at typical.

| Corner | Crossing to selpulse fall (ps) | Pulse centre to calpulse fall (ps) | Difference (ps) |
|---|---|---|---|
| typical | 262.3 | 262.6 | 0.4 |
| slow | 316.4 | 336.9 | 20.5 |
| fast | 195.6 | 200.0 | 4.4 |

These are from the injector testbench, with selpulse from the real tank buffer and clock selection on the reference tank. A copy of the clock selection's output gate with en held high, on the same ck, agrees with the real selpulse to within 2 ps.

This is still open. The tank buffer's stages take their current from a resistor-referenced mirror, so their delay moves less with the corner than the plain inverters of the copy, which slow down by 30% at the slow corner. The difference is systematic, so it adds to the timing error at slow on top of the 2.5 ps planned for replica mismatch. Delay stages biased from the same kind of mirror would track better.

The copy also depends on the tank buffer's design. The chain was first matched to an earlier tank buffer (resistor-loaded gain stages, a slicer and two inverters), whose sampling delay was 299 ps at typical, and had to be rebuilt and retuned when the tank buffer changed. Any later change to the tank buffer or to the clock selection's output gate needs the injector testbench rerun.
