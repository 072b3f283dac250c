# ------------------------------------------------------------------------------
# Makefile : Maplead netlists, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
CONFIG  := signoff/maplead.toml

export TMPDIR := /tmp

.PHONY: all netlists check-generated unit signoff test top crossings clean

all: netlists

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------

netlists: circuits/cap_array.sp circuits/test_control.sp

circuits/cap_array.sp: circuits/cap_array.py
	$(PYTHON) circuits/cap_array.py $@

circuits/test_control.sp: rtl/test_control.sv scripts/synth_test_control.tcl scripts/netlist_to_spice.py
	mkdir -p build/logic
	yosys -q -c scripts/synth_test_control.tcl
	$(PYTHON) scripts/netlist_to_spice.py build/logic/test_control.v $@

# The committed netlists must be what their generators give from the sources.
check-generated:
	mkdir -p build/generated
	$(PYTHON) circuits/cap_array.py build/generated/cap_array.sp
	cmp circuits/cap_array.sp build/generated/cap_array.sp
	mkdir -p build/logic
	yosys -q -c scripts/synth_test_control.tcl
	$(PYTHON) scripts/netlist_to_spice.py build/logic/test_control.v build/generated/test_control.sp
	cmp circuits/test_control.sp build/generated/test_control.sp

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

test: check-generated unit signoff

# whole front end at the typical corner
top:
	$(SIGNOFF) sim $(CONFIG) top --corner tt --out build/sim/top

# short benches at the crossings of the ranges, outside CI
crossings:
	$(PYTHON) scripts/crossings.py -j $(JOBS)

clean:
	rm -rf build
