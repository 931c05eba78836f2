# Comparator: kickback into the OTA through the followers

With 12/1 followers and trim units of 0.42/3, each comparator input carried about 32 um2 of gate. The latch's reset edge kicked the follower outputs, and the follower gates passed 45 mV back onto the OTA output, which then had to recover before the next decision. The followers are now 12/0.5 and the trim units 0.42/0.75, which halves the gate area and keeps the trim step near 2.5 mV. The kick on the OTA output fell to 23 mV. Both were measured in the OTA testbench at the typical corner.
