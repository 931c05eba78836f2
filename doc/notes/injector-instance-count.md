# Injector: device count in the closed-loop run

The closed-loop run at typical took 2087 to 2307 CPU s (Design review, finding T6), past the 30 CPU minutes a single run may take, and almost all of that time is device evaluation. The injector contributed 60 of its devices through the twelve identical switch segments (five devices and two wire caps each).

Each of the five segment devices is now one instance with `m=12` (and `mult=12`, so that a mismatch run scales its spread as twelve devices would). Width, length and junction areas per device are unchanged, and the two wire caps of the segment nodes are summed (18 fF on g, 6 fF on h). The injector went from 107 to 52 kit devices (152 to 75 instances with the wire caps) before the replica was rebuilt. The rebuilt replica brings it to 64 kit devices.

The change alone moves nothing we can measure. In the injector testbench at typical (schematic, same injector replica in both runs), the figures before and after were:

| Figure | Twelve segments | One device, m = 12 |
|---|---|---|
| pulse width (ps) | 39.807 | 39.807 |
| injection strength | 0.3629 | 0.3631 |
| trig to pulse centre (ps) | 347.49 | 347.49 |
| pulse centre to calpulse fall (ps) | 262.60 | 262.60 |

The whole testbench (three injectors) went from 206 to 136 CPU s at typical. The tank buffer and the clock selection also changed between these two runs, which moved the real sampling delay but not the figures above, so part of that saving may be theirs.
