# Ampvane build and checks
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all chain plots sizes sizes-check layout pytest signoff test clean

all: test

# main job: the chain at tt, then the results table
chain:
	signoff sim signoff/ampvane.toml chain --corner tt
	cat build/signoff/ampvane.sim.chain/spec/table.md

# PNGs in doc/plots/ (generated): the chain's IF at tt, the trim search at every corner, the drawn core
plots: layout
	signoff sim signoff/ampvane.toml chain --corner tt
	signoff sim signoff/ampvane.toml trim
	$(PYTHON) doc/plots/plot_figures.py
	$(PYTHON) layout/plot_layout.py

sizes:
	$(PYTHON) sizing/size.py

sizes-check:
	$(PYTHON) sizing/size.py --check

# GDS of the drawn blocks in build/layout/
layout:
	$(PYTHON) layout/mixer_core.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@set -e; for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done

test: pytest signoff

# long runs, outside CI: each writes its table under doc/ (ARGS=--schematic keeps the schematic core)
.PHONY: crossings twotone mismatch headroom

crossings:
	$(PYTHON) benches/crossings.py $(ARGS)

twotone:
	$(PYTHON) benches/twotone.py $(ARGS)

mismatch:
	$(PYTHON) benches/mismatch.py $(ARGS)

headroom:
	$(PYTHON) benches/headroom.py

clean:
	rm -rf build
