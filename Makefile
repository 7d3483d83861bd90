# ascfbosc build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlists sim tests signoff test clean

all: netlists logic

include mk/logic.mk

netlists: $(NETLISTS)

# xschem needs its user folder, and undo in memory when several run at once
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $* has no .subckt line"; exit 1; }

# Run the start-up bench at the typical corner
sim: netlists logic
	signoff sim signoff/ascfbosc.toml startup --corner tt

# Run the project's own tests
tests: netlists logic
	tclsh tests/run_all.tcl

# Run the whole sign-off on every configuration, with the pending list first
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists logic
	@echo "== signoff/pending"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

test: tests signoff

clean:
	rm -rf build
