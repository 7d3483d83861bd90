# Logic bench log reader tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches logic.tcl]
source [file join $root tests check.tcl]

# Read a run's figures in either order
puts "logic log reader"
set figures [log_figures "logic_tb tt\n  pass: done rises\n  FAIL: count 41 against 38.37\nfailures = 3\nunknown_outputs = 0\n"]
check "failures 3 and unknown 0" {[dict get $figures failures] == 3 && [dict get $figures unknown_outputs] == 0}
set figures [log_figures "unknown_outputs = 12\nfailures = 0\n"]
check "unknown 12 and failures 0, in the other order" {[dict get $figures failures] == 0 && [dict get $figures unknown_outputs] == 12}

# Refuse a log that is cut, doubled, garbled or fatal
check_error "no failures line" {log_figures "unknown_outputs = 0\n"} "no single failures line"
check_error "no unknown line" {log_figures "failures = 0\n"} "no single unknown_outputs line"
check_error "two failures lines" {log_figures "failures = 0\nfailures = 1\nunknown_outputs = 0\n"} "no single failures line"
check_error "garbled count" {log_figures "failures = x1\nunknown_outputs = 0\n"} "no single failures line"
check_error "negative count" {log_figures "failures = -1\nunknown_outputs = 0\n"} "no single failures line"
check_error "fatal stop" {log_figures "FATAL: ascfbosc_rnm: cannot open a.params\nfailures = 0\nunknown_outputs = 0\n"} "*fatal*"
check_error "no lines" {log_figures ""} "no single failures line"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
