# Mode-change measurement tests

source [file join [file dirname [info script]] check.tcl]
source [file join [file dirname [info script]] cases alc_envelopes.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mode_test_[pid]]
file mkdir $folder

# Write a mode run: edges of en, arm and osc_ok in ns, and a 1.92 GHz carrier
# on lo and xin with the given peak-to-peak and amplitude; alc_en low from
# alcFall to alcRise in ns, and the xin envelope a script of t if given
proc write_mode {path enFall enRise armRises okRises okFalls loPp xinAmplitude {alcFall 3000} {alcRise 3000} {envelope ""}} {
    if {$envelope eq ""} {
        set envelope [list expr $xinAmplitude]
    }
    set channel [open $path w]
    puts $channel " time  v(en)  v(alc_en)  v(xdut.arm)  v(xin)  v(lo)  v(osc_ok)"
    for {set index 0} {$index <= 160000} {incr index} {
        set t [expr {$index * 10e-12}]
        set ns [expr {$t * 1e9}]
        set alcEnable [expr {($ns >= $alcFall && $ns < $alcRise) ? 0.0 : 1.8}]
        set xinAmplitude [apply [list {t} $envelope] $t]
        set en [expr {($ns >= $enFall && $ns < $enRise) ? 0.0 : 1.8}]
        set arm 0.0
        foreach edge $armRises {
            if {$ns >= $edge} {set arm 1.8}
        }
        if {$en == 0.0} {set arm 0.0}
        set ok 0.0
        foreach edge [lsort -real [concat $okRises $okFalls]] {
            if {$ns >= $edge} {set ok [expr {$edge in $okRises ? 1.8 : 0.0}]}
        }
        set phase [expr {sin(2 * 3.141592653589793 * 1.92e9 * $t)}]
        puts $channel [format " %.8e  %.4f  %.4f  %.4f  %.6f  %.6f  %.4f" $t $en $alcEnable $arm \
            [expr {0.5 + $xinAmplitude * $phase}] [expr {0.9 + $loPp / 2 * $phase}] $ok]
    }
    close $channel
}

# Run the script on a folder and return its figures
proc run_mode {folder} {
    global root
    return [run_figures [file join $root crossings alc_mode.tcl] $folder]
}

puts "osc_ok after arm, en toggle explains its fall"
write_mode [file join $folder mode.txt] 800 1000 {100 1050} {150 1100} {810} 1.0 0.45
set figures [run_mode $folder]
check "two rises" {[dict get $figures ok_rises] == 2}
check "osc_ok 50 ns after arm, the smaller of the two" {abs([dict get $figures ok_after_arm_ns] - 50) < 0.1}
check "fall 10 ns after en falls is explained" {[dict get $figures ok_falls_en_high] == 0}
check "carrier 1.0 V peak to peak" {abs([dict get $figures lo_min_mv] - 1000) < 5}
check "swing 450 mV at the end" {abs([dict get $figures swing_end_mv] - 450) < 3}

puts "osc_ok before arm, and a fall with en high"
write_mode [file join $folder mode.txt] 2000 2000 {300} {150} {900} 0.5 0.3
set figures [run_mode $folder]
check "osc_ok 150 ns before arm reads negative" {[dict get $figures ok_after_arm_ns] < -149}
check "fall with en high counted" {[dict get $figures ok_falls_en_high] == 1}
check "carrier 0.5 V peak to peak" {abs([dict get $figures lo_min_mv] - 500) < 5}

puts "alc_en low from 800 ns to 1000 ns, a dip to 0.85 of A_reg and a return"
write_mode [file join $folder mode.txt] 2000 2000 {150} {300} {} 1.0 0.47 800 1000 [envelopes::shape reenable]
set figures [run_mode $folder]
check "regulating at A_reg before alc_en falls" {abs([dict get $figures swing_before_ratio] - 1.0) < 0.005}
check "back within 5% of A_reg 0.155 us after alc_en rises" {abs([dict get $figures reenable_settle_us] - 0.1546) < 0.002}
check "lowest swing 0.851 of A_reg" {abs([dict get $figures reenable_min_ratio] - 0.851) < 0.005}

puts "the envelope still rises 1% in every 100 ns when alc_en falls"
write_mode [file join $folder mode.txt] 2000 2000 {150} {300} {} 1.0 0.47 800 1000 [envelopes::shape reenable_unsettled]
set figures [run_mode $folder]
check "no settling figure" {![dict exists $figures reenable_settle_us]}
check "no lowest swing" {![dict exists $figures reenable_min_ratio]}

puts "alc_en never returns high"
write_mode [file join $folder mode.txt] 2000 2000 {150} {300} {} 1.0 0.47 800 3000 [envelopes::shape reenable]
set figures [run_mode $folder]
check "no settling figure without a rise" {![dict exists $figures reenable_settle_us]}

puts "missing run"
file delete [file join $folder mode.txt]
check "missing waveform stops the script" {[catch {run_mode $folder}]}

file delete -force $folder
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
