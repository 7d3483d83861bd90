# Datasheet runs and plots, outside CI

DATASHEET_CORNERS := tt ss_cold ff_hot
DATASHEET_BENCHES := startup supply_ramp loopgain_curve supply_sweep outputs powerdown model
# A run is named by the last commit that changed what it simulates
DATASHEET_INPUTS := benches spice xschem model layout rtl signoff/ascfbosc.toml signoff/ascfbosc.limits.toml
DATASHEET_RUNS := $(foreach bench,$(DATASHEET_BENCHES),$(foreach corner,$(DATASHEET_CORNERS),build/datasheet/$(bench)/$(corner).log))

.PHONY: datasheet datasheet-tools datasheet-runs

datasheet: datasheet-runs
	tclsh datasheet/plots.tcl build/datasheet doc
	tclsh datasheet/table.tcl runs build/datasheet doc/datasheet.md

# Fail before hours of simulation when a tool is missing
datasheet-tools:
	@command -v gnuplot >/dev/null || { echo "datasheet: gnuplot is not installed (apt-get install gnuplot-nox)"; exit 1; }
	@gnuplot -e 'set terminal pngcairo' || { echo "datasheet: gnuplot has no pngcairo terminal"; exit 1; }
	@command -v signoff >/dev/null || { echo "datasheet: signoff is not on PATH"; exit 1; }

datasheet-runs: $(DATASHEET_RUNS)

# One bench at one corner; the commit and the CPU time are kept beside the run.
# signoff sim also exits with an error when a row misses or is not measured at
# a corner that the row does not hold, so the run is kept, and the plot and
# table scripts fail on any figure that is missing.
build/datasheet/%.log: | datasheet-tools netlists logic layout
	@mkdir -p $(@D)
	@echo "datasheet run $(*D) at $(*F)"
	@{ git log -1 --format=%h -- $(DATASHEET_INPUTS); git diff --quiet HEAD -- $(DATASHEET_INPUTS) || echo with local changes; } | paste -sd ' ' >build/datasheet/$*.commit
	@TIMEFORMAT='%R %U %S'; { time signoff sim signoff/ascfbosc.toml $(*D) --corner $(*F) --out build/datasheet/$* >build/datasheet/$*.out 2>&1; } 2>build/datasheet/$*.time || echo "datasheet: signoff sim exited with an error for $(*D) at $(*F); the plots and tables use only what it printed"
	@mv build/datasheet/$*.out $@

# Rewrite the electrical table from a CI run's spec folder; name the run in CI_RUN
CI_SPEC ?= build/signoff/ascfbosc/spec
.PHONY: datasheet-table
datasheet-table:
	@test -n "$(CI_RUN)" || { echo "datasheet-table: set CI_RUN to the run, for example CI_RUN='the clean-clone CI run at commit 1234abc'"; exit 1; }
	tclsh datasheet/table.tcl ci $(CI_SPEC)/table.md $(CI_SPEC)/values.csv "$(CI_RUN)" doc/datasheet.md
