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
and the 3 to 4 and 11 to 12 steps showed the same excess from bit 2. With bits 1 to 3 drawn a
little under weight the 7 to 8 step is now 30.8 MHz between 31.7 and 33.6 MHz at typical, and
the smallest overlap falls in the lowest bands, where the span is smallest.

The varactor span sets the overlap at slow, where it falls to about 0.8 of typical while the
band step stays put. Two more fingers per group gave 55 MHz of span against a 33.6 MHz step at
typical. The osc testbench measured:

| Figure | typical | slow | fast |
|---|---|---|---|
| Lowest frequency | 2.919 GHz | 2.761 GHz | 3.093 GHz |
| Highest frequency | 3.486 GHz | 3.318 GHz | 3.662 GHz |
| Smallest overlap | 17.5 MHz (bands 0, 1) | 8.7 MHz (bands 3, 4) | 22.1 MHz |
| Span, band 8 | 55.0 MHz | 43.7 MHz | 59.2 MHz |
| Step, band 8 to 9 | 33.6 MHz | 34.0 MHz | 33.1 MHz |
| Kvco at vcm, band 8 | 97.5 MHz/V | 77.9 MHz/V | 96.3 MHz/V |
| Kvco ratio over the hold range | 0.78 to 1.01 | 0.60 to 1.06 | 0.67 to 1.12 |

The coverage leaves 27 MHz below the 3.12 GHz limit at fast and 38 MHz above the 3.28 GHz
limit at slow. The trim at vcm in band 8 runs from 3.156 GHz (code 0) through 3.182 GHz (16)
to 3.206 GHz (31), and in band 9 from 3.190 through 3.216 to 3.241 GHz, about 1.6 MHz a step.
