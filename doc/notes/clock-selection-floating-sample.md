# Clock selection: a floating first sample dropped one pulse

The first clock selection dropped a single selpulse at 3.38 GHz in the speed bench at typical, 27 C, 1.5 V, passed again from 3.44 to 3.68 GHz and failed above. The divider counted correctly over the whole sweep.

## Cause

Internal nodes saved in a rerun of the same point showed that the div edge in the failing period came 130 ps after a ckb edge, well clear of the next one, so this was not a setup violation. The first TSPC flip-flop was simply too slow for the period. After the sampling edge its b node took about 110 ps to discharge, so q1 had only reached 1.1 V when ckb fell. At that moment b is precharged again, both output devices turn off and q1 floats, here at 1.14 V for a whole period. In the neighbouring good periods it had reached 1.44 V before ckb fell.

q1 fed both the second flip-flop and the window gate. Each read the 1.14 V level its own way, the window was registered as two different things in two places, and the enable register never saw it. The period at which this happens depends only on where the ckb edges fall within the cycle, which is why it showed up as an isolated drop.

## Fix

The retiming is now three TSPC flip-flops on the rising edge of ckb, and each flip-flop output has exactly one load.

| Signal | Source | Loads |
|---|---|---|
| q1 | first flip-flop, samples div | inverter to s1 |
| s1 | inverter | second flip-flop |
| q2 | second flip-flop | inverter to s2 |
| s2 | inverter | third flip-flop, window gate |
| q3 | third flip-flop | window gate |
| windowb | NAND of s2 and q3 | enable register |
| en | enable register | output gate |

A marginal q1 is resolved by the gain of the inverter and of the second flip-flop before anything else looks at it, and the window is formed from two samples that were both taken a whole period after div first met the clock. The flip-flops are also sized so that q settles while ckb is still high at every corner of the speed bench (the stacked pull-up of the first stage is 2 um, the output pull-up 2 um).

The enable register takes windowb, so en falls through the single nfet stack of its output stage about 50 ps after ckb rises, long before ck rises again, and the next ck pulse can never pass. Its rise is slower (90 to 130 ps at typical), but it only has to come early enough for a full-height pulse before ck falls. The selpulse falling edge is still the falling edge of ck through the NAND and the output inverter.

## Verification

The speed bench now starts at 2.8 GHz, and it carries a second csl whose div comes from a divide-by-8 stand-in that slips three whole tank cycles against ck over the run. That copy meets every phase of div against ck at about 12 ps steps. A period passes only if selpulse falls exactly once and the fall crosses 20%, 50% and 80% of vreg, so runts count as failures.

| Point (typical) | f_max_path (GHz) | f_max_phase (GHz) | margin_pct |
|---|---|---|---|
| 27 C, 1.5 V | 4.087 | 4.105 | 16.8 |
| -40 C, 1.45 V | 3.896 | 3.782 | 8.1 |
| -40 C, 1.55 V | 4.149 | 4.182 | 18.6 |
| 125 C, 1.45 V | 3.761 | 3.765 | 7.4 |
| 125 C, 1.55 V | 4.149 | 4.182 | 18.5 |

These were measured in the speed bench runs at typical (schematic). No period below these frequencies dropped or doubled a pulse in either copy. Across all good periods the delay from the ck fall to the selpulse fall moved by at most 11 ps, and that movement follows the frequency, not the phase of div.
