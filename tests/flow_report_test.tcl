# Flow report reader tests

set root [file normalize [file join [file dirname [info script]] ..]]
set reader [file join $root flow flow_report.tcl]
set cases [file join $root tests cases]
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

proc run_reader {name} {
    global reader cases
    set folder [file join $cases $name]
    set status [catch {exec tclsh $reader $folder $folder -crossings 2 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

# Read known figures, the worst at either corner
puts "flow report reader"
foreach {name setup hold violations} {
    flow_known 1.3191 0.1034 7
    flow_swapped -0.2513 0.0417 3
} {
    lassign [run_reader $name] status output
    check [expr {$status == 0}] "$name: read"
    check [expr {[figure $output setup_slack_ns] eq $setup}] "$name: setup slack [figure $output setup_slack_ns], $setup expected"
    check [expr {[figure $output hold_slack_ns] eq $hold}] "$name: hold slack [figure $output hold_slack_ns], $hold expected"
    check [expr {[figure $output violations] eq $violations}] "$name: violations [figure $output violations], $violations expected"
}

# Refuse reports that are missing, garbled or short
foreach {name reason} {
    flow_missing {missing report}
    flow_garbled {unparsed line}
    flow_truncated {ends early}
    flow_unbounded {bounded crossing endpoints at corner fast}
    flow_noroute {no count of routing violations}
    flow_baddrc {holds no count}
} {
    lassign [run_reader $name] status output
    check [expr {$status != 0 && [string first $reason $output] >= 0}] "$name: fails with '$reason'"
    check [expr {[figure $output setup_slack_ns] eq "" && [figure $output violations] eq ""}] "$name: prints no figure"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
