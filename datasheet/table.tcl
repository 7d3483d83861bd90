# Datasheet tables

source [file join [file dirname [info script]] runs.tcl]

namespace eval table {}

proc table::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of a signoff configuration and the files it includes, in order
proc table::spec_rows {path} {
    set rows {}
    set inSpec 0
    set current {}
    set folder [file dirname [file dirname [file normalize $path]]]
    set lineNumber 0
    set open ""
    foreach line [split [read_file $path] \n] {
        incr lineNumber
        set line [string trim $line]

        # Join an array that spans lines until its closing bracket
        if {$open ne ""} {
            append open " " $line
            if {[string index $line 0] ne "\]"} {
                continue
            }
            set line $open
            set open ""
        } elseif {[regexp {^\w+\s*=\s*\[$} $line]} {
            set open $line
            continue
        }
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend rows {*}[spec_rows [file join $folder $included]]
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> section]} {
            if {$inSpec} {
                lappend rows $current
            }
            set inSpec [expr {$section eq "spec"}]
            set current {}
            continue
        }
        if {!$inSpec || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$lineNumber: cannot read '$line'"
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
            set value [lmap {whole quoted bare} [regexp -all -inline {"([^"]*)"|([^\s,"]+)} $items] {
                expr {$quoted ne "" ? $quoted : $bare}}]
        } elseif {![string is double -strict $value] && $value ni {true false}} {
            error "$path:$lineNumber: cannot read the value of $key"
        }
        dict set current $key $value
    }
    if {$open ne ""} {
        error "$path: an array is not closed"
    }
    if {$inSpec} {
        lappend rows $current
    }
    foreach row $rows {
        foreach key {name figure about} {
            if {![dict exists $row $key]} {
                error "$path: a row has no $key"
            }
        }
    }
    return $rows
}

# Limit in words
proc table::limit {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    if {[llength $parts] == 0} {
        error "row [dict get $row name] has no limit"
    }
    return [join $parts ", "]
}

# Cells of signoff's table.md, by row description
proc table::status_table {path} {
    set result [dict create]
    set found 0
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\| Row \| Limit \| Worst \|} $line]} {
            set found 1
            continue
        }
        if {!$found} {
            continue
        }
        if {![string match "|*" $line]} {
            break
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[string match ---* [lindex $cells 0]]} {
            continue
        }
        if {[llength $cells] != 8} {
            error "$path: a table line has [llength $cells] cells, not 8: $line"
        }
        lassign $cells about limit worst unit where least greatest status
        dict set result $about [dict create worst $worst where $where least $least greatest $greatest status $status]
    }
    if {!$found} {
        error "$path has no signoff table"
    }
    return $result
}

# Figures of signoff's values.csv, as row -> list of {where value}
proc table::values_csv {path} {
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with signoff's header"
    }
    set result [dict create]
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "$path:$lineNumber: cannot read '$line'"
        }
        dict lappend result [lindex $fields 0] [list [lindex $fields 1] [lindex $fields 2]]
    }
    return $result
}

# Least, typical and greatest of one row's figures; typical is the tt figure,
# or the mean of the tt samples
proc table::spread {figures} {
    set values [lmap item $figures {lindex $item 1}]
    set typical {}
    foreach item $figures {
        lassign $item where value
        if {$where eq "tt" || [string match "tt sample *" $where]} {
            lappend typical $value
        }
    }
    set typical [expr {[llength $typical] ? [format %.4g [measure::mean $typical]] : "-"}]
    return [list [format %.4g [measure::worst min $values]] $typical [format %.4g [measure::worst max $values]]]
}

# Where a row's figure comes from, by its bench
proc table::source {figure} {
    set bench [lindex [split $figure .] 0]
    switch -- $bench {
        model {return "model"}
        logic {return "RTL in Icarus"}
        flow {return "OpenROAD flow"}
        default {return "transistors, extracted core"}
    }
}

# Electrical table from a CI run: signoff's table.md, with its values.csv
# for the typical figures where there is one
proc table::electrical {config tablePath valuesPath} {
    set status [status_table $tablePath]
    set values [expr {$valuesPath eq "" ? [dict create] : [values_csv $valuesPath]}]
    set lines [list "| Row | Figure | Limit | Least | Typical | Greatest | Unit | Source | Status |" "|---|---|---|---|---|---|---|---|---|"]
    foreach row [spec_rows $config] {
        set about [dict get $row about]
        set name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set bench [lindex [split [dict get $row figure] .] 0]
        if {![dict exists $status $about]} {
            error "the run's table has no row '$about'"
        }
        set cells [dict get $status $about]
        if {[string match "not measured*" [dict get $cells status]]} {
            if {$bench in {model logic flow}} {
                set state "not yet measured in a CI run (bench $bench)"
            } else {
                set state "not measured in this run (bench $bench)"
            }
            if {[dict exists $row stretch] && [dict get $row stretch]} {
                append state ", stretch"
            }
            lappend lines "| $name | $about | [limit $row] | | | | $unit | [source [dict get $row figure]] | $state |"
            continue
        }
        if {[dict exists $values $name]} {
            lassign [spread [dict get $values $name]] least typical greatest
        } else {
            set least [dict get $cells least]
            set greatest [dict get $cells greatest]
            set typical [expr {[dict get $cells where] eq "tt" ? [dict get $cells worst] : "-"}]
        }
        lappend lines "| $name | $about | [limit $row] | $least | $typical | $greatest | $unit | [source [dict get $row figure]] | [dict get $cells status] |"
    }
    return [join $lines \n]
}

