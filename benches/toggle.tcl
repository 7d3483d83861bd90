# Toggle figures from the toggle deck's waveforms

source [file join [file dirname [info script]] measure.tcl]

# Keep the edges after a time
proc later {edges time} {
    set result {}
    foreach edge $edges {
        if {$edge > $time} {
            lappend result $edge
        }
    }
    return $result
}

# Read the run
set vdd [measure::supply]
set half [expr {$vdd / 2}]
set table [measure::run_table toggle.txt]
set times [measure::column $table time]
set end [lindex $times end]
set span 100e-9

# Find the two en edges
set enable [measure::column $table v(en)]
set falls [measure::crossings $times $enable $half fall]
set rises [measure::crossings $times $enable $half rise]
if {[llength $falls] != 1 || [llength $rises] != 1} {
    puts stderr "expected one falling and one rising en edge, found [llength $falls] and [llength $rises]"
    exit 1
}
set off [lindex $falls 0]
set on [lindex $rises 0]
puts [format "en low from %.1f ns to %.1f ns" [expr {$off * 1e9}] [expr {$on * 1e9}]]

# Require a settled oscillation before en falls. The run starts near the steady
# amplitude, so a resonator that only rings down moves far more than 1% in 100 ns.
set motional [measure::envelope $times [measure::column $table i(v.xres.vmot)] 0 $off]
if {[catch {measure::settled_change $motional $span} change]} {
    puts "no envelope before en falls: $change"
    exit 0
}
if {$change >= 0.01} {
    puts [format "no steady oscillation before en falls: the envelope moves %.2f%% in the last 100 ns" [expr {$change * 100}]]
    exit 0
}
measure::figure motional_ma [expr {[lindex $motional end] * 1e3}]
set xin [measure::column $table v(xin)]
set frequency [measure::frequency $times $xin [expr {$off - $span}] $off]
if {[catch {measure::check_range $frequency [measure::largest_step $times]} message]} {
    puts $message
    exit 0
}
measure::figure f_osc_ghz [expr {$frequency / 1e9}] %.6f

# osc_ok must be high before the toggle and drop while en is low
set ok [measure::column $table v(osc_ok)]
lassign [measure::window $times $ok [expr {$off - $span}] $off] - okBefore
if {[measure::worst min $okBefore] < $half} {
    puts "osc_ok is not high before en falls"
    exit 0
}
lassign [measure::window $times $ok [expr {($off + $on) / 2}] $on] - okOff
if {[measure::worst max $okOff] > $half} {
    puts "osc_ok stays high while en is low"
    exit 0
}

# arm and osc_ok after en returns
set armEdges [later [measure::crossings $times [measure::column $table v(xdut.arm)] $half rise] $on]
set okEdges [later [measure::crossings $times $ok $half rise] $on]
measure::figure ok_edges_after [llength $okEdges] %d
if {[llength $armEdges] == 0} {
    puts "arm never rises after en returns"
    exit 0
}
set arm [lindex $armEdges 0]
measure::figure en_to_arm_ns [expr {($arm - $on) * 1e9}]
if {[llength $okEdges] == 0} {
    puts "osc_ok never rises after en returns"
    exit 0
}
set detect [lindex $okEdges 0]
measure::figure en_to_ok_ns [expr {($detect - $on) * 1e9}]
measure::figure ok_after_arm_ns [expr {($detect - $arm) * 1e9}]
set xinEnvelope [measure::envelope $times $xin $on $end]
measure::figure xin_at_ok_mv [expr {[measure::envelope_at $xinEnvelope $detect] * 1e3}]

# Carrier swing 20 ns after osc_ok returns
if {[catch {measure::carrier_pp $times [measure::column $table v(lo)] $detect} lo]} {
    puts $lo
    exit 0
}
measure::figure lo_pp_mv [expr {$lo * 1e3}]
