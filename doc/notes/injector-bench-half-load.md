# Injector testbench: the gate copy slowed half

The injector testbench kept a copy of the clock selection's output gate, with its enable tied high, to give a sampling delay where the selection opened no window. Moved onto half, at the new gate's size (16 um pfet, 8 um nfet and a 36 um driver), it doubled half's gate load, and the real path came out 549 ps at typical against 508 ps in the timing bench's chain deck with the same cells (injector testbench and development chain deck, schematic). The delay from ckb to half was 16 ps longer and from half to selpulse 15 ps longer. The copy is gone, since the half-rate selection opens its window in this testbench, and the testbench traces the real selpulse back through half, the divider's latch and ckb as the timing bench does.
