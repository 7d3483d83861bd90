# Model bench measurements

namespace eval rnm {
    variable pi [expr {acos(-1)}]
    variable boltzmann 1.380649e-23
}

proc rnm::number {value what} {
    if {![string is double -strict $value]} {
        error "$what: '$value' is not a number"
    }
    return $value
}

# Read an ngspice ASCII raw file of real vectors into a dict of lists
proc rnm::read_raw {path} {
    if {![file readable $path]} {
        error "no raw file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set count ""
    set points ""
    set names {}
    set index 0
    set total [llength $lines]
    while {$index < $total} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} {
            continue
        }
        if {$line eq "Variables:"} {
            if {$count eq ""} {
                error "$path: variables before their count"
            }
            for {set k 0} {$k < $count} {incr k} {
                set fields [regexp -all -inline {\S+} [lindex $lines $index]]
                if {[llength $fields] < 3 || [lindex $fields 0] != $k} {
                    error "$path: variable line [expr {$index + 1}] is garbled"
                }
                lappend names [lindex $fields 1]
                incr index
            }
            continue
        }
        if {$line eq "Values:"} {
            break
        }
    }
    if {$count eq "" || $points eq "" || [llength $names] != $count || $points < 1} {
        error "$path: no variables or points"
    }
    set values [regexp -all -inline {\S+} [join [lrange $lines $index end] " "]]
    set stride [expr {$count + 1}]
    if {[llength $values] != $stride * $points} {
        error "$path: [llength $values] values, not [expr {$stride * $points}]"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * $stride}]
        if {[lindex $values $base] != $point} {
            error "$path: point $point is out of order"
        }
        foreach name $names value [lrange $values [expr {$base + 1}] [expr {$base + $count}]] {
            dict lappend table $name [number $value "$path, $name"]
        }
    }
    return $table
}

