# Nerquad PLL

PYTHON ?= python3
JOBS ?= 4
CONFIG = signoff/nerquad.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS = build/signoff/nerquad.sim.model+loop/spec

.PHONY: all typical plots test pytest signoff crossings clean

all: plots

# Run the model and the whole transistor loop at the typical corner
# The rows that are still pending make signoff sim exit non-zero, so its status
# is ignored here. The old runs are removed first, so the plots fail if this run
# left no loop summary.
typical:
	rm -rf $(RUNS)
	-signoff sim $(CONFIG) model loop --corner tt -j $(JOBS)

# Draw tuning curves, lock transient and step responses from that run
plots: typical
	$(PYTHON) -m nerquad.plots $(RUNS) doc/plots

# Run the tests and the sign-off of every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config -j $(JOBS)"; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

# Run each block's shortest bench at the crossing corners, outside CI
crossings:
	$(PYTHON) -m nerquad.crossings -j $(JOBS)

clean:
	rm -rf build
