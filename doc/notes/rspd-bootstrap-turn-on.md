# Sampler: bootstrap cannot turn on inside SELPULSE

The first bootstrapped sampler tracked only while SELPULSE and PH were both high, as planned. At typical the NAND, the control stage and the boost capacitor needed about 150 ps to lift the switch gate, so the gate had barely risen when the 156 ps pulse ended (rspd bench, typical). We now start tracking on the edge of PH that gives a capacitor its turn and stop it at the fall of SELPULSE. A small latch notes that SELPULSE has come during the phase, so only its fall is timed. Tracking lasts about 5 ns, so the turn-on delay and the pulse width drop out of the sampling instant. The capacitor connects to ref near the falling crossing, where ref is close to VCM, so the kick on REF_S is small.
