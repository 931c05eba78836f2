# Timing: no selpulse at the fast corner

At the fast corner (ff, -40 C, VREG 1.55 V) the timing bench's chain deck first got no selpulse from either tank, so the replica term and error_ps could not be measured. Both tanks ran (3.20 and 3.40 GHz, bands 3 and 6) and ck swung rail to rail.

A rerun of that chain deck with the clock selection's register nodes saved showed where it stopped. The first register stage's output (q1) toggled on every ck cycle while div was still low, the third (q3) fell once and stayed low, and the output gate's input never fell below 1.43 V, so the window never opened. That was the clock selection with the four-stage shift register and the three-input output gate, as it stood at 17:00 UTC. We did not find the cause inside the selection.

The clock selection was changed again after that run, and with it the timing bench at fast gets selpulse from both tanks (timing bench, fast, nominal, schematic, about 17:30 UTC). The failing run and the debug rerun are the fast runs of the timing bench made before that change. If the fault comes back, the speed bench, which drives the selection from the real divider, is the place to look first, because this deck drives DIV from a source whose edge is not timed to ck.
