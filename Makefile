# Liltrim build and checks

SHELL := /bin/bash
export HOME := $(CURDIR)/build/home
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build netlists top-typical test unit-test signoff plots pending crossings
all: build top-typical

build: netlists cosim layout

include mk/cosim.mk mk/logic.mk
include mk/layout.mk

netlists: $(NETLISTS)

build/home/.xschem:
	mkdir -p $@

build/xschem/%.spice: xschem/%.sch xschem/xschemrc | build/home/.xschem
	@mkdir -p build/xschem
	@echo "netlist: $*"
	@xschem $(XSCHEM_FLAGS) -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit; see build/xschem/$*.log"; exit 1; }

# Main job: the whole circuit at typical
top-typical: build
	signoff sim signoff/liltrim.toml top --corner tt --samples 0

test: build unit-test logic-test signoff plots pending

unit-test:
	tclsh tests/all.tcl

# Run the configurations at once, so the small ones fill the cores that the long top runs
# leave idle, then print each log whole and fail if any run failed.
signoff: build
	@pids=""; for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff: starting $$config"; \
	  signoff run $$config >build/signoff_$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff: $$config"; cat build/signoff_$$(basename $$config .toml).log; \
	done; \
	exit $$status

# Shortest bench of each block at the crossings of the ranges, outside CI
CROSSING_CORNERS := slow_cold_high_supply,fast_hot_low_supply,slow_res_low,fast_res_high
CROSSING_BENCHES := comparator preamp headroom step corr_step

crossings: build
	set -o pipefail; signoff sim tb/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 2 \
	    --out build/crossings 2>&1 | tee build/crossings.log

# Datasheet curves from the sign-off run, into build/plots
PLOT_SPEC ?= build/signoff/liltrim/spec
PLOT_RUN ?= run of commit $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)

plots:
	tclsh doc/plot_figures.tcl $(PLOT_SPEC) build/plots "$(PLOT_RUN)"

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
