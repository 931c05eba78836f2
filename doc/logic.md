# Control logic

The logic in rtl/ brings the loop from reset to lock, keeps the injection pulse on the oscillator's crossing while locked, and recalibrates when something moves. It runs almost entirely on CLKH (REFCLK / 2, 20 ns at 100 MHz). Only the frequency counter and the reference watchdog have a part on DIV (the oscillator divided by 32), and that part runs on DIV's falling edge.

| Module | File | Function |
|---|---|---|
| mimvane_logic | rtl/mimvane_logic.sv | top level, register block |
| reset_synchroniser | rtl/reset_synchroniser.sv | asynchronous assertion, release after two edges (one instance on CLKH, one on DIV's falling edge) |
| frequency_counter | rtl/frequency_counter.sv | DIV cycles in a 64-cycle CLKH window |
| reference_watchdog | rtl/reference_watchdog.sv | DIV-clocked check that CLKH still toggles |
| calibration_sequencer | rtl/calibration_sequencer.sv | start-up, searches, lock, restarts |
| dtc_tracker | rtl/dtc_tracker.sv | background DTC tracking, also used alone in the loop deck through d_cosim |

## Start-up and calibration

After reset (or when CTRL.enable rises) the sequencer walks through the states below. The times are CLKH cycles, and the waits come from the slow corner's loop time constant of 0.23 us. Every search is a binary search from code 0, MSB first: the trial sets the next bit, and the decision keeps or clears it.

| Code | State | Outputs | Decision | Cycles |
|---|---|---|---|---|
| 0 | Idle | codes held, injection off | waits for CTRL.enable | |
| 1 | Start | tie = 1 | fixed wait | 50 |
| 2 | Offset | tie = 1, cmp_trim searched | 3 decisions a bit, high keeps the bit | 4 x 5 |
| 3 | Band | trim 4, DTC 12, swap toggling | window count after a wait of 58 cycles | 4 x 127 |
| 4 | Trim | DTC 12, swap toggling | 2 decisions (one a swap phase) after waits of 48, 40, 32, 24, 16 | 170 |
| 5 | Dtc | swap held per phase, injection off | binary search, then dithered tracking of the flip point | about 121 |
| 6 | Check | | count of the window started after the trim search | 1 |
| 7 | Lock | inj_en = 1 | wait, then lock if the last window counted 128 | 16 |
| 8 | Track | tracker drives sw and dtc | restart conditions below | |
| 9 | Fail | cal_fail = 1, injection off | waits for a code write or CTRL.enable | |

The offset search runs with the swap tied, so both OTAs see VCT_PLL at its preset. A high decision means the threshold still lies below zero, so the bit is kept. The result stays in use through every later restart.

The band search holds the trim at 4 and the DTC at 12. Each trial waits five loop time constants, then counts DIV cycles over 128 reference cycles. A count below 128 means the band is slow, so the bit is kept. A count above 128 clears it. At exactly 128 the loop holds, and the comparator's un-chopped decisions during the window decide: more early decisions than late (or a tie) keep the bit, because from trim 4 the trim search can still move the sampling instant earlier.

The trim search takes one decision in each swap phase at the end of each wait. An early injection means the loop samples late, and a higher trim moves the sampling instant earlier, so early keeps the bit. A tie, which means the difference lies inside the comparator's residual offset, also keeps it. The DTC target then ends a few codes below the held DTC instead of up to a whole trim step above it.

The held DTC of 12 follows the plan's rule of half a trim step below mid-code. The binary trim search leaves a one-sided residual of up to one trim step, so the flip points end between a few codes below the held code and one trim step above it. One trim step moved the locked sampling instant by up to 43 DTC codes in the model's placeholder parameters (fast corner, 0.8 Vpp) and by 15 to 30 codes at the sine's crossing in the fitted sets, against the 16 codes that the first value of 24 was set for. Half of 43 below 32 is about 11, and 12 keeps the few codes of the tie rule above the DTC search's lower limit of 8. With 24, a 43-code step put both flip points at or beyond code 63 (see the note on logic bench cases the searches cannot reach).

The DTC search finds the flip point of each swap phase on its own, with the swap held in that phase. A binary search over whole codes (all 64 codes in phase 0, and 16 codes either side of phase 0's flip point in phase 1) gives a start. Then the position moves a quarter code on every decision, up when early and down when late. Quarter codes are dithered between neighbouring codes over four cycles and averaged by the samplers and the filter. After 2 settling decisions the position is summed over 32 decisions, so its mean is the flip point with the comparator's noise averaged down. The binary trials evaluate 5, 5, 4, 4, 3 and 3 cycles after the code change (largest step first). One cycle less on the four largest steps let the mean miss by up to 1.2 codes in the unit bench's stand-in, whose share of 0.5 a reference cycle and 26 ns filter are close to the slow corner's (see the note on the DTC search and comparator noise). The code in use is the mean of the two flip points, rounded. For example, flip points at 20.05 and 10.05 give sums near 2566 and 1286 (quarter codes times 32), and the code is (2566 + 1286 + 128) / 256 = 15.

Check then looks at the window that started when the trim search set its last bit, and Lock turns injection on. Lock is flagged after 15 cycles if that window counted exactly 128.

## Frequency counter

The window is opened and closed in the CLKH domain and reaches DIV through one two-flop synchroniser. Its flops sample on DIV's falling edge, which in lock sits half a reference period from CLKH's edges, so a locked loop counts exactly 128 every window. The DIV side returns the count with a toggle and a two-bit tag. A window cut short by a restart therefore never reports, and a window that gets no answer within 16 cycles reports a count of zero (DIV stopped). From idle the next window opens at once. A restart during a window first drops the gate for two cycles.

## Tracking

In Track the dtc_tracker runs with its threshold of 4096. It reads each decision one edge late, un-chops it with the swap state it was made in, and moves the DTC one code when the sum reaches +4096 or -4096 (one code per 82 us at most). It is restarted by its load input whenever it is not tracking, so its asynchronous preset is never used inside mimvane_logic. The loop deck uses the same module on its own through d_cosim (rtl/dtc_tracker_cosim.sv, built by scripts/cosim.sh), with load tied low.

A run of 256 un-chopped decisions of one sign in a row (RunLimit) drops injection, sets lol and restarts from the trim search. After a reference phase step, injection can hold the tank one oscillator half-period off (R8). The count stays at 128, and at 4096 decisions a code the tracker would need milliseconds to remove the 20 ps error. The comparator sees that error far outside its noise, so every decision has the same sign, and 256 of them take 5.1 us. The same rule ends a drift that outruns the tracker, but only once the difference the comparator sees leaves its chopped dead zone.

In ordinary lock the runs stay short. The tracker holds the difference the comparator sees within about half a code of zero, 0.18 mV, since a code is worth about 0.36 mV with injection on (D5). The worst case has no residual comparator offset at all. A decision then takes the majority sign with a probability of 0.86 at the model's comparator noise of 0.166 mV rms, and a run of 256 starts about 1.6e-10 times a second at 50 million decisions a second, once in about 200 years. Any residual offset larger than the difference makes the un-chopped decisions alternate, which shortens the runs further. In the C1 case (3 ps of CALPULSE mismatch, lock held for 1 ms) the longest run was 2 decisions at every corner, with the parameter sets fitted to the schematic. The same worst case gives a run every 30 s at a limit of 128, which is why the plan once dropped a 32-decision rule (C1). A limit of 512 would relock the phase step 5 us later and let a drift grow further before the re-centre.

## Restarts and failures

| Event | Action |
|---|---|
| window count other than 128 in Lock or Track | injection off, lol set if locked, trim search |
| DTC below 8 or above 55 in Track | injection off, trim search |
| DTC 16 codes from its searched code in Track | injection off, trim search |
| 256 un-chopped decisions of one sign in a row in Track | injection off, lol set, trim search |
| BAND, TRIM, DTC or CMPTRIM write (override clear) from Trim on | injection off, trim search |
| reference lost (watchdog) | lock and inj_en cleared and lol set at once, trim search once CLKH returns |

A calibration pass fails when its trim search ends at code 0 or 31, when the window after that search does not count exactly 128, or when the DTC search ends below 8 or above 55. A count other than 128 that arrives during the DTC search fails the pass at once, which saves the rest of that search when a written band cannot lock. A failed pass that came straight after a band search raises cal_fail and stops in Fail. Any other failed pass (after a restart) repeats the band search, so drift or a new reference frequency is followed without a reset.

lol rises on a loss of lock while locked and stays high until lock is flagged again. The watchdog counts DIV cycles without a change of a bit that toggles on every CLKH edge. After 16 it sets a flag that clears lock and inj_en and sets lol asynchronously. The flag is released two CLKH edges after DIV has seen CLKH again, and the sequencer restarts on those edges. Those two flops have no reset and are flushed by the CLKH edges that reset needs anyway.

With CTRL.calibration clear the sequencer goes from Start straight to Check with the codes in the registers, and a failed count only restarts the window. With CTRL.tracking clear the DTC holds where it is. With CTRL.override set, code writes take effect at once and restart nothing.

## Registers

Writes land on CLKH's rising edge with reg_we high, and reg_rdata is a combinational read of reg_addr.

| Address | Name | Bits | Reset | Description |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 injection, 2 calibration, 3 tracking, 4 override | 0x0F | |
| 1 | BAND | 3:0 | 8 | band in use; a write presets it |
| 2 | TRIM | 4:0 | 16 | trim in use; a write that restarts the trim search is overwritten by it |
| 3 | DTC | 5:0 | 32 | DTC in use; a write moves the travel limit's centre too |
| 4 | CMPTRIM | 3:0 | 8 | comparator trim in use |
| 5 | STATUS | 0 lock, 1 lol, 2 cal_fail, 7:3 state code | | |
| 6 | COUNT | 7:0 | 0 | last window count, 255 at most |
| 7 | | | | reads 0 |

## Verification

`scripts/test_rtl.sh` (make test-rtl) lints every module with `verilator --lint-only -Wall`, reads them into Yosys and runs two Icarus benches. tests/rtl/tb_dtc_tracker.sv checks the tracker against an integer model at a threshold of 16 and the default threshold of 4096 on a second instance. tests/rtl/tb_mimvane_logic.sv runs mimvane_logic against an ideal stand-in of the analog half (linear bands, trim, sampling instant and DTC, a comparator with offset and trim, and the samplers' charge sharing with a 26 ns filter): calibration at two references and three offsets, a 2 us reference loss, a band write, steps of 8 codes of the calibration path in both directions (which the same-sign run rule must end, at a RunLimit of 64 on this instance), a drift of one code per 8 us (which the travel limit must end), a new reference frequency that needs another band, and a target no band reaches. The benches of the closed loop around the real-number model are benches/logic/. benches/logic/reset.sv counts unknown output bits over 400 CLKH cycles from four cycles after the reset release, with cmp unknown for the first 20 cycles after the release and DIV floating for the first 30.

| Figure | Value | Run |
|---|---|---|
| reset to lock, 100 MHz | 17.83 us | tests/rtl/tb_mimvane_logic.sv, ideal stand-in |
| reset to lock, 98.3 MHz | 18.15 us | same |
| time in each state at 100 MHz | Start 1.04, Offset 0.40, Band 10.14, Trim 3.40, Dtc 2.42, Lock 0.34 us | same |
| mean flip point against the stand-in's | within the bench's limit of 0.25 code in every search | same, no comparator noise |
| reset to lock in the model | 17.40 to 18.29 us at each corner | benches/logic.py, r2, c3 and d1 cases, fitted parameter sets |
| relock after a 160 ps reference phase step | 11.30 to 11.32 us | benches/logic.py, r8 phase_step cases, same |
| longest same-sign run with 3 ps of CALPULSE mismatch over 1 ms | 2 decisions at each corner | benches/logic.py, c1 cases, same |
| unknown_outputs | 0 | benches/logic/reset.sv |
| generic cells after `make synth` | 2017, of which 233 flip-flops, no latches | Yosys synth -top mimvane_logic |

The first three rows and the last two are register-transfer simulations, and the model rows come from the real-number model with parameter sets fitted to the schematic. The unit bench's lock time leaves 2.2 us of the 20 us limit before any settling the stand-in does not have.
