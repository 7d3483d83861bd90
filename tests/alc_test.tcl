# Amplitude control measurement tests

source [file join [file dirname [info script]] check.tcl]
source [file join [file dirname [info script]] cases alc_envelopes.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alc_test_[pid]]
file mkdir $folder

# Write an alc run: en at 10 ns, arm at 150 ns, test_en falling at 1.2 us,
# osc_ok at 300 ns, an xin envelope and a core current given by scripts of
# t, 1 mA of supply current running and 0.8 mA in mission mode. The core
# current carries a ripple at the carrier, as M1's drain current does.
proc write_alc {path envelope {core {expr {300e-6}}}} {
    set pi 3.141592653589793
    set channel [open $path w]
    puts $channel " time  v(en)  v(test_en)  v(xin)  v(lo)  v(osc_ok)  v(xdut.arm)  i(vdd)  i(v.xres.vmot)  v(xdut.vdd_core)"
    for {set index 0} {$index <= 130000} {incr index} {
        set t [expr {$index * 10e-12}]
        set phase [expr {sin(2 * $pi * 1.92e9 * $t)}]
        set amplitude [apply [list {t} $envelope] $t]
        set current [expr {[apply [list {t} $core] $t] * (1 + 0.8 * $phase)}]
        puts $channel [format " %.8e  %.3f  %.3f  %.6f  %.6f  %.3f  %.3f  %.6e  %.6e  %.9f" $t \
            [expr {$t >= 10e-9 ? 1.8 : 0.0}] [expr {$t < 1.2e-6 ? 1.8 : 0.0}] \
            [expr {0.5 + $amplitude * $phase}] [expr {0.9 + 0.5 * $phase}] \
            [expr {$t >= 300e-9 ? 1.8 : 0.0}] [expr {$t >= 150e-9 ? 1.8 : 0.0}] \
            [expr {$t < 1.2e-6 ? -1e-3 : -0.8e-3}] \
            [expr {1e-2 * $amplitude * $phase}] [expr {1.8 - $current}]]
    }
    close $channel
}

# Run the script on a folder and return its figures
proc run_alc {folder} {
    global root
    return [run_figures [file join $root benches alc.tcl] $folder]
}

puts "growth to 0.55 V, then a decay to 0.47 V with 100 ns"
write_alc [file join $folder alc.txt] [envelopes::shape overshoot]
set figures [run_alc $folder]
check "swing at A_reg" {abs([dict get $figures swing_ratio] - 1.0) < 0.002}
check "overshoot 17.0%" {abs([dict get $figures overshoot_pct] - 17.02) < 0.3}
check "settled 0.5125 us after en" {abs([dict get $figures settle_us] - 0.5125) < 0.002}
check "ripple within the 10 ps sampling of the peaks" {[dict get $figures ripple_pct] < 0.3}
check "1.8 mW running" {abs([dict get $figures power_mw] - 1.8) < 1e-3}
check "1.44 mW in mission mode" {abs([dict get $figures mission_mw] - 1.44) < 1e-3}
check "300 uA in the core, the carrier's ripple averaged out" {abs([dict get $figures core_ua] - 300) < 0.5}
check "lo 1 V peak to peak" {abs([dict get $figures lo_min_mv] - 1000) < 5}
check "osc_ok 290 ns after en" {abs([dict get $figures detect_ns] - 290) < 0.1}
check "half of A_reg 215.3 ns after en" {abs([dict get $figures half_areg_ns] - 215.3) < 0.6}
check "no dip in the core current holds 1.0" {abs([dict get $figures start_hold] - 1.0) < 0.005}

puts "core current dips to 0.6 and then to 0.8 of its value at arm"
set dips {expr {750e-6 * ($t > 180e-9 && $t < 200e-9 ? 0.6 : ($t > 220e-9 && $t < 240e-9 ? 0.8 : 1.0))}}
write_alc [file join $folder alc.txt] [envelopes::shape overshoot] $dips
set figures [run_alc $folder]
check "hold 0.6, the lower dip first" {abs([dict get $figures start_hold] - 0.6) < 0.01}
check "750 uA at arm" {abs([dict get $figures core_arm_ua] - 750) < 2}

