# CLK_OUT loses one pulse per reference cycle

The loop bench counts CLK_OUT's rising crossings of VREG/2 over the last ten reference cycles and fails unless it runs at 32 times the reference within 0.01. The first run with that check, at typical, locked (lock_error_ps 0.85) but measured 30.9964 times the reference, and the bench failed.

The tank itself kept its 32 crossings per cycle (32.003 from tp - tn over the same ten cycles). CLK_OUT swings 0 to 1.39 V, and once per reference cycle one pulse reached only 0.71 V. The runt is always the high half-period right after the injection pulse. In the last cycle of the run the pulse's centre was near 244.30 ns, on the tank's falling crossing, and the runt peaked at 244.61 ns. Every other gap between CLK_OUT edges was 312 ps, and the one around the runt was 651 ps.

The injection shorts the tank for about 40 ps, so the tank buffer sees a flattened crossing and a swing 3 to 4 % smaller for a few periods. We think one ck pulse comes out narrower and is lost along the output buffer's chain into its 200 fF load, but ck was not saved in that run. The settling run saves ck from now on, so the next run shows which of the two buffers loses it.

The slow run of the same tree lost even more (29.39 times the reference). After the divider, clock selection, DTC and sampler changed, the next run at typical measured 32.0055 at CLK_OUT and 32.0057 at ck, so the runt is gone there. The check stays in the bench, and slow and fast must show the same before this is closed. The figures are from the loop bench at typical and slow, settling runs, schematic.
