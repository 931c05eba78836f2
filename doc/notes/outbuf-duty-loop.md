# Output buffer: passive duty-cycle loop

We tried to correct the duty cycle of a plain chain without any static current. The first stage was current-starved by a pfet header and an nfet footer, and both their gates took CLK_OUT low-passed through an xhigh_po resistor of about 50 kohm into a MIM capacitor (time constant about 1.5 ns). A longer high phase at CLK_OUT raises the filtered voltage, which weakens the header and strengthens the footer, so the first stage's output, and with it CLK_OUT, spends less time high. The loop draws no DC current, and when ck stops the filtered voltage goes to a rail. Small always-on devices beside the header and footer keep the stage from locking up there.

## What failed

On the output buffer alone at slow, driven by the ck recorded by the output bench (development runs, schematic):

| Variant | Result |
|---|---|
| Header 6 um, footer 2 um, always-on devices 0.42/1 um | the loop oscillated with a period of about 3 ns, CLK_OUT stopped for a nanosecond at a time |
| Header 8 um, footer 3 um, always-on 2 and 0.7 um | no CLK_OUT edges for the first 7 ns, then a 38% duty cycle and 65% swing |
| The same with a stronger four-stage chain behind it (40 um output) | settled at 44% duty and 80% swing, 1.66 mA at typical |

## Cause

At slow a plain chain multiplies a duty-cycle error at its input many times over, and once a node stops short of a rail the chain stops toggling and does not start again until the input has moved back further. The loop therefore drove a bistable element and oscillated, and it started from the operating point with the filter at VREG, where the first stage is starved of pull-up. When it did settle, the loop held the filtered voltage at the mean of CLK_OUT, which is a proportional loop with no reference. Any correction it makes shows up at CLK_OUT as a duty error of the shift in that voltage over VREG (60 mV is 4%).

## Fix

None in the passive form. A loop with a true reference at VREG/2 needs an amplifier, which draws static current, so the plain chain we tried next corrected the duty cycle by its stage ratios alone (see the note "Output buffer: plain chain loses edges under injection").
