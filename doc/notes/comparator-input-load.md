# Comparator: kickback into the OTA through the followers

With 12/1 followers and trim units of 0.42/3, each comparator input carried about 32 um2 of gate. The latch's reset edge kicked the follower outputs, and the follower gates passed 45 mV back onto the OTA output, which then had to recover before the next decision. The followers are now 12/0.5 and the trim units 0.42/0.75, which halves the gate area and keeps the trim step near 2.5 mV. The kick on the OTA output fell to 23 mV. Both were measured in the OTA testbench at the typical corner.

The followers and their trim units have since been replaced by resistive dividers and trim sinks (note "Comparator: level shift that ran out of room at ss -40 C"), so the gate area on the comparator inputs is gone. The kickback now reaches the OTA through the 80 kohm input resistor.