# Linear interpolation of ys at x on an ascending grid xs
proc rnm::interpolate {xs ys x} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "interpolation needs two or more points of equal count"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$x >= $x0 && $x <= $x1} {
            return [expr {$x1 == $x0 ? $y0 : $y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    error "the grid is not ascending"
}

# Zero-phase crossing of the return ratio with the largest gain, and the
# loaded Q from its root. 1/T is linear in s near the resonance, so the root
# of T(s) = 1 lies at s - j w0 = (1 - 1/G) / (d(1/T)/ds), and Q_L is taken as
# w0 (G - 1) / (2 sigma) so that tau = 2 Q_L / (w0 (G - 1)) is 1 / sigma.
proc rnm::loop_root {freqs reals imags} {
    variable pi
    set best ""
    foreach f0 [lrange $freqs 0 end-1] f1 [lrange $freqs 1 end] \
            r0 [lrange $reals 0 end-1] r1 [lrange $reals 1 end] \
            i0 [lrange $imags 0 end-1] i1 [lrange $imags 1 end] {
        if {$i0 * $i1 > 0 || $i0 == $i1} {
            continue
        }
        set fraction [expr {$i0 / ($i0 - $i1)}]
        set gain [expr {$r0 + $fraction * ($r1 - $r0)}]
        if {$gain > 0 && ($best eq "" || $gain > [lindex $best 0])} {
            set best [list $gain [expr {$f0 + $fraction * ($f1 - $f0)}] $f0 $f1 $r0 $i0 $r1 $i1]
        }
    }
    if {$best eq ""} {
        error "the return ratio has no zero-phase crossing with a positive gain"
    }
    lassign $best gain f f0 f1 r0 i0 r1 i1

    # derivative of 1/T over the bracketing step, per rad/s
    set m0 [expr {$r0 * $r0 + $i0 * $i0}]
    set m1 [expr {$r1 * $r1 + $i1 * $i1}]
    set dw [expr {2 * $pi * ($f1 - $f0)}]
    set dre [expr {($r1 / $m1 - $r0 / $m0) / $dw}]
    set dim [expr {(-$i1 / $m1 + $i0 / $m0) / $dw}]

    # d(1/T)/ds = -j d(1/T)/dw, then the root's real part
    set sre $dim
    set sim [expr {-$dre}]
    set top [expr {1 - 1 / $gain}]
    set sigma [expr {$top * $sre / ($sre * $sre + $sim * $sim)}]
    set omega [expr {2 * $pi * $f}]
    set phaseSlope [expr {(atan2($i1, $r1) - atan2($i0, $r0)) / $dw}]
    if {$gain <= 1} {
        return [dict create gain $gain f $f sigma $sigma q_phase [expr {abs($phaseSlope) * $omega / 2}]]
    }
    if {$sigma <= 0} {
        error "the loop's root does not grow at a gain of $gain"
    }
    return [dict create gain $gain f $f sigma $sigma q_loaded [expr {$omega * ($gain - 1) / (2 * $sigma)}] \
        q_phase [expr {abs($phaseSlope) * $omega / 2}]]
}

# Loaded C1 (xout), C2 (xin) and the capacitance across them at f, from the
# admittances of the copy driven at xin and at xout
proc rnm::loaded_caps {freqs yinIm youtIm yacrossIm f} {
    variable pi
    set omega [expr {2 * $pi * $f}]
    set across [expr {[interpolate $freqs $yacrossIm $f] / $omega}]
    set c2 [expr {[interpolate $freqs $yinIm $f] / $omega - $across}]
    set c1 [expr {[interpolate $freqs $youtIm $f] / $omega - $across}]
    if {$c1 <= 0 || $c2 <= 0} {
        error "loaded capacitances are not positive (C1 $c1, C2 $c2)"
    }
    return [dict create c1 $c1 c2 $c2 across $across]
}

# Density of one noise vector squared at a frequency
proc rnm::noise_power {table name f} {
    if {![dict exists $table $name]} {
        error "no noise vector $name"
    }
    set powers [lmap value [dict get $table $name] {expr {$value * $value}}]
    return [interpolate [dict get $table frequency] $powers $f]
}

# Total noise at xin over the resonator's own at f
proc rnm::noise_ratio {table resistor f} {
    set own [noise_power $table $resistor $f]
    if {$own <= 0} {
        error "the resonator's resistor makes no noise"
    }
    return [expr {[noise_power $table onoise_spectrum $f] / $own}]
}

# Thermal noise of the kit's poly resistors (rhead and rbody parts) at each frequency
proc rnm::poly_noise {table} {
    set sums {}
    set found 0
    foreach name [dict keys $table] {
        if {[regexp {^onoise_r\..*\.(rhead|rbody)_thermal$} $name]} {
            incr found
            set values [dict get $table $name]
            if {$sums eq ""} {
                set sums [lmap value $values {expr {0.0}}]
            }
            set sums [lmap sum $sums value $values {expr {$sum + $value * $value}}]
        }
    }
    if {$found == 0} {
        error "no poly resistor noise vectors"
    }
    return $sums
}

# Flicker corner of the MOSFETs under a prefix: the frequency where their 1/f
# noise at the output equals the rest of their noise, by log interpolation
proc rnm::flicker_corner {table prefix} {
    set freqs [dict get $table frequency]
    set flicker [lmap f $freqs {expr {0.0}}]
    set rest $flicker
    set devices 0
    set quoted [string map {. \\.} $prefix]
    foreach name [dict keys $table] {
        if {![regexp "^onoise\\.m\\.${quoted}\[^.\]+\\.\[^.\]+\$" $name]} {
            continue
        }
        incr devices
        if {![dict exists $table $name.1overf]} {
            error "no flicker vector for $name"
        }
        set flicker [lmap sum $flicker value [dict get $table $name.1overf] {expr {$sum + $value * $value}}]
        set rest [lmap sum $rest total [dict get $table $name] part [dict get $table $name.1overf] \
            {expr {$sum + $total * $total - $part * $part}}]
    }
    if {$devices == 0} {
        error "no MOSFET noise under $prefix"
    }
    set previous ""
    foreach f $freqs a $flicker b $rest {
        if {$a <= 0 || $b <= 0} {
            error "MOSFET noise under $prefix is not positive at $f Hz"
        }
        set ratio [expr {log($a / $b)}]
        if {$previous ne "" && [lindex $previous 1] > 0 && $ratio <= 0} {
            lassign $previous f0 r0
            return [expr {exp(log($f0) + (log($f) - log($f0)) * $r0 / ($r0 - $ratio))}]
        }
        set previous [list $f $ratio]
    }
    error "no flicker corner under $prefix between [lindex $freqs 0] and [lindex $freqs end] Hz"
}

# Leeson's phase noise in dBc/Hz at an offset
proc rnm::leeson {noiseFactor temperature power f0 qLoaded corner offset} {
    variable boltzmann
    foreach {name value} [list F $noiseFactor T $temperature P_s $power f0 $f0 Q_L $qLoaded df $offset] {
        if {![string is double -strict $value] || $value <= 0} {
            error "Leeson: $name must be a positive number, not '$value'"
        }
    }
    if {![string is double -strict $corner] || $corner < 0} {
        error "Leeson: the flicker corner must be a number of at least 0, not '$corner'"
    }
    set white [expr {2 * $noiseFactor * $boltzmann * $temperature / $power}]
    set resonator [expr {1 + ($f0 / (2 * $qLoaded * $offset)) ** 2}]
    set flicker [expr {1 + $corner / $offset}]
    return [expr {10 * log10($white * $resonator * $flicker)}]
}

# Read a model trace (time_ns envelope_v osc_ok) into three lists
proc rnm::read_trace {path} {
    if {![file readable $path]} {
        error "no model trace $path"
    }
    set channel [open $path]
    set header [gets $channel]
    if {[string trim $header] ne "time_ns envelope_v osc_ok"} {
        close $channel
        error "$path: unexpected header '$header'"
    }
    set times {}
    set envelope {}
    set ok {}
    set number 1
    while {[gets $channel line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            close $channel
            error "$path line $number has [llength $fields] fields, not 3"
        }
        lassign $fields time value flag
        lappend times [expr {[number $time "$path line $number"] * 1e-9}]
        lappend envelope [number $value "$path line $number"]
        lappend ok [number $flag "$path line $number"]
    }
    close $channel
    if {[llength $times] < 2} {
        error "$path has no samples"
    }
    return [list $times $envelope $ok]
}

# Enable to 90% of the final amplitude, once the envelope has grown and settled
proc rnm::startup_time {times envelope enable span} {
    set finalAmplitude [lindex $envelope end]
    set earlier ""
    set first ""
    foreach time $times value $envelope {
        if {$first eq "" && $time >= $enable} {
            set first $value
        }
        if {$time <= [lindex $times end] - $span} {
            set earlier $value
        }
    }
    if {$first eq "" || $earlier eq ""} {
        error "the trace is too short"
    }
    if {$finalAmplitude < 10 * $first} {
        error [format "the envelope did not grow (%.3g to %.3g)" $first $finalAmplitude]
    }
    if {abs($finalAmplitude - $earlier) >= 0.01 * $finalAmplitude} {
        error "the envelope has not settled by the end of the trace"
    }
    set level [expr {0.9 * $finalAmplitude}]
    foreach time $times value $envelope {
        if {$time >= $enable && $value >= $level} {
            return [expr {$time - $enable}]
        }
    }
    error "the envelope never reaches 90% of its final amplitude"
}

# Threshold V and delay d of a detector from its trip times on two carriers
# that grow from one level with time constants tau1 and tau2. Each trips at
# V exp(d / tau), so the two trip levels give d, then V.
proc rnm::threshold_delay {trip1 trip2 level tau1 tau2} {
    if {$tau1 == $tau2} {
        error "the two time constants must differ"
    }
    set delay [expr {($trip1 / $tau1 - $trip2 / $tau2) / (1.0 / $tau1 - 1.0 / $tau2)}]
    set logV [expr {log($level) + ($trip1 - $delay) / $tau1}]
    if {$delay < 0} {
        error "trip times of $trip1 and $trip2 s give a negative delay"
    }
    return [list [expr {exp($logV)}] $delay]
}

# First time after a start at which a 0/1 flag is set
proc rnm::first_set {times flags from} {
    foreach time $times flag $flags {
        if {$time >= $from && $flag >= 0.5} {
            return $time
        }
    }
    return ""
}

# Spread of frequencies in ppm of their mean
proc rnm::spread_ppm {frequencies} {
    if {[llength $frequencies] < 2} {
        error "a spread needs two frequencies or more"
    }
    foreach f $frequencies {
        if {![string is double -strict $f] || $f <= 0} {
            error "'$f' is not a positive frequency"
        }
    }
    set low [tcl::mathfunc::min {*}$frequencies]
    set high [tcl::mathfunc::max {*}$frequencies]
    set mean [expr {[tcl::mathop::+ {*}$frequencies] / double([llength $frequencies])}]
    return [expr {($high - $low) / $mean * 1e6}]
}

# Relative error in percent, as a magnitude
proc rnm::error_pct {value reference} {
    if {$reference == 0} {
        error "reference of zero"
    }
    return [expr {abs($value - $reference) / abs(double($reference)) * 100}]
}

# Write and read the model's parameter file
proc rnm::write_params {path title values} {
    set channel [open $path w]
    puts $channel "# $title"
    dict for {name value} $values {
        puts $channel [format "%s %.9g" $name $value]
    }
    close $channel
}

proc rnm::read_params {path} {
    if {![file readable $path]} {
        error "no parameter file $path"
    }
    set channel [open $path]
    set values [dict create]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
            close $channel
            error "$path line $number is not 'name value'"
        }
        dict set values {*}$fields
    }
    close $channel
    return $values
}
