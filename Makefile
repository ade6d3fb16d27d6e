# Nerquad PLL

JOBS ?= 4
CONFIG = signoff/nerquad.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS = build/signoff/nerquad.sim.model+loop/spec

# Python environment of the project, built from requirements.txt when missing
BASE_PYTHON ?= python3
VENV = $(CURDIR)/build/venv
PYTHON = $(VENV)/bin/python
ENVIRONMENT = $(VENV)/.requirements

# Keep every cache inside the build
# The benches run python3 from PATH, so the environment goes first there.
# A missing or unwritable HOME is replaced, because pip and matplotlib write below it.
export PATH := $(VENV)/bin:$(PATH)
ifeq ($(shell test -n "$$HOME" && test -d "$$HOME" && test -w "$$HOME" && echo ok),)
export HOME := $(CURDIR)/build/home
endif
export XDG_CACHE_HOME := $(CURDIR)/build/cache
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export MPLBACKEND := Agg
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

# Layout of the drawn divider, built with the kit's device generators in Magic
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT = build/layout/cml_div2.gds
MERGED = build/layout/cml_div2.merged.spice

.PHONY: all environment typical plots layout test pytest signoff crossings flow clean

all: plots

# Build the environment
environment: $(ENVIRONMENT)

$(ENVIRONMENT): requirements.txt
	@mkdir -p $(HOME) build
	@echo "building build/venv from requirements.txt with $$($(BASE_PYTHON) --version)"
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	cp requirements.txt $@

# Run the model and the whole transistor loop at the typical corner
# The rows that are still pending make signoff sim exit non-zero, so its status
# is ignored here. The old runs are removed first, so the plots fail if this run
# left no loop summary.
typical: $(ENVIRONMENT) $(LAYOUT) $(MERGED)
	rm -rf $(RUNS)
	-signoff sim $(CONFIG) model loop --corner tt -j $(JOBS)

# Draw tuning curves, lock transient and step responses from that run
plots: typical
	$(PYTHON) -m nerquad.plots $(RUNS) doc/plots

# Draw the divider into build/layout
# The old GDS is removed first, so a script that stops half way leaves no layout behind.
layout: $(LAYOUT) $(MERGED)

$(LAYOUT): layout/cml_div2.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/cml_div2.tcl \
	  < /dev/null > magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "magic wrote no $@"; exit 1; }
	@echo "wrote $@"

# Merge the extraction's parallel fingers for the benches
$(MERGED): $(LAYOUT) layout/merge.py
	rm -f $@
	signoff extract layout/extract.toml cml_div2
	python3 layout/merge.py build/extracted/cml_div2.spice $@

# Run the tests and the sign-off of every configuration
test: pytest signoff

pytest: $(ENVIRONMENT)
	$(PYTHON) -m pytest -q tests

signoff: $(ENVIRONMENT) $(LAYOUT) $(MERGED)
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config -j $(JOBS)"; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

# Run each block's shortest bench at the crossing corners, outside CI
crossings: $(ENVIRONMENT) $(LAYOUT) $(MERGED)
	$(PYTHON) -m nerquad.crossings -j $(JOBS)

# Take the calibration logic through the kit's stock OpenROAD flow into build/flow
flow:
	flow/run.sh build/flow

clean:
	rm -rf build
