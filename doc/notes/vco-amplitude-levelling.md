# Tank swing across the coarse bands

With a fixed 3 mA tail the differential peak was 0.53 V in band 0 and 1.0 V in band 15
(development run at typical, 2.95 and 3.47 GHz). The coil's series loss is fixed, so its
parallel resistance grows with the square of frequency, and the coarse switches added loss
at the low bands. Band 15 also put the tank nodes at 2.03 V, above the 1.95 V device limit.

We doubled the coarse switch width (16 um per 63 fF unit) and split the tail into a base
device and four binary segments. A segment is on while its coarse capacitor is switched in.
The tail now runs from 4.0 mA in band 0 to 2.6 mA in band 15, and the swing stays within
0.76 to 0.85 V over every band and the hold range (osc testbench at typical).
