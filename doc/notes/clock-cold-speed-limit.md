# Clock path speed at the slow corner

The speed row asks the tank buffer, the divider and the clock selection to work 5 % above the oscillator's highest frequency at every corner, with vreg at 1.45 and 1.55 V and the temperature at -40 and 125 C. The speed bench now takes that frequency, and the tank swing it drives the path with, from its own short oscillator runs (see the note on the speed bench and the oscillator). At slow, -40 C the oscillator reaches 3.373 GHz, so the path must work to 3.54 GHz, from 0.26 V a side.

The path now is the first loop's split-gate tank buffer with a mirror reference resistor of l = 4 (it was 10), the unchanged div32, and the clock selection with three retiming flip-flops, a window NAND and an enable register. The tank buffer then draws 0.861 mA at typical against its 0.8 mA budget (see the note on the tank buffer's current). At 1.45 V and ss the row still misses.

| Point (slow) | f_osc_max_ghz | osc_swing_v | f_max_path_ghz | f_max_phase_ghz | margin_pct | CPU s |
|---|---|---|---|---|---|---|
| -40 C, 1.45 V | 3.373 | 0.257 | 3.190 | 3.117 | -7.6 | 297 |
| -40 C, 1.55 V | 3.373 | 0.283 | 3.911 | 3.781 | 12.1 | 357 |
| 125 C, 1.45 V | 3.353 | 0.184 | 3.422 | 3.353 | 0.0 | 339 |

These come from the speed bench runs at slow (schematic). A run of the -40 C, 1.45 V point with the sweep ending at 4.0 GHz (130 ns, so the phase copy met different phases of div at each frequency) gave 3.217 GHz for the phase copy and -5.4 %, which shows how much the first failure depends on where div falls against ckb.

The other corners pass at the points run so far, with the same circuits:

| Point | f_osc_max_ghz | f_max_ghz | margin_pct | CPU s |
|---|---|---|---|---|
| typical, 27 C, 1.5 V | 3.517 | 4.164 | 18.4 | 333 |
| typical, -40 C, 1.45 V | 3.529 | 3.913 | 10.9 | 315 |
| fast, 125 C, 1.45 V, vdd 1.71 V | 3.684 | 4.162 | 13.0 | 330 |

The sweep ends at 4.2 GHz, so 4.16 GHz means that nothing failed (speed bench runs, schematic).

## Why it misses at 1.45 V when cold

With 2.5 times the first loop's mirror current the tank buffer swings ck rail to rail from 0.26 V a side (ck_swing_pct 104 at 3.2 GHz in the run above). Three limits then sit close together, all of them TSPC stages that run out of time when cold:

- The clock selection's window. windowb falls about 150 ps after ckb rises (q2, the s2 inverter and the NAND), when ckb has nearly finished falling. The enable register's first stage can then charge a4 only during what is left of the low half of ckb, and ckb stays below 0.2 V for only about 90 ps of each 310 ps period (development run of the speed bench, slow, -40 C, 1.45 V, near 3.25 GHz). The path copy drops its first pulse at 3.27 GHz and the phase copy at 3.14 GHz (run above).
- The divider's first stage miscounts from 3.53 GHz in the run above and from about 3.45 GHz in the development runs (see the note on the divider's first stage).
- Every TSPC precharge has the same 90 ps, and a b node that has been discharged may not recover fully in it at 1.45 V (seen in development runs of the speed bench).

At 1.55 V the path copy works to 3.91 GHz and the phase copy to 3.78 GHz.

At 125 C the weakest band swings only 0.184 V a side, less than when cold, and the clock selection stops passing pulses from 3.37 GHz in the phase copy and from 3.50 GHz in the path copy, against the 3.52 GHz needed there. The divider counts correctly over the whole sweep. The hot failure was not taken apart in internal nodes.

## Attempts at slow, -40 C, 1.45 V

| Attempt | f_max (GHz) | margin_pct | Run |
|---|---|---|---|
| First loop's buffer, retiming with a low-threshold enable register stack, 0.4 V stand-in, fixed 3.50 GHz top | 3.158 | -9.8 | speed bench, slow, earlier version of the bench |
| Selection with windowb registered once more before the enable register | none: the new register's output reached 0.48 V, and no pulse passed after the first few periods | | speed bench, slow, and development runs |
| Selection with two enable registers (div two samples back, not div three samples back) into a three-input NAND with ck | 3.30 (path), the phase copy fails from 3.14 | | development run of the speed bench |
| Selection as four TSPC flip-flops chained output to input with clocked first-stage pull-downs, window from q3 and q4 into a three-input NAND with ck | 3.111 | -7.8 | speed bench, slow |
| The same at -40 C, 1.55 V | the phase copy doubles or drops pulses at 3.10 to 3.18 GHz | | speed bench, slow |
| Buffer mirror resistor l = 4, selection as now (0.861 mA at typical) | 3.117 | -7.6 | speed bench, slow |
| Buffer mirror resistor l = 9, within the budget (0.791 mA at typical), selection as now | none: ck reaches 84 % of vreg and the divider miscounts from the first counted period near 3.1 GHz | | speed bench, slow |

The chained selection was the most promising on paper, because no gate sits between flip-flops and the only transition a first stage must catch is the fast fall of the previous q. It was dropped because the dynamic stages do not restore a marginal level. When div arrives close to a ckb edge, q1 comes out late and weak, and the lateness reaches q3 and q4 unchanged, so a band of div phases about 35 ps wide gives runts or doubled pulses at any frequency. Larger first-stage pull-ups (2.5 and 3 um) fixed the runts in one band of phases and moved the failure to others. The selection as now, with its static inverters between the stages, regenerates a marginal sample and passes at 1.55 V.

The best figure is -7.6 % at slow, -40 C, 1.45 V (f_max 3.117 GHz against 3.54 GHz needed). Closing the remaining 13 % would take ck with faster edges (more current than the tank buffer's 0.8 mA allows at typical, or a buffer that drives ckb for the selection alone), or a divider and selection that do not rely on TSPC stages at full rate when cold.
