# Tank swing at the slow and fast corners

The band-switched tail is set for 0.8 V differential peak at vcm in band 8 at typical, but the
swing moves a long way over the corners with the tail current nearly unchanged (4.1 to 4.3 mA
from vreg in band 8 at all three). The osc testbench measured, with the tank buffer, injector
and bias on the tank:

| Corner | Band 8 at vcm | Smallest over the table | Highest tank node |
|---|---|---|---|
| typical | 0.80 V | 0.74 V | 1.956 V |
| slow | 0.65 V | 0.51 V | 1.83 V |
| fast | 1.00 V | 0.90 V | 2.15 V |

These are from the osc testbench's 15 ns runs. At slow the smallest swing came from band 0 at
vcm - 0.32 V, whose swing was still growing at 13 ns, and the 4.2 ns runs, which start near the
final swing, read 0.55 V there.

The tank loss is not the coil alone. At slow (ss, 125 C, vreg 1.45 V) the coarse switches
have less gate drive, which is why band 0 is the weakest there, while at fast the frequency
is 6% higher and the coil's parallel resistance grows with its square.

Within one band the swing also rises about 8% from the bottom of the hold range to the top, so
the highest node at typical sits in the low bands at vcm + 0.32 V. A tail that gives 0.8 V at
vcm in band 8 then puts that node 6 mV over the 1.95 V limit. Both cannot be met at typical
until that spread is reduced.

This is open. The slow corner misses the 0.8 V swing budget, and at fast the tank nodes pass
the 1.95 V device limit by 0.2 V. A peak detector trimming the tail, or a tail current taken
from a bias that tracks these losses, would fix both, and neither is built.
