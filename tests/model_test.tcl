# Model bench measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model_bench.tcl]

source [file join [file dirname [info script]] check.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

set pi [expr {acos(-1)}]
set scratch [file join $root build model-test]
file mkdir $scratch

# Single-pole return ratio G / (1 + 2 j Q (w - w0) / w0) on a grid
proc single_pole {gain q f0 sign} {
    set freqs {}
    set reals {}
    set imags {}
    for {set k 0} {$k <= 2000} {incr k} {
        set f [expr {1.88e9 + $k * 40e3}]
        set x [expr {$sign * 2 * $q * ($f - $f0) / $f0}]
        lappend freqs $f
        lappend reals [expr {$gain / (1 + $x * $x)}]
        lappend imags [expr {-$gain * $x / (1 + $x * $x)}]
    }
    return [list $freqs $reals $imags]
}

puts "loop root"
lassign [single_pole 4.0 700 1.92e9 1] freqs reals imags
set root4 [rnm::loop_root $freqs $reals $imags]
check "gain of a single pole" {[near [dict get $root4 gain] 4.0 1e-4]}
check "frequency of a single pole" {[near [dict get $root4 f] 1.92e9 1e-7]}
check "loaded Q from the root" {[near [dict get $root4 q_loaded] 700 0.01]}
check "loaded Q from the phase slope" {[near [dict get $root4 q_phase] 700 0.01]}
check "growth rate w0 (G - 1) / 2Q" {[near [dict get $root4 sigma] [expr {2 * $pi * 1.92e9 * 3 / 1400}] 0.01]}
lassign [single_pole 2.0 350 1.92e9 1] freqs reals imags
check "half the Q at half the gain" {[near [dict get [rnm::loop_root $freqs $reals $imags] q_loaded] 350 0.01]}
lassign [single_pole 0.8 700 1.92e9 1] freqs reals imags
check "no loaded Q below a gain of 1" {![dict exists [rnm::loop_root $freqs $reals $imags] q_loaded]}
lassign [single_pole 4.0 700 1.92e9 -1] freqs reals imags
check_error "a decaying root is refused" {rnm::loop_root $freqs $reals $imags} "*does not grow*"
check_error "no zero-phase crossing" {rnm::loop_root {1 2 3} {1 1 1} {0.1 0.2 0.3}} "*no zero-phase crossing*"

puts "loaded capacitances"
set grid {1.90e9 1.92e9 1.94e9}
set w [lmap f $grid {expr {2 * $pi * $f}}]
set caps [rnm::loaded_caps $grid [lmap x $w {expr {$x * 450e-15}}] [lmap x $w {expr {$x * 510e-15}}] \
    [lmap x $w {expr {$x * 15e-15}}] 1.93e9]
check "C2 at xin" {[near [dict get $caps c2] 435e-15 1e-9]}
check "C1 at xout" {[near [dict get $caps c1] 495e-15 1e-9]}
check "capacitance across" {[near [dict get $caps across] 15e-15 1e-9]}
check_error "frequency outside the sweep" {rnm::loaded_caps $grid {1 1 1} {1 1 1} {0 0 0} 2e9} "*outside*"

puts "raw files and noise"
set raw [file join $root tests cases model_noise.raw]
set table [rnm::read_raw $raw]
check "raw frequencies" {[lmap f [dict get $table frequency] {expr {$f / 1e3}}] == {1.0 10.0 100.0}}
check "noise ratio total over the resonator" {[near [rnm::noise_ratio $table onoise_r.xres.rx 1e4] 25.0 1e-9]}
check "interpolated noise ratio" {[near [rnm::noise_ratio $table onoise_r.xres.rx 5.5e4] 25.0 1e-9]}
check "poly resistor noise" {[near [lindex [rnm::poly_noise $table] 0] 4e-18 1e-9]}
check "flicker corner of two devices" {[near [rnm::flicker_corner $table xcore.] 1e4 1e-6]}
check_error "no devices under a prefix" {rnm::flicker_corner $table xnone.} "*no MOSFET noise*"
check_error "missing raw file" {rnm::read_raw [file join $scratch none.raw]} "*no raw file*"
check_error "garbled raw file" {rnm::read_raw [file join $root tests cases model_noise_garbled.raw]} "*not a number*"
check_error "short raw file" {rnm::read_raw [file join $root tests cases model_noise_short.raw]} "*values, not*"
check_error "silent resonator" {rnm::noise_ratio [dict create frequency {1 2} onoise_spectrum {1 1} onoise_r.xres.rx {0 0}] onoise_r.xres.rx 1.5} "*no noise*"

puts "detector"
proc trip {threshold delay tau} {
    return [expr {$tau * log($threshold / 2e-3) + $delay}]
}
lassign [rnm::threshold_delay [trip 0.14 20e-9 30e-9] [trip 0.14 20e-9 60e-9] 2e-3 30e-9 60e-9] threshold delay
check "threshold from two growth rates" {[near $threshold 0.14 1e-9]}
check "delay from two growth rates" {[near $delay 20e-9 1e-9]}
lassign [rnm::threshold_delay [trip 0.07 5e-9 60e-9] [trip 0.07 5e-9 30e-9] 2e-3 60e-9 30e-9] threshold delay
check "half the threshold, a quarter of the delay, rates swapped" {[near $threshold 0.07 1e-9] && [near $delay 5e-9 1e-9]}
check_error "fast trip too early for any delay" {rnm::threshold_delay 10e-9 100e-9 2e-3 30e-9 60e-9} "*negative delay*"
check_error "equal time constants" {rnm::threshold_delay 100e-9 100e-9 2e-3 30e-9 30e-9} "*must differ*"

puts "Leeson"
check "white and resonator terms" {[near [rnm::leeson 2 300 1e-3 1e9 1000 0 1e5] -153.6575 1e-5]}
check "flicker corner of 1 MHz at 100 kHz" {[near [rnm::leeson 2 300 1e-3 1e9 1000 1e6 1e5] -143.2436 1e-5]}
check "twice the power, 3 dB lower" {[near [expr {[rnm::leeson 2 300 1e-3 1e9 1000 0 1e5] - [rnm::leeson 2 300 2e-3 1e9 1000 0 1e5]}] 3.0103 1e-4]}
check_error "negative noise factor" {rnm::leeson -2 300 1e-3 1e9 1000 0 1e5} "*F must be*"
check_error "garbled power" {rnm::leeson 2 300 abc 1e9 1000 0 1e5} "*P_s must be*"

puts "start-up and growth"
set times {}
set envelope {}
set pairs {}
for {set k 0} {$k <= 3000} {incr k} {
    set t [expr {$k * 1e-9}]
    set value [expr {$t < 110e-9 ? 1e-6 : 1e-6 + 0.5 * (1 - exp(-($t - 110e-9) / 200e-9))}]
    lappend times $t
    lappend envelope $value
}
check "90% of a first-order rise" {[near [rnm::startup_time $times $envelope 10e-9 1e-6] [expr {100e-9 + 200e-9 * log(10)}] 0.005]}
check_error "no growth" {rnm::startup_time $times [lmap v $envelope {expr {1e-6}}] 10e-9 1e-6} "*did not grow*"
check_error "not settled" {rnm::startup_time [lrange $times 0 800] [lrange $envelope 0 800] 10e-9 100e-9} "*not settled*"

set growing {}
foreach t $times {
    lappend growing $t [expr {2e-6 * exp(($t - 10e-9) / 30e-9)}]
}
lassign [rnm::fit_growth $growing 10e-9 1.0 60e-9] tau residual level
check "time constant of an exponential" {[near $tau 30e-9 1e-6]}
check "level of the fitted line" {[near $level [expr {2e-6 * exp(50.0 / 30)}] 1e-6]}
set slower {}
foreach t $times {
    lappend slower $t [expr {2e-6 * exp(($t - 10e-9) / 60e-9)}]
}
check "twice the time constant" {[near [lindex [rnm::fit_growth $slower 10e-9 1.0 0] 0] 60e-9 1e-6]}

# envelope from dA/dt = sigma A (1 - (A / A_ss)^n), points every 0.5 ns
proc compressed {n steady start duration} {
    set sigma 3.7e7
    set amplitude $start
    set result {}
    for {set k 0} {$k * 0.5e-9 <= $duration} {incr k} {
        lappend result [expr {$k * 0.5e-9}] $amplitude
        for {set sub 0} {$sub < 50} {incr sub} {
            set amplitude [expr {$amplitude + 0.01e-9 * $sigma * $amplitude * (1 - ($amplitude / $steady) ** $n)}]
        }
    }
    return $result
}
lassign [rnm::compression_fit [compressed 0.7 0.5 0.2 60e-9] 3.7e7] exponent steady
check "compression exponent 0.7 from growth that has not settled" {[near $exponent 0.7 0.03]}
check "steady amplitude from growth that has not settled" {[near $steady 0.5 0.03]}
lassign [rnm::compression_fit [compressed 2.0 0.5 0.1 100e-9] 3.7e7] exponent steady
check "compression exponent 2" {[near $exponent 2.0 0.03] && [near $steady 0.5 0.03]}
lassign [rnm::compression_fit [compressed 1.5 0.5 1.0 100e-9] 3.7e7] exponent steady
check "compression from above the steady amplitude" {[near $exponent 1.5 0.03] && [near $steady 0.5 0.03]}
set flat {}
for {set k 0} {$k < 100} {incr k} {
    lappend flat [expr {$k * 0.5e-9}] [expr {1e-3 * exp($k * 0.5e-9 * 3.7e7)}]
}
check_error "pure exponential growth has no steady amplitude" {rnm::compression_fit $flat 3.7e7} "*envelope points*"
check_error "no compression points" {rnm::compression_fit {0 1 1e-9 1} 3.7e7} "*envelope points*"

puts "spread and error"
check "spread of three frequencies" {[near [rnm::spread_ppm {1e9 1.001e9 0.999e9}] 2000 1e-9]}
check "spread in the other order" {[near [rnm::spread_ppm {0.999e9 1.001e9 1e9}] 2000 1e-9]}
check_error "garbled frequency" {rnm::spread_ppm {1e9 x}} "*not a positive frequency*"
check_error "one frequency" {rnm::spread_ppm {1e9}} "*two frequencies*"
check "error above as a magnitude" {[near [rnm::error_pct 110 100] 10 1e-9]}
check "error below as a magnitude" {[near [rnm::error_pct 90 100] 10 1e-9]}

puts "parameter and trace files"
set params [rnm::read_params [file join $root tests cases rnm_tt.params]]
check "typical parameters read" {[dict exists $params loop_gain] && [dict exists $params noise_amplitude_v]}
set garbled [file join $scratch garbled.params]
set channel [open $garbled w]
puts $channel "loop_gain 4.7\nloaded_q seven"
close $channel
check_error "garbled parameter line" {rnm::read_params $garbled} "*line 2*"
check_error "missing parameter file" {rnm::read_params [file join $scratch none.params]} "*no parameter file*"
set trace [file join $scratch garbled_trace.txt]
set channel [open $trace w]
puts $channel "time_ns envelope_v osc_ok\n1.0 1e-6 0\n2.0 x 0"
close $channel
check_error "garbled trace" {rnm::read_trace $trace} "*not a number*"

# Run the model in Icarus on a parameter file, returning its exit status and output
proc model_run {image params stop} {
    set status [catch {exec vvp -n $image +params=$params +stop_ns=$stop +trace=[file rootname $params].trace 2>@1} output]
    return [list $status $output]
}

# Write a variant of the typical parameters
proc variant {name edit} {
    global root scratch
    set channel [open [file join $root tests cases rnm_tt.params]]
    set text [read $channel]
    close $channel
    set path [file join $scratch $name.params]
    set channel [open $path w]
    puts -nonewline $channel [apply [list text $edit] $text]
    close $channel
    return $path
}

puts "model in Icarus"
set image [rnm::compile_model $scratch]
set params [rnm::read_params [file join $root tests cases rnm_tt.params]]
dict with params {}
lassign [model_run $image [variant good {return $text}] 3000] status output
check "model runs on the typical parameters" {$status == 0}
set c1 [expr {$c1_mim_f + $c1_other_f}]
set c2 [expr {$c2_mim_f + $c2_other_f}]
set series [expr {$c1 * $c2 / ($c1 + $c2) + $c_across_f}]
set omega [expr {2 * $pi * $fbar_fs_hz}]
set seen [expr {$series / (1 - $omega ** 2 * 2 * $bond_inductance_h * $series)}]
set frequency [expr {$fbar_fs_hz * (1 + $fbar_cx_f / (2 * ($fbar_c0_f + $seen)))}]
regexp {f_osc_hz = (\S+)} $output -> modelFrequency
check "frequency from the loaded C_T" {[info exists modelFrequency] && [near $modelFrequency $frequency 1e-9]}
regexp {growth_tau_ns = (\S+)} $output -> growthTau
set expected [expr {2 * $loaded_q / (2 * $pi * $frequency * ($loop_gain - 1)) * 1e9}]
check "growth time constant 2 Q_L / (w (G - 1))" {[info exists growthTau] && [near $growthTau $expected 1e-4]}
regexp {div8_edges = (\d+)} $output -> edges
check "div8 runs once the oscillator starts" {[info exists edges] && $edges > 100}
lassign [rnm::read_trace [file join $scratch good.trace]] times envelope ok
check "model trace starts at the noise level" {[near [lindex $envelope 0] $noise_amplitude_v 1e-3]}
check "model start-up within the run" {[rnm::startup_time $times $envelope 10e-9 1e-6] > 0}

lassign [model_run $image [variant dead {regsub -line {^loop_gain .*$} $text {loop_gain 0.9}}] 2000] status output
regexp {div8_edges = (\d+)} $output -> edges
check "dead oscillator: div8 never starts" {$status == 0 && $edges == 0}
check "dead oscillator: osc_ok never rises" {![string match *osc_ok_ns* $output]}

lassign [model_run $image [variant missing {regsub -line {^loaded_q .*\n} $text {}}] 10] status output
check "missing parameter stops the run" {$status != 0 && [string match *lacks* $output]}
lassign [model_run $image [variant unknown {string cat $text "gain_margin 2\n"}] 10] status output
check "unknown parameter stops the run" {$status != 0 && [string match *unknown* $output]}
lassign [model_run $image [variant garbled {regsub -line {^loaded_q .*$} $text {loaded_q 6x4}}] 10] status output
check "garbled parameter stops the run" {$status != 0 && [string match "*not*name*" $output]}
lassign [model_run $image [file join $scratch none.params] 10] status output
check "missing parameter file stops the run" {$status != 0 && [string match "*cannot open*" $output]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
