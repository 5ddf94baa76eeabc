# Shevrin

PYTHON ?= python3
# klayout.db and the kit's PCells run under the EDA Python where there is one
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIG := signoff/shevrin.toml
export PYTHONPATH := $(CURDIR)/model

.PHONY: all setup layout layout-plot loop logic flow test signoff plots design-benches crossings clean

all: loop

# install the Python packages the model and tests import
setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# draw the TDC into build/layout
layout: setup
	$(KLAYOUT_PYTHON) layout/tdc.py

# redraw doc/tdc_layout.png from the built layout
layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py

# loop bench at the typical corner, printing its figures
LOOP_LOG := build/signoff/shevrin.sim.loop/spec/loop/typical/command.log

loop: setup layout
	@echo "make: running the loop bench at the typical corner: its block runs, the settling run and ten transistor cycles"
	@echo "make: it takes about 12 minutes on an 8-core machine and prints its figures only at the end"
	@echo "make: follow its progress with: tail -f $(LOOP_LOG)"
	signoff sim $(CONFIG) loop --corner typical

# logic bench around the time-domain plant, with the reset test
logic: setup
	$(PYTHON) -m shevrin.logic_bench

# flow bench as sign-off runs it: the stock OpenROAD flow on the loop logic, timing at the slow
# and fast corners, and power from the routed netlist traced in lock
flow: setup
	@echo "make: running the logic through the stock OpenROAD flow on three cores, then the routed netlist in lock in Icarus, timing and power"
	@echo "make: it takes 10 to 14 minutes on an 8-core machine, most of it detailed routing; each stage logs to build/flow/bench"
	$(PYTHON) -m shevrin.flow_bench

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	signoff run signoff/tdc.toml
	signoff run -j 6 $(CONFIG)

# bias, output buffer and divider design benches at three corners
design-benches: setup
	$(PYTHON) -m shevrin.design_benches

# block benches at the crossings of the specification's ranges, two ngspice at a time
crossings: setup
	$(PYTHON) -m shevrin.crossings

plots: setup
	$(PYTHON) -m shevrin.plots

clean:
	rm -rf build
