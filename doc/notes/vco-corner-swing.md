# Tank swing at the slow and fast corners

The band-switched tail holds the differential peak between 0.76 and 0.85 V at typical, but
the swing moves a long way over the corners with the tail current unchanged (3.2 mA in
band 8 at all three). The osc testbench measured:

| Corner | Band 8 at vcm | Smallest over the table | Highest tank node |
|---|---|---|---|
| typical | 0.79 V | 0.76 V | 1.94 V |
| slow | 0.60 V | 0.43 V | 1.81 V |
| fast | 0.98 V | 0.91 V | 2.12 V |

The tank loss is not the coil alone. At slow (ss, 125 C, vreg 1.45 V) the coarse switches
have less gate drive and the varactor's gate resistance grows with temperature, while at fast
the frequency is 6% higher and the coil's parallel resistance grows with its square. Which
of these dominates has not been separated yet.

This is open. The slow corner misses the 0.8 V swing budget, and at fast the tank nodes pass
the 1.95 V device limit by 0.17 V. A peak detector trimming the tail, or a tail current
taken from a bias that tracks these losses, would fix both, and neither is built.
