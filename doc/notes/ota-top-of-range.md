# OTA: PMOS pair starved at the top of the range at ss -40 C

At ss, -40 C (vreg 1.45 V) the lvt PMOS pair needs more than the 0.405 V left between vreg and
an input at vcm + 0.32 V. Its tail source was left with 0.8 mV (DC sweep of the swap, OTAs and
comparator at slow, -40 C, schematic), so the buffer ran on whatever current that allowed and
could not settle there. Widening the pair to 96 um and the tail to 48 um left the tail 1.7 mV,
because a pair in weak inversion gains only about 30 mV for each factor of three in width.

The buffer now has a second, NMOS-input five-transistor OTA on the same output, with a 10 uA
tail from nbias and a small lvt PMOS mirror. It carries the top of the range, where its tail
node sits about 0.5 V above ground, and it is off at the bottom, where the PMOS pair carries the
loop. In the middle both work. The PMOS pair's tail still runs out at vcm + 0.32 V at ss -40 C,
and that is now harmless.

The NMOS mirror of the PMOS half is now 4/0.5 rather than 2/1. At ss 125 C its diode needed 0.67
V at 10 uA, which with the wider pair tried above left the pair 60 mV of drain-source voltage at
vcm - 0.32 V, and the buffer's gain there fell to 0.53 (0.77 in the original buffer, 0.85 now).
The new mirror has the same gate area, so the mirror pole stays where it was.

| Figure (OTA testbench, schematic) | typical | slow, -40 C | slow | fast |
|---|---|---|---|---|
| Buffer gain at vcm - 0.32 V | 0.86 | 0.80 | 0.85 | 0.85 |
| Buffer gain at vcm + 0.32 V | 0.96 | 0.93 | 0.95 | 0.97 |
| Settling to 1 mV after a 0.3 V step (ns) | 5.0 | 3.9 | 6.2 | 3.9 |
| Input load (fF) | 35.4 | 36.0 | 35.8 | 34.8 |
| Current of one buffer at vcm (uA) | 27.2 | 14.9 | 29.8 | 27.2 |

Before the change the same testbench gave 5.2 ns of settling and 22.5 fF of input load at
typical, 5.5 ns at slow and 5.3 ns at slow, -40 C. Settling at slow is therefore 0.7 ns slower
than before and over 5 ns, as it already was. The buffer gains include the comparator's divider,
which feeds 2 to 5 uA into each buffer output and costs some gain at the bottom of the range,
where that current is largest.

The input load grows with the NMOS pair, so each swap toggle moves more charge between the
filters. The current from vreg rises by the NMOS half's 10 uA.
