# Flow report reader

proc fail {message} {
    puts stderr "flow_report: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Parse the arguments
set usage "usage: flow_report.tcl REPORTS_DIR LOGS_DIR -crossings N ?-corners {slow fast}?"
if {[llength $argv] < 4} {
    fail $usage
}
lassign $argv reports_dir logs_dir
set corners {slow fast}
set crossings ""
foreach {option value} [lrange $argv 2 end] {
    switch -- $option {
        -corners { set corners $value }
        -crossings { set crossings $value }
        default { fail $usage }
    }
}
if {![string is integer -strict $crossings] || $crossings < 1} {
    fail "-crossings must be a positive count"
}

# Read the slack tables and endpoint lists of every corner
set section ""
set number {-?[0-9]+\.[0-9]+}
set line_number 0
set ended 0
foreach line [split [read_text [file join $reports_dir 6_corner_slack.rpt]] "\n"] {
    incr line_number
    set line [string trimright $line]
    if {[regexp {^== corner (\S+) (setup|hold|endpoints)$} $line -> corner kind]} {
        if {$corner ni $corners} {
            fail "6_corner_slack.rpt line $line_number: unknown corner $corner"
        }
        set section [list $corner $kind]
        if {[info exists seen($section)]} {
            fail "6_corner_slack.rpt line $line_number: $corner $kind twice"
        }
        set seen($section) 1
        set group ""
        continue
    }
    if {$line eq "== end"} {
        set ended 1
        set section ""
        continue
    }
    if {$line eq ""} {
        continue
    }
    if {$section eq "" || $ended} {
        fail "6_corner_slack.rpt line $line_number: outside a section: $line"
    }
    lassign $section corner kind

    if {$kind in {setup hold}} {
        if {[regexp {^Group\s+Slack$} $line] || [regexp {^-+$} $line]} {
            continue
        }
        if {![regexp "^(\\S.*\\S)\\s+($number)\$" $line -> name slack]} {
            fail "6_corner_slack.rpt line $line_number: unparsed line: $line"
        }
        lappend slacks($kind,$corner) $slack
        continue
    }

    # Count the endpoints under the path delay group, which holds the bounds
    if {[regexp {^max_delay/setup group (.+)$} $line -> group]} {
        continue
    }
    if {[regexp {^\s*Required\s+Actual$} $line]
        || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line]
        || [regexp {^-+$} $line]} {
        continue
    }
    if {![regexp "^\\S+ .*\\s($number)\\s+($number)\\s+($number) \\((MET|VIOLATED)\\)\$" $line]} {
        fail "6_corner_slack.rpt line $line_number: unparsed line: $line"
    }
    if {$group eq ""} {
        fail "6_corner_slack.rpt line $line_number: endpoint outside a group"
    }
    if {$group eq "path delay"} {
        incr bounded($corner)
    }
}
if {!$ended} {
    fail "6_corner_slack.rpt ends early"
}

# Take the worst slack over every corner
foreach kind {setup hold} {
    set worst($kind) ""
    foreach corner $corners {
        if {![info exists slacks($kind,$corner)]} {
            fail "no $kind slack at corner $corner"
        }
        foreach slack $slacks($kind,$corner) {
            if {$worst($kind) eq "" || $slack < $worst($kind)} {
                set worst($kind) $slack
            }
        }
    }
}

# Check that every crossing keeps its bound at every corner
foreach corner $corners {
    if {![info exists seen([list $corner endpoints])]} {
        fail "no endpoint list at corner $corner"
    }
    if {![info exists bounded($corner)]} {
        set bounded($corner) 0
    }
    if {$bounded($corner) != $crossings} {
        fail "$bounded($corner) bounded crossing endpoints at corner $corner, $crossings expected"
    }
}

# Count routing, antenna and layout violations
set route_log [read_text [file join $logs_dir 5_2_route.log]]
set route [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.} $route_log]
if {$route eq ""} {
    fail "5_2_route.log has no count of routing violations"
}
set route_violations [lindex $route end]
set antenna [regexp -all -inline {\[INFO ANT-0002\] Found ([0-9]+) net violations\.} $route_log]
if {$antenna eq ""} {
    fail "5_2_route.log has no antenna check"
}
set antenna_violations [lindex $antenna end]
set drc_count [string trim [read_text [file join $reports_dir 6_drc_count.rpt]]]
if {![string is integer -strict $drc_count] || $drc_count < 0} {
    fail "6_drc_count.rpt holds no count: $drc_count"
}

puts "route_violations = $route_violations"
puts "antenna_violations = $antenna_violations"
puts "drc_violations = $drc_count"
puts "violations = [expr {$route_violations + $antenna_violations + $drc_count}]"
puts "setup_slack_ns = $worst(setup)"
puts "hold_slack_ns = $worst(hold)"
