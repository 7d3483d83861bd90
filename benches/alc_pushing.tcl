# Frequency pushing with the amplitude control loop closed

source [file join [file dirname [info script]] measure.tcl]

# Read the run
set table [measure::run_table alc_pushing.txt]
set times [measure::column $table time]
set end [lindex $times end]
set span 200e-9

# Frequency of each copy once its regulated envelope has settled. The copies
# start near A_reg, so only the drift rule applies, not a settling time.
foreach copy {l h} label {low high} {
    set xin [measure::column $table v(xin_$copy)]
    set envelope [measure::envelope $times $xin 0 $end]
    if {[catch {measure::check_regulated $envelope $end} message]} {
        puts "no regulated oscillation at the $label supply: $message"
        exit 0
    }
    set swing($label) [measure::envelope_mean $envelope [expr {$end - 50e-9}] $end]
    measure::figure swing_${label}_mv [expr {$swing($label) * 1e3}]
    set frequency($label) [measure::frequency $times $xin [expr {$end - $span}] $end]
    if {[catch {measure::check_range $frequency($label) [measure::largest_step $times]} message]} {
        puts "at the $label supply, $message"
        exit 0
    }
    measure::figure f_${label}_ghz [expr {$frequency($label) / 1e9}] %.6f
}

# Regulated swing at the high supply against the low one, as a magnitude
set design [measure::spice_params [file join [file dirname [info script]] .. model alc_design.spice]]
measure::figure supply_swing_pct [expr {abs($swing(high) - $swing(low)) / [dict get $design alc_a_reg] * 100}] %.3f

# Pushing over the supply range, as a magnitude
set supplies [measure::spice_params [file join [file dirname [info script]] alc_pushing.spice]]
set step [expr {[dict get $supplies vdd_high] - [dict get $supplies vdd_low]}]
set slope [expr {($frequency(high) - $frequency(low)) / (($frequency(high) + $frequency(low)) / 2) / $step * 1e6}]
measure::figure pushing_signed [expr {$slope}]
measure::figure ppm_per_v [expr {abs($slope)}]
