# DTC: corner ratio set by switch lag and the restoring stage

The first DTC used regular-threshold pfet bank switches and a plain skewed inverter after the ramp. The slow-to-fast range ratio was 1.49 to 1.51 (development sweep, schematic), against a target of 1.4. The waveforms showed two causes. As the ramp fell toward 0.9 V the switch gate drive dropped to a few hundred mV over threshold, and the MSB bank node lagged the ramp by up to 0.25 V, more so at the cold fast corner. The restoring inverter also needed the ramp to fall 0.6 to 0.8 V before its output crossed mid-rail, far past its DC trip point.

The bank switches are now pfet_01v8_lvt, and the first restoring stage is a wide low-threshold pfet against a 5 uA sink, loaded by a minimum inverter. The ratio dropped to 1.11 to 1.22 in the same sweep, and to 1.19 in the full dtc bench (309 ps slow, 260 ps fast).