# Figures of the datasheet runs: bench, name, description, unit, format, and
# whether the run must print it
proc table::default_figures {} {
    return {
        powerdown idd_off_quiet_ua "supply current, en, test_en and alc_en low" uA %.3g must
        powerdown idd_off_ua "supply current, en low, test_en and alc_en high" uA %.3g must
        startup detect_ns "en to osc_ok" ns %.0f must
        startup xin_at_ok_mv "xin envelope when osc_ok rises" mV %.0f must
        supply_ramp detect_ns "supply at half its value to osc_ok, en tied to the supply" ns %.0f must
        supply_ramp lo_pp_mv "lo swing 20 ns after osc_ok, supply ramp" mV %.0f must
        outputs lo_high_v "lo high level" V %.3f must
        outputs lo_low_v "lo low level" V %.3f must
        outputs lo_duty_pct "lo duty cycle about its mean" % %.1f must
        outputs div8_high_v "div8 high level" V %.3f must
        outputs div8_low_v "div8 low level" V %.3f must
        outputs div8_duty_pct "div8 duty cycle at half the supply" % %.1f must
        outputs div8_mhz "div8 frequency" MHz %.2f must
        model threshold_mv "detector threshold at xin, zero to peak, from the model bench's detector run" mV %.0f may
        model detect_ns "model: en to osc_ok, from thermal noise" ns %.0f may
        model model_tau_ns "model: growth time constant" ns %.1f must
    }
}

# Table of the datasheet runs, one column a corner, then the runs themselves.
# A figure marked "may" is printed only when its event happens, such as the
# model's osc_ok edge, and its cell then says so.
proc table::runs {base {figures ""} {extra {loopgain_curve supply_sweep}}} {
    if {$figures eq ""} {
        set figures [default_figures]
    }
    set header "| Figure | Bench | [join $runs::corners { | }] | Unit |"
    set lines [list $header "|---|---|[string repeat ---| [llength $runs::corners]]---|"]
    set benches {}
    foreach {bench name about unit format presence} $figures {
        set cells {}
        foreach corner $runs::corners {
            if {$presence eq "may" && ![dict exists [runs::figures $base $bench $corner] $name]} {
                lappend cells "none printed"
                continue
            }
            lappend cells [format $format [runs::figure $base $bench $corner $name]]
        }
        lappend lines "| $about | $bench | [join $cells { | }] | $unit |"
        if {$bench ni $benches} {
            lappend benches $bench
        }
    }
    lappend lines "" "| Bench | Corner | Commit | CPU time (s) |" "|---|---|---|---|"
    foreach bench [concat $benches $extra] {
        foreach corner $runs::corners {
            lassign [runs::stamp $base $bench $corner] commit time
            if {[llength $time] != 3 || ![string is double -strict [lindex $time 1]] || ![string is double -strict [lindex $time 2]]} {
                error "the time record of $bench at $corner is not 'real user system'"
            }
            lappend lines [format "| %s | %s | %s | %.0f |" $bench $corner $commit [expr {[lindex $time 1] + [lindex $time 2]}]]
        }
    }
    return [join $lines \n]
}

# Replace the text between two marker lines of a document
proc table::splice {path part text} {
    set document [read_file $path]
    set begin "<!-- begin $part: written by datasheet/table.tcl -->"
    set end "<!-- end $part -->"
    set first [string first $begin $document]
    set last [string first $end $document]
    if {$first < 0 || $last < $first} {
        error "$path has no markers for $part"
    }
    set head [string range $document 0 [expr {$first + [string length $begin] - 1}]]
    set tail [string range $document $last end]
    set channel [open $path w]
    puts -nonewline $channel "$head\n$text\n$tail"
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh datasheet/table.tcl ci TABLE_MD VALUES_CSV|- RUN DATASHEET\n       tclsh datasheet/table.tcl runs RUNS_FOLDER DATASHEET"
    switch -- [lindex $argv 0] {
        ci {
            if {[llength $argv] != 5} {
                puts stderr $usage
                exit 2
            }
            lassign $argv - tablePath valuesPath run document
            if {$valuesPath eq "-"} {
                set valuesPath ""
            }
            puts "electrical table from $tablePath"
            set text [table::electrical signoff/ascfbosc.toml $tablePath $valuesPath]
            table::splice $document electrical "Figures from $run.\n\n$text"
            puts "wrote the electrical table into $document"
        }
        runs {
            if {[llength $argv] != 3} {
                puts stderr $usage
                exit 2
            }
            lassign $argv - base document
            puts "datasheet runs from $base"
            table::splice $document runs [table::runs $base]
            puts "wrote the run table into $document"
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
}
