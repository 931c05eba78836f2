# DTC tracker in ngspice through d_cosim

The tracker (rtl/dtc_tracker.sv) keeps the injection pulse on the oscillator's crossing once calibration is done. On every rising edge of clkh it reads the comparator decision made at the previous edge, un-chops it with the swap state that decision was made in, and toggles sw. Decisions that say the injection is early (vct_pll above vct_cal) count up, late ones count down, and at the threshold (a parameter, 4096 in the product) the DTC code moves one step and the sum clears. The code holds at 0 and 63. The first edge after reset only records the swap state, so the first step comes on edge 4097. A synchronous load input, tied low in the d_cosim wrapper, lets the calibration sequencer preset the code.

| Port | Direction | Description |
|---|---|---|
| clkh | input | half-rate reference clock |
| rst_n | input | asynchronous, active low, loads dtc from preset and clears sw and the sum |
| en | input | low freezes dtc, sw and the sum |
| cmp | input | SR latch output of the comparator, high when inp > inn |
| preset[5:0] | input | code loaded by reset, must be stable while rst_n is low |
| sw | output | swap control, low passes vct_pll to inp and vct_cal to inn |
| dtc[5:0] | output | DTC code |

Inside a transistor deck the RTL runs in the XSPICE code model d_cosim, which hosts an Icarus simulation (the ivlng shim in /usr/local/lib/ngspice) or a Verilator build made by vlnggen. The wrapper rtl/dtc_tracker_cosim.sv gives d_cosim one input vector and one output vector, because vlnggen does not keep the port order.

## Build

`scripts/cosim.sh` builds the Icarus image, and `scripts/cosim.sh verilator` the Verilator one (about 20 s of compiling). Both write the same model card, build/cosim/dtc_tracker_cosim.spice, with absolute paths:

```
.model dtc_tracker_cosim d_cosim simulation="ivlng" sim_args=["<root>/build/cosim/dtc_tracker_cosim.vvp"]
+ delay=100p
```

Nothing in build/ is committed, so the script must run after a fresh clone and after every RTL change. At run time the Icarus backend needs build/cosim/dtc_tracker_cosim.vvp and build/cosim/dtc_tracker_cosim.spice from the project, plus ivlng.so, ivlng.vpi and libvvp.so from /usr/local/lib/ngspice. The Verilator backend needs build/cosim/verilator/dtc_tracker_cosim.so and the card.

## Instantiation

Both vectors are taken MSB first, so the first node of each list is the top bit.

| d_cosim input node | in_bits | Signal | d_cosim output node | out_bits | Signal |
|---|---|---|---|---|---|
| 1 | 9 | clkh | 1 | 6 | sw |
| 2 | 8 | rst_n | 2 | 5 | dtc[5] |
| 3 | 7 | en | 3 | 4 | dtc[4] |
| 4 | 6 | cmp | 4 | 3 | dtc[3] |
| 5 | 5 | preset[5] | 5 | 2 | dtc[2] |
| 6 to 10 | 4 to 0 | preset[4] to preset[0] | 6 and 7 | 1 and 0 | dtc[1] and dtc[0] |

A deck includes the card (the path is resolved from the deck's own folder) and places the bridges around one A-device:

```
.include ../build/cosim/dtc_tracker_cosim.spice

Ain [clkh_a rst_a en_a cmp_a p5_a p4_a p3_a p2_a p1_a p0_a]
+ [clkh rst_n en cmp p5 p4 p3 p2 p1 p0] inbridge
.model inbridge adc_bridge in_low=0.75 in_high=0.75 rise_delay=1p fall_delay=1p

Atracker [clkh rst_n en cmp p5 p4 p3 p2 p1 p0] [sw d5 d4 d3 d2 d1 d0] dtc_tracker_cosim

Aout [sw d5 d4 d3 d2 d1 d0] [sw_a d5_a d4_a d3_a d2_a d1_a d0_a] outbridge
.model outbridge dac_bridge out_low=0 out_high=1.5 out_undef=0.75
+ t_rise=50p t_fall=50p input_load=1f
```

| Setting | Value | Reason |
|---|---|---|
| adc_bridge in_low, in_high | both at half the input swing | a sample between two thresholds is X, and Verilog takes 0 to X and X to 1 as two rising edges of clkh |
| adc_bridge rise_delay, fall_delay | 1 ps | the default is 1 ns |
| d_cosim delay | 100 ps | clock-to-output of the flops; the default is 1 ns and the floor 1 ps |
| dac_bridge out_low, out_high | 0 and 1.5 V | VREG at typical |
| dac_bridge t_rise, t_fall | 50 ps | |

The dac_bridge is an ideal source, so its high level does not follow VREG. Supply studies should drive the DTC and swap switches through a pair of inverters on VREG.

## Timing

An adc_bridge reports a crossing at the first accepted time point after it, so an edge can arrive up to one time step late. The comparator output must therefore cross its threshold at least one time step after clkh does, or the logic can take the new decision on the same edge. The StrongARM and SR latch take well over 100 ps, which is many steps of the loop deck. The smoke deck models them with 200 ps and also passes with a 2 ns maximum step, because the clock source and the bridges set breakpoints at the edges.

d_cosim is irreversible. The Verilog side advances only over accepted time points, and an output change shortens the SPICE step so that the output appears exactly `delay` after the input event. ivlng counts time in the design's precision (1 ps with the 1 ns / 1 ps timescale of both files).

At time zero d_cosim drives every output low. With Icarus the preset then appears `delay` later (dtc crosses 16 at 125 ps in the smoke run). With Verilator, an rst_n that is low from time zero never falls, so the preset is loaded only on the first clkh edge (10.2 ns in the same deck). A deck that needs the preset before the clock starts should pulse rst_n high and low again.

If the .vvp image is missing, ngspice prints "Unable to open input file" and then hangs with no time limit. A missing card instead stops ngspice at once, which is one reason the card is generated.

## Smoke run

benches/cosim_smoke.sp feeds an ideal swap, a 5 mV comparator offset and a clocked sign latch from analog sources, and runs 1.28 ms at a 2 ns maximum step from build/work/rtl, saving only the code and sw:

```
cd build/work/rtl && ngspice -b ../../../benches/cosim_smoke.sp
```

| Phase | vct_pll - vct_cal | Offset | Steps expected | Printed |
|---|---|---|---|---|
| 0 to 512 us | +2 mV | 0 | 6 up | steps_up = 6 |
| 512 to 768 us | +2 mV | 5 mV | 0 | steps_offset = 0 |
| 768 to 1280 us | -8 mV | 5 mV | 6 down | steps_down = 6 |

The run also prints first_step_decisions = 4096, sw_toggles = 63997 and steps = 12, then `smoke = pass` (Icarus backend, 58 CPU s). On a mismatch it prints `smoke = fail` and exits with status 1. The Verilator backend was not rerun with the 4096 threshold; with the earlier threshold of 16 both backends gave the same figures.
