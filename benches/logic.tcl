# Window counter bench on the oscillator model

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts "logic: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Failures and unknown outputs of one run's log
proc log_figures {output} {
    if {[string first "FATAL" $output] >= 0} {
        error "the run stopped with a fatal error"
    }
    set figures [dict create]
    foreach figure {failures unknown_outputs} {
        set values [regexp -all -inline -line "^$figure = (\[0-9\]+)\$" $output]
        if {[llength $values] != 2} {
            error "no single $figure line"
        }
        dict set figures $figure [lindex $values 1]
    }
    return $figures
}

# Run the bench unless sourced by a test
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # Find the tools and the run folder
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool not found"
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build logic bench]
    }
    file mkdir $work

    # Compile the model, the counter and the bench
    set image [file join $work logic_tb.vvp]
    set sources [list model/ascfbosc_rnm.sv rtl/freq_counter.sv benches/logic_tb.sv]
    puts "logic: compile"
    if {[catch {exec iverilog -g2012 -Wall -s logic_tb -o $image {*}[lmap source $sources {file join $root $source}] 2>@1} message]} {
        puts $message
        fail "compile failed"
    }

    # Write a dead oscillator from the typical parameters, with a loop gain of 0.5
    set typical [file join $root tests cases rnm_tt.params]
    set dead [file join $work rnm_dead.params]
    set text [read_file $typical]
    if {[regsub -all -line {^loop_gain\s+\S+} $text {loop_gain 0.5} text] != 1} {
        fail "$typical has no single loop_gain line"
    }
    set channel [open $dead w]
    puts $channel "# rnm_tt.params with the loop gain below 1, written by benches/logic.tcl"
    puts -nonewline $channel $text
    close $channel

    # Run each corner, two frequencies a few percent off tt, and the dead oscillator
    set cases_dir [file join $root tests cases]
    set runs [list \
        tt       [file join $cases_dir rnm_tt.params]      0      full \
        ss_cold  [file join $cases_dir rnm_ss_cold.params] 0      full \
        ff_hot   [file join $cases_dir rnm_ff_hot.params]  0      full \
        tt_low   [file join $cases_dir rnm_tt.params]      -30000 windows \
        tt_high  [file join $cases_dir rnm_tt.params]      40000  windows \
        dead     $dead                                     0      dead]

    set failures 0
    set unknown_outputs 0
    foreach {name params pull scenario} $runs {
        read_file $params
        puts "logic: run $name ([file tail $params], $pull ppm, $scenario)"
        set log [file join $work logic_$name.log]
        set status [catch {exec vvp -n $image +params=$params +pull_ppm=$pull +scenario=$scenario >& $log} message]
        set output [read_file $log]
        if {$status != 0 || [catch {log_figures $output} figures]} {
            puts $output
            fail "run $name failed[expr {$status == 0 ? ": $figures" : ""}]"
        }
        foreach figure {failures unknown_outputs} {
            set value [dict get $figures $figure]
            puts "logic:   $figure $value"
            incr $figure $value
        }
        foreach line [split $output "\n"] {
            if {[string match "  FAIL:*" $line]} {
                puts "logic: $name$line"
            }
        }
    }

    puts "failures = $failures"
    puts "unknown_outputs = $unknown_outputs"
}
