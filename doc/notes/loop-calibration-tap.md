# Calibration tap ahead of the filter resistor

VCTRL carries the tank's common-mode ripple at twice the oscillator frequency, which reaches it through the varactor wells. The calibration used to buffer VCTRL itself, so its OTA and comparator saw that ripple. An OTA rectifies part of a ripple that large into an offset, and chopping can't remove it, because it is the same in both swap positions.

The calibration group now compares share_pll with share_cal, the sampled nodes on the far side of each filter's 30 kohm resistor. The sampler side of the calibration path takes its matching node (share_cal), so the two inputs still see the same sampler, the same 0.3 pF and the same loads. Nothing else changed in circuits/mimvane.spice. The bench prints the ripple as the peak-to-peak amplitude of the 6.4 GHz tone over 6 ns between two sampling pulses, with the mean and a slope removed, and every control voltage it prints is averaged over one reference cycle.

| Node | Ripple at 6.4 GHz (mV p-p) |
|---|---|
| vctrl | 96.0 to 96.8 |
| share_pll (VCT_PLL) | 0.17 to 0.25 |
| share_cal (VCT_CAL) | 0.01 to 0.06 |

The figures come from the loop bench at typical, in the injection-off run beside the settling run, at three windows between 60 and 96 ns (schematic). The 2 mV that the calibration can accept is met by a factor of eight. The vctrl ripple is more than twice the 43 mV seen in the first transistor loop, which is a matter for the oscillator.
