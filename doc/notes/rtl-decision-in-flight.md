# Decision in flight after a direction change

In the first run of tests/rtl/tb_dtc_tracker.sv the checks "leaves 63" and "leaves 0" failed. The bench expected the code to leave an end 16 edges after the sign of the input difference was reversed, but it left one edge later.

The RTL was right. The comparator decides on one edge and the tracker reads that decision on the next, so the first edge after a reversal still carries a decision of the old sign. At an end the sum had just cleared, so that decision took it to +1 (or -1), and 17 decisions of the new sign were needed to reach the limit.

The bench now expects 17 edges in both cases and passes. Mutations of the RTL (un-chopping with the current sw, wrapping at 63, a limit of 15, no preset load, a swap history frozen by en) each make the bench fail.
