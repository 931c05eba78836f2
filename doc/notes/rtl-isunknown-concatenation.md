# False X reports from $isunknown in Icarus

The first run of tests/rtl/tb_dtc_tracker.sv reported an X or Z output on every clkh edge, although sw and dtc printed as plain 0s and 1s. Icarus 13 returns 1 for `$isunknown({sw, dtc})` when the operands are nets, while the same call on a variable or on one net gives the right answer.

The bench now tests `(^{sw, dtc}) === 1'bx` instead, which is X whenever any bit is X or Z. After the change the bench printed "40097 passed, 0 failed" with `scripts/test_rtl.sh`.
