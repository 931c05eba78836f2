# Coverage with the real tank loads

The first pass was tuned with 15 fF estimates for the blocks on the tank. The tank buffer, the
injector's switch (twelve 16 um pfet segments held off) and their wires add about 100 fF to each
node, and with them the coverage fell to 2.85 to 3.38 GHz at typical (osc testbench at typical,
development configuration osc2, after the band 0 fix). That is about 70 MHz low, and at slow the
top band would no longer reach 3.28 GHz.

The tuning range itself hardly changed. The capacitance from the lowest to the highest
frequency was 452 fF, and 2.92 to 3.49 GHz needs 451 fF. So we took the room out of the fixed
capacitor, 0.84 pF down to 0.76 pF, and left the banks as they were.

| Change | Before | After | Reason |
|---|---|---|---|
| Fixed capacitor | 20.3 um square, 0.84 pF | 19.3 um square, 0.76 pF | makes room for the loads |
| Varactor fingers per group | 21 | 23 | span 55 MHz at typical for overlap at slow |
| Varactor coupling | 13.4 um square | 14 um square | keeps the coupling three times the varactor |
| Coarse bits 1, 2, 3 | 5.5 um units | 5.47, 5.46, 5.43 um units | binary steps |
| Tail | 439 um | 456 um | 0.8 V at vcm in band 8 |

The larger coarse bits switched more than their binary weight. Each bit's plate wire is the
same 2 fF while its switch junction grows with the bit, so an off MSB leaves relatively less
capacitance behind. The band 7 to 8 step was 32.9 MHz where its neighbours were about 31 MHz,
and the 3 to 4 and 11 to 12 steps showed the same excess from bit 2. Drawing bits 1 to 3 a
little under weight brought the smallest overlap at slow from 3.6 MHz at the 7 to 8
transition to 8.7 MHz (quick deck at slow), and the smallest overlap now falls at the 3 to 4
transition.

The varactor span sets the overlap at slow, where it falls to about 0.8 of typical while the
band step stays put. Two more fingers per group gave 55 MHz of span against a 33.6 MHz step at
typical.
