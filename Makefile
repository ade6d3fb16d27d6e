# Nerquad PLL

PYTHON ?= python3
JOBS ?= 4
CONFIG = signoff/nerquad.toml
RUNS = build/signoff/nerquad.sim.model+loop/spec

.PHONY: all typical plots test pytest signoff clean

all: plots

# Run the model and the whole transistor loop at the typical corner
# The model rows that are not built yet make signoff sim exit non-zero, so its
# status is ignored here; the plots fail if the loop bench left no summary.
typical:
	-signoff sim $(CONFIG) model loop --corner tt -j $(JOBS)

# Draw tuning curves, lock transient and step responses from that run
plots: typical
	$(PYTHON) -m nerquad.plots $(RUNS) doc/plots

# Run the tests and the sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $(JOBS)

clean:
	rm -rf build
