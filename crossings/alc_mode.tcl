# Mode-change figures: osc_ok against arm and en, and the carrier while osc_ok is high

source [file join [file dirname [info script]] .. benches measure.tcl]

# Read the run
set vdd [measure::supply]
set table [measure::run_table mode.txt]
set times [measure::column $table time]
set end [lindex $times end]
set half [expr {$vdd / 2}]
set en [measure::column $table v(en)]
set ok [measure::column $table v(osc_ok)]
set armRises [measure::crossings $times [measure::column $table v(xdut.arm)] $half rise]
set okRises [measure::crossings $times $ok $half rise]
set okFalls [measure::crossings $times $ok $half fall]
set enFalls [measure::crossings $times $en $half fall]

# Return to A_reg after alc_en's last return high, where the run has alc_en
if {![catch {measure::column $table v(alc_en)} alcEnable]} {
    set design [measure::spice_params [file join [file dirname [info script]] .. model alc_design.spice]]
    set alcFalls [measure::crossings $times $alcEnable $half fall]
    set alcRises [measure::crossings $times $alcEnable $half rise]
    if {[llength $alcFalls] == 0 || [llength $alcRises] == 0 || [lindex $alcRises end] < [lindex $alcFalls end]} {
        puts "alc_en does not fall and rise again"
    } else {
        set envelope [measure::envelope $times [measure::column $table v(xin)] 0 $end]
        if {[catch {measure::recovery $envelope [lindex $alcFalls end] [lindex $alcRises end] $end [dict get $design alc_a_reg]} recovered]} {
            puts "no return to A_reg: $recovered"
        } else {
            lassign $recovered settle lowest before
            measure::figure swing_before_ratio $before %.4f
            measure::figure reenable_settle_us [expr {$settle * 1e6}] %.4f
            measure::figure reenable_min_ratio $lowest %.4f
        }
    }
}

measure::figure ok_rises [llength $okRises] %d
if {[llength $okRises] == 0} {
    puts "osc_ok never rises"
    exit 0
}

# osc_ok rises only after the latest rise of arm; a rise with no arm before
# it is timed against the next one, which reads negative
if {[llength $armRises] == 0} {
    puts "arm never rises"
    exit 0
}
set earliest Inf
foreach rise $okRises {
    set arm [lindex $armRises 0]
    foreach edge $armRises {
        if {$edge <= $rise} {set arm $edge}
    }
    set earliest [expr {min($earliest, $rise - $arm)}]
}
measure::figure ok_after_arm_ns [expr {$earliest * 1e9}]

# osc_ok falls only where en falls first, within 50 ns
set unexplained 0
foreach fall $okFalls {
    set explained 0
    foreach edge $enFalls {
        if {$edge <= $fall && $fall - $edge < 50e-9} {set explained 1}
    }
    incr unexplained [expr {!$explained}]
}
measure::figure ok_falls_en_high $unexplained %d

# Carrier from 20 ns after each rise of osc_ok until it falls or the run ends
set smallest Inf
foreach rise $okRises {
    set stop $end
    foreach fall $okFalls {
        if {$fall > $rise} {
            set stop [expr {min($stop, $fall)}]
        }
    }
    if {$stop - $rise < 30e-9} {
        continue
    }
    set cycles [measure::envelope $times [measure::column $table v(lo)] [expr {$rise + 20e-9}] $stop]
    set smallest [expr {min($smallest, 2 * [measure::worst min [lmap {time amplitude} $cycles {set amplitude}]])}]
}
if {$smallest != Inf} {
    measure::figure lo_min_mv [expr {$smallest * 1e3}]
}

# Regulated xin swing over the last 50 ns
set cycles [measure::envelope $times [measure::column $table v(xin)] [expr {$end - 50e-9}] $end]
measure::figure swing_end_mv [expr {[measure::mean [lmap {time amplitude} $cycles {set amplitude}]] * 1e3}]
