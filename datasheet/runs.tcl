# Datasheet run folders

source [file join [file dirname [info script]] .. benches measure.tcl]

namespace eval runs {
    variable corners {tt ss_cold ff_hot}

    # The model's testbench raises en at 10 ns
    variable model_enable_ns 10.0
}

# Folder that signoff sim wrote for one bench at one corner
proc runs::folder {base bench corner} {
    set path [file join $base $bench $corner spec $bench $corner]
    if {![file isdirectory $path]} {
        error "no run of $bench at $corner in $path"
    }
    return $path
}

# Figures that a run printed, as "name = number" lines of the deck's or the
# command's log and the post script's log. The summary that signoff sim
# prints is rounded.
proc runs::figures {base bench corner} {
    set folder [folder $base $bench $corner]
    set result [dict create]
    set logs {}
    foreach name {run.log command.log post.log} {
        if {[file readable [file join $folder $name]]} {
            lappend logs [file join $folder $name]
        }
    }
    if {[llength $logs] == 0} {
        error "no run.log or command.log in $folder"
    }
    foreach path $logs {
        if {![file readable $path]} {
            continue
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
                continue
            }
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$path: '$line' is not a number"
            }
            if {[dict exists $result $name]} {
                error "$bench at $corner printed $name twice"
            }
            dict set result $name $value
        }
    }
    return $result
}

# One figure, which must be there
proc runs::figure {base bench corner name} {
    set values [figures $base $bench $corner]
    if {![dict exists $values $name]} {
        error "$bench at $corner printed no $name"
    }
    return [dict get $values $name]
}

# Commit and CPU time recorded beside a run
proc runs::stamp {base bench corner} {
    set result {}
    foreach kind {commit time} {
        set path [file join $base $bench $corner.$kind]
        if {![file readable $path]} {
            error "no $kind record $path"
        }
        set channel [open $path r]
        lappend result [string trim [read $channel]]
        close $channel
    }
    return $result
}

# Supply of the corner from the run's deck
proc runs::supply {base bench corner} {
    set deck [file join [folder $base $bench $corner] run.sp]
    if {![file readable $deck]} {
        error "no deck $deck"
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase {(?n)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)} $text -> vdd]} {
        error "$deck sets no vdd"
    }
    return $vdd
}
