# Injector: replica's ck fell late at the slow corner

The divider's slave latch switches where ck and ckb cross, and in the tank buffer ck falls 11 to 19 ps after ckb rises. The replica's first copies of the tank buffer were plain inverters driven rail to rail through RC ramps, the ckb side falling from cx and the ck side rising from c0. Their ck fell 5 to 20 ps after ckb at typical and fast but 25 to 45 ps after it at slow (development chain deck, schematic), so the replica's latch switched late at slow only and the replica ran 20 to 30 ps long there against typical. A ramp from rail to rail crosses each stage at its own trip point, which moves with the corner, and the rising ramp into the nfet side met a higher trip point at slow while the falling one met it earlier. Widening the ck side's input nfet or speeding its ramp moved all three corners together.

The input stage copies are now coupled and biased as in the tank buffer: the nfet gate from a copy of the stage held at its trip point, the pfet gate from a copy of the tank buffer's mirror, each resting 55 to 115 mV on the far side of its bias. They switch early in their ramps wherever the trip point lies, and the skew then follows the corners as the tank buffer's does (15 to 21 ps). The ck side's ramp starts from the earlier t2d and is slower (0.35 by 5 um against 0.35 by 2 um), which sets the skew.

The first lift for the ckb side's gates used pfets of 0.5 by 0.5 um at the mirror voltage. Their longer channel left them nearly off, and the step was 14 mV at fast and 92 mV at slow, so the stage rested mid-rail at fast and the ckb copy switched at once. The lifts are now mirrored from a sink equal to the ck side's (XOND, XONS), so both sides get the same current.
