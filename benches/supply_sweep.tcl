# Frequency against supply from the supply_sweep deck's waveforms

source [file join [file dirname [info script]] measure.tcl]

# Read the run and the supplies of its copies
set table [measure::run_table supply_sweep.txt]
set times [measure::column $table time]
set end [lindex $times end]
set span 100e-9
set supplies [measure::spice_params [file join [file dirname [info script]] supply_sweep.spice]]

# Frequency of each copy once it has grown and settled
foreach copy {1 2 3 4 5} {
    set vdd [dict get $supplies vdd_$copy]
    set motional [measure::envelope $times [measure::column $table i(v.xres_$copy.vmot)] 0 $end]
    if {[catch {measure::steady_amplitude $motional $span} amplitude]} {
        puts "no steady oscillation at $vdd V: $amplitude"
        exit 0
    }
    set frequency [measure::frequency $times [measure::column $table v(xin_$copy)] [expr {$end - 2 * $span}] $end]
    if {[catch {measure::check_range $frequency [measure::largest_step $times]} message]} {
        puts "at $vdd V, $message"
        exit 0
    }
    measure::figure vdd_$copy $vdd %.3f
    measure::figure f_${copy}_ghz [expr {$frequency / 1e9}] %.7f
    measure::figure motional_${copy}_ma [expr {$amplitude * 1e3}]
}
