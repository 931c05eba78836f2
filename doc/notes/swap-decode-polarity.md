# Swap: filters shorted by an inverted decode

In the first netlist the NAND outputs of the two vct_pll paths were taken as active-low enables, so with sw low the vct_pll path drove outn together with the vct_cal path. The two loop filters were joined through two transmission gates, and the buffer's DC transfer from vct_pll showed a gain of 0.5. The NAND outputs are the active-high enables (sw low or tie, sw high or tie) and now drive the nfet gates directly, with the inverters driving the pfet gates. This was seen in the DC sweep of the OTA testbench at the typical corner.
