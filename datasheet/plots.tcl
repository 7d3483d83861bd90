# Datasheet plots

source [file join [file dirname [info script]] runs.tcl]

set plotNames {startup loopgain supply phase_noise}
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh datasheet/plots.tcl RUNS_FOLDER PNG_FOLDER \[[join $plotNames { | }] ...\]"
    exit 2
}
set argv [lassign $argv base output]
set selected [expr {[llength $argv] ? $argv : $plotNames}]
foreach name $selected {
    if {$name ni $plotNames} {
        puts stderr "unknown plot $name"
        exit 2
    }
}
set work [file join $base plots]
file mkdir $work $output
if {[auto_execok gnuplot] eq ""} {
    puts stderr "gnuplot is not on PATH"
    exit 1
}

# Label the runs of a bench by their commits
proc run_label {base bench} {
    set commits {}
    foreach corner $runs::corners {
        lassign [runs::stamp $base $bench $corner] commit
        if {$commit ni $commits} {
            lappend commits $commit
        }
    }
    return "$bench bench at commit [join $commits {, }]"
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc gnuplot {script} {
    global work
    set path [file join $work plot.gp]
    write_lines $path [list $script]
    exec gnuplot $path 2>@1
}

set style {
set terminal pngcairo size 720,440 font "sans,9" noenhanced
set grid
set key top right
set style line 1 lc rgb "#1f77b4" lw 1.5
set style line 2 lc rgb "#2ca02c" lw 1.5
set style line 3 lc rgb "#d62728" lw 1.5
set style line 4 lc rgb "#000000" lw 1.5 dt 2
}

# Start-up envelope at xin from the enable edge
proc plot_startup {base output work style} {
puts "start-up envelope"
set plots {}
set index 1
foreach corner $runs::corners {
    set table [measure::read_table [file join [runs::folder $base startup $corner] startup.txt]]
    set times [measure::column $table time]
    set vdd [runs::supply $base startup $corner]
    set edges [measure::crossings $times [measure::column $table v(en)] [expr {$vdd / 2}] rise]
    if {[llength $edges] != 1} {
        error "startup at $corner: expected one enable edge, found [llength $edges]"
    }
    set enable [lindex $edges 0]
    set end [lindex $times end]
    set motional [measure::envelope $times [measure::column $table i(v.xres.vmot)] $enable $end]
    set xin [measure::envelope $times [measure::column $table v(xin)] [expr {$end - 100e-9}] $end]
    set scale [expr {[measure::mean [lmap {time amplitude} $xin {set amplitude}]] / [measure::envelope_at $motional $end]}]
    set lines {}
    foreach {time amplitude} $motional {
        lappend lines [format "%.4f %.6g" [expr {($time - $enable) * 1e9}] [expr {$amplitude * $scale * 1e3}]]
    }
    set data [file join $work startup_$corner.dat]
    write_lines $data $lines
    set detect [runs::figure $base startup $corner detect_ns]
    lappend plots [format {"%s" using 1:2 with lines ls %d title "%s, osc_ok at %.0f ns"} $data $index $corner $detect]

    # The model starts from the resonator's thermal noise, not from the enable kick
    set trace [file join [runs::folder $base model $corner] model_envelope.txt]
    set model [measure::read_table $trace]
    set lines {}
    foreach time [measure::column $model time_ns] amplitude [measure::column $model envelope_v] {
        if {$amplitude > 0} {
            lappend lines [format "%.1f %.6g" [expr {$time - $runs::model_enable_ns}] [expr {$amplitude * 1e3}]]
        }
    }
    set data [file join $work model_$corner.dat]
    write_lines $data $lines
    lappend plots [format {"%s" using 1:2 with lines ls %d dt 2 title "%s, model"} $data $index $corner]
    incr index
}
gnuplot [string cat $style [format {
set output "%s"
set title "Start-up from en: xin amplitude, transistors (solid) and model (dashed)\n%s"
set xlabel "time from en (ns)"
set ylabel "xin amplitude, zero to peak (mV)"
set key bottom right
set logscale y
set format y "%%g"
set xrange [0:800]
set yrange [0.01:3000]
plot %s
} [file join $output datasheet_startup.png] "[run_label $base startup]; [run_label $base model]" [join $plots ", "]]]
}

# Loop gain near f_osc and over the wide sweep
proc plot_loopgain {base output work style} {
foreach {span file scale} {near loopgain_near.txt "set xrange \[1.88:1.96\]" wide loopgain_wide.txt "set logscale x; set xrange \[0.2:20\]; set xtics (0.2, 0.5, 1, 2, 5, 10, 20)"} {
    puts "loop gain, $span"
    set magnitudes {}
    set phases {}
    set index 1
    foreach corner $runs::corners {
        set path [file join [runs::folder $base loopgain_curve $corner] $file]
        measure::read_table $path
        lappend magnitudes [format {"%s" using ($1/1e9):2 with lines ls %d title "%s"} $path $index $corner]
        lappend phases [format {"%s" using ($1/1e9):3 with lines ls %d notitle} $path $index]
        incr index
    }
    gnuplot [string cat $style [format {
set output "%s"
%s
set multiplot layout 2,1 title "Return ratio by double injection at the g to xin break\n%s"
set ylabel "magnitude"
set format x ""
set xlabel ""
plot %s, 1 with lines ls 4 title "1"
set ylabel "phase (degrees)"
set xlabel "frequency (GHz)"
set format x "%%g"
set ytics 90
plot %s, 0 with lines ls 4 notitle
unset multiplot
} [file join $output datasheet_loopgain_$span.png] $scale [run_label $base loopgain_curve] [join $magnitudes ", "] [join $phases ", "]]]
}
}

# Frequency against supply, each corner against its own 1.80 V copy
proc plot_supply {base output work style} {
puts "frequency against supply"
set plots {}
set index 1
foreach corner $runs::corners {
    set points {}
    set reference ""
    foreach copy {1 2 3 4 5} {
        set vdd [runs::figure $base supply_sweep $corner vdd_$copy]
        set frequency [runs::figure $base supply_sweep $corner f_${copy}_ghz]
        if {abs($vdd - 1.8) < 1e-6} {
            set reference $frequency
        }
        lappend points $vdd $frequency
    }
    if {$reference eq ""} {
        error "supply_sweep at $corner has no 1.80 V copy"
    }
    set lines {}
    foreach {vdd frequency} $points {
        lappend lines [format "%.3f %.3f" $vdd [expr {($frequency / $reference - 1) * 1e6}]]
    }
    set data [file join $work supply_$corner.dat]
    write_lines $data $lines
    lappend plots [format {"%s" using 1:2 with linespoints ls %d pt 7 title "%s"} $data $index $corner]
    incr index
}
gnuplot [string cat $style [format {
set output "%s"
set title "Frequency against supply, five copies on one time axis\n%s"
set xlabel "vdd (V)"
set ylabel "frequency change from 1.80 V (ppm)"
set xrange [1.6:2.0]
plot %s
} [file join $output datasheet_supply.png] [run_label $base supply_sweep] [join $plots ", "]]]
}

# Leeson phase-noise estimate of the model bench
proc plot_phase_noise {base output work style} {
puts "phase-noise estimate"
set plots {}
set index 1
foreach corner $runs::corners {
    set path [file join [runs::folder $base model $corner] model_phase_noise.txt]
    set table [measure::read_table $path]
    set at100k [runs::figure $base model $corner pn_100k_dbc]
    lappend plots [format {"%s" using 1:2 with lines ls %d title "%s, %.1f dBc/Hz at 100 kHz"} $path $index $corner $at100k]
    incr index
}
gnuplot [string cat $style [format {
set output "%s"
set title "Phase noise, a Leeson estimate from .noise and the loaded Q\n%s"
set xlabel "offset from the carrier (Hz)"
set ylabel "L(f) (dBc/Hz)"
set logscale x
set format x "%%.0s%%c"
plot %s
} [file join $output datasheet_phase_noise.png] [run_label $base model] [join $plots ", "]]]
}

set files {startup datasheet_startup.png loopgain {datasheet_loopgain_near.png datasheet_loopgain_wide.png} supply datasheet_supply.png phase_noise datasheet_phase_noise.png}
foreach name $selected {
    plot_$name $base $output $work $style
    foreach file [dict get $files $name] {
        set path [file join $output $file]
        puts [format "wrote %s (%d bytes)" $path [file size $path]]
    }
}
