# Swing and current of the core held at its floor

source [file join [file dirname [info script]] measure.tcl]

# Read the run and the design values
set table [measure::run_table alc_floor.txt]
set times [measure::column $table time]
set end [lindex $times end]
set span 100e-9
set design [measure::spice_params [file join [file dirname [info script]] .. model alc_design.spice]]

# Require growth from the initial condition and a settled envelope
set motional [measure::envelope $times [measure::column $table i(v.xres.vmot)] 0 $end]
if {[catch {measure::steady_amplitude $motional $span} amplitude]} {
    puts "no steady oscillation at the floor: $amplitude"
    exit 0
}
set xin [measure::column $table v(xin)]
set frequency [measure::frequency $times $xin [expr {$end - $span}] $end]
if {[catch {measure::check_range $frequency [measure::largest_step $times]} message]} {
    puts $message
    exit 0
}

# Floor swing at xin, zero to peak, against A_reg
set envelope [measure::envelope $times $xin [expr {$end - $span}] $end]
set swing [measure::mean [lmap {time half} $envelope {set half}]]
measure::figure a_floor_mv [expr {$swing * 1e3}]
measure::figure floor_over_reg [expr {$swing / [dict get $design alc_a_reg]}] %.4f

# Core current across its supply strap, and the detector's held reading
set vdd [measure::supply]
set strap [measure::spice_params [file join [file dirname [info script]] .. spice ascfbosc.spice]]
set drop [lmap supplyValue [measure::column $table v(xdut.vdd_core)] {expr {($vdd - $supplyValue) / [dict get $strap core_strap]}}]
set core [measure::time_mean {*}[measure::window $times $drop [expr {$end - $span}] $end]]
measure::figure icore_ua [expr {$core * 1e6}]
set pk [measure::time_mean {*}[measure::window $times [measure::column $table v(xdut.pk)] [expr {$end - $span}] $end]]
set ref [measure::time_mean {*}[measure::window $times [measure::column $table v(xdut.ref)] [expr {$end - $span}] $end]]
measure::figure pk_ref_mv [expr {($pk - $ref) * 1e3}]
