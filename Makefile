# ------------------------------------------------------------------------------
# Makefile : Maplead netlists, tests and sign-off
# ------------------------------------------------------------------------------

HOST_PYTHON ?= python3
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIG  := signoff/maplead.toml
CORE    := signoff/maplead_core.toml

export TMPDIR := /tmp

# Bench posts and command benches run "python3 -m maplead...", so the project's
# own environment goes first on the path.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv netlists layout layout-plot model check-generated unit signoff test top crossings mismatch clean

all: netlists layout model

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

# The system Python may be externally managed (PEP 668), so the project
# installs its packages into a virtual environment of its own.
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# matplotlib only for the datasheet plots
$(VENV)/plots-ready: $(VENV)/ready
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check matplotlib
	touch $@

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------

netlists: circuits/cap_array.sp circuits/test_control.sp

circuits/cap_array.sp: circuits/cap_array.py | $(VENV)/ready
	$(PYTHON) circuits/cap_array.py $@

circuits/test_control.sp: rtl/test_control.sv scripts/synth_test_control.tcl scripts/netlist_to_spice.py | $(VENV)/ready
	mkdir -p build/logic
	yosys -q -c scripts/synth_test_control.tcl
	$(PYTHON) scripts/netlist_to_spice.py build/logic/test_control.v $@

# The committed netlists must be what their generators give from the sources.
check-generated: $(VENV)/ready
	mkdir -p build/generated
	$(PYTHON) circuits/cap_array.py build/generated/cap_array.sp
	cmp circuits/cap_array.sp build/generated/cap_array.sp
	mkdir -p build/logic
	yosys -q -c scripts/synth_test_control.tcl
	$(PYTHON) scripts/netlist_to_spice.py build/logic/test_control.v build/generated/test_control.sp
	cmp circuits/test_control.sp build/generated/test_control.sp

# ------------------------------------------------------------------------------
# Layout of the core
# ------------------------------------------------------------------------------

layout: $(VENV)/ready
	$(PYTHON) layout/core.py --out build/gds

# the committed picture of the core, from KLayout's Python module
layout-plot: layout
	$(KLAYOUT_PYTHON) doc/core_layout.py --gds build/gds --out doc/core_layout.png

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------

PLOT_CORNERS := tt ss_cold ff_hot
PLOT_JOBS    ?= 3
PLOT_RUNS    := $(foreach bench,ac noise model,$(addprefix plot-run-$(bench)-,$(PLOT_CORNERS)))
RLD_RUNS     := $(addprefix plot-run-rld_pm-,$(PLOT_CORNERS))

.PHONY: plots rld-plot thd-sweep figures $(PLOT_RUNS) $(RLD_RUNS)

# gain, noise density and THD against amplitude at three corners, outside
# CI, with matplotlib
plots: layout model $(VENV)/plots-ready
	$(MAKE) --no-print-directory -j $(PLOT_JOBS) $(PLOT_RUNS)
	$(PYTHON) doc/gain.py --out doc/gain.png $(foreach corner,$(PLOT_CORNERS),build/plots/ac_$(corner)/spec/ac/$(corner))
	$(PYTHON) doc/noise.py --out doc/noise.png $(foreach corner,$(PLOT_CORNERS),build/plots/noise_$(corner)/spec/noise/$(corner))
	$(PYTHON) doc/thd.py --out doc/thd.png $(foreach corner,$(PLOT_CORNERS),build/plots/model_$(corner)/spec/model/$(corner))

# RLD loop gain and phase, worst body case at three corners, outside CI
rld-plot: layout model $(VENV)/plots-ready
	$(MAKE) --no-print-directory -j $(PLOT_JOBS) $(RLD_RUNS)
	$(PYTHON) doc/rld_loop.py --out doc/rld_loop.png $(foreach corner,$(PLOT_CORNERS),build/plots/rld_pm_$(corner)/spec/rld_pm/$(corner))

# the datasheet's table of every row at three corners, from the run folders
# of one `make test`; RUN names that run in the file's header
figures: $(VENV)/ready
	$(PYTHON) doc/figures.py --run "$(RUN)" --out doc/datasheet_figures.rst \
	  $(CONFIG)=build/signoff/maplead $(CORE)=build/signoff/maplead_core

# THD against amplitude alone, from the model
thd-sweep: layout model $(VENV)/plots-ready
	$(MAKE) --no-print-directory -j $(PLOT_JOBS) $(addprefix plot-run-model-,$(PLOT_CORNERS))
	$(PYTHON) doc/thd.py --out doc/thd.png $(foreach corner,$(PLOT_CORNERS),build/plots/model_$(corner)/spec/model/$(corner))

# Each run is held to one ngspice at a time, so PLOT_JOBS bounds the total.
$(PLOT_RUNS) $(RLD_RUNS): plot-run-%:
	$(SIGNOFF) sim $(CONFIG) $(firstword $(subst -, ,$*)) --corner $(lastword $(subst -, ,$*)) -j 1 --out build/plots/$(subst -,_,$*)

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------

model: build/model/maplead.osdi

build/model/maplead.osdi: model/maplead.va
	mkdir -p build/model
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# both configurations run whole, and either one failing fails the target
signoff: layout model
	status=0; \
	$(SIGNOFF) run $(CORE) -j $(JOBS) || status=1; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) || status=1; \
	exit $$status

test: check-generated model unit signoff

# whole front end at the typical corner
top: layout
	$(SIGNOFF) sim $(CONFIG) top --corner tt --out build/sim/top

# 300 fixed mismatch seeds at tt, outside CI
mismatch: layout
	$(SIGNOFF) sim $(CONFIG) cmrr --corner tt --samples 300 --schematic -j $(JOBS) --out build/sim/mismatch_cmrr
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 300 -j $(JOBS) --out build/sim/mismatch_offset

# short benches at the crossings of the ranges, outside CI
crossings: layout $(VENV)/ready
	$(PYTHON) scripts/crossings.py -j $(JOBS)

clean:
	rm -rf build
