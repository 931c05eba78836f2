# Oscillator start-up in the osc testbench

The first osc testbench started the tank with `.ic v(p)=vreg+0.35 v(n)=vreg-0.35`. The
operating point then holds p and n apart across the coil, whose DC resistance is 4 ohm, so
about 175 mA flows in the coil at time zero. When the nodes are released that current rings
the tank to a 3 V swing, and at band 0 the transient stopped with "timestep too small" at
5 ps (development run at typical, band 0, vctrl = vcm - 0.32 V).

The testbench then kicked the tank with a 2 mA, 150 ps current pulse across p and n. That
starts the swing at about a quarter of its final value, and the swing settles with a time
constant of about 1.2 ns, so the frequency was taken from the cycles after 6.5 ns of 15 ns
runs in 5 ps steps. At slow the weakest run (band 0, vcm - 0.32 V) was still growing at 13 ns.

## Short runs

The bench's 38 runs cost 419, 438 and 494 CPU s at typical, slow and fast in those 15 ns
runs. They now take 4.2 ns each, in 6 ps steps (about 50 a cycle, as for every frequency
run on the project), and the frequency is taken from six cycles after 1.5 ns. Three things
make that possible:

- The kick starts at 8 mA and is scaled after every run by the ratio of that run's final
  swing to its first, with one kick for each end of the hold range, whose swings differ by
  about 8 %. Each run then starts within a few percent of its own swing. One fixed kick was
  25 % off at fast (swing 0.90 to 1.08 V) and 15 % at slow (0.51 to 0.65 V).
- The swing's start pushes charge onto VCTRL through the varactor wells, and the filter's
  30 kohm lets it go over tens of ns. The short runs read VCTRL 27 mV above the hold range's
  top at fast, past the 20 mV that meas/osc.py allows, and the 15 ns runs had read 18 mV.
  A bench source holds VCTRL at its own source through 1 kohm until 1 ns and lets go by
  1.4 ns. VCTRL now reads within 6 mV of both ends at fast.
- `option klu` saves 11 % of the runs at typical and 2 % at slow and fast (whole decks run bare,
  81.8 against 83.3 CPU s at slow and 121.5 against 124.2 CPU s at fast).

## Figures before and after

osc bench through `signoff sim` at each corner, schematic. Before is the 15 ns bench of
commit 3a7262a, after is this one.

| Figure | typical before | after | slow before | after | fast before | after |
|---|---|---|---|---|---|---|
| f_low_ghz | 2.91870 | 2.91726 | 2.76130 | 2.76115 | 3.09306 | 3.09160 |
| f_high_ghz | 3.48603 | 3.48378 | 3.31774 | 3.31618 | 3.66160 | 3.65851 |
| overlap_mhz | 17.505 | 17.473 | 8.676 | 8.567 | 22.123 | 21.826 |
| kvco_mhz_v | 97.51 | 97.92 | 77.85 | 78.33 | 96.35 | 98.12 |
| amplitude_v (band 8 at vcm) | 0.803 | 0.802 | 0.647 | 0.645 | 1.000 | 1.000 |
| amplitude_min_v | 0.740 | 0.744 | 0.511 | 0.550 | 0.899 | 0.905 |
| node_max_v | 1.9552 | 1.9559 | 1.8323 | 1.8321 | 2.1511 | 2.1491 |
| ripple_shift_mhz | 4.52 | 4.05 | 1.99 | 1.73 | 3.91 | 3.18 |
| CPU s (user and system) | 419 | 104 | 438 | 95 | 494 | 123 |

Most of the frequencies' change is the trapezoidal rule's own error, which reads an LC
oscillator low by about (2 pi / steps a cycle)^2 / 12 of its frequency. Going from 5 to 6 ps
steps lowers every frequency by 1.0 MHz in band 0 to 1.6 MHz in band 15 (development runs at
typical), and the overlap, a difference of neighbouring bands, by under 0.1 MHz. The rest is
VCTRL sitting nearer the hold range's ends (the top of band 15 at fast 1.5 MHz lower). The
ripple shift is taken against a run whose VCTRL is held still, and the clamp removes the
start-up part of the moving run's VCTRL offset, so it is lower at every corner. At slow the
smallest swing was read from a run still growing, which the new start avoids.

At the crossings with the lowest band and the smallest swing (fast_slow_passives, band 0 at
2.757 GHz and 0.51 V) and with the largest swing (slow_fast_passives, 1.02 to 1.06 V), the short
runs read the band rows within 2.0 MHz of doc/crossings.md (f_low_ghz 2.7567 and 3.0981,
f_high_ghz 3.3347 and 3.6512, overlap_mhz 16.53 and 15.65, osc bench through the crossings
configuration, schematic).

The clean-clone run of 76e81c3 (the half-rate clock path and its replica on the tank) stopped the osc bench at fast with the varactor model's "out of range for cosh" in one run under KLU, which signoff counts as an error. The bench now runs on the default sparse solver again, and at fast it gives band_low 3.091 GHz, band_high 3.658 GHz and an overlap of 22.0 MHz (osc bench at fast, schematic, development run).
