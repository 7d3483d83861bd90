# OpenROAD flow of freq_counter

set root [file normalize [file join [file dirname [info script]] ..]]
set flow_dir [file join $root flow]

proc fail {message} {
    puts "flow: $message"
    exit 1
}

# Find the flow, the kit and the tools
if {![info exists ::env(FLOW_HOME)]} {
    set ::env(FLOW_HOME) /opt/orfs/flow
}
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set flow_home $::env(FLOW_HOME)
if {![file readable [file join $flow_home Makefile]]} {
    fail "no OpenROAD-flow-scripts in $flow_home"
}
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}
set drc_deck [file join $flow_home platforms sky130hd drc sky130hd.lydrc]
if {![file readable $drc_deck]} {
    fail "no KLayout deck $drc_deck"
}

# Start from an empty run folder, so no earlier report is read
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
set log [file join $work flow.log]
close [open $log w]

# Copy the KLayout deck with one thread, because the kit's deck asks for four
set channel [open $drc_deck r]
set deck [read $channel]
close $channel
if {[regsub -all -line {^threads\([0-9]+\)$} $deck {threads(1)} deck] != 1} {
    fail "$drc_deck does not set its threads on one line"
}
set local_deck [file join $work drc_one_thread.lydrc]
set channel [open $local_deck w]
puts -nonewline $channel $deck
close $channel

# Run each stage of the stock flow on two threads
set make_args [list make -C $flow_home \
    DESIGN_CONFIG=[file join $flow_dir config.mk] \
    WORK_HOME=$work NUM_CORES=2 KLAYOUT_DRC_FILE=$local_deck]
foreach stage {synth floorplan place cts route finish drc} {
    puts "flow: $stage"
    flush stdout
    if {[catch {exec {*}$make_args $stage >>& $log} message]} {
        puts [exec tail -n 30 $log]
        fail "stage $stage failed, see $log"
    }
}

# Read the figures from the flow's reports. The 19 bounded endpoints are those
# of constraint.sdc: window_meta's D, eight count D pins and ten div8-side resets.
set base [file join sky130hd freq_counter base]
set reader [list tclsh [file join $flow_dir flow_report.tcl] \
    [file join $work reports $base] [file join $work logs $base] -crossings 19]
if {[catch {exec {*}$reader 2>@1} figures]} {
    puts $figures
    fail "the reports could not be read"
}
puts $figures
