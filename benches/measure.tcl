# Waveform measurements

namespace eval measure {
    variable params [file normalize [file join [file dirname [info script]] .. model fbar_params.spice]]
    variable top [file normalize [file join [file dirname [info script]] .. spice ascfbosc.spice]]
}

# Read an ngspice wrdata table written with wr_singlescale and wr_vecnames
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names [regsub -all {[()]} [string trim $header] {_}]
    set names [lmap name $names {string trimright $name _}]
    if {[llength $names] < 2} {
        close $channel
        error "waveform file $path has no header"
    }
    foreach name $names {
        set columns($name) {}
    }
    set lineNumber 1
    while {[gets $channel line] >= 0} {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != [llength $names]} {
            close $channel
            error "line $lineNumber of $path has [llength $line] fields, not [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                close $channel
                error "line $lineNumber of $path: '$value' is not a number"
            }
            lappend columns($name) $value
        }
    }
    close $channel
    if {[llength $columns([lindex $names 0])] < 2} {
        error "waveform file $path has no data"
    }
    return [array get columns]
}

# Return one column of a table by its vector name
proc measure::column {table name} {
    set key [string trimright [regsub -all {[()]} $name {_}] _]
    if {![dict exists $table $key]} {
        error "no vector $name in the waveform (have: [dict keys $table])"
    }
    return [dict get $table $key]
}

