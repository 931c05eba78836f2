#!/bin/sh
# Lint, synthesis read and the self-checking Icarus benches of the logic
set -eu
cd "$(dirname "$0")/.."
mkdir -p build/work/rtl

logic="rtl/mimvane_logic.sv rtl/calibration_sequencer.sv rtl/frequency_counter.sv"
logic="$logic rtl/reference_watchdog.sv rtl/reset_synchroniser.sv rtl/dtc_tracker.sv"

verilator --lint-only -Wall rtl/dtc_tracker.sv
verilator --lint-only -Wall --top-module mimvane_logic $logic
TMPDIR=/tmp yosys -q -p "read_slang $logic; synth -top mimvane_logic; check -assert"

iverilog -g2012 -Wall -o build/work/rtl/tb_dtc_tracker.vvp rtl/dtc_tracker.sv tests/rtl/tb_dtc_tracker.sv
vvp -n build/work/rtl/tb_dtc_tracker.vvp

iverilog -g2012 -Wall -o build/work/rtl/tb_mimvane_logic.vvp $logic tests/rtl/tb_mimvane_logic.sv
vvp -n build/work/rtl/tb_mimvane_logic.vvp
