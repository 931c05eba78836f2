#!/bin/sh
# Lint, synthesis read and the self-checking Icarus bench for dtc_tracker
set -eu
cd "$(dirname "$0")/.."
mkdir -p build/work/rtl

verilator --lint-only -Wall rtl/dtc_tracker.sv
TMPDIR=/tmp yosys -q -p "read_slang rtl/dtc_tracker.sv; synth -top dtc_tracker"

iverilog -g2012 -Wall -o build/work/rtl/tb_dtc_tracker.vvp rtl/dtc_tracker.sv tests/rtl/tb_dtc_tracker.sv
vvp -n build/work/rtl/tb_dtc_tracker.vvp
