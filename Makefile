# Ampvane build and checks
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all chain plots plots-from-run datasheet sizes sizes-check layout merged model pytest signoff test clean

all: test

# main job: the chain at tt, then the results table
# Every signoff run needs the drawn core and the compiled model that signoff/ampvane.toml names.
chain: merged model
	signoff sim signoff/ampvane.toml chain --corner tt
	cat build/signoff/ampvane.sim.chain/spec/table.md

# PNGs in doc/plots/ (generated): the chain's IF at tt, then gain, trim, S11, noise figure,
# compression and two-tone at every corner, and the drawn core
plots: merged model
	signoff sim signoff/ampvane.toml chain --corner tt
	signoff sim signoff/ampvane.toml trim
	signoff sim signoff/ampvane.toml match
	signoff sim signoff/ampvane.toml noise
	signoff sim signoff/ampvane.toml model
	$(PYTHON) doc/plots/plot_figures.py
	$(PYTHON) layout/plot_layout.py

# the same PNGs from the folder of the last `make signoff`, with no simulation of their own
plots-from-run: layout
	$(PYTHON) doc/plots/plot_figures.py --from-run
	$(PYTHON) layout/plot_layout.py

# results table of doc/datasheet.md, from the last `make signoff`
datasheet:
	$(PYTHON) doc/datasheet_results.py

sizes:
	$(PYTHON) sizing/size.py

sizes-check:
	$(PYTHON) sizing/size.py --check

# GDS of the drawn blocks in build/layout/
layout:
	$(PYTHON) layout/mixer_core.py

# the core's extracted netlist with its fingers merged, which every bench of signoff/ampvane.toml simulates
# Kept apart from layout, because the drawn core's planted fault must reach LVS through `make layout`.
merged: layout
	signoff extract signoff/mixer_core.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/mixer_core.spice build/extracted/mixer_core_merged.spice

# block model, compiled for ngspice
model: build/model/ampvane.osdi

build/model/ampvane.osdi: model/ampvane.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

pytest:
	$(PYTHON) -m pytest -q tests

signoff: merged model
	@set -e; for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done

test: pytest signoff

# long runs, outside CI: each writes its table under doc/ (ARGS=--schematic keeps the schematic core)
.PHONY: crossings twotone mismatch headroom chain-noise supply-sweep supply merge-check

crossings: merged model
	$(PYTHON) sweeps/crossings.py $(ARGS)

twotone: merged model
	$(PYTHON) sweeps/twotone.py $(ARGS)

mismatch: merged model
	$(PYTHON) sweeps/mismatch.py $(ARGS)

headroom: merged model
	$(PYTHON) sweeps/headroom.py

chain-noise: merged model
	$(PYTHON) sweeps/chain_noise.py $(ARGS)

supply-sweep: merged model
	$(PYTHON) sweeps/supply_sweep.py $(ARGS)

# supply steps of +100 and -100 mV and supply ripple during a chain record at tt, ss_hot and ss_hot_bcs
supply: merged model
	$(PYTHON) sweeps/supply_steps.py $(ARGS)

# the per-finger and the merged extracted core side by side at tt and ss_hot
merge-check: merged model
	$(PYTHON) sweeps/merge_check.py

clean:
	rm -rf build
