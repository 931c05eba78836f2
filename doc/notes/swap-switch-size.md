# Swap: slow OTA input with minimum switches

With minimum lvt transmission gates (0.42 um), the OTA input node behind the swap rang by 40 mV after each toggle and was still 4 mV away from vct_pll 7 ns later. The gate resistance near mid-rail is tens of kilohms, and the OTA input pair's gate capacitance is not bootstrapped while the output is slewing. The gates are now 2 um wide on both sides. The charge per toggle stayed below 0.3 fC, measured in the OTA testbench at the typical corner.
