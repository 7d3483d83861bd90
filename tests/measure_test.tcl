# Waveform measurement tests

source [file join [file dirname [info script]] .. benches measure.tcl]

source [file join [file dirname [info script]] check.tcl]

# Write a table in the wrdata layout
proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.8e $value}] {  }]"
    }
    close $channel
}

# Make a sine whose amplitude grows or decays with a time constant
proc sine_rows {frequency amplitude tau offset step stop} {
    set pi 3.141592653589793
    set rows {}
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        set envelope [expr {$amplitude * exp($time / $tau)}]
        lappend rows [list $time [expr {$offset + $envelope * sin(2 * $pi * $frequency * $time)}]]
    }
    return $rows
}

set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_test_[pid]]
file mkdir $folder

puts "growing sine, 1.92 GHz, tau 100 ns"
set path [file join $folder growing.txt]
write_table $path {time v(x)} [sine_rows 1.92e9 1e-3 100e-9 0.7 5e-12 450e-9]
set table [measure::read_table $path]
set times [measure::column $table time]
set values [measure::column $table v(x)]
set frequency [measure::frequency $times $values 300e-9 450e-9]
check "frequency within 20 ppm" {abs($frequency / 1.92e9 - 1) < 20e-6}
set envelope [measure::envelope $times $values 100e-9 450e-9]
lassign [measure::growth $envelope 150e-9 400e-9] tau residual
check "tau within 1%" {abs($tau / 100e-9 - 1) < 0.01}
check "fit residual small" {$residual < 0.01}
set expected [expr {1e-3 * exp(2.0)}]
check "envelope at 200 ns within 1%" {abs([measure::envelope_at $envelope 200e-9] / $expected - 1) < 0.01}

puts "same sine at half the time constant"
write_table $path {time v(x)} [sine_rows 1.92e9 1e-3 50e-9 0.0 5e-12 450e-9]
set table [measure::read_table $path]
set envelope [measure::envelope [measure::column $table time] [measure::column $table v(x)] 100e-9 450e-9]
lassign [measure::growth $envelope 150e-9 400e-9] tau residual
check "tau 50 ns within 1%" {abs($tau / 50e-9 - 1) < 0.01}

puts "growing sine sampled ten times as densely in its negative half cycles"
set pi 3.141592653589793
set rows {}
set time 0.0
while {$time <= 450e-9} {
    set phase [expr {sin(2 * $pi * 1.92e9 * $time)}]
    lappend rows [list $time [expr {1e-6 * exp($time / 100e-9) * $phase}]]
    set time [expr {$time + ($phase < 0 ? 2e-12 : 20e-12)}]
}
write_table $path {time v(x)} $rows
set table [measure::read_table $path]
set uneven [measure::envelope [measure::column $table time] [measure::column $table v(x)] 50e-9 450e-9]
check "envelope starts at the first cycle despite uneven steps" {[lindex $uneven 0] < 52e-9}
lassign [measure::growth $uneven 150e-9 400e-9] tau residual
check "tau 100 ns within 2% despite uneven steps" {abs($tau / 100e-9 - 1) < 0.02}
check "time mean of a square wave weights by time" {abs([measure::time_mean {0 1 1 3} {1 1 -1 -1}] + 1.0 / 3) < 1e-12}
check "time mean of a square wave in the other order" {abs([measure::time_mean {0 2 2 3} {-1 -1 1 1}] + 1.0 / 3) < 1e-12}
check_error "time mean of one sample" {measure::time_mean {0} {1}} "*two samples*"

puts "decaying sine gives no time constant"
write_table $path {time v(x)} [sine_rows 1.92e9 1e-3 -200e-9 0.0 5e-12 450e-9]
set table [measure::read_table $path]
set envelope [measure::envelope [measure::column $table time] [measure::column $table v(x)] 100e-9 450e-9]
check_error "decay refused" {measure::growth $envelope 150e-9 400e-9} "*does not grow*"

puts "settled and unsettled envelopes"
set flat {}
set rising {}
for {set index 0} {$index < 200} {incr index} {
    set time [expr {$index * 1e-9}]
    lappend flat $time 0.3
    lappend rising $time [expr {0.3 * (1 + $time / 100e-9)}]
}
check "flat envelope settled" {[measure::settled_change $flat 100e-9] < 0.01}
check "rising envelope not settled" {[measure::settled_change $rising 100e-9] > 0.3}

puts "steady amplitude only after growth"
set grown {}
for {set index 0} {$index < 200} {incr index} {
    set time [expr {$index * 5e-9}]
    lappend grown $time [expr {0.3 - 0.2 * exp(-$time / 100e-9)}]
}
check "grown and settled" {abs([measure::steady_amplitude $grown 100e-9] - 0.3) < 1e-3}
set ringdown {}
for {set index 0} {$index < 200} {incr index} {
    set time [expr {$index * 5e-9}]
    lappend ringdown $time [expr {0.1 * exp(-$time / 220e-9)}]
}
check_error "ring-down refused" {measure::steady_amplitude $ringdown 100e-9} "*did not grow*"
check_error "still growing refused" {measure::steady_amplitude $rising 100e-9} "*still moves*"

