# Comparator: erratic trim steps with a switched tail

Behind the level-shifting followers, the latch first had a wide tail switch (4/0.15). The trim steps came out at about 9 mV per code and were not monotonic, and the threshold moved by several millivolts between neighbouring input levels. With the pair's gates at 1.2 V, both internal drains collapsed to ground in 150 ps, before the cross-coupled pair had taken any decision, so the input pair gave almost no gain and the latch devices decided. The same edge kicked the follower outputs down by 170 mV.

The tail is now a long narrow device (0.42/1) that limits the current, so the pair's source follows its gates and the pair integrates for about a nanosecond before regeneration. A 40 fF MIM capacitor on each follower output absorbs the remaining kickback, which is now about 17 mV. This was measured with a binary threshold search over codes 0 to 15 at the typical corner.

The latch inputs now come from resistive dividers and carry 10 fF each, because 40 fF behind 80 kohm slowed the OTA's settling (note "Comparator: level shift that ran out of room at ss -40 C"). The long narrow tail was kept.
