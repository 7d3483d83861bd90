# Amplitude control measurement tests

source [file join [file dirname [info script]] check.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alc_test_[pid]]
file mkdir $folder

# Write an alc run: en at 10 ns, test_en falling at 1.2 us, osc_ok at 300 ns,
# an xin envelope given by a script of t, 1 mA of supply current running and
# 0.8 mA in mission mode, and 300 uA through the core's strap
proc write_alc {path envelope} {
    set pi 3.141592653589793
    set channel [open $path w]
    puts $channel " time  v(en)  v(test_en)  v(xin)  v(lo)  v(osc_ok)  i(vdd)  i(v.xres.vmot)  v(xdut.vdd_core)"
    for {set index 0} {$index <= 130000} {incr index} {
        set t [expr {$index * 10e-12}]
        set phase [expr {sin(2 * $pi * 1.92e9 * $t)}]
        set amplitude [apply [list {t} $envelope] $t]
        puts $channel [format " %.8e  %.3f  %.3f  %.6f  %.6f  %.3f  %.6e  %.6e  %.9f" $t \
            [expr {$t >= 10e-9 ? 1.8 : 0.0}] [expr {$t < 1.2e-6 ? 1.8 : 0.0}] \
            [expr {0.5 + $amplitude * $phase}] [expr {0.9 + 0.5 * $phase}] \
            [expr {$t >= 300e-9 ? 1.8 : 0.0}] [expr {$t < 1.2e-6 ? -1e-3 : -0.8e-3}] \
            [expr {1e-2 * $amplitude * $phase}] [expr {1.8 - 300e-6}]]
    }
    close $channel
}

# Run the script on a folder and return its figures
proc run_alc {folder} {
    global root
    return [run_figures [file join $root benches alc.tcl] $folder]
}

puts "growth to 0.55 V, then a decay to 0.47 V with 100 ns"
write_alc [file join $folder alc.txt] {expr {$t < 400e-9 ? 0.01 + 0.54 * max($t - 100e-9, 0) / 300e-9 : 0.47 + 0.08 * exp(-($t - 400e-9) / 100e-9)}}
set figures [run_alc $folder]
check "swing at A_reg" {abs([dict get $figures swing_ratio] - 1.0) < 0.002}
check "overshoot 17.0%" {abs([dict get $figures overshoot_pct] - 17.02) < 0.3}
check "settled 0.5125 us after en" {abs([dict get $figures settle_us] - 0.5125) < 0.002}
check "ripple within the 10 ps sampling of the peaks" {[dict get $figures ripple_pct] < 0.3}
check "1.8 mW running" {abs([dict get $figures power_mw] - 1.8) < 1e-3}
check "1.44 mW in mission mode" {abs([dict get $figures mission_mw] - 1.44) < 1e-3}
check "300 uA in the core" {abs([dict get $figures core_ua] - 300) < 0.1}
check "lo 1 V peak to peak" {abs([dict get $figures lo_min_mv] - 1000) < 5}

puts "an envelope that never settles"
write_alc [file join $folder alc.txt] {expr {0.3 + 0.1 * sin(2 * 3.141592653589793 * $t / 30e-9)}}
set figures [run_alc $folder]
check "no swing figure" {![dict exists $figures swing_ratio]}

puts "missing run"
file delete [file join $folder alc.txt]
check "missing waveform stops the script" {[catch {run_alc $folder}]}

file delete -force $folder
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
