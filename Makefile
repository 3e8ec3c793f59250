# BASIM build, main job and tests

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup logic layout layout_png ramp test pytest signoff crossings mismatch datasheet clean

all: logic

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# decision logic onto kit standard cells
logic: build/logic/basim_logic.sp

build/logic/basim_logic.sp: logic/basim_logic.sv logic/synth.ys scripts/logic_spice.py circuits/basim_mdac.sp
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -p 'script logic/synth.ys; write_json build/logic/basim_logic.json'
	$(PYTHON) scripts/logic_spice.py build/logic/basim_logic.json build/logic/basim_logic.sp --cells build/logic/cells.txt \
		--instance-in circuits/basim_mdac.sp

# drawn capacitor core; the GDS stays in build/
PYTHON_EXE ?= $(PYTHON)

layout: build/layout/basim_core.gds

build/layout/basim_core.gds: layout/basim_core.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/basim_core.py $@

layout_png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/basim_core.gds doc/basim_core_layout.png

# main job: the typical ramp with its plot
ramp: setup logic layout
	signoff sim signoff/basim.toml ramp --corner tt
	$(PYTHON) scripts/plot_ramp.py build/signoff/basim.sim.ramp/spec/ramp/tt/ramp_0 build/ramp_tt.png

# tests: the project's own, then sign-off on every configuration
test: setup logic layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# once-off sweeps outside CI; their records are committed, misses too
crossings: setup logic layout
	$(PYTHON) scripts/sweep_record.py crossings doc/records/crossings.md

mismatch: setup logic layout
	$(PYTHON) scripts/sweep_record.py mismatch doc/records/mismatch.md -j $(shell nproc)

# datasheet tables and plots from one sign-off build (make datasheet SIGNOFF_BUILD=path/to/build/signoff)
SIGNOFF_BUILD ?= build/signoff
DATASHEET_RUN ?= sign-off run of commit $(shell git -C $(SIGNOFF_BUILD) describe --always --dirty 2>/dev/null)
NOISE_BUILD ?= $(SIGNOFF_BUILD)/basim
NOISE_RUN ?= noise testbench at tt of the $(DATASHEET_RUN)
LAYOUT_GDS ?= $(SIGNOFF_BUILD)/../layout/basim_core.gds

datasheet:
	$(PYTHON) scripts/datasheet_plots.py ramp $(SIGNOFF_BUILD)/basim doc/datasheet_ramp.png
	$(PYTHON) scripts/datasheet_plots.py settle $(SIGNOFF_BUILD)/basim doc/datasheet_settle.png
	$(PYTHON) scripts/datasheet_plots.py noise $(NOISE_BUILD) doc/datasheet_noise.png
	$(PYTHON) scripts/datasheet_plots.py offsets $(SIGNOFF_BUILD)/basim doc/datasheet_offsets.png
	@# a build without the model testbench has no spectrum, and the datasheet says so
	@if [ -d $(SIGNOFF_BUILD)/basim/spec/model ]; then \
		echo "$(PYTHON) scripts/datasheet_plots.py model $(SIGNOFF_BUILD)/basim doc/datasheet_model.png"; \
		$(PYTHON) scripts/datasheet_plots.py model $(SIGNOFF_BUILD)/basim doc/datasheet_model.png || exit 1; \
	else \
		echo "no model testbench in $(SIGNOFF_BUILD)"; rm -f doc/datasheet_model.png; \
	fi
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_GDS) doc/basim_core_layout.png
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_BUILD) doc/datasheet.rst.in doc/datasheet.rst \
		--run "$(DATASHEET_RUN)" --noise-run "$(NOISE_RUN)"

clean:
	rm -rf build
