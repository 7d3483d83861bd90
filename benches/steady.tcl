# Steady-state swing and power from the steady deck's waveforms

source [file join [file dirname [info script]] measure.tcl]

# Read the run
set vdd [measure::supply]
set table [measure::run_table steady.txt]
set times [measure::column $table time]
set end [lindex $times end]
set span 100e-9

# Require growth from the initial condition and a settled envelope
set motional [measure::envelope $times [measure::column $table i(v.xres.vmot)] 0 $end]
if {[catch {measure::steady_amplitude $motional $span} amplitude]} {
    puts "no steady oscillation: $amplitude"
    exit 0
}
set xin [measure::column $table v(xin)]
set frequency [measure::frequency $times $xin [expr {$end - $span}] $end]
if {[catch {measure::check_range $frequency [measure::largest_step $times]} message]} {
    puts $message
    exit 0
}
measure::figure f_osc_ghz [expr {$frequency / 1e9}] %.6f
measure::figure motional_ma [expr {$amplitude * 1e3}]

# Swing, zero to peak, the smaller of the two resonator nodes
set swings {}
foreach node {v(xin) v(xout)} {
    set envelope [measure::envelope $times [measure::column $table $node] [expr {$end - $span}] $end]
    set amplitudes [lmap {time value} $envelope {set value}]
    lappend swings [measure::mean $amplitudes]
}
measure::figure swing_xin_mv [expr {[lindex $swings 0] * 1e3}]
measure::figure swing_xout_mv [expr {[lindex $swings 1] * 1e3}]
measure::figure swing_mv [expr {[measure::worst min $swings] * 1e3}]

# Supply power over the same span
lassign [measure::window $times [measure::column $table i(vdd)] [expr {$end - $span}] $end] windowTimes current
set charge 0.0
foreach t0 [lrange $windowTimes 0 end-1] t1 [lrange $windowTimes 1 end] i0 [lrange $current 0 end-1] i1 [lrange $current 1 end] {
    set charge [expr {$charge + ($i0 + $i1) / 2 * ($t1 - $t0)}]
}
set average [expr {-$charge / ([lindex $windowTimes end] - [lindex $windowTimes 0])}]
measure::figure supply_ua [expr {$average * 1e6}]
measure::figure power_mw [expr {$average * $vdd * 1e3}]
