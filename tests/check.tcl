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
