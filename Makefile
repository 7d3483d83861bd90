# ascfbosc build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all netlists layout layout-png sim crossings mode-changes tests model-test signoff test clean

all: netlists logic

include mk/logic.mk
include mk/flow.mk
include mk/datasheet.mk

netlists: $(NETLISTS)

# xschem needs its user folder, and undo in memory when several run at once
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $* has no .subckt line"; exit 1; }

# Draw the core in Magic; the script writes its cells and GDS in build/layout
layout: build/layout/pierce_core.gds

build/layout/pierce_core.gds: layout/pierce_core.tcl
	@mkdir -p build/layout
	@echo "layout pierce_core"
	@cd build/layout && rm -f *.mag pierce_core.gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pierce_core.tcl </dev/null >pierce_core.log 2>&1 || { cat pierce_core.log; exit 1; }
	@test -s $@ || { cat build/layout/pierce_core.log; echo "layout: magic wrote no $@"; exit 1; }

# Render the committed picture of the layout
layout-png: build/layout/pierce_core.gds
	$(PYTHON_EXE) layout/snapshot.py $< doc/pierce_core_layout.png

# Run the start-up bench at the typical corner, on the drawn core
sim: netlists logic layout
	signoff sim signoff/ascfbosc.toml startup --corner tt

# Run each block's shortest bench, and the start-up, at the crossings of the
# corner ranges; these runs stay outside CI
CROSSING_BENCHES := bias_start bias_loop loopgain buffer_ac detector prescaler codesign startup alc
CROSSING_CORNERS := ss_cold_lv,ss_cold_hv,ff_hot_lv,ss_cold_rc_low,ff_hot_rc_high

crossings: netlists logic layout
	@mkdir -p build/crossings
	signoff sim crossings/ascfbosc_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 --out build/crossings/runs 2>&1 | tee build/crossings/crossings.log

# Change modes with the loop closed: alc_en low and high, en low and high,
# and a supply ramp, each at the slow cold and fast hot corners (outside CI)
mode-changes: netlists logic layout
	@mkdir -p build/crossings
	signoff sim crossings/ascfbosc_crossings.toml alc_mode alc_toggle alc_ramp --corner ss_cold,ff_hot \
		--samples 0 --out build/crossings/modes 2>&1 | tee build/crossings/modes.log

# Run the project's own tests
tests: netlists logic
	tclsh tests/run_all.tcl

# Test the model bench's measurements and the model in Icarus
model-test:
	tclsh tests/model_test.tcl

# Run the whole sign-off on every configuration, with the pending list first
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists logic layout
	@echo "== signoff/pending"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# Run the tests beside the sign-off, which leaves cores idle while its longest
# benches finish, and print their log once both are done
test: netlists logic layout
	@mkdir -p build
	@echo "== tests, logged to build/tests.log"
	@tclsh tests/run_all.tcl >build/tests.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$tests || status=1; \
	echo "== tests"; cat build/tests.log; \
	exit $$status

clean:
	rm -rf build
