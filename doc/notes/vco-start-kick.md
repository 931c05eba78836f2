# Oscillator start-up from an .ic on the tank

The first osc testbench started the tank with `.ic v(p)=vreg+0.35 v(n)=vreg-0.35`. The
operating point then holds p and n apart across the coil, whose DC resistance is 4 ohm, so
about 175 mA flows in the coil at time zero. When the nodes are released that current rings
the tank to a 3 V swing, and at band 0 the transient stopped with "timestep too small" at
5 ps (development run at typical, band 0, vctrl = vcm - 0.32 V).

The testbench now kicks the tank with a 2 mA, 150 ps current pulse across p and n instead.
The swing reaches its final value by about 6 ns in every band, and the frequency is taken
from the cycles after 6.5 ns.
