#!/usr/bin/env tclsh
# Real-number model bench

source [file join [file dirname [info script]] model_measure.tcl]
source [file join [file dirname [info script]] codesign.tcl]
source [file join [file dirname [info script]] .. benches measure.tcl]

namespace eval rnm {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable enableNs 10.0

    # The model runs for at least 12 us, and for 30 growth time constants.
    variable stopNs 12000.0

    # A kick of 15 V starts the resonator near 20% of its steady motional
    # current at tt. It follows the core current, which sets that amplitude.
    variable kick 15.0
    variable kickCurrent 750e-6

    # Fixed-seed draws of C1 and C2, uniform within the tolerance
    variable seed 1729
    variable draws 32
    variable tolerance 0.10

    variable offsets {1e3 2e3 5e3 1e4 2e4 5e4 1e5 2e5 5e5 1e6 2e6 5e6 1e7 2e7 5e7 1e8}
}

# Corner, cells and run folder from signoff
proc rnm::environment {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    foreach name {SIGNOFF_TEMP SIGNOFF_VDD} {
        number $env($name) $name
    }
    return [dict create header [file normalize $env(SIGNOFF_HEADER)] netlist [file normalize $env(SIGNOFF_NETLIST)] \
        folder [file normalize $env(SIGNOFF_DIR)] temp $env(SIGNOFF_TEMP) vdd $env(SIGNOFF_VDD) \
        corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unknown"}]]
}

proc rnm::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc rnm::deck {name} {
    variable root
    return [file join $root benches $name]
}

# Run a deck that raises en and return its waveforms, times and enable edge
proc rnm::enable_run {folder name vdd} {
    codesign::run_deck [deck $name.spice] $folder
    set table [measure::read_table [file join $folder $name.txt]]
    set times [measure::column $table time]
    set enable [lindex [measure::crossings $times [measure::column $table v(en)] [expr {$vdd / 2}] rise] 0]
    if {$enable eq ""} {
        error "$name has no enable edge"
    }
    return [list $table $times $enable]
}

# Enable to 90% of the settled core current, and enable to arm
proc rnm::bias_timing {folder vdd} {
    lassign [enable_run $folder model_bias $vdd] table times enable
    set current [measure::column $table icore]
    set settled [lindex $current end]
    if {$settled < 1e-6} {
        return {}
    }
    set start [lindex [measure::crossings $times $current [expr {0.9 * $settled}] rise] 0]
    set arm [lindex [measure::crossings $times [measure::column $table v(arm)] [expr {$vdd / 2}] rise] 0]
    if {$start eq "" || $arm eq ""} {
        return {}
    }
    return [dict create bias_delay [expr {$start - $enable}] arm_delay [expr {$arm - $enable}] core_current $settled]
}

# Loop gain, loaded Q and capacitances, and noise, with the MIM capacitors on each node
proc rnm::loop_figures {folder netlist} {
    set core [netlist::cell $netlist pierce_core]
    set roles [netlist::core_roles $core]
    set lines {}
    set index 0
    foreach role {c1 c2} {
        foreach element [dict get $roles $role] {
            lappend lines {*}[codesign::probe_lines $element xcore $role[incr index]]
        }
    }
    write_lines [file join $folder model_probes.spice] $lines
    set values [codesign::run_deck [deck model_loop.spice] $folder]

    set mim [dict create c1 0.0 c2 0.0]
    set index 0
    foreach role {c1 c2} {
        if {[dict get $roles $role] eq ""} {
            error "pierce_core has no MIM capacitor in role $role"
        }
        foreach element [dict get $roles $role] {
            set op [codesign::element_op $element $role[incr index] $values]
            dict set mim $role [expr {[dict get $mim $role] + [dict get $op c]}]
        }
    }

    set table [measure::read_table [file join $folder model_loop.txt]]
    set freqs [measure::column $table frequency]
    set root [loop_root $freqs [measure::column $table loop_re] [measure::column $table loop_im]]
    set f [dict get $root f]
    set caps [loaded_caps $freqs [measure::column $table yin_im] [measure::column $table yout_im] \
        [measure::column $table yacross_im] $f]

    set rf [read_raw [file join $folder model_noise_rf.raw]]
    set lf [read_raw [file join $folder model_noise_lf.raw]]
    set poly [poly_noise $lf]
    if {[tcl::mathfunc::min {*}$poly] <= 0} {
        error "the poly resistors make no noise in .noise"
    }
    return [dict merge $root $caps [dict create mim1 [dict get $mim c1] mim2 [dict get $mim c2] \
        vxin [codesign::fetch $values vxin] noise_ratio [noise_ratio $rf onoise_r.xres.rx $f] \
        poly_noise [lindex $poly 0] flicker_corner [flicker_corner $lf xcore.]]]
}

# Compression G(A) - 1 = (G - 1)(1 - (A / A_ss)^n) from the local growth rate
# r against the small-signal rate sigma: ln(1 - r / sigma) = n ln A - n ln A_ss
# is a line, so A_ss comes out without waiting for the envelope to settle.
proc rnm::compression_fit {envelope sigma} {
    set times {}
    set amplitudes {}
    foreach {time amplitude} $envelope {
        lappend times $time
        lappend amplitudes $amplitude
    }
    set xs {}
    set ys {}
    set step 10
    for {set i 0} {$i + $step < [llength $times]} {incr i} {
        set a0 [lindex $amplitudes $i]
        set a1 [lindex $amplitudes [expr {$i + $step}]]
        if {$a0 <= 0 || $a1 <= 0} {
            continue
        }
        set rate [expr {log($a1 / $a0) / ([lindex $times [expr {$i + $step}]] - [lindex $times $i])}]
        set y [expr {1 - $rate / $sigma}]
        if {$y > 0.02 && $y < 50} {
            lappend xs [expr {log(sqrt($a0 * $a1))}]
            lappend ys [expr {log($y)}]
        }
    }
    set count [llength $xs]
    if {$count < 10} {
        error "only $count envelope points for the compression fit"
    }
    lassign [measure::line_sums $xs $ys] meanX meanY sxx sxy
    if {$sxx < 0.01 * $count} {
        error "the envelope spans too little amplitude for the compression fit"
    }
    set exponent [expr {$sxy / $sxx}]
    if {$exponent <= 0.05} {
        error [format "the growth does not slow with amplitude (exponent %.3g)" $exponent]
    }
    return [list $exponent [expr {exp($meanX - $meanY / $exponent)}]]
}

# Large-signal growth with the bias settled, from a kick near 20% of the
# steady amplitude that the core current gives at tt. The run lasts four
# small-signal time constants, from 350 ns to 1.2 us.
proc rnm::growth_figures {folder sigma coreCurrent} {
    variable kick
    variable kickCurrent
    set stop [expr {min(max(350e-9, 4 / $sigma), 1.2e-6)}]
    write_lines [file join $folder model_values.spice] [list \
        ".param fbar_kick = [expr {$kick * $coreCurrent / $kickCurrent}]" ".csparam model_stop = $stop"]
    codesign::run_deck [deck model_growth.spice] $folder
    set table [measure::read_table [file join $folder model_growth.txt]]
    set times [measure::column $table time]
    set end [lindex $times end]
    set xin [measure::envelope $times [measure::column $table v(xin)] 0 $end]
    set motional [measure::envelope $times [measure::column $table i(v.xres.vmot)] 0 $end]
    if {[catch {compression_fit $motional $sigma} fit]} {
        puts "no steady amplitude: $fit"
        return {}
    }
    lassign $fit exponent current

    # xin against the motional current, cycle by cycle
    set ratios {}
    foreach {time value} $motional {
        if {$time >= [lindex $xin 0] && $time <= [lindex $xin end-1]} {
            lappend ratios [expr {[measure::envelope_at $xin $time] / $value}]
        }
    }
    set ratio [measure::mean $ratios]
    set amplitude [expr {$current * $ratio}]
    if {$amplitude < 0.01 || $current > 10 * [lindex $motional end]} {
        puts [format "no steady amplitude: the fit gives %.3g V against %.3g V reached" $amplitude [lindex $xin end]]
        return {}
    }
    return [dict create amplitude $amplitude current $current ratio $ratio exponent $exponent]
}

# Detector threshold and delay, and the prescaler's sensitivity at xin. The
# carriers grow from 5 mV with time constants of 50 ns and 100 ns, slow enough
# that the detector trips before they reach the steady amplitude.
proc rnm::detector_figures {folder vxin f arm steady vdd} {
    variable enableNs
    set level 5e-3
    set tau 50e-9
    set start [expr {$enableNs * 1e-9 + $arm + 20e-9}]
    set capped [expr {$tau * log($steady / $level)}]
    set stop [expr {$start + 2 * $capped + 40e-9}]
    write_lines [file join $folder model_values.spice] [list \
        ".param model_xin_dc = $vxin" ".param model_f = $f" ".param model_start = $start" \
        ".param model_level = $level" ".param model_tau = $tau" ".param model_steady = $steady" \
        ".csparam model_stop = $stop"]
    codesign::run_deck [deck model_detector.spice] $folder
    set table [measure::read_table [file join $folder model_detector.txt]]
    set times [measure::column $table time]
    set half [expr {$vdd / 2}]
    set firsts {}
    foreach signal {ok_fast ok_slow div8} {
        set edges [measure::crossings $times [measure::column $table v($signal)] $half rise]
        dict set firsts $signal [lindex [lmap edge $edges {expr {$edge > $start ? $edge - $start : [continue]}}] 0]
    }
    set result [dict create]
    set fast [dict get $firsts ok_fast]
    set slow [dict get $firsts ok_slow]
    if {$fast ne "" && $slow ne "" && $fast < $capped && $slow < 2 * $capped} {
        lassign [threshold_delay $fast $slow $level $tau [expr {2 * $tau}]] threshold delay
        dict set result threshold $threshold
        dict set result delay $delay
    }
    if {[dict get $firsts div8] ne ""} {
        dict set result sensitivity [expr {min($level * exp([dict get $firsts div8] / (2 * $tau)), $steady)}]
    }
    return $result
}

# Compile the model once into the run folder
proc rnm::compile_model {folder} {
    variable root
    set image [file join $folder ascfbosc_rnm_tb.vvp]
    if {[catch {exec iverilog -g2012 -o $image [file join $root model ascfbosc_rnm.sv] \
            [file join $root model ascfbosc_rnm_tb.sv] [file join $root rtl freq_counter.sv] 2>@1} message]} {
        error "iverilog failed on the model: $message"
    }
    return $image
}

# Run the model on a parameter file and return its name = value lines
proc rnm::run_model {image params stopNs {trace ""}} {
    set arguments [list +params=$params +stop_ns=$stopNs]
    if {$trace ne ""} {
        lappend arguments +trace=$trace
    }
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} output]} {
        error "the model run failed: $output"
    }
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR).*$} $output line]} {
        error "the model run failed: $line"
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Fit a start-up envelope below half its final size, 150 ns to 400 ns after
# enable, as the startup bench does; also return the fitted line's level at a time
proc rnm::fit_growth {envelope enable final at} {
    set small {}
    foreach {time amplitude} $envelope {
        if {$amplitude < 0.5 * $final} {
            lappend small $time $amplitude
        }
    }
    lassign [measure::growth $small [expr {$enable + 150e-9}] [expr {$enable + 400e-9}]] tau residual
    set sum 0.0
    set count 0
    foreach {time amplitude} $small {
        if {$time >= $enable + 150e-9 && $time <= $enable + 400e-9 && $amplitude > 0} {
            set sum [expr {$sum + log($amplitude) - $time / $tau}]
            incr count
        }
    }
    return [list $tau $residual [expr {exp($sum / $count + $at / $tau)}]]
}

# Transistor start-up of the core, bias and resonator from the enable kick
proc rnm::transistor_startup {folder vdd} {
    lassign [enable_run $folder model_startup $vdd] table times enable
    set result [dict create enable $enable]
    set envelope [measure::envelope $times [measure::column $table i(v.xres.vmot)] [expr {$enable + 50e-9}] [lindex $times end]]
    dict set result envelope $envelope
    set ok [measure::crossings $times [measure::column $table v(ok)] [expr {$vdd / 2}] rise]
    if {$ok ne ""} {
        dict set result detect [expr {[lindex $ok 0] - $enable}]
    }
    return $result
}

proc rnm::figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

proc rnm::main {} {
    variable root
    variable enableNs
    variable stopNs
    variable seed
    variable draws
    variable tolerance
    variable offsets
    variable pi
    variable boltzmann

    set setup [environment]
    dict with setup {}
    file mkdir $folder
    puts "model bench at $corner"

    # Corner, cells and resonator for every deck
    write_lines [file join $folder model_dut.spice] [lmap path [list $header $netlist \
        [file join $root model fbar_params.spice] [file join $root model fbar.spice] \
        [file join $root benches mixer_load.spice] [file join $root spice prescaler_div8.spice]] {
        string cat ".include " $path}]
    set resonator [codesign::fbar [codesign::read_params [file join $root model fbar_params.spice]] \
        [dict get [codesign::read_params [file join $root model fbar_params.spice]] fbar_area]]
    set lx [expr {[dict get $resonator q] * [dict get $resonator rx] / (2 * $pi * [dict get $resonator fs])}]

    puts "simulating the bias start"
    set bias [bias_timing $folder $vdd]
    if {$bias eq ""} {
        puts "the bias never starts, so the oscillator cannot start"
        return
    }

    puts "simulating the loop gain, loaded capacitances and noise"
    set loop [loop_figures $folder $netlist]
    dict with loop {}
    puts [format "loop: G %.4g at %.6f GHz, Q_L %s (%.1f from the phase slope), C1' %.1f fF, C2' %.1f fF, across %.2f fF" \
        $gain [expr {$f / 1e9}] [expr {[dict exists $loop q_loaded] ? [format %.1f $q_loaded] : "none"}] $q_phase \
        [expr {$c1 * 1e15}] [expr {$c2 * 1e15}] [expr {$across * 1e15}]]
    if {$gain <= 1} {
        puts "the loop gain is below 1, so the oscillator cannot start"
        return
    }

    puts "simulating the large-signal growth"
    set growth [growth_figures $folder $sigma [dict get $bias core_current]]
    if {$growth eq ""} {
        puts "the core does not hold a steady amplitude on its resonator"
        return
    }
    set amplitude [dict get $growth amplitude]
    set current [dict get $growth current]
    set ratio [dict get $growth ratio]

    # Noise factor against the loaded tank, and the thermal start level
    set kelvin [expr {$temp + 273.15}]
    set noiseFactor [expr {$noise_ratio * $q_loaded / [dict get $resonator q]}]
    set noiseAmplitude [expr {sqrt(2 * $boltzmann * $kelvin * $noiseFactor / $lx) * $ratio}]
    set power [expr {0.5 * $current ** 2 * 2 * $pi * $f * $lx / $q_loaded}]

    puts "simulating the detector and prescaler"
    set detector [detector_figures $folder $vxin $f [dict get $bias arm_delay] $amplitude $vdd]
    foreach {key note} {threshold "the detector never asserts" sensitivity "the prescaler never toggles"} {
        if {![dict exists $detector $key]} {
            puts $note
        }
    }

    # Parameter file of the corner
    set commit unknown
    catch {set commit [exec git -C $root describe --always --dirty 2>/dev/null]}
    set params [dict create \
        time_step_ns 0.01 \
        bias_delay_ns [expr {[dict get $bias bias_delay] * 1e9}] \
        arm_delay_ns [expr {[dict get $bias arm_delay] * 1e9}] \
        loop_gain $gain \
        loaded_q $q_loaded \
        steady_amplitude_v $amplitude \
        compression_exponent [dict get $growth exponent] \
        noise_amplitude_v $noiseAmplitude \
        fbar_fs_hz [dict get $resonator fs] \
        fbar_cx_f [dict get $resonator cx] \
        fbar_c0_f [dict get $resonator c0] \
        bond_inductance_h [expr {[dict get $resonator lbond] / 2}] \
        c1_mim_f $mim1 \
        c1_other_f [expr {$c1 - $mim1}] \
        c2_mim_f $mim2 \
        c2_other_f [expr {$c2 - $mim2}] \
        c_across_f $across \
        c1_tolerance 0 \
        c2_tolerance 0 \
        threshold_v [expr {[dict exists $detector threshold] ? [dict get $detector threshold] : 1e3}] \
        detect_delay_ns [expr {[dict exists $detector delay] ? [dict get $detector delay] * 1e9 : 0}] \
        prescaler_sensitivity_v [expr {[dict exists $detector sensitivity] ? [dict get $detector sensitivity] : 1e3}]]
    set paramFile [file join $folder rnm_$corner.params]
    write_params $paramFile "written by model/model_bench.tcl (signoff sim signoff/ascfbosc.toml model --corner $corner) at commit $commit" $params

    puts "running the model in Icarus"
    set image [compile_model $folder]
    set trace [file join $folder model_envelope.txt]
    set stop [expr {max($stopNs, [dict get $params bias_delay_ns] + 30e9 / $sigma)}]
    set model [run_model $image $paramFile $stop $trace]
    lassign [read_trace $trace] times envelope ok
    set enable [expr {$enableNs * 1e-9}]
    if {[catch {startup_time $times $envelope $enable 1e-6} startup]} {
        puts "no model start-up: $startup"
        return
    }
    set modelEnvelope {}
    foreach time $times value $envelope {
        lappend modelEnvelope $time $value
    }
    lassign [fit_growth $modelEnvelope $enable [lindex $envelope end] 0] modelTau

    # Figures of the model
    figure f_osc_ghz [expr {[dict get $model f_osc_hz] / 1e9}] %.6f
    figure f_loop_ghz [expr {$f / 1e9}] %.6f
    figure loop_gain $gain
    figure loaded_q $q_loaded
    figure steady_amplitude_mv [expr {$amplitude * 1e3}]
    figure compression_exponent [dict get $growth exponent]
    figure noise_factor $noiseFactor
    figure flicker_corner_mhz [expr {$flicker_corner / 1e6}]
    figure signal_power_uw [expr {$power * 1e6}]
    figure xin_per_motional_ohm $ratio
    figure start_noise_uv [expr {$noiseAmplitude * 1e6}]
    figure bias_delay_ns [dict get $params bias_delay_ns]
    figure arm_delay_ns [dict get $params arm_delay_ns]
    if {[dict exists $detector threshold]} {
        figure threshold_mv [expr {[dict get $detector threshold] * 1e3}]
        figure detect_delay_ns [expr {[dict get $detector delay] * 1e9}]
    }
    if {[dict exists $detector sensitivity]} {
        figure prescaler_sensitivity_mv [expr {[dict get $detector sensitivity] * 1e3}]
    }
    figure model_tau_ns [expr {$modelTau * 1e9}]
    figure small_signal_tau_ns [expr {1e9 / $sigma}]
    figure startup_us [expr {$startup * 1e6}]
    set detect [first_set $times $ok $enable]
    if {$detect ne ""} {
        figure detect_ns [expr {($detect - $enable) * 1e9}]
    }

    # Leeson estimate and its curve
    set curve {}
    foreach offset $offsets {
        lappend curve [format "%g %.3f" $offset [leeson $noiseFactor $kelvin $power $f $q_loaded $flicker_corner $offset]]
    }
    write_lines [file join $folder model_phase_noise.txt] [linsert $curve 0 "offset_hz phase_noise_dbc_hz"]
    figure pn_100k_dbc [leeson $noiseFactor $kelvin $power $f $q_loaded $flicker_corner 1e5] %.2f

    # Capacitor spread over fixed-seed draws
    expr {srand($seed)}
    set frequencies {}
    set drawFile [file join $folder rnm_draw.params]
    for {set draw 0} {$draw < $draws} {incr draw} {
        dict set params c1_tolerance [expr {$tolerance * (2 * rand() - 1)}]
        dict set params c2_tolerance [expr {$tolerance * (2 * rand() - 1)}]
        write_params $drawFile "capacitor draw $draw of the $corner parameters" $params
        lappend frequencies [dict get [run_model $image $drawFile 2] f_osc_hz]
    }
    figure spread_ppm [spread_ppm $frequencies] %.1f

    # Transistor reference at the typical corner
    if {$corner ne "tt"} {
        return
    }
    puts "simulating the transistor start-up"
    set transistor [transistor_startup $folder $vdd]
    set start [expr {[dict get $transistor enable] + [dict get $bias bias_delay]}]
    if {[catch {fit_growth [dict get $transistor envelope] [dict get $transistor enable] $current $start} fit]} {
        puts "no transistor growth time constant: $fit"
        return
    }
    lassign $fit transistorTau residual kickMotional
    figure transistor_tau_ns [expr {$transistorTau * 1e9}]
    figure transistor_fit_residual $residual
    figure tau_error_pct [error_pct $modelTau $transistorTau] %.2f
    set kickAmplitude [expr {$kickMotional * $ratio}]
    figure start_kick_uv [expr {$kickAmplitude * 1e6}]
    figure start_shift_ns [expr {$modelTau * log($kickAmplitude / $noiseAmplitude) * 1e9}]
    if {[dict exists $transistor detect]} {
        figure transistor_detect_ns [expr {[dict get $transistor detect] * 1e9}]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rnm::main} message]} {
        puts stderr "model bench: $message"
        exit 1
    }
}
