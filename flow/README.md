# freq_counter flow

freq_counter goes from rtl/freq_counter.sv to a routed GDS through the stock OpenROAD-flow-scripts flow for sky130hd in $FLOW_HOME (default /opt/orfs/flow). `make flow` runs it into build/flow, and the command bench flow of signoff/ascfbosc.toml runs it in its own run folder. Every output goes under that folder (WORK_HOME), and nothing is written under $FLOW_HOME. The flow runs on two threads and takes about 3 minutes.

| File | Contents |
|---|---|
| config.mk | design, platform, corners, repair margins and the report hook |
| constraint.sdc | clocks, port delays, derate, clock groups and crossing bounds |
| corner_report.tcl | hook that the flow runs after its final report (POST_FINAL_REPORT_TCL), writing reports/.../6_corner_slack.rpt |
| run_flow.tcl | runs synth, floorplan, place, cts, route, finish and drc, then the reader |
| flow_report.tcl | reads the reports and prints the figures |

## Figures

run_flow.tcl prints these figures, and fails if a stage fails or a report is missing or cannot be read.

| Figure | Source |
|---|---|
| violations | sum of the three counts below |
| route_violations | last "Number of violations" of detailed routing (5_2_route.log) |
| antenna_violations | last net count of check_antennas after routing (5_2_route.log) |
| drc_violations | the flow's KLayout deck on 6_final.gds (6_drc_count.rpt) |
| setup_slack_ns | worst setup, recovery and bound slack over both corners (6_corner_slack.rpt) |
| hold_slack_ns | worst hold and removal slack over both corners (6_corner_slack.rpt) |

At commit 0fcdf9b the bench printed violations = 0, setup_slack_ns = 1.3191 (slow corner, the div8 counter) and hold_slack_ns = 0.1034 (fast corner, div8), from `signoff sim signoff/ascfbosc.toml flow` on a clean clone. The worst over both corners agrees with the flow's own finish__timing__setup__ws and finish__timing__hold__ws.

## Corners

The flow times and repairs two corners from the kit's Liberty in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib, with a hold repair margin of 0.1 ns. The kit has no Liberty at 1.62 V or 1.98 V, so the nearest files are used. On the routed block, ss_n40C_1v60 gave less setup slack than ss_100C_1v60 (1.32 ns against 1.72 ns), and ff_n40C_1v95 less hold slack than ff_100C_1v95 (0.103 ns against 0.118 ns).

| Corner | Liberty | Use |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | setup, 20 mV below the lowest supply |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | hold, 30 mV below the highest supply |

Every delay is derated by 5% (set_timing_derate -early 0.95 -late 1.05) at both corners. The derate is honoured: on the routed block with the flow's SDC, removing it raised the slow setup slack from 1.234 ns to 1.360 ns and the fast hold slack from 0.111 ns to 0.121 ns (OpenSTA with global-route parasitics).

## Clocks and crossings

ref_clk is 10 ns. div8 is 4.0 ns, the fastest expected rate for a carrier of at most about 2.0 GHz. The clocks are declared asynchronous with set_clock_groups, and three crossings get a bounded delay.

| Crossing | From | To | Bound |
|---|---|---|---|
| window into the synchroniser | window Q | window_meta D | 4.0 ns, one div8 period |
| count capture | div_count Q | count D | 10 ns, one ref_clk period |
| div8-side clear | clear Q | RESET_B of window_meta, window_sync and div_count | 10 ns, one ref_clk period |

count is captured four ref_clk cycles after the window closes, and the clear releases one ref_clk cycle before the window rises, so both 10 ns bounds leave at least a cycle of margin.

rst_n also resets the div8 side, and that path stays unbounded under the clock groups. Its release is harmless, because every flip-flop there is then 0 and, with the window low, so is its D input.

OpenSTA drops a bound between registers whose clocks are in asynchronous groups. On the synthesised netlist, set_max_delay from clock to clock, from cell to cell, from a clock pin, and with -reset_path or -ignore_clock_latency, all left window_meta's D input unconstrained. A bound from the launching register's Q pin, an internal pin, starts an unclocked path that the clock groups do not cut, and the same endpoint was then timed as a max_delay check. OpenSTA warns for each such pin (STA-1554, not a valid start point) and still applies the bound. The bound covers the data path from Q to D alone, so clock-to-Q comes on top of it (under 1 ns at the slow corner), and -ignore_clock_latency leaves the capture clock's latency out too. constraint.sdc stops with an error when a pin pattern matches nothing, and flow_report.tcl fails unless all 19 bounded endpoints are timed at both corners.

## What the stock flow lacks

- Its final report gives only the worst slack over all corners, and report_worst_slack takes no corner. corner_report.tcl writes the slack of each path group at each corner (report_checks -format slack_only) and every setup endpoint with its group.
- The kit's KLayout deck asks for four threads. run_flow.tcl writes a copy with threads(1) into the run folder and passes it as KLAYOUT_DRC_FILE.
- report_checks -path_group splits a group name with a space ("path delay") into two unknown groups, so the hook reports every group.
- The flow's `make lvs` fails as installed and is not run, so the routed block has no LVS.
