# Output levels and duty cycle

source [file join [file dirname [info script]] measure.tcl]

namespace eval levels {}

# Mean of each full cycle's maximum and minimum, between rising crossings of a level
proc levels::swing {times values level from to} {
    lassign [measure::window $times $values $from $to] windowTimes windowValues
    set edges [measure::crossings $windowTimes $windowValues $level rise]
    if {[llength $edges] < 3} {
        error "fewer than two full cycles between $from and $to"
    }
    set highs {}
    set lows {}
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
        lappend highs $high
        lappend lows $low
    }
    return [list [measure::mean $highs] [measure::mean $lows]]
}

# Fraction of the time above a level, over the full cycles between the
# first and last rising crossing in a window
proc levels::duty {times values level from to} {
    lassign [measure::window $times $values $from $to] windowTimes windowValues
    set rises [measure::crossings $windowTimes $windowValues $level rise]
    set falls [measure::crossings $windowTimes $windowValues $level fall]
    if {[llength $rises] < 3} {
        error "fewer than two full cycles between $from and $to"
    }
    set first [lindex $rises 0]
    set last [lindex $rises end]
    set high 0.0
    set cycles 0
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set fall ""
        foreach candidate $falls {
            if {$candidate > $rise && $candidate < $next} {
                set fall $candidate
                break
            }
        }
        if {$fall eq ""} {
            error [format "no falling crossing between rises at %.4g s and %.4g s" $rise $next]
        }
        set high [expr {$high + $fall - $rise}]
        incr cycles
    }
    return [expr {$high / ($last - $first)}]
}

# Mean level at the middle of each high and each low phase, between
# crossings of a level, so that edge glitches and overshoot stay out
proc levels::plateaus {times values level from to} {
    lassign [measure::window $times $values $from $to] windowTimes windowValues
    set edges [lsort -real [concat \
        [measure::crossings $windowTimes $windowValues $level rise] \
        [measure::crossings $windowTimes $windowValues $level fall]]]
    if {[llength $edges] < 5} {
        error "fewer than two full cycles between $from and $to"
    }
    set highs {}
    set lows {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        set middle [expr {($start + $stop) / 2.0}]
        set value [value_at $windowTimes $windowValues $middle]
        if {$value > $level} {
            lappend highs $value
        } else {
            lappend lows $value
        }
    }
    if {[llength $highs] == 0 || [llength $lows] == 0} {
        error "no high or no low phase between $from and $to"
    }
    return [list [measure::mean $highs] [measure::mean $lows]]
}

# Linear interpolation of a sampled signal at one time
proc levels::value_at {times values when} {
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time >= $when} {
            if {$time == $previousTime} {
                return $value
            }
            return [expr {$previousValue + ($value - $previousValue) * ($when - $previousTime) / ($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
    error "time $when lies after the last sample"
}
