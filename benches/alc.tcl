# Amplitude control figures from the alc deck's waveforms

source [file join [file dirname [info script]] measure.tcl]

# Read the run and the design values
set vdd [measure::supply]
set table [measure::run_table alc.txt]
set times [measure::column $table time]
set design [measure::spice_params [file join [file dirname [info script]] .. model alc_design.spice]]
set target [dict get $design alc_a_reg]

# Find the enable edge and the end of the test-mode part
set enableEdges [measure::crossings $times [measure::column $table v(en)] [expr {$vdd / 2}] rise]
if {[llength $enableEdges] != 1} {
    puts stderr "expected one enable edge, found [llength $enableEdges]"
    exit 1
}
set enable [lindex $enableEdges 0]
set testEdges [measure::crossings $times [measure::column $table v(test_en)] [expr {$vdd / 2}] fall]
if {[llength $testEdges] != 1} {
    puts stderr "expected one falling test_en edge, found [llength $testEdges]"
    exit 1
}
set stop [lindex $testEdges 0]
set end [lindex $times end]

# Check the frequency against the resonator's pulling range
set xin [measure::column $table v(xin)]
if {[catch {measure::frequency $times $xin [expr {$stop - 200e-9}] $stop} frequency]} {
    puts "no oscillation at the end of the run: $frequency"
    exit 0
}
if {[catch {measure::check_range $frequency [measure::largest_step $times]} message]} {
    puts $message
    exit 0
}
measure::figure f_osc_ghz [expr {$frequency / 1e9}] %.6f

# Regulated swing at xin, zero to peak, over the last 50 ns
set envelope [measure::envelope $times $xin $enable $stop]
if {[catch {measure::settled_regulation $envelope $enable $stop} regulated]} {
    puts "no regulated swing: $regulated"
} else {
    lassign $regulated final settle overshoot ripple
    measure::figure swing_mv [expr {$final * 1e3}]
    measure::figure swing_ratio [expr {$final / $target}] %.4f
    measure::figure settle_us [expr {$settle * 1e6}] %.4f
    measure::figure overshoot_pct [expr {$overshoot * 100}] %.3f
    measure::figure ripple_pct [expr {$ripple * 100}] %.3f
}

# Core current across the core's supply strap, one mean for each cycle of xin
set drop [measure::core_current $table $vdd]

# Start-up hold: the least core current from arm until the xin envelope
# reaches half of A_reg, over the current at arm. The cycles are those of the
# motional current, which has no DC part to hide a small swing.
set armEdges [measure::crossings $times [measure::column $table v(xdut.arm)] [expr {$vdd / 2}] rise]
set halfTimes [lmap {time amplitude} $envelope {expr {$amplitude >= $target / 2 ? $time : [continue]}}]
if {[llength $armEdges] == 0} {
    puts "arm never rises"
} elseif {[llength $halfTimes] == 0} {
    puts "the xin envelope never reaches half of A_reg"
} elseif {[lindex $halfTimes 0] <= [lindex $armEdges 0]} {
    puts "the xin envelope reaches half of A_reg before arm"
} else {
    set arm [lindex $armEdges 0]
    set half [lindex $halfTimes 0]
    set means [measure::cycle_means $times [measure::column $table i(v.xres.vmot)] $drop [expr {$arm - 5e-9}] $half]
    set atArm [measure::envelope_at $means $arm]
    set held [lmap {time current} $means {expr {$time >= $arm ? $current : [continue]}}]
    if {[llength $held] == 0 || $atArm <= 0} {
        puts "no core current between arm and half of A_reg"
    } else {
        measure::figure half_areg_ns [expr {($half - $enable) * 1e9}]
        measure::figure core_arm_ua [expr {$atArm * 1e6}]
        measure::figure start_hold [expr {[measure::worst min $held] / $atArm}] %.4f
    }
}

# Detector: edges after enable, then the carrier 20 ns later and at the end
set okEdges [measure::crossings $times [measure::column $table v(osc_ok)] [expr {$vdd / 2}] rise]
measure::figure ok_edges [llength $okEdges] %d
if {[llength $okEdges] == 0} {
    puts "osc_ok never rises"
    exit 0
}
set detect [lindex $okEdges 0]
measure::figure detect_ns [expr {($detect - $enable) * 1e9}]
set lo [measure::column $table v(lo)]
if {[catch {measure::carrier_pp $times $lo $detect} loAtDetect]} {
    puts $loAtDetect
    exit 0
}
set loCycles [measure::envelope $times $lo [expr {$stop - 50e-9}] $stop]
set loEnd [expr {2 * [measure::worst min [lmap {time half} $loCycles {set half}]]}]
measure::figure lo_ok_mv [expr {$loAtDetect * 1e3}]
measure::figure lo_end_mv [expr {$loEnd * 1e3}]
measure::figure lo_min_mv [expr {min($loAtDetect, $loEnd) * 1e3}]

# Power with every block running, then in mission mode after test_en falls
set supply [measure::column $table i(vdd)]
set running [expr {-[measure::time_mean {*}[measure::window $times $supply [expr {$stop - 100e-9}] $stop]]}]
set mission [expr {-[measure::time_mean {*}[measure::window $times $supply [expr {$end - 50e-9}] $end]]}]
measure::figure power_mw [expr {$running * $vdd * 1e3}]
measure::figure mission_mw [expr {$mission * $vdd * 1e3}]

# Core current at the end of the running part
set core [measure::time_mean {*}[measure::window $times $drop [expr {$stop - 100e-9}] $stop]]
measure::figure core_ua [expr {$core * 1e6}]
