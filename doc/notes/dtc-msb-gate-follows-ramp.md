# DTC: MSB switch gate followed the ramp

With minimum-size code inverters, the delay fell from code 31 to code 32 (by 3.5 ps at fast and 0.7 ps at typical, in a development sweep of codes 0, 1, 2, 3, 31, 32, 62 and 63 on the schematic). An on switch's channel couples its gate to the ramp. The 0.42 um pull-down held the LSB gate firmly but let the 16 um MSB gate move with the ramp, so the MSB capacitor was charged through a switch that was partly bootstrapped and delivered about one unit less than it should. Doubling the switch widths made it worse (a 24 ps drop at fast), which confirmed the cause. Each pull-down of the code inverters is now as wide as its switch. The same sweep then gave +5.3, +6.4 and +7.7 ps across that code boundary at fast, typical and slow.
