# Levels and duty cycle of lo and div8 from the outputs deck's waveforms

source [file join [file dirname [info script]] levels.tcl]

# Read the run
set vdd [measure::supply]
set table [measure::run_table outputs.txt]
set times [measure::column $table time]
set end [lindex $times end]
set from [expr {$end - 100e-9}]

# Require a grown, settled carrier
set motional [measure::envelope $times [measure::column $table i(v.xres.vmot)] 0 $end]
if {[catch {measure::steady_amplitude $motional 100e-9} amplitude]} {
    puts "no steady oscillation: $amplitude"
    exit 0
}

# Carrier at the mixer-like load, about its own mean
set lo [measure::column $table v(lo)]
lassign [measure::window $times $lo $from $end] windowTimes windowLo
set loMean [measure::time_mean $windowTimes $windowLo]
lassign [levels::swing $times $lo $loMean $from $end] loHigh loLow
measure::figure lo_high_v $loHigh %.4f
measure::figure lo_low_v $loLow %.4f
measure::figure lo_mean_v $loMean %.4f
measure::figure lo_duty_pct [expr {100 * [levels::duty $times $lo $loMean $from $end]}] %.2f
measure::figure lo_ghz [expr {[measure::frequency $times $lo $from $end] / 1e9}] %.6f

# Prescaled clock about half the supply
set div8 [measure::column $table v(div8)]
lassign [levels::plateaus $times $div8 [expr {$vdd / 2}] $from $end] divHigh divLow
measure::figure div8_high_v $divHigh %.4f
measure::figure div8_low_v $divLow %.4f
measure::figure div8_duty_pct [expr {100 * [levels::duty $times $div8 [expr {$vdd / 2}] $from $end]}] %.2f
measure::figure div8_mhz [expr {[measure::frequency $times $div8 $from $end] / 1e6}] %.4f
