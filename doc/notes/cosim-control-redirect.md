# Comparison in a control-block let became a file

The first smoke run printed steps = 44 for 12 real steps, and files named `0.5` and `0.75)` appeared in build/work/rtl. In a control block, `let moved = abs(change) > 0.5` is split by the command parser at `>`, which redirects the output, so `moved` held the magnitudes rather than a 0 or 1 flag.

The deck now uses the word operators `gt` and `eq`. The same run showed that `linearize` makes a new plot current, so vectors from `meas` are no longer in scope after it. The deck computes the meas-based figures first and refers to `tran1.verdict` afterwards.
