# Clock selection: window timing

The clock selection runs at half rate. It passes one high phase of half per divider period as SELPULSE, and the sampler uses only its falling edge, which is half's fall through two stages. Every flip-flop is a TSPC stage on the rising edge of halfb, an inverter on half inside the selection, so the flip-flops change state while half is low and each window spans one whole high phase of half, a tank period. div is retimed three times (q1, q2, q3, with static copies s1 and s2), windowb is the NAND of s2 and q3, and the enable register turns windowb into en, which is high for exactly one half period and changes only while half is low. SELPULSE is the NAND of half and en followed by the output inverter.

| Path | Budget | What limits it |
|---|---|---|
| halfb rise to en fall | a tank period | one nfet stack |
| halfb rise to en rise | a tank period, less the rise of a full-height pulse | b discharge and the output pfet |
| halfb rise to windowb fall to a4 rise | two tank periods, and a4 can only rise while halfb is low | the stacked pfets of the enable register's first stage |
| half fall to SELPULSE fall | fixed | NAND pull-up (16 um) lifting the output stage, 137 ps at ss, 125 C, 1.45 V |
| half rise to SELPULSE at 98 % of VREG | a quarter tank period after its 50 % point | output pfet (36 um) into the sampler and 20 fF |

The flip-flops keep the sizes they had when they ran on ckb at the full rate, so at half rate they have twice the time. The speed bench's phase copy, which meets every phase of div against half, is the check on the window (see the note on the speed bench). The note on SELPULSE settling gives the output stage's sizing.

## Earlier versions

The versions below ran at the full rate, on ck and ckb, with selpulse one ck high phase. The first divider stage and the window ran out of time at ss (see the shared note on the clock path at the slow corner), which is why the selection moved to half rate.

The first gate retimed div in two TSPC flip-flops and formed selpulse in one three-input NOR of n1, n2 and ckb. At typical, -40 C, 1.45 V and 3.45 GHz the window (flip-flop clock-to-output plus a NOR with a two-high pfet stack) took about 250 ps against a 145 ps half period, and selpulse peaked at 0.3 V to 0.9 V. A NAND and inverter in place of the three-input NOR gave full pulses, but one stage late and sometimes two per divider period, for the same reason.

A latch-based clock gate (flip-flops on the rising edge, a window register, and a latch open while ck is low) gave two pulses per period, because the window register missed its setup when the window gate settled in the middle of the low phase. The next version kept every flip-flop on the falling edge of ck and registered the window once more, which fixed the doubled pulses but left an isolated drop near 3.38 GHz at typical. The note on the floating first sample describes that failure and the present retiming.

## Cold window start

With two inverting stages between q2 and a4 (the s2 inverter's pull-up and the window NAND), windowb falls about 200 ps after ckb rises at slow, -40 C, 1.45 V, and a4 then has only the rest of the low half of ckb to rise through two stacked pfets. At 3.15 GHz it reached 0.7 V, and en never rose. A wider s2 pull-up (3 um), a lighter third flip-flop input (1.5 um), 1.2 um window nfets and a 4 um stack in the enable register moved the first failure of the phase copy from 3.00 to 3.24 GHz there, and from 3.71 to 3.83 GHz at typical, -40 C, 1.45 V (clock selection development runs with the real tank buffer and the divide-by-8 stand-in). A low-threshold stack (pfet_01v8_lvt, 2 um at 0.35 um) helped when cold but not when hot, where typical, 125 C, 1.45 V fell from 4.01 to 3.77 GHz, so it was taken out again.
