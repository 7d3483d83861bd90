# Test counters and checks

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        puts "pass  $name"
        incr passed
    } else {
        puts "FAIL  $name"
        incr failed
    }
}

proc check_error {name script pattern} {
    global passed failed
    if {[catch {uplevel 1 $script} message]} {
        if {[string match $pattern $message]} {
            puts "pass  $name ($message)"
            incr passed
            return
        }
        puts "FAIL  $name: wrong error '$message'"
    } else {
        puts "FAIL  $name: no error"
    }
    incr failed
}

# Run a measurement script on a run folder at 1.8 V and return its figures.
# A script that exits with an error raises it here.
proc run_figures {script folder} {
    global env
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.8
    set output [exec tclsh $script 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
