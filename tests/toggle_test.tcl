# Toggle script tests on made-up waveforms

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches toggle.tcl]
set passed 0
set failed 0

proc result {ok message} {
    global passed failed
    if {$ok} {
        puts "pass  $message"
        incr passed
    } else {
        puts "FAIL  $message"
        incr failed
    }
}

# Level of a logic signal that steps from low to high at each time in rises
# and back at each time in falls, starting high or low
proc logic {time high rises falls start} {
    set level $start
    foreach edge [lsort -real [concat $rises $falls]] {
        if {$time >= $edge} {
            set level [expr {$edge in $rises}]
        }
    }
    return [expr {$level * $high}]
}

# Write a toggle.txt in the wrdata layout. Options give the edge times, the
# carrier amplitudes and the motional time constant (0 for a flat envelope).
proc write_run {folder args} {
    set options [dict merge {
        en_fall 300e-9 en_rise 500e-9 arm_fall 310e-9 arm_rise 700e-9
        ok_fall 301e-9 ok_rise 710e-9 lo_amplitude 0.4 motional_tau 0
    } $args]
    dict with options {}
    set pi 3.141592653589793
    set frequency 1.92e9
    set vdd 1.62
    file mkdir $folder
    set channel [open [file join $folder toggle.txt] w]
    puts $channel " time  v(en)  v(xdut.arm)  v(xin)  v(lo)  v(osc_ok)  i(v.xres.vmot)"
    set step 25e-12
    for {set index 0} {$index * $step <= 1e-6} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {sin(2 * $pi * $frequency * $time)}]
        set motional [expr {$motional_tau == 0 ? 10e-3 : 10e-3 * exp(-$time / $motional_tau)}]
        set row [list $time \
            [logic $time $vdd [list $en_rise] [list $en_fall] 1] \
            [logic $time $vdd [list $arm_rise] [list $arm_fall] 1] \
            [expr {0.7 + 0.3 * $phase}] \
            [expr {1.0 + $lo_amplitude * $phase}] \
            [logic $time $vdd [list $ok_rise] [list $ok_fall] 1] \
            [expr {$motional * $phase}]]
        puts $channel " [join [lmap value $row {format %.8e $value}] {  }]"
    }
    close $channel
}

# Run the script on a folder and return its exit status and figures
proc run {folder} {
    global script env
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.62
    set status [catch {exec tclsh $script 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        return 0
    }
    return [expr {abs([dict get $figures $name] - $expected) <= $tolerance}]
}

set base [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] toggle_test_[pid]]

puts "osc_ok 10 ns after arm, lo 800 mV peak to peak"
set folder [file join $base good]
write_run $folder
lassign [run $folder] status figures output
result [expr {$status == 0}] "script exits cleanly"
result [near $figures en_to_arm_ns 200 0.1] "en to arm 200 ns"
result [near $figures en_to_ok_ns 210 0.1] "en to osc_ok 210 ns"
result [near $figures ok_after_arm_ns 10 0.1] "osc_ok 10 ns after arm"
result [near $figures lo_pp_mv 800 24] "lo 800 mV within 3%"
result [near $figures xin_at_ok_mv 300 9] "xin 300 mV within 3%"
result [near $figures ok_edges_after 1 0] "one osc_ok edge after en returns"

puts "osc_ok 10 ns before arm"
set folder [file join $base early]
write_run $folder ok_rise 690e-9
lassign [run $folder] status figures output
result [near $figures ok_after_arm_ns -10 0.1] "osc_ok 10 ns before arm reads -10 ns"

puts "half the carrier"
set folder [file join $base half]
write_run $folder lo_amplitude 0.2
lassign [run $folder] status figures output
result [near $figures lo_pp_mv 400 12] "lo 400 mV within 3%"

puts "osc_ok held through the toggle"
set folder [file join $base held]
write_run $folder ok_fall 900e-9
lassign [run $folder] status figures output
result [expr {$status == 0 && ![dict exists $figures lo_pp_mv] && [string match "*stays high*" $output]}] \
    "no figure when osc_ok stays high while en is low"

puts "resonator ringing down"
set folder [file join $base ringdown]
write_run $folder motional_tau 220e-9
lassign [run $folder] status figures output
result [expr {$status == 0 && ![dict exists $figures ok_after_arm_ns] && [string match "*no steady oscillation*" $output]}] \
    "no figure from a ring-down"

puts "missing and garbled waveforms"
set folder [file join $base missing]
file mkdir $folder
lassign [run $folder] status figures output
result [expr {$status != 0 && [dict size $figures] == 0}] "missing file fails"
set folder [file join $base garbled]
write_run $folder
set channel [open [file join $folder toggle.txt] a]
puts $channel " 1.1e-6  1.62  1.62  0.7  1.0  nan?  0.0"
close $channel
lassign [run $folder] status figures output
result [expr {$status != 0 && [dict size $figures] == 0}] "garbled file fails"

file delete -force $base
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
