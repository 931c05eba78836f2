# Comparator: hysteresis from the SR latch load

With the NAND SR latch driven directly from the StrongARM outputs, the threshold after a high decision sat about 5 mV below the threshold after a low decision. The gate capacitance of each NAND input depends on the latch state, so the previous decision loaded one StrongARM output more than the other.

Two minimum inverters now sit between each StrongARM output and the NAND latch. Both first inverters see the same state during reset, so the load is symmetric. The hysteresis fell below 1 mV, measured at the typical corner with two decisions at plus or minus 50 mV followed by a test level applied 2 ns after the decision.
