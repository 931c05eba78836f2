# Injector: slow gate restore

In the first version of the segment driver, one `late` net drove both the lower pull-down nfet and a 10 to 16 um restoring pfet per segment. The gate rose 35 to 40 ps after `late` crossed mid-rail and took about 40 ps from 20% to 80% (development pulse run at typical, tank nodes held at vreg). When the pulse was narrowed to about 40 ps, its gate turned around at 0.3 to 0.4 V at typical and above 0.45 V at slow.

There were two causes. The pfet turns on once `late` falls one threshold below vreg, while the lvt pull-down is still on, so the two fight for most of the edge. After that the pfet alone has to charge the switch gate, its own drain and the stack's middle node, and a 16 um pfet gives only about 1 mA.

The restoring pfets are now 36 um per segment and hang on their own net (`rest`), and the lower pull-down is a regular-threshold nfet, which lets go earlier in the fall of `late`. The gate now rises 22 ps after `late` at typical, with a 26 ps 20% to 80% edge. Widening the pfet further would add its drain to the gate node, so little is gained that way.
