# vlnggen with SystemVerilog file names

`ngspice vlnggen` given only .sv files built the Verilator image as a hidden file named `.so` in an object folder named `_obj_dir`, and scripts/cosim.sh reported that no image was built. vlnggen takes the output name from the first argument ending in `.v` and leaves the name empty when there is none.

scripts/cosim.sh now links rtl/dtc_tracker_cosim.sv into build/cosim/verilator as dtc_tracker_cosim.v, passes `-sv`, and gets dtc_tracker_cosim.so. The smoke deck then printed the same figures as with Icarus, apart from the later preset load described under Timing in "DTC tracker in ngspice through d_cosim".
