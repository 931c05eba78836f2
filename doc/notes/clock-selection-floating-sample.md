# Clock selection: a floating first sample dropped one pulse

The first clock selection dropped a single selpulse at 3.38 GHz in the speed bench at typical, 27 C, 1.5 V, passed again from 3.44 to 3.68 GHz and failed above. The divider counted correctly over the whole sweep.

## Cause

Internal nodes saved in a rerun of the same point showed that the div edge in the failing period came 130 ps after a ckb edge, well clear of the next one, so this was not a setup violation. The first TSPC flip-flop was simply too slow for the period. After the sampling edge its b node took about 110 ps to discharge, so q1 had only reached 1.1 V when ckb fell. At that moment b is precharged again, both output devices turn off and q1 floats, here at 1.14 V for a whole period. In the neighbouring good periods it had reached 1.44 V before ckb fell.

q1 drove the window NAND directly. With one input at 1.14 V the NAND pulled windowb down about 20 ps later than in the neighbouring periods, late in the low half of ckb, and the stacked pfets of the enable register's first stage could no longer charge its first internal node before ckb rose. The register missed the window and en stayed low for that period. Whether a period is hit depends on where the div edge falls against the ckb edges, which is why it showed up as an isolated drop. A floating q1 could just as well have been read high by one load and low by another.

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

A marginal q1 is resolved by the gain of the inverter and of the second flip-flop before anything else looks at it, and the window is formed from two samples that were both taken a whole period after div first met the clock. The flip-flops are also sized so that q settles while ckb is still high at the typical and fast corners of the speed bench (2 um stacked pull-ups in the first two, 2 um output pull-ups).

The enable register takes windowb, so en falls through the nfet stack of its output stage about 40 ps after ckb rises, long before ck rises again, and the next ck pulse can never pass. Its rise is slower (about 90 ps at typical), but it only has to come early enough for a full-height pulse before ck falls. The selpulse falling edge is still the falling edge of ck through the NAND and the output inverter.

## Verification

The speed bench carries a second csl whose div comes from a divide-by-8 stand-in that slips three whole tank cycles against ck over the run. That copy meets every phase of div against ck at about 12 ps steps. A period passes only if selpulse falls exactly once and the fall crosses 20%, 50% and 80% of vreg, so runts count as failures.

| Point (typical) | f_max_path (GHz) | f_max_phase (GHz) | margin_pct |
|---|---|---|---|
| 27 C, 1.5 V | 4.150 | 4.182 | 18.6 |
| -40 C, 1.45 V | 3.896 | 3.832 | 9.5 |
| -40 C, 1.55 V | 4.149 | 4.182 | 18.6 |
| 125 C, 1.45 V | 4.150 | 4.151 | 18.6 |
| 125 C, 1.55 V | 4.149 | 4.182 | 18.5 |

These were measured in the speed bench runs at typical (schematic), in the earlier version of the bench that swept from 2.8 to 4.2 GHz with a 0.4 V stand-in and judged against a fixed 3.50 GHz. 4.15 GHz means that nothing failed. The bench now takes both the top and the swing from the oscillator (see the note on the speed bench and the oscillator). No period below these frequencies dropped or doubled a pulse in either copy. Across all good periods the delay from the ck fall to the selpulse fall moved by at most 10 ps (selpulse_spread_ps), almost all of it with the frequency. At a fixed frequency the phase of div moved it by less than 4 ps, and near 3.2 GHz it stayed between 104.3 and 105.2 ps (development run of the speed bench at typical, 27 C, 1.5 V).
