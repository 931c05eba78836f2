# Output buffer: current above its budget

The output buffer in the netlist, with four self-biased stages, draws 2.42 mA at typical against its 1.5 mA budget (output bench, typical, schematic). The bench now feeds the buffer from a supply source of its own, which gives the same figure as the sum of its pfet drain currents did. The best buffer without static current, a plain five-stage chain, drew 1.87 mA at typical, 1.69 mA at slow and 1.98 mA at fast, but lost CLK_OUT edges under injection at slow (see the note "Output buffer: plain chain loses edges under injection").

## Where the current goes

At typical, 1 fF switched rail to rail at 3.19 GHz costs 4.8 uA. The 200 fF load alone takes 0.96 mA, which leaves 0.54 mA, about 110 fF, for the chain's gates, its drains and its crossbar current. The output stage needs a pfet of about 46 um to swing the pad through 90% of VREG at slow (see the note on the plain chain), and its gates and drains come to roughly 100 fF by themselves. The predriver in front of it must drive those gates at a fanout of 2.4 or less to keep its node on the rails at slow, and that costs about another 0.3 mA.

Metered stage by stage on a five-stage chain with a 36 um output stage at typical (development run with the ck recorded by the output bench, schematic), the output stage drew 0.99 mA, the predriver 0.30 mA and the three small stages 0.22 mA together. Even that chain, which failed at slow, was at 1.53 mA.

## Attempts to lower the current

| Attempt | Typical current (mA) | Result at slow | Run |
|---|---|---|---|
| Four-stage chain at fanout 3, 36 um output | 1.46 | stopped after a few cycles | development runs with the recorded ck, schematic |
| Output stage alone with 36 um pfet and ideal 70 ps gate edges | | 92.5% swing, the best any predriver can give it | development run, slow, schematic |
| Duty-cycle loop on a starved first stage, 36 to 40 um output (see the note "Output buffer: passive duty-cycle loop") | 1.66 | loop oscillated or settled at 44% duty, swing 65 to 80% | development runs with the recorded ck, schematic |
| Plain five-stage chain, 46 um output | 1.87 | duty cycle 49.6%, swing 91.7%, but lost edges under injection | output bench and injection deck, schematic |

We see no way to 1.5 mA with a CMOS chain on a 200 fF load at this swing at slow. Even without static current the buffer needs about 1.9 mA, and the one that keeps its edges under injection needs 2.42 mA. Either the budget has to grow or the load has to shrink.
