# Frequency pushing from the pushing deck's waveforms

source [file join [file dirname [info script]] measure.tcl]

# Read the run
set table [measure::run_table pushing.txt]
set times [measure::column $table time]
set end [lindex $times end]
set span 100e-9

# Frequency of each copy once it has grown and settled
foreach copy {l h} label {low high} {
    set motional [measure::envelope $times [measure::column $table i(v.xres_$copy.vmot)] 0 $end]
    if {[catch {measure::steady_amplitude $motional $span} amplitude]} {
        puts "no steady oscillation at the $label supply: $amplitude"
        exit 0
    }
    set frequency($label) [measure::frequency $times [measure::column $table v(xin_$copy)] [expr {$end - 2 * $span}] $end]
    if {[catch {measure::check_range $frequency($label) [measure::largest_step $times]} message]} {
        puts "at the $label supply, $message"
        exit 0
    }
    measure::figure f_${label}_ghz [expr {$frequency($label) / 1e9}] %.6f
}

# Pushing over the supply range, as a magnitude
set supplies [measure::spice_params [file join [file dirname [info script]] pushing.spice]]
set step [expr {[dict get $supplies vdd_high] - [dict get $supplies vdd_low]}]
set slope [expr {($frequency(high) - $frequency(low)) / (($frequency(high) + $frequency(low)) / 2) / $step * 1e6}]
measure::figure pushing_signed [expr {$slope}]
measure::figure ppm_per_v [expr {abs($slope)}]
