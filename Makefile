# Shevrin

PYTHON ?= python3
CONFIG := signoff/shevrin.toml
export PYTHONPATH := $(CURDIR)/model

.PHONY: all setup loop test signoff plots design-benches clean

all: loop

# install the Python packages the model and tests import
setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# loop bench at the typical corner, printing its figures
loop: setup
	signoff sim $(CONFIG) loop --corner typical

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

# bias, output buffer and divider design benches at three corners
design-benches: setup
	$(PYTHON) -m shevrin.design_benches

plots: setup
	$(PYTHON) -m shevrin.plots

clean:
	rm -rf build
