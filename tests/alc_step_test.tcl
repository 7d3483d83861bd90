# Supply-step and pushing measurement tests with the loop closed

source [file join [file dirname [info script]] check.tcl]
source [file join [file dirname [info script]] cases alc_envelopes.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] alc_step_test_[pid]]
file mkdir $folder

# Write a run of two copies: columns named after the two nodes, each a
# carrier of its own frequency under an envelope given by a script of t. The
# envelopes step at 1.0 us, so the run is shifted to put that at the deck's
# step and ends 500 ns after it.
proc write_pair {path names frequencies envelopes {shift 0}} {
    set pi 3.141592653589793
    set channel [open $path w]
    puts $channel " time  [join $names {  }]"
    set last [expr {round((1.5e-6 - $shift) / 10e-12)}]
    for {set index 0} {$index <= $last} {incr index} {
        set t [expr {$index * 10e-12}]
        set row [format " %.8e" $t]
        foreach frequency $frequencies envelope $envelopes {
            set amplitude [apply [list {t} $envelope] [expr {$t + $shift}]]
            append row [format "  %.6f" [expr {0.5 + $amplitude * sin(2 * $pi * $frequency * $t)}]]
        }
        puts $channel $row
    }
    close $channel
}

proc run_step {folder} {
    global root
    return [run_figures [file join $root benches alc_step.tcl] $folder]
}

proc run_pushing {folder} {
    global root
    return [run_figures [file join $root benches alc_pushing.tcl] $folder]
}

source [file join $root benches measure.tcl]
set shift [expr {1.0e-6 - [dict get [measure::spice_params [file join $root benches alc_step.spice]] step_start]}]
puts [format "step at %.0f ns in the deck" [expr {(1.0e-6 - $shift) * 1e9}]]
set stepPath [file join $folder alc_step.txt]
set pushingPath [file join $folder alc_pushing.txt]

puts "step: a dip of 3.37% and a static rise of 1%"
write_pair $stepPath {v(xin_s) v(xin_t)} {1.921e9 1.92e9} [list [envelopes::shape step_dip] [envelopes::shape flat]] $shift
set figures [run_step $folder]
check "settled before the step" {[dict get $figures drift_before_pct] < 0.01}
check "static error 1.0%" {abs([dict get $figures static_error_pct] - 1.0) < 0.05}
check "excursion 3.37%, the dip below" {abs([dict get $figures excursion_pct] - 3.37) < 0.15}

puts "step: a peak of 3.05% and a static fall of 1.5%"
write_pair $stepPath {v(xin_s) v(xin_t)} {1.921e9 1.92e9} [list [envelopes::shape step_peak] [envelopes::shape flat]] $shift
set figures [run_step $folder]
check "static error 1.5% as a magnitude" {abs([dict get $figures static_error_pct] - 1.5) < 0.05}
check "excursion 3.05%, the peak above" {abs([dict get $figures excursion_pct] - 3.05) < 0.15}

puts "step: the envelope still falls 0.2% in 200 ns when the step comes"
write_pair $stepPath {v(xin_s) v(xin_t)} {1.921e9 1.92e9} [list [envelopes::shape step_unsettled] [envelopes::shape step_unsettled]] $shift
set figures [run_step $folder]
check "no static error" {![dict exists $figures static_error_pct]}
check "no excursion" {![dict exists $figures excursion_pct]}

puts "step: a missing run"
file delete $stepPath
check "missing waveform stops the script" {[catch {run_step $folder}]}

puts "pushing: 0.46 V at 1.62 V and 0.47 V at 1.98 V, 100 ppm apart"
write_pair $pushingPath {v(xin_l) v(xin_h)} {1.9200e9 1.9202e9} [list [envelopes::shape flat_low] [envelopes::shape flat]]
set figures [run_pushing $folder]
check "swing 2.128% of A_reg apart" {abs([dict get $figures supply_swing_pct] - 2.128) < 0.02}
check "pushing 289 ppm/V" {abs([dict get $figures ppm_per_v] - 289) < 5}

puts "pushing: both copies at A_reg from the start"
write_pair $pushingPath {v(xin_l) v(xin_h)} {1.9200e9 1.9202e9} [list [envelopes::shape started] [envelopes::shape started]]
set figures [run_pushing $folder]
check "no swing difference between equal copies" {[dict get $figures supply_swing_pct] < 0.01}
check "pushing 289 ppm/V from a settled start" {abs([dict get $figures ppm_per_v] - 289) < 5}

puts "pushing: the copies swapped"
write_pair $pushingPath {v(xin_l) v(xin_h)} {1.9202e9 1.9200e9} [list [envelopes::shape flat] [envelopes::shape flat_low]]
set figures [run_pushing $folder]
check "swing difference as a magnitude" {abs([dict get $figures supply_swing_pct] - 2.128) < 0.02}
check "pushing as a magnitude" {abs([dict get $figures ppm_per_v] - 289) < 5}
check "signed pushing negative" {[dict get $figures pushing_signed] < 0}

puts "pushing: the high copy still rises 1% in every 100 ns"
write_pair $pushingPath {v(xin_l) v(xin_h)} {1.9200e9 1.9202e9} [list [envelopes::shape flat_low] [envelopes::shape drifting]]
set figures [run_pushing $folder]
check "no swing difference" {![dict exists $figures supply_swing_pct]}
check "no pushing" {![dict exists $figures ppm_per_v]}

puts "pushing: a missing run"
file delete $pushingPath
check "missing waveform stops the script" {[catch {run_pushing $folder}]}

file delete -force $folder
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
