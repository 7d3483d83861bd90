# Logic bench log reader tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches logic.tcl]
set passed 0
set failed 0

proc check {ok what} {
    global passed failed
    if {$ok} {
        incr passed
        puts "  pass: $what"
    } else {
        incr failed
        puts "  FAIL: $what"
    }
}

# Read a run's figures in either order
puts "logic log reader"
set log "logic_tb tt\n  pass: done rises\n  FAIL: count 41 against 38.37\nfailures = 3\nunknown_outputs = 0\n"
set figures [log_figures $log]
check [expr {[dict get $figures failures] == 3 && [dict get $figures unknown_outputs] == 0}] "failures 3 and unknown 0"
set log "unknown_outputs = 12\nfailures = 0\n"
set figures [log_figures $log]
check [expr {[dict get $figures failures] == 0 && [dict get $figures unknown_outputs] == 12}] "unknown 12 and failures 0, in the other order"

# Refuse a log that is cut, doubled, garbled or fatal
foreach {label log} {
    "no failures line" "unknown_outputs = 0\n"
    "no unknown line" "failures = 0\n"
    "two failures lines" "failures = 0\nfailures = 1\nunknown_outputs = 0\n"
    "garbled count" "failures = x1\nunknown_outputs = 0\n"
    "negative count" "failures = -1\nunknown_outputs = 0\n"
    "fatal stop" "FATAL: ascfbosc_rnm: cannot open a.params\nfailures = 0\nunknown_outputs = 0\n"
    "no lines" ""
} {
    check [catch {log_figures [subst -nocommands -novariables $log]}] "refuses a log with $label"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
