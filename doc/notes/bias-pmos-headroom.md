# Bias: PMOS mirror headroom at ss -40 C

With pfet_01v8 mirrors in the beta multiplier, the diode's source-gate voltage reached 1.26 V at ss, -40 C and VREG 1.45 V, which left the K = 4 device about 0.11 V of drain voltage and dropped the unit current to 7.0 uA (bias bench, slow at -40 C). The core mirror and its copy to NBIAS now use pfet_01v8_lvt, which keeps the core in saturation. The unit current at ss -40 C is still 7.0 uA, now set by the mobility, against 10.0 uA at typical. The pfet unit diode on PBIAS remains a standard pfet_01v8 and sits 1.3 V below VREG at ss -40 C, so blocks that mirror PBIAS have little drain headroom there.