puts "carrier 20 ns after the detector"
set carrierTimes {}
set carrierValues {}
for {set index 0} {$index <= 20000} {incr index} {
    set time [expr {$index * 5e-12}]
    set amplitude [expr {$time < 60e-9 ? 0.2 : 0.5}]
    lappend carrierTimes $time
    lappend carrierValues [expr {0.9 + $amplitude * sin(2 * acos(-1) * 1.92e9 * $time)}]
}
check "1.0 V peak to peak at 20 ns after a detect at 40 ns" \
    {abs([measure::carrier_pp $carrierTimes $carrierValues 40e-9] - 1.0) < 0.01}
check "0.4 V peak to peak at 20 ns after a detect at 35 ns" \
    {abs([measure::carrier_pp $carrierTimes $carrierValues 35e-9] - 0.4) < 0.01}
check_error "a run that ends first" {measure::carrier_pp $carrierTimes $carrierValues 85e-9} "*run ends before*"

puts "worst of, in both orders"
check "min of 0.2 0.3" {[measure::worst min {0.2 0.3}] == 0.2}
check "min of 0.3 0.2" {[measure::worst min {0.3 0.2}] == 0.2}
check "max of 5 -7" {[measure::worst max {5 -7}] == 5}
check "max of -7 5" {[measure::worst max {-7 5}] == 5}
check_error "worst of nothing" {measure::worst min {}} "*no values*"
check_error "worst of garbage" {measure::worst max {1 x}} "*not a number*"

puts "flat signal has no frequency"
write_table $path {time v(x)} [lmap index [lsort -integer [list 0 1 2 3 4 5 6 7 8 9]] {list [expr {$index * 1e-9}] 0.5}]
set table [measure::read_table $path]
check_error "no cycles" {measure::frequency [measure::column $table time] [measure::column $table v(x)] 0 10e-9} "*fewer than three cycles*"

puts "resonator range"
lassign [measure::fbar_range $measure::params] fs fp
check "fp above fs by about 2%" {$fp / $fs > 1.015 && $fp / $fs < 1.025}
check "1.92 GHz accepted" {![catch {measure::check_range 1.92e9}]}
check_error "below fs refused" {measure::check_range [expr {0.99 * $fs}]} "*outside the resonator's range*"
check_error "above fp refused" {measure::check_range [expr {1.01 * $fp}]} "*outside the resonator's range*"
check_error "12 GHz mode refused" {measure::check_range 12e9} "*outside the resonator's range*"

puts "regulated envelopes"
proc envelope_rows {script} {
    set rows {}
    for {set index 0} {$index < 2308} {incr index} {
        set t [expr {$index * 0.52e-9}]
        lappend rows $t [apply [list {t} $script] $t]
    }
    return $rows
}
set falling [envelope_rows {expr {$t < 10e-9 ? 0.0 : 0.5 + 0.1 * exp(-($t - 10e-9) / 100e-9)}}]
lassign [measure::regulation $falling 10e-9 1.2e-6] final settle overshoot ripple
check "falling envelope final 0.5" {abs($final - 0.5) < 1e-4}
check "falling envelope settles at 138.6 ns after from" {abs($settle - 138.6e-9) < 1e-9}
check "falling envelope overshoot 20%" {abs($overshoot - 0.2) < 2e-3}
check "falling envelope ripple near zero" {$ripple < 1e-4}
set rising [envelope_rows {expr {$t < 10e-9 ? 0.0 : 0.5 * (1 - exp(-($t - 10e-9) / 100e-9))}}]
lassign [measure::regulation $rising 10e-9 1.2e-6] final settle overshoot ripple
check "rising envelope settles at 299.6 ns after from" {abs($settle - 299.6e-9) < 1e-9}
check "rising envelope has no overshoot" {$overshoot < 1e-4}
set rippled [envelope_rows {expr {$t < 10e-9 ? 0.0 : 0.5 + 0.01 * sin(2 * 3.141592653589793 * $t / 100e-9)}}]
lassign [measure::regulation $rippled 0 1.2e-6] final settle overshoot ripple
check "ripple of 2% each way reads 4%" {abs($ripple - 0.04) < 1e-3}
set drifting [envelope_rows {expr {0.5 * $t / 1.2e-6}}]
lassign [measure::regulation $drifting 10e-9 1.2e-6] final settle overshoot ripple
check "drift over the last 200 ns reads as ripple" {$ripple > 0.16 && $ripple < 0.18}
set stepped [envelope_rows {expr {$t < 1.17e-6 ? 0.5 : 0.6}}]
check_error "a step in the last 50 ns is not settled" {measure::regulation $stepped 0 1.2e-6} "*not settled*"
check_error "envelope outside the window" {measure::regulation $falling 10e-9 5e-9} "*envelope points*"

