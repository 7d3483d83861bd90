# Supply-sweep and output-level scripts on made-up waveforms

set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0
set pi 3.141592653589793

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

# Motional amplitude that grows from 30% and settles, or rings down
proc motional {time grows} {
    if {$grows} {
        return [expr {10e-3 * (1 - 0.7 * exp(-$time / 40e-9))}]
    }
    return [expr {10e-3 * exp(-$time / 220e-9)}]
}

# Trapezoidal clock with 20 ps edges
proc clock {time period duty low high} {
    set edge 20e-12
    set phase [expr {fmod($time, $period)}]
    set width [expr {$duty * $period}]
    if {$phase < $edge} {
        return [expr {$low + ($high - $low) * $phase / $edge}]
    } elseif {$phase < $width} {
        return $high
    } elseif {$phase < $width + $edge} {
        return [expr {$high - ($high - $low) * ($phase - $width) / $edge}]
    }
    return $low
}

proc write_rows {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.10e $value}] {  }]"
    }
    close $channel
}

# Run a script on a folder and return its exit status, figures and output
proc run {script folder vdd} {
    global env
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) $vdd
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

# Five copies at frequencies 20 ppm apart, highest at the lowest supply
proc write_sweep {folder dead} {
    global pi
    file mkdir $folder
    set names {time}
    foreach copy {1 2 3 4 5} {lappend names v(xin_$copy)}
    foreach copy {1 2 3 4 5} {lappend names i(v.xres_$copy.vmot)}
    set rows {}
    for {set index 0} {$index * 20e-12 <= 600e-9} {incr index} {
        set time [expr {$index * 20e-12}]
        set xins {}
        set currents {}
        foreach copy {1 2 3 4 5} {
            set frequency [expr {1.92e9 * (1 + (5 - $copy) * 20e-6)}]
            set phase [expr {sin(2 * $pi * $frequency * $time)}]
            set amplitude [motional $time [expr {$copy != $dead}]]
            lappend xins [expr {0.9 + 60 * $amplitude * $phase}]
            lappend currents [expr {$amplitude * $phase}]
        }
        lappend rows [concat $time $xins $currents]
    }
    write_rows [file join $folder supply_sweep.txt] $names $rows
}

set base [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_scripts_test_[pid]]
set sweep [file join $root benches supply_sweep.tcl]
set outputs [file join $root benches outputs.tcl]

puts "five settled copies, 20 ppm apart"
set folder [file join $base sweep]
write_sweep $folder 0
lassign [run $sweep $folder 1.8] status figures output
result [expr {$status == 0}] "sweep script exits cleanly"
foreach copy {1 2 3 4 5} vdd {1.62 1.71 1.80 1.89 1.98} {
    set expected [format %.7f [expr {1.92 * (1 + (5 - $copy) * 20e-6)}]]
    result [near $figures f_${copy}_ghz $expected [expr {1.92 * 1e-6}]] "copy $copy at $expected GHz within 1 ppm"
    result [near $figures vdd_$copy $vdd 1e-9] "copy $copy at $vdd V"
}

puts "third copy ringing down"
set folder [file join $base dead]
write_sweep $folder 3
lassign [run $sweep $folder 1.8] status figures output
result [expr {$status == 0 && ![dict exists $figures f_3_ghz] && [string match "*no steady oscillation at 1.80 V*" $output]}] \
    "no frequency for a copy that never grew"

puts "missing waveform"
set folder [file join $base empty]
file mkdir $folder
lassign [run $sweep $folder 1.8] status figures output
result [expr {$status != 0 && [dict size $figures] == 0}] "sweep script fails without its waveform"
lassign [run $outputs $folder 1.8] status figures output
result [expr {$status != 0 && [dict size $figures] == 0}] "output script fails without its waveform"

# lo about 0.9 V with 0.5 V amplitude, div8 at 240 MHz with a 40% duty cycle
proc write_outputs {folder grows} {
    global pi
    file mkdir $folder
    set rows {}
    for {set index 0} {$index * 10e-12 <= 600e-9} {incr index} {
        set time [expr {$index * 10e-12}]
        set phase [expr {sin(2 * $pi * 1.92e9 * $time)}]
        lappend rows [list $time [expr {0.9 + 0.5 * $phase}] [clock $time [expr {1 / 240e6}] 0.4 0.05 1.75] 1.8 [expr {[motional $time $grows] * $phase}]]
    }
    write_rows [file join $folder outputs.txt] {time v(lo) v(div8) v(osc_ok) i(v.xres.vmot)} $rows
}

puts "lo and div8 with known levels"
set folder [file join $base outputs]
write_outputs $folder 1
lassign [run $outputs $folder 1.8] status figures output
result [expr {$status == 0}] "output script exits cleanly"
result [near $figures lo_high_v 1.4 0.002] "lo high 1.4 V"
result [near $figures lo_low_v 0.4 0.002] "lo low 0.4 V"
result [near $figures lo_duty_pct 50 0.5] "lo duty 50%"
result [near $figures lo_ghz 1.92 1e-5] "lo at 1.92 GHz"
result [near $figures div8_high_v 1.75 0.001] "div8 high 1.75 V"
result [near $figures div8_low_v 0.05 0.001] "div8 low 0.05 V"
result [near $figures div8_duty_pct 40 0.5] "div8 duty 40%, not 60%"
result [near $figures div8_mhz 240 0.01] "div8 at 240 MHz"

puts "carrier ringing down"
set folder [file join $base outputs_dead]
write_outputs $folder 0
lassign [run $outputs $folder 1.8] status figures output
result [expr {$status == 0 && [dict size $figures] == 0 && [string match "*no steady oscillation*" $output]}] "no levels from a dead oscillator"

file delete -force $base
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