# Interpolated times where a signal crosses a level, rising or falling
proc measure::crossings {times values level {direction rise}} {
    set result {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up [expr {$previousValue < $level && $value >= $level}]
        set down [expr {$previousValue > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set fraction [expr {($level - $previousValue) / double($value - $previousValue)}]
            lappend result [expr {$previousTime + $fraction * ($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return $result
}

# Keep the samples whose time lies in a window
proc measure::window {times values from to} {
    set keptTimes {}
    set keptValues {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend keptTimes $time
            lappend keptValues $value
        }
    }
    return [list $keptTimes $keptValues]
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Average over time by the trapezoidal rule
proc measure::time_mean {times values} {
    if {[llength $times] < 2} {
        error "time mean needs two samples or more"
    }
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set area [expr {$area + ($v0 + $v1) / 2.0 * ($t1 - $t0)}]
    }
    return [expr {$area / ([lindex $times end] - [lindex $times 0])}]
}

# Samples of a window and the rising crossings of their mean level. The mean is
# taken over time because the simulator crowds its steps into parts of a cycle.
proc measure::cycles {times values from to} {
    lassign [window $times $values $from $to] windowTimes windowValues
    if {[llength $windowValues] < 4} {
        error "too few samples between $from and $to"
    }
    set level [time_mean $windowTimes $windowValues]
    return [list $windowTimes $windowValues [crossings $windowTimes $windowValues $level rise]]
}

# Frequency from the rising crossings of the window's mean level, by a
# least-squares line through the crossing times
proc measure::frequency {times values from to} {
    lassign [cycles $times $values $from $to] - - edges
    set count [llength $edges]
    if {$count < 3} {
        error "fewer than three cycles between $from and $to"
    }
    set indices {}
    for {set index 0} {$index < $count} {incr index} {
        lappend indices $index
    }
    lassign [line_sums $indices $edges] - - sxx sxy
    return [expr {$sxx / $sxy}]
}

# Half peak-to-peak of each cycle, timed at the cycle's middle
proc measure::envelope {times values from to} {
    lassign [cycles $times $values $from $to] windowTimes windowValues edges
    set result {}
    set index 0
    set count [llength $windowTimes]
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        set high -Inf
        set low Inf
        while {$index < $count && [lindex $windowTimes $index] < $start} {
            incr index
        }
        while {$index < $count && [lindex $windowTimes $index] <= $stop} {
            set value [lindex $windowValues $index]
            if {$value > $high} {set high $value}
            if {$value < $low} {set low $value}
            incr index
        }
        if {$high > $low} {
            lappend result [expr {($start + $stop) / 2.0}] [expr {($high - $low) / 2.0}]
        }
    }
    return $result
}

# Means and centred sums of a least-squares line through points: mean x,
# mean y, sum of squares of x and sum of products
proc measure::line_sums {xs ys} {
    set meanX [mean $xs]
    set meanY [mean $ys]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    return [list $meanX $meanY $sxx $sxy]
}

# Exponential fit of an envelope: time constant and rms residual of ln(amplitude)
proc measure::growth {envelope from to} {
    set xs {}
    set ys {}
    foreach {time amplitude} $envelope {
        if {$time >= $from && $time <= $to && $amplitude > 0} {
            lappend xs $time
            lappend ys [expr {log($amplitude)}]
        }
    }
    set count [llength $xs]
    if {$count < 10} {
        error "only $count envelope points between $from and $to"
    }
    lassign [line_sums $xs $ys] meanX meanY sxx sxy
    set slope [expr {$sxy / $sxx}]
    if {$slope <= 0} {
        error "the envelope does not grow between $from and $to"
    }
    set sumSquares 0.0
    foreach x $xs y $ys {
        set fitted [expr {$meanY + $slope * ($x - $meanX)}]
        set sumSquares [expr {$sumSquares + ($y - $fitted) ** 2}]
    }
    return [list [expr {1.0 / $slope}] [expr {sqrt($sumSquares / $count)}]]
}

# Envelope value at a time, from the nearest cycle
proc measure::envelope_at {envelope when} {
    set best ""
    set bestDistance Inf
    foreach {time amplitude} $envelope {
        set distance [expr {abs($time - $when)}]
        if {$distance < $bestDistance} {
            set bestDistance $distance
            set best $amplitude
        }
    }
    if {$best eq ""} {
        error "empty envelope"
    }
    return $best
}

# Relative change of the envelope over the last span of a run
proc measure::settled_change {envelope span} {
    set last [lindex $envelope end-1]
    set finalAmplitude [lindex $envelope end]
    set earlier ""
    foreach {time amplitude} $envelope {
        if {$time <= $last - $span} {
            set earlier $amplitude
        }
    }
    if {$earlier eq ""} {
        error "the envelope is shorter than $span"
    }
    return [expr {abs($finalAmplitude - $earlier) / $finalAmplitude}]
}

# Final amplitude of an envelope that has grown and settled. A resonator that
# only rings down from its initial condition fails here.
proc measure::steady_amplitude {envelope span} {
    if {[llength $envelope] < 4} {
        error "no envelope"
    }
    set first [lindex $envelope 1]
    set finalAmplitude [lindex $envelope end]
    if {$finalAmplitude < 1.05 * $first} {
        error [format "the envelope did not grow (%.3g to %.3g)" $first $finalAmplitude]
    }
    set change [settled_change $envelope $span]
    if {$change >= 0.01} {
        error [format "the envelope still moves %.2f%% in the last %g s" [expr {$change * 100}] $span]
    }
    return $finalAmplitude
}

# Regulated envelope between from and to: the final amplitude (mean of the
# last 50 ns), the time from from until it stays within 5% of that, the
# overshoot above it and the peak-to-peak over the last 200 ns, both relative
proc measure::regulation {envelope from to} {
    set last {}
    set tail {}
    set peak -Inf
    foreach {time amplitude} $envelope {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$amplitude > $peak} {set peak $amplitude}
        if {$time >= $to - 50e-9} {lappend last $amplitude}
        if {$time >= $to - 200e-9} {lappend tail $amplitude}
    }
    if {[llength $last] < 10} {
        error "only [llength $last] envelope points in the last 50 ns"
    }
    set final [mean $last]
    set settle ""
    foreach {time amplitude} $envelope {
        if {$time >= $from && $time <= $to && abs($amplitude - $final) > 0.05 * $final} {
            set settle [expr {$time - $from}]
        }
    }
    if {$settle eq ""} {
        error "the envelope never leaves 5% of its final value"
    }
    if {$settle + $from >= $to - 50e-9} {
        error "the envelope has not settled within 5% by [expr {$to - 50e-9}]"
    }
    set overshoot [expr {max(0.0, ($peak - $final) / $final)}]
    set ripple [expr {([worst max $tail] - [worst min $tail]) / $final}]
    return [list $final $settle $overshoot $ripple]
}

# Mean of the envelope's points between from and to
proc measure::envelope_mean {envelope from to} {
    set amplitudes {}
    foreach {time amplitude} $envelope {
        if {$time >= $from && $time <= $to} {
            lappend amplitudes $amplitude
        }
    }
    if {[llength $amplitudes] < 10} {
        error "only [llength $amplitudes] envelope points between $from and $to"
    }
    return [mean $amplitudes]
}

# Relative change of the envelope's mean from the window that ends span
# before to, to the window that ends at to
proc measure::drift {envelope to window span} {
    set earlier [envelope_mean $envelope [expr {$to - $span - $window}] [expr {$to - $span}]]
    set later [envelope_mean $envelope [expr {$to - $window}] $to]
    return [expr {abs($later - $earlier) / $later}]
}

# Refuse an envelope whose mean still moves by limit or more
proc measure::check_settled {envelope to window span limit} {
    set change [drift $envelope $to $window $span]
    if {$change >= $limit} {
        error [format "the envelope's mean still moves %.3f%% in %g ns, against %.3f%%" \
            [expr {$change * 100}] [expr {$span * 1e9}] [expr {$limit * 100}]]
    }
    return $change
}

# Refuse a regulated envelope whose mean over the 100 ns before to still
# differs from that of the 100 ns before them by 0.25% or more. Such a drift
# adds at most 0.5%, a quarter of the 2% ripple limit, to the 200 ns that the
# ripple figure reads.
proc measure::check_regulated {envelope to} {
    return [check_settled $envelope $to 100e-9 100e-9 0.0025]
}

# Regulated envelope that has stopped drifting by to: the figures of
# regulation, refused by the drift rule above
proc measure::settled_regulation {envelope from to} {
    check_regulated $envelope $to
    return [regulation $envelope $from $to]
}

# Return of a regulated envelope to its target after a mode change that ends
# at rise: the time from rise until it stays within 5% of the target, and the
# lowest amplitude after rise over the target. The loop must have been
# regulating before fall: settled by the drift rule, within 10% of the target.
proc measure::recovery {envelope fall rise to target} {
    if {[catch {check_regulated $envelope $fall} message]} {
        error "the loop was not regulating before the change: $message"
    }
    set before [envelope_mean $envelope [expr {$fall - 50e-9}] $fall]
    if {abs($before - $target) > 0.1 * $target} {
        error [format "the swing before the change is %.3f of the target" [expr {$before / $target}]]
    }
    set settle 0.0
    set lowest Inf
    set count 0
    foreach {time amplitude} $envelope {
        if {$time < $rise || $time > $to} {
            continue
        }
        incr count
        set lowest [expr {min($lowest, $amplitude)}]
        if {abs($amplitude - $target) > 0.05 * $target} {
            set settle [expr {$time - $rise}]
        }
    }
    if {$count < 10} {
        error "only $count envelope points after the change"
    }
    if {$rise + $settle >= $to - 50e-9} {
        error "the envelope is not within 5% of the target by [expr {$to - 50e-9}]"
    }
    return [list $settle [expr {$lowest / $target}] [expr {$before / $target}]]
}

# Difference of two envelopes between from and to, the second interpolated
# at each point of the first
proc measure::envelope_difference {first second from to} {
    set result {}
    set index 0
    set count [llength $second]
    foreach {time amplitude} $first {
        if {$time < $from || $time > $to} {
            continue
        }
        while {$index + 2 < $count && [lindex $second [expr {$index + 2}]] <= $time} {
            incr index 2
        }
        set previousTime [lindex $second $index]
        if {$previousTime > $time || $index + 2 >= $count} {
            continue
        }
        set previousValue [lindex $second [expr {$index + 1}]]
        set nextTime [lindex $second [expr {$index + 2}]]
        set nextValue [lindex $second [expr {$index + 3}]]
        set fraction [expr {($time - $previousTime) / ($nextTime - $previousTime)}]
        lappend result $time [expr {$amplitude - $previousValue - $fraction * ($nextValue - $previousValue)}]
    }
    if {[llength $result] < 20} {
        error "the envelopes overlap in only [expr {[llength $result] / 2}] cycles between $from and $to"
    }
    return $result
}

# Time means of a signal over each cycle of a reference signal, timed at the
# cycle's middle
proc measure::cycle_means {times reference values from to} {
    lassign [cycles $times $reference $from $to] - - edges
    lassign [window $times $values $from $to] windowTimes windowValues
    set result {}
    set index 0
    set count [llength $windowTimes]
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        while {$index < $count && [lindex $windowTimes $index] < $start} {
            incr index
        }
        set area 0.0
        set first ""
        while {$index + 1 < $count && [lindex $windowTimes [expr {$index + 1}]] <= $stop} {
            set t0 [lindex $windowTimes $index]
            set t1 [lindex $windowTimes [expr {$index + 1}]]
            if {$first eq ""} {set first $t0}
            set area [expr {$area + ([lindex $windowValues $index] + [lindex $windowValues [expr {$index + 1}]]) / 2.0 * ($t1 - $t0)}]
            incr index
        }
        if {$first ne "" && [lindex $windowTimes $index] > $first} {
            lappend result [expr {($start + $stop) / 2.0}] [expr {$area / ([lindex $windowTimes $index] - $first)}]
        }
    }
    return $result
}

# Core current at each point of a whole-IP run, from the drop across the
# core's supply strap of spice/ascfbosc.spice
proc measure::core_current {table vdd} {
    variable top
    set strap [dict get [spice_params $top] core_strap]
    return [lmap supplyValue [column $table v(xdut.vdd_core)] {expr {($vdd - $supplyValue) / $strap}}]
}

# Peak-to-peak of the carrier over 1 ns, 20 ns after the detector asserts
proc measure::carrier_pp {times values detect} {
    set from [expr {$detect + 20e-9}]
    set to [expr {$from + 1e-9}]
    if {$to > [lindex $times end]} {
        error "the run ends before the carrier can be measured"
    }
    lassign [window $times $values $from $to] - carrier
    return [expr {[worst max $carrier] - [worst min $carrier]}]
}

# Worst of a set of figures: the smallest or the largest
proc measure::worst {kind values} {
    if {[llength $values] == 0} {
        error "worst of no values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    switch -- $kind {
        min {return [tcl::mathfunc::min {*}$values]}
        max {return [tcl::mathfunc::max {*}$values]}
        default {error "unknown worst '$kind'"}
    }
}

# Read plain numeric .param lines of a SPICE file
proc measure::spice_params {path} {
    if {![file readable $path]} {
        error "no parameter file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Series and parallel resonance of the FBAR model, from its parameter file
proc measure::fbar_range {path} {
    set values [spice_params $path]
    foreach name {fbar_fs fbar_rx_ref fbar_c0_ref fbar_q} {
        if {![dict exists $values $name]} {
            error "$path has no plain value for $name"
        }
    }
    dict with values {}
    set cxOverC0 [expr {1.0 / ($fbar_q * $fbar_rx_ref * 2 * 3.141592653589793 * $fbar_fs * $fbar_c0_ref)}]
    return [list $fbar_fs [expr {$fbar_fs * sqrt(1 + $cxOverC0)}]]
}

# Refuse a frequency outside the resonator's pulling range. The lower bound
# allows for the trapezoidal warp of -(w h)^2/12 at the largest step h, about
# -1200 ppm at 10 ps, and 800 ppm more.
proc measure::check_range {frequency {step 10e-12}} {
    variable params
    lassign [fbar_range $params] fs fp
    set warp [expr {(2 * 3.141592653589793 * $fs * $step) ** 2 / 12}]
    if {$frequency < $fs * (1 - $warp - 0.0008) || $frequency > $fp} {
        error [format "frequency %.4f GHz lies outside the resonator's range %.4f to %.4f GHz" \
            [expr {$frequency / 1e9}] [expr {$fs / 1e9}] [expr {$fp / 1e9}]]
    }
}

# Largest time step of a run
proc measure::largest_step {times} {
    set largest 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
        set largest [expr {max($largest, $t1 - $t0)}]
    }
    return $largest
}

# Waveform table that a deck wrote into its run folder
proc measure::run_table {name} {
    global env
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    return [read_table [file join $folder $name]]
}

# Supply of the corner, as signoff sets it
proc measure::supply {} {
    global env
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set to a number"
    }
    return $env(SIGNOFF_VDD)
}

# Print a figure as signoff reads it
proc measure::figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}