puts "drift of a regulated envelope"
set creeping [envelope_rows {expr {0.5 * (1 + 0.01 * $t / 100e-9)}}]
check "0.9% between the last two 100 ns windows" {abs([measure::drift $creeping 1.2e-6 100e-9 100e-9] - 0.00897) < 0.0002}
check "settled envelope does not drift" {[measure::drift $falling 1.2e-6 100e-9 100e-9] < 1e-5}
check_error "drift of 1% refused against 0.25%" {measure::check_settled $creeping 1.2e-6 100e-9 100e-9 0.0025} "*still moves*"
check "settled regulation of a flat envelope" {abs([lindex [measure::settled_regulation $falling 10e-9 1.2e-6] 0] - 0.5) < 1e-4}
check_error "regulation refused on a drifting envelope" {measure::settled_regulation $drifting 10e-9 1.2e-6} "*still moves*"
set sinking [envelope_rows {expr {0.5 * (1 - 0.01 * $t / 100e-9)}}]
check_error "a falling drift is refused too" {measure::check_settled $sinking 1.2e-6 100e-9 100e-9 0.0025} "*still moves*"
check_error "a window without points" {measure::drift $falling 10e-9 100e-9 100e-9} "*envelope points*"

puts "difference of two envelopes"
set higher [envelope_rows {expr {0.51 + 0.001 * sin($t / 50e-9)}}]
set lower [envelope_rows {expr {0.50 + 0.001 * sin($t / 50e-9)}}]
set difference [measure::envelope_difference $higher $lower 0 1.1e-6]
check "10 mV above" {abs([measure::mean [lmap {time value} $difference {set value}]] - 0.01) < 1e-5}
set difference [measure::envelope_difference $lower $higher 0 1.1e-6]
check "10 mV below in the other order" {abs([measure::mean [lmap {time value} $difference {set value}]] + 0.01) < 1e-5}
check_error "no overlap" {measure::envelope_difference $higher $lower 2e-6 3e-6} "*overlap*"

puts "means over cycles"
set times {}
set reference {}
set current {}
for {set index 0} {$index < 20000} {incr index} {
    set t [expr {$index * 10e-12}]
    lappend times $t
    lappend reference [expr {sin(2 * 3.141592653589793 * 1.92e9 * $t)}]
    lappend current [expr {(100e-6 + 100e-6 * ($t > 100e-9)) * (1 + 0.9 * cos(2 * 3.141592653589793 * 1.92e9 * $t))}]
}
set means [measure::cycle_means $times $reference $current 0 200e-9]
check "100 uA before 100 ns, the carrier averaged out" {abs([measure::envelope_at $means 50e-9] - 100e-6) < 0.5e-6}
check "200 uA after" {abs([measure::envelope_at $means 150e-9] - 200e-6) < 1e-6}
check "largest step 10 ps" {abs([measure::largest_step $times] - 10e-12) < 1e-15}

puts "recovery after a mode change"
set recovering [envelope_rows {expr {$t < 800e-9 ? 0.5 : ($t < 1e-6 ? 0.55 : 0.5 - 0.1 * exp(-($t - 1e-6) / 20e-9))}}]
lassign [measure::recovery $recovering 800e-9 1e-6 1.2e-6 0.5] settle lowest before
check "back within 5% 27.5 ns after the rise" {abs($settle - 27.5e-9) < 0.6e-9}
check "lowest 0.8 of the target" {abs($lowest - 0.8) < 0.01}
check "at the target before" {abs($before - 1.0) < 1e-4}
check_error "not regulating before the change" {measure::recovery $creeping 800e-9 1e-6 1.2e-6 0.5} "*not regulating*"
check_error "far from the target before the change" {measure::recovery $recovering 800e-9 1e-6 1.2e-6 0.4} "*before the change*"

puts "resonator range at a 20 ps step"
check "4000 ppm low accepted at 20 ps" {![catch {measure::check_range [expr {$fs * 0.996}] 20e-12}]}
check_error "4000 ppm low refused at 10 ps" {measure::check_range [expr {$fs * 0.996}] 10e-12} "*outside the resonator's range*"

puts "missing and garbled files"
check_error "missing file" {measure::read_table [file join $folder absent.txt]} "*no waveform file*"
set channel [open $path w]
puts $channel " time  v(x)"
puts $channel " 0.0  0.1"
puts $channel " 1e-9  nan?"
close $channel
check_error "garbled number" {measure::read_table $path} "*not a number*"
set channel [open $path w]
puts $channel " time  v(x)"
puts $channel " 0.0  0.1  0.2"
close $channel
check_error "short line" {measure::read_table $path} "*fields*"
check_error "missing vector" {measure::column [dict create time {0 1}] v(y)} "*no vector*"

file delete -force $folder
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
