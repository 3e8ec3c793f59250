# BASIM build, main job and tests

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup logic ramp test pytest signoff crossings mismatch clean

all: logic

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# decision logic onto kit standard cells
logic: build/logic/basim_logic.sp

build/logic/basim_logic.sp: logic/basim_logic.sv logic/synth.ys scripts/logic_spice.py
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s logic/synth.ys
	$(PYTHON) scripts/logic_spice.py build/logic/basim_logic.json build/logic/basim_logic.sp --cells build/logic/cells.txt

# main job: the typical ramp with its plot
ramp: setup logic
	signoff sim signoff/basim.toml ramp --corner tt
	$(PYTHON) scripts/plot_ramp.py build/signoff/basim.sim.ramp/spec/ramp/tt/ramp_0 build/ramp_tt.png

# tests: the project's own, then sign-off on every configuration
test: setup logic pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# once-off sweeps outside CI; their records are committed, misses too
crossings: setup logic
	$(PYTHON) scripts/sweep_record.py crossings doc/records/crossings.md

mismatch: setup logic
	$(PYTHON) scripts/sweep_record.py mismatch doc/records/mismatch.md -j 6

clean:
	rm -rf build
