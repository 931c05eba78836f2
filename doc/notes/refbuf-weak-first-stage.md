# Reference buffer: weak first stages on a 1.5 V supply

With standard devices (nfet_01v8 1/0.3, pfet_01v8 2/0.3) the first stage and its replica run near both thresholds on the filtered 1.45 V branch, so they draw only a few microamps and their output slews slowly. The delay from the sine's rising crossing to REFCLK was 1.23 ns at 0.8 Vpp and 0.97 ns at 1.2 Vpp at typical (refbuf bench). Shortening to l = 0.15 and making the second stage a copy of the first on the same branch brought it to 640 and 539 ps, still 100 ps apart.

The first stage and its replica are now lvt devices (nfet 4/0.15, pfet 8/0.35, the shortest lvt pfet in the kit), which carry about 80 uA at the trip point on the filtered branch. The second stage has the same ratio at half the width, so it loads the first stage lightly and its trip point still equals the first stage's output bias. The filter went to 1 kohm and 29 pF to keep its drop near 0.1 V at the higher current. Behind the phase lead the input reaches the slicer at about half its amplitude, and the slicer's own delay is about 440 ps at typical, 520 ps at slow and 350 ps at fast (from rin's crossing of the trip point, in runs of the same bench without the samplers). Over 0.8 to 1.2 Vpp the advance moves by 36 ps at typical and 47 ps at slow (refbuf bench).
