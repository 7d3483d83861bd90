# Window count against the transistor-level frequency

source [file join [file dirname [info script]] measure.tcl]

# Read the run
set vdd [measure::supply]
set table [measure::run_table testmode.txt]
set times [measure::column $table time]
set end [lindex $times end]
set span 100e-9
set windowLength 160e-9

# Find the start pulse
set starts [measure::crossings $times [measure::column $table v(start)] [expr {$vdd / 2}] rise]
if {[llength $starts] != 1} {
    puts stderr "expected one start pulse, found [llength $starts]"
    exit 1
}
set start [lindex $starts 0]

# Require growth and a settled envelope before the window opens
lassign [measure::window $times [measure::column $table i(v.xres.vmot)] 0 $start] earlyTimes earlyMotional
set motional [measure::envelope $earlyTimes $earlyMotional 0 $start]
if {[catch {measure::steady_amplitude $motional $span} amplitude]} {
    puts "no steady oscillation: $amplitude"
    exit 0
}

# Frequency over the window, and the count it predicts
set xin [measure::column $table v(xin)]
set frequency [measure::frequency $times $xin $start [expr {$start + $windowLength + 20e-9}]]
if {[catch {measure::check_range $frequency [measure::largest_step $times]} message]} {
    puts $message
    exit 0
}
set predicted [expr {$frequency / 8 * $windowLength}]
measure::figure f_osc_ghz [expr {$frequency / 1e9}] %.6f
measure::figure predicted_count $predicted %.3f

# Read the count once done is high
set last [expr {[llength $times] - 1}]
if {[lindex [measure::column $table v(done)] $last] < $vdd / 2} {
    puts "done never rose"
    exit 0
}
set count 0
for {set bit 7} {$bit >= 0} {incr bit -1} {
    set level [lindex [measure::column $table v(b$bit)] $last]
    set count [expr {2 * $count + ($level > $vdd / 2)}]
}
measure::figure count $count %d
measure::figure count_error [expr {abs($count - $predicted)}] %.3f
