# Project test runner

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Each test prints a closing line "N passed, M failed"
set tests {
    {measurement scripts} {tclsh tests/measure_test.tcl}
    {toggle script} {tclsh tests/toggle_test.tcl}
    {FBAR ring-down} {tclsh tests/fbar_ring_test.tcl}
    {co-design equations} {tclsh tests/codesign_test.tcl}
    {loop-gain measurement} {tclsh tests/loopgain_known_test.tcl}
    {window counter} {bash tests/run_logic_tests.sh}
    {logic bench log reader} {tclsh tests/logic_log_test.tcl}
    {open core bias} {tclsh tests/open_bias_test.tcl}
    {flow report reader} {tclsh tests/flow_report_test.tcl}
    {output levels} {tclsh tests/levels_test.tcl}
    {mode-change measurement} {tclsh tests/mode_test.tcl}
    {amplitude control measurement} {tclsh tests/alc_test.tcl}
    {supply step and pushing with the loop closed} {tclsh tests/alc_step_test.tcl}
    {datasheet scripts} {tclsh tests/datasheet_scripts_test.tcl}
    {datasheet tables} {tclsh tests/datasheet_table_test.tcl}
    {model bench measurements and model} {tclsh tests/model_test.tcl}
}

set totalPassed 0
set totalFailed 0
foreach {name command} $tests {
    puts "== $name: $command"
    set status [catch {exec {*}$command 2>@1} output]
    puts $output
    if {[regexp {(?n)^(\d+) passed, (\d+) failed} [lindex [regexp -all -inline {(?n)^\d+ passed, \d+ failed.*$} $output] end] -> passed failed]} {
        incr totalPassed $passed
        incr totalFailed $failed
        if {$status != 0 && $failed == 0} {
            puts "FAIL  $name exited with an error"
            incr totalFailed
        }
    } else {
        puts "FAIL  $name printed no closing count"
        incr totalFailed
    }
}

puts "$totalPassed passed, $totalFailed failed"
exit [expr {$totalFailed > 0}]
