# Mimvane: benches, tests and sign-off

CONFIG ?= signoff/mimvane.toml
CORNER ?= typical
BENCH ?= osc
JOBS ?= $(shell nproc)
PYTHON ?= python3

export TMPDIR ?= /tmp

.PHONY: deps loop smoke sim crossings test test-python test-rtl synth check signoff pending cosim clean

# Python packages the measurements, tests and plots import
deps:
	@$(PYTHON) -c "import numpy, matplotlib, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy matplotlib

# closed loop on transistors at one corner, with the tracker's d_cosim image built first
LOOP_OUT ?= build/loop/$(CORNER)
# A missed row still leaves the trajectory, so the plot is redrawn before the verdict is passed on.
loop: deps cosim
	@status=0; signoff sim $(CONFIG) loop --corner $(CORNER) --out $(LOOP_OUT) || status=$$?; \
	trajectory=$(LOOP_OUT)/spec/loop/$(CORNER)/phase_error.csv; \
	if [ -f $$trajectory ]; then \
		$(PYTHON) doc/plots/lock_transient.py $$trajectory doc/plots/lock_transient.png \
			"loop bench, $(CORNER) corner, schematic" && echo "lock transient redrawn: doc/plots/lock_transient.png"; \
	else echo "loop: no trajectory in $(LOOP_OUT), so the lock transient was not redrawn"; status=1; fi; \
	echo "loop bench at $(CORNER): signoff sim exit status $$status (rows and figures above)"; \
	[ $$status -eq 0 ] || [ -f $$trajectory ]

# one bench at one corner, for example make sim BENCH=dtc CORNER=slow
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossing corners, outside CI; writes doc/crossings.md
crossings:
	$(PYTHON) scripts/crossings.py

cosim:
	bash scripts/cosim.sh

# d_cosim smoke run of the tracker on analog sources
smoke: cosim
	mkdir -p build/work/rtl
	cd build/work/rtl && ngspice -b ../../../benches/cosim_smoke.sp

test: deps test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl:
	bash scripts/test_rtl.sh

# generic synthesis of the logic: no latches, and the cell count
LOGIC_SOURCES = rtl/mimvane_logic.sv rtl/calibration_sequencer.sv rtl/frequency_counter.sv \
	rtl/reference_watchdog.sv rtl/reset_synchroniser.sv rtl/dtc_tracker.sv
synth:
	yosys -p "read_slang $(LOGIC_SOURCES); synth -top mimvane_logic; check -assert; stat"

signoff: cosim
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
