# Injector: replica in a pulse train

The benches fire the injector once after the operating point, but in the loop trig comes every 10 ns with about 50 % duty. Two faults of the replica showed only in a train of five trig pulses (development deck, injector alone, schematic).

Calpulse fell on the first pulse only. The release node xd, which sends the replica's latches back to rest about 1.3 ns after each pulse, was charged back through a 0.5 by 1 um pfet, which took more than the 5 ns trig stays low, so xr was still high at the next pulse and the master never took the new state. xd now rises through a 2 um pfet as soon as c0 falls and only its fall is slow.

Calpulse then fell 17 ps later at typical and 7 ps later at fast on every later pulse than on the first. The coupled gates of the tank buffer's input stage copies, with the tank buffer's bias resistors (0.35 by 8 um) and coupling capacitors, have time constants up to 2.5 ns, so 5 ns after each step they were still 60 to 200 mV from their levels. The resistors are now a quarter as long, with four times the mirror current through them for the same step. With the final replica the train's later pulses come 2.4, 8.2 and 0.5 ps after the first at typical, slow and fast (506.6 against 509.0, 630.0 against 638.2 and 387.3 against 387.8 ps). The 8.2 ps at slow is still open: the chain deck sees the first pulse only, so the loop would hold the injection that much further from the crossing than the timing bench reports.
