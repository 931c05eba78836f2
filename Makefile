# Mimvane: benches, tests and sign-off

CONFIG ?= signoff/mimvane.toml
CORNER ?= typical
BENCH ?= osc
JOBS ?= 8
PYTHON ?= python3

export TMPDIR ?= /tmp

.PHONY: loop sim test test-python test-rtl check signoff pending plots cosim clean

# closed loop on transistors at one corner
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) doc/plots/lock_transient.py build/signoff/mimvane.sim.loop/spec/loop/$(CORNER)/phase_error.csv doc/plots/lock_transient.png

# one bench at one corner, for example make sim BENCH=dtc CORNER=slow
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

cosim:
	bash scripts/cosim.sh

test: test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl:
	bash scripts/test_rtl.sh

signoff: cosim
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
