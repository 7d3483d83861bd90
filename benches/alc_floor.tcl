# Swing and current of the core held at its floor

source [file join [file dirname [info script]] measure.tcl]

# Read the run and the design values
set table [measure::run_table alc_floor.txt]
set times [measure::column $table time]
set end [lindex $times end]
set span 100e-9
set design [measure::spice_params [file join [file dirname [info script]] .. model alc_design.spice]]

# Require a settled envelope by the drift rule of the regulation figures. The
# run starts near the floor's swing, from above or below, and a resonator that
# only rings down moves far more.
set xin [measure::column $table v(xin)]
set envelope [measure::envelope $times $xin 0 $end]
if {[catch {measure::check_regulated $envelope $end} message]} {
    puts "no steady oscillation at the floor: $message"
    exit 0
}
set frequency [measure::frequency $times $xin [expr {$end - $span}] $end]
if {[catch {measure::check_range $frequency [measure::largest_step $times]} message]} {
    puts $message
    exit 0
}

# Floor swing at xin, zero to peak, against A_reg
set last [measure::envelope $times $xin [expr {$end - $span}] $end]
set swing [measure::mean [lmap {time half} $last {set half}]]
measure::figure a_floor_mv [expr {$swing * 1e3}]
measure::figure floor_over_reg [expr {$swing / [dict get $design alc_a_reg]}] %.4f

# Core current across its supply strap, and the detector's held reading
set vdd [measure::supply]
set drop [measure::core_current $table $vdd]
set core [measure::time_mean {*}[measure::window $times $drop [expr {$end - $span}] $end]]
measure::figure icore_ua [expr {$core * 1e6}]
set pk [measure::time_mean {*}[measure::window $times [measure::column $table v(xdut.pk)] [expr {$end - $span}] $end]]
set ref [measure::time_mean {*}[measure::window $times [measure::column $table v(xdut.ref)] [expr {$end - $span}] $end]]
measure::figure pk_ref_mv [expr {($pk - $ref) * 1e3}]
