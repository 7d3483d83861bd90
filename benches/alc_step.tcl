# Static error and excursion of the regulated swing after a supply step

source [file join [file dirname [info script]] measure.tcl]

# Read the run
set table [measure::run_table alc_step.txt]
set times [measure::column $table time]
set end [lindex $times end]
set step 900e-9
set envelope [measure::envelope $times [measure::column $table v(xin)] 10e-9 $end]

# Settled swing before the step, and after it over the run's last 50 ns
if {[catch {measure::regulation $envelope 10e-9 $step} before]} {
    puts "no regulated swing before the step: $before"
    exit 0
}
set settled [lindex $before 0]
set last [lmap {time amplitude} $envelope {expr {$time >= $end - 50e-9 ? $amplitude : [continue]}}]
if {[llength $last] < 10} {
    puts "too few cycles in the last 50 ns"
    exit 0
}
set final [measure::mean $last]
measure::figure swing_before_mv [expr {$settled * 1e3}]
measure::figure swing_after_mv [expr {$final * 1e3}]
measure::figure static_error_pct [expr {abs($final - $settled) / $settled * 100}] %.3f

# Largest excursion from the settled swing after the step
set excursion 0.0
foreach {time amplitude} $envelope {
    if {$time > $step} {
        set excursion [expr {max($excursion, abs($amplitude - $settled))}]
    }
}
measure::figure excursion_pct [expr {$excursion / $settled * 100}] %.3f
