# Start-up figures from the startup deck's waveforms

source [file join [file dirname [info script]] measure.tcl]

# Read the run
set vdd [measure::supply]
set table [measure::run_table startup.txt]
set times [measure::column $table time]
set end [lindex $times end]

# Find the enable edge
set enableEdges [measure::crossings $times [measure::column $table v(en)] [expr {$vdd / 2}] rise]
if {[llength $enableEdges] != 1} {
    puts stderr "expected one enable edge, found [llength $enableEdges]"
    exit 1
}
set enable [lindex $enableEdges 0]

# Check the frequency against the resonator's pulling range
set xin [measure::column $table v(xin)]
if {[catch {measure::frequency $times $xin [expr {$end - 300e-9}] $end} frequency]} {
    puts "no oscillation at the end of the run: $frequency"
    exit 0
}
if {[catch {measure::check_range $frequency [measure::largest_step $times]} message]} {
    puts $message
    exit 0
}
measure::figure f_osc_ghz [expr {$frequency / 1e9}] %.6f

# Fit the growth of the motional current's envelope below half its final size
set motional [measure::envelope $times [measure::column $table i(v.xres.vmot)] [expr {$enable + 50e-9}] $end]
set finalMotional [lindex $motional end]
set small {}
foreach {time amplitude} $motional {
    if {$amplitude < 0.5 * $finalMotional} {
        lappend small $time $amplitude
    }
}
if {[catch {measure::growth $small [expr {$enable + 150e-9}] [expr {$enable + 400e-9}]} fit]} {
    puts "no growth time constant: $fit"
} else {
    lassign $fit tau residual
    measure::figure tau_ns [expr {$tau * 1e9}]
    measure::figure fit_residual $residual
}

# Detector: edges after enable and the swing when it asserts
set okEdges [measure::crossings $times [measure::column $table v(osc_ok)] [expr {$vdd / 2}] rise]
measure::figure ok_edges [llength $okEdges] %d
if {[llength $okEdges] == 0} {
    puts "osc_ok never rises"
    exit 0
}
set detect [lindex $okEdges 0]
measure::figure detect_ns [expr {($detect - $enable) * 1e9}]
set xinEnvelope [measure::envelope $times $xin $enable $end]
measure::figure xin_at_ok_mv [expr {[measure::envelope_at $xinEnvelope $detect] * 1e3}]

# Carrier swing 20 ns after the detector asserts
if {[catch {measure::carrier_pp $times [measure::column $table v(lo)] $detect} lo]} {
    puts $lo
    exit 0
}
measure::figure lo_pp_mv [expr {$lo * 1e3}]
