# Stock OpenROAD flow of the window counter

.PHONY: flow

flow:
	tclsh flow/run_flow.tcl
