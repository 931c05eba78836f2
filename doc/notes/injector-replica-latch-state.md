# Injector: replica latch came up in the wrong state

The first replica of the half-rate path copied the divider's slave latch with its hold pair holding between calibration pulses and the master latch presetting the new state. In the development chain deck (schematic, typical) the slave came out of the operating point already holding the state that the pulse should have set, so its output never moved and calpulse did not fall at all. A latch that only holds between pulses has two stable states at the operating point, and which one Newton's method lands on depends on small differences elsewhere: the same deck with a different load on the latch output had come up in the other state a run earlier.

The slave now tracks the master between pulses. An extra clock device (XNCSR, twice the clock pair's width) in parallel with the tracking side of the clock pair is held on by cx while trig is low, so the slave follows the master's resting state at the operating point and after every pulse. cx falls at the start of the pulse, before the master's data changes, so during the pulse the slave holds and then tracks on the copy of ckb as the divider's slave does.
