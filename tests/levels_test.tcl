# Output level and duty-cycle tests

source [file join [file dirname [info script]] .. benches levels.tcl]

source [file join [file dirname [info script]] check.tcl]

# Make a trapezoidal clock with a given duty cycle and 20 ps edges
proc clock {period duty low high stop step} {
    set edge 20e-12
    set times {}
    set values {}
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {fmod($time, $period)}]
        set width [expr {$duty * $period}]
        if {$phase < $edge} {
            set value [expr {$low + ($high - $low) * $phase / $edge}]
        } elseif {$phase < $width} {
            set value $high
        } elseif {$phase < $width + $edge} {
            set value [expr {$high - ($high - $low) * ($phase - $width) / $edge}]
        } else {
            set value $low
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

puts "clock at 25% duty, 0.1 V to 1.7 V"
lassign [clock 4e-9 0.25 0.1 1.7 100e-9 5e-12] times values
set duty [levels::duty $times $values 0.9 10e-9 100e-9]
check "duty 25% within 0.5%" {abs($duty - 0.25) < 0.005}
lassign [levels::swing $times $values 0.9 10e-9 100e-9] high low
check "high level 1.7 V" {abs($high - 1.7) < 1e-6}
check "low level 0.1 V" {abs($low - 0.1) < 1e-6}

puts "clock at 75% duty, so a swapped edge shows"
lassign [clock 4e-9 0.75 0.1 1.7 100e-9 5e-12] times values
set duty [levels::duty $times $values 0.9 10e-9 100e-9]
check "duty 75% within 0.5%" {abs($duty - 0.75) < 0.005}

puts "sine of 0.6 V amplitude about 0.9 V"
set times {}
set values {}
for {set index 0} {$index <= 20000} {incr index} {
    set time [expr {$index * 5e-12}]
    lappend times $time
    lappend values [expr {0.9 + 0.6 * sin(2 * 3.141592653589793 * 1.92e9 * $time)}]
}
lassign [levels::swing $times $values 0.9 10e-9 100e-9] high low
check "sine high 1.5 V within 1 mV" {abs($high - 1.5) < 1e-3}
check "sine low 0.3 V within 1 mV" {abs($low - 0.3) < 1e-3}
set duty [levels::duty $times $values 0.9 10e-9 100e-9]
check "sine duty 50% within 0.2%" {abs($duty - 0.5) < 0.002}
set duty [levels::duty $times $values 1.2 10e-9 100e-9]
check "sine above 1.2 V for a third of the cycle" {abs($duty - 1.0 / 3) < 0.003}

puts "clock with 100 mV glitches after each edge"
lassign [clock 4e-9 0.4 0.0 1.8 100e-9 5e-12] times values
set glitched {}
foreach time $times value $values {
    set phase [expr {fmod($time, 4e-9)}]
    if {($phase > 0.05e-9 && $phase < 0.15e-9) || ($phase > 1.65e-9 && $phase < 1.75e-9)} {
        set value [expr {$value > 0.9 ? $value + 0.1 : $value - 0.1}]
    }
    lappend glitched $value
}
lassign [levels::plateaus $times $glitched 0.9 10e-9 100e-9] high low
check "plateau high 1.8 V, not the glitch" {abs($high - 1.8) < 1e-6}
check "plateau low 0 V, not the glitch" {abs($low) < 1e-6}
lassign [levels::swing $times $glitched 0.9 10e-9 100e-9] high low
check "cycle extremes do see the glitch" {abs($high - 1.9) < 1e-6 && abs($low + 0.1) < 1e-6}
lassign [clock 4e-9 0.4 0.3 1.5 100e-9 5e-12] times values
lassign [levels::plateaus $times $values 0.9 10e-9 100e-9] high low
check "plateaus of 0.3 V and 1.5 V in order" {abs($high - 1.5) < 1e-6 && abs($low - 0.3) < 1e-6}

puts "no cycles"
set flat [lrepeat [llength $times] 0.5]
check_error "flat signal, swing" {levels::swing $times $flat 0.9 10e-9 100e-9} "*fewer than two full cycles*"
check_error "flat signal, duty" {levels::duty $times $flat 0.9 10e-9 100e-9} "*fewer than two full cycles*"
check_error "window outside the run" {levels::duty $times $values 0.9 200e-9 300e-9} "*fewer than two full cycles*"
check_error "flat signal, plateaus" {levels::plateaus $times $flat 0.9 10e-9 100e-9} "*fewer than two full cycles*"
check_error "time after the last sample" {levels::value_at {0 1} {0 1} 2} "*after the last sample*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