puts "the same dips in the other order"
set dips {expr {750e-6 * ($t > 180e-9 && $t < 200e-9 ? 0.8 : ($t > 220e-9 && $t < 240e-9 ? 0.6 : 1.0))}}
write_alc [file join $folder alc.txt] [envelopes::shape overshoot] $dips
set figures [run_alc $folder]
check "hold 0.6, the lower dip second" {abs([dict get $figures start_hold] - 0.6) < 0.01}

puts "a dip after the envelope passes half of A_reg"
set late {expr {750e-6 * ($t > 260e-9 && $t < 280e-9 ? 0.5 : 1.0)}}
write_alc [file join $folder alc.txt] [envelopes::shape overshoot] $late
set figures [run_alc $folder]
check "a late dip is not part of the hold" {abs([dict get $figures start_hold] - 1.0) < 0.005}

puts "an envelope that still rises 1% in every 100 ns at the end"
write_alc [file join $folder alc.txt] [envelopes::shape drifting]
set figures [run_alc $folder]
check "no swing figure" {![dict exists $figures swing_ratio]}
check "no ripple figure" {![dict exists $figures ripple_pct]}
check "no settling or overshoot figure" {![dict exists $figures settle_us] && ![dict exists $figures overshoot_pct]}
check "the detector's figures remain" {[dict exists $figures detect_ns]}

puts "an envelope that falls 0.1% in every 100 ns, under the drift limit"
write_alc [file join $folder alc.txt] [envelopes::shape creeping]
set figures [run_alc $folder]
check "swing printed" {[dict exists $figures swing_ratio]}

puts "an envelope that never settles"
write_alc [file join $folder alc.txt] [envelopes::shape wandering]
set figures [run_alc $folder]
check "no swing figure" {![dict exists $figures swing_ratio]}
check "no hold figure for an envelope past half of A_reg before arm" {![dict exists $figures start_hold]}

puts "missing run"
file delete [file join $folder alc.txt]
check "missing waveform stops the script" {[catch {run_alc $folder}]}

# Write an alc_floor run to 700 ns: an xin envelope given by a script of t,
# 170 uA in the core, pk at 0.8 V and ref at 0.08 V
proc write_floor {path envelope} {
    set pi 3.141592653589793
    set channel [open $path w]
    puts $channel " time  v(xin)  v(xdut.vdd_core)  v(xdut.pk)  v(xdut.ref)  i(v.xres.vmot)"
    for {set index 0} {$index <= 70000} {incr index} {
        set t [expr {$index * 10e-12}]
        set phase [expr {sin(2 * $pi * 1.92e9 * $t)}]
        set amplitude [apply [list {t} $envelope] $t]
        puts $channel [format " %.8e  %.6f  %.9f  %.4f  %.4f  %.6e" $t \
            [expr {0.6 + $amplitude * $phase}] [expr {1.8 - 170e-6 * (1 + 0.8 * $phase)}] \
            0.8 0.08 [expr {1e-2 * $amplitude * $phase}]]
    }
    close $channel
}

proc run_floor {folder} {
    global root
    return [run_figures [file join $root benches alc_floor.tcl] $folder]
}

puts "floor: settling from above to 0.28 V"
write_floor [file join $folder alc_floor.txt] [envelopes::shape floor_above]
set figures [run_floor $folder]
check "floor 0.28 V over A_reg, within the sampling of the peaks" {abs([dict get $figures floor_over_reg] - 0.28 / 0.47) < 0.003}
check "170 uA in the core" {abs([dict get $figures icore_ua] - 170) < 0.5}
check "pk - ref 720 mV" {abs([dict get $figures pk_ref_mv] - 720) < 0.1}

puts "floor: settling from below to 0.28 V"
write_floor [file join $folder alc_floor.txt] [envelopes::shape floor_below]
set figures [run_floor $folder]
check "floor read from below" {abs([dict get $figures floor_over_reg] - 0.28 / 0.47) < 0.003}

puts "floor: still rising 1% in every 100 ns"
write_floor [file join $folder alc_floor.txt] [envelopes::shape floor_drifting]
set figures [run_floor $folder]
check "no floor figure" {![dict exists $figures floor_over_reg]}

puts "floor: ringing down"
write_floor [file join $folder alc_floor.txt] [envelopes::shape floor_ringdown]
set figures [run_floor $folder]
check "no floor figure from a ring-down" {![dict exists $figures floor_over_reg]}

puts "floor: missing run"
file delete [file join $folder alc_floor.txt]
check "missing waveform stops the floor script" {[catch {run_floor $folder}]}

file delete -force $folder
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
