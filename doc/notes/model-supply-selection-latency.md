# Model bench: no SELPULSE in the supply runs after the half-rate selection

The first model bench at typical on the half-rate clock path stopped in the supply sensitivities with "the clock selection gives no SELPULSE at 3.288 GHz and VREG 1.475 V" (model bench at typical, schematic, before commit d3db12b). The supply runs last 8 ns and read SELPULSE after 4 ns plus a tank period. Their div source first rose at 1.5 ns and next at 6.5 ns, and the half-rate selection passes its pulse about eight tank cycles (2.5 ns) after div rises, retimed on halfb. The first window fell before the oscillator had settled and the second after the run ended.

div now first rises at 3 ns, so SELPULSE falls at about 5.5 ns. The same change made the clock group's fit of the selection delay take the path back through half, the latch's slave output and the ck - ckb crossing. It used to take the ck fall within 150 ps before SELPULSE's fall, which is no longer the selecting edge once the path is longer than a tank period.
