# Clock selection: SELPULSE settling and the sampling edge

SELPULSE drives the sampler's switch gates (about 15 um) and 20 fF of wire, and it must reach VREG within a quarter tank period at ss, 125 C, 1.45 V so that the sampler's switch is fully on before the sampling edge. In the selection that first ran at half rate the output inverter was 12/5 um behind a NAND with 4 um nfets. From its 50 % point SELPULSE needed 102 to 111 ps to reach 98 % of VREG at ss against a quarter period of 69 to 76 ps. The gate node was low within 20 ps, so the time went into the tail of the pfet's resistance against the load (25 ns development deck at a fixed tank frequency with the top level's loads, schematic).

## Fix and its cost

The output pfet went to 36 um, the output nfet to 10 um and the NAND's nfets to 8 um. Settling then took 60 ps at ss, 125 C, 1.45 V and 3.52 GHz (quarter period 71 ps) and 48 ps at typical, 3.2 GHz (78 ps). The larger output stage slowed the sampling edge, because the NAND's 8 um pull-up had to lift 46 um of gate after half fell: 180 ps from half's fall to SELPULSE's fall at ss, 125 C. A 16 um pull-up brought it to 137 ps and left settling at 61 ps, for 16 uA more in the divider's half driver at ss (same deck). A 28 um output pfet would have saved another 10 ps on the edge but settled in 66 ps, too close to the limit.

SELPULSE only switches once per reference cycle, so the output stage's size costs almost no current. What costs current is the NAND's input on half, which toggles at half the tank frequency.

## In the speed bench

The speed bench judges the same settling on every good SELPULSE up to 5 % above the oscillator's top, with the sampler instanced on it. At ss, 125 C, 1.45 V the slowest pulse settled in 92 % of its quarter period and the lowest peak was 1.53 V. The worst elsewhere was 88 % (typical, 125 C, 1.45 V and ss, -40 C, 1.45 V), and the sampling delay from the tank's falling crossing was 591 to 675 ps at slow, 499 to 565 ps at typical and 393 to 448 ps at fast (speed bench runs on commit 368de66, schematic).
