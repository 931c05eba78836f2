# ngspice hangs when the d_cosim image is missing

With build/cosim/dtc_tracker_cosim.vvp moved away, `ngspice -b ../../../benches/cosim_smoke.sp` printed "Unable to open input file" twice, warned that the co-simulator had 0 inputs and 0 outputs, and then sat at the initial transient solution until it was killed after 300 s. The Icarus shim waits for a Verilog simulation that never started.

scripts/cosim.sh now also writes build/cosim/dtc_tracker_cosim.spice, the d_cosim model card with the image's absolute path, and the deck includes it. Without a build the include is missing and ngspice stops at once with exit status 1. Any deck that uses the tracker should include the card rather than write its own model line.
