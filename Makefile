# Ampvane build and checks
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all chain plots sizes sizes-check pytest signoff test clean

all: test

# main job: the chain at tt, then the results table
chain:
	signoff sim signoff/ampvane.toml chain --corner tt
	cat build/signoff/ampvane.sim.chain/spec/table.md

# PNGs in doc/plots/ (generated): the chain's IF at tt and the trim search at every corner
plots:
	signoff sim signoff/ampvane.toml chain --corner tt
	signoff sim signoff/ampvane.toml trim
	$(PYTHON) doc/plots/plot_figures.py

sizes:
	$(PYTHON) sizing/size.py

sizes-check:
	$(PYTHON) sizing/size.py --check

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done

test: pytest signoff

clean:
	rm -rf build
