# Static error and excursion of the regulated swing after a supply step

source [file join [file dirname [info script]] measure.tcl]

# Read the run and the step's time
set table [measure::run_table alc_step.txt]
set times [measure::column $table time]
set end [lindex $times end]
set deck [measure::spice_params [file join [file dirname [info script]] alc_step.spice]]
set step [dict get $deck step_start]
set stepped [measure::envelope $times [measure::column $table v(xin_s)] 10e-9 $end]
set twin [measure::envelope $times [measure::column $table v(xin_t)] 10e-9 $end]

# The step must find the envelope settled: its mean over the first and the
# last 50 ns of the 200 ns before the step within 0.1%
if {[catch {measure::check_settled $twin $step 50e-9 150e-9 0.001} before]} {
    puts "no settled swing before the step: $before"
    exit 0
}
set settled [measure::envelope_mean $twin [expr {$step - 50e-9}] $step]
measure::figure drift_before_pct [expr {$before * 100}] %.4f
measure::figure swing_before_mv [expr {$settled * 1e3}]

# Neither copy may still drift at the end of the run
foreach envelope [list $stepped $twin] label {stepped unstepped} {
    if {[catch {measure::check_regulated $envelope $end} message]} {
        puts "the $label copy has not settled at the end: $message"
        exit 0
    }
}

# Difference of the two envelopes after the step, the twin read at each
# cycle of the stepped copy
set difference [measure::envelope_difference $stepped $twin $step $end]
set last [lmap {time value} $difference {expr {$time >= $end - 50e-9 ? $value : [continue]}}]
if {[llength $last] < 10} {
    puts "too few cycles in the last 50 ns"
    exit 0
}
measure::figure swing_after_mv [expr {($settled + [measure::mean $last]) * 1e3}]
measure::figure static_error_pct [expr {abs([measure::mean $last]) / $settled * 100}] %.3f
set excursion [measure::worst max [lmap {time value} $difference {expr {abs($value)}}]]
measure::figure excursion_pct [expr {$excursion / $settled * 100}] %.3f
