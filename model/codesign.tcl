#!/usr/bin/env tclsh
# Pierce co-design equations

namespace eval codesign {
    variable pi [expr {acos(-1)}]
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Kit corner spreads: res_high_po sheet +13.8% and MIM +11.5% at the high corner.
    # Cold raises ro1, ro2 and Rfb, so their tt values stand in for it.
    variable resHigh 1.138
    variable capHigh 1.115
    # Mismatch of the loop gain, one sigma, from the loopgain run of 30 samples at ss_cold
    variable gmSigma 0.046

    # Core as drawn, at tt: non-MIM capacitance at xout and xin besides the pads
    # (the xin figure holds the buffer), MIM unit, output conductances and the
    # gm efficiency of M1, all from the codesign check at tt
    variable design [dict create \
        current 750e-6 gmPerAmp 10.2 gmRfRatio 0.905 va1 4.9 va2 32.8 \
        cOutDevice 127e-15 cInDevice 104e-15 cAcross 10e-15 mimUnit 137.8e-15 \
        unitsOut 4 unitsIn 4 rfb 37e3 gInput 245e-6 gAcross 30e-6 gOutExtra 103e-6 rLead 0 \
        gainTarget 3.0 swingTarget 0.2 coldCurrent 0.69 pullingLimit 13.0]
}

# Read the numeric .param lines of a SPICE file
proc codesign::read_params {path} {
    set values [dict create]
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                close $channel
                error "$path: garbled value for $name: $value"
            }
            dict set values $name $value
        }
    }
    close $channel
    foreach name {fbar_fs fbar_rx_ref fbar_c0_ref fbar_q fbar_area fbar_lbond fbar_cpad} {
        if {![dict exists $values $name]} {
            error "$path: no numeric .param $name"
        }
    }
    return $values
}

# Resonator at a membrane area, as model/fbar.spice scales it
proc codesign::fbar {params area} {
    variable pi
    set fs [dict get $params fbar_fs]
    set rx [expr {[dict get $params fbar_rx_ref] / $area}]
    set c0 [expr {[dict get $params fbar_c0_ref] * $area}]
    set q [dict get $params fbar_q]
    set lx [expr {$q * $rx / (2 * $pi * $fs)}]
    set cx [expr {1.0 / (pow(2 * $pi * $fs, 2) * $lx)}]
    return [dict create fs $fs rx $rx c0 $c0 cx $cx q $q \
        lbond [expr {2 * [dict get $params fbar_lbond]}] cpad [dict get $params fbar_cpad]]
}

# Check that every named input is a number in range
proc codesign::require {inputs names {positive 1}} {
    foreach name $names {
        if {![dict exists $inputs $name]} {
            error "missing input $name"
        }
        set value [dict get $inputs $name]
        if {$name eq "qcap" && $value eq "inf"} {
            continue
        }
        if {![string is double -strict $value]} {
            error "input $name is not a number: $value"
        }
        if {$positive && $value <= 0} {
            error "input $name must be positive: $value"
        }
        if {!$positive && $value < 0} {
            error "input $name must not be negative: $value"
        }
    }
}

# Total drain loading, Otis section 5.3.1, equation (5.17).
# C_T and the transformation ratio are taken through the bond wires (lbond, both
# wires) and any capacitance straight across the resonator (cacross); with both
# at zero they reduce to (5.4) and (5.6). The motional term carries (w0 C_T)^2.
# Conductance at xin (gin) reflects by (C1/C2)^2, conductance across xin and
# xout besides Rfb (gacross) as Rfb does, lead resistance by the circulating
# current, and gextra is drain conductance at f_osc beyond ro1 and ro2.
proc codesign::loading {inputs} {
    variable pi
    require $inputs {fs rx c0 cx c1 c2 qcap rfb ro1 ro2}
    require $inputs {lbond cacross gin gacross gextra rlead} 0
    dict with inputs {}

    # Parallel resonance with the loaded C_T (4.5)
    set f $fs
    for {set step 0} {$step < 6} {incr step} {
        set w [expr {2 * $pi * $f}]
        set cDie [expr {$cacross + $c1 * $c2 / ($c1 + $c2)}]
        set detune [expr {1 - $w * $w * $lbond * $cDie}]
        if {$detune <= 0} {
            error "bond wires resonate with the die capacitance below f_osc"
        }
        set cSeries [expr {$cDie / $detune}]
        set ct [expr {$c0 + $cSeries}]
        set f [expr {$fs * sqrt(1 + $cx / $ct)}]
    }
    set w [expr {2 * $pi * $f}]
    set divider [expr {($c1 + $c2) / $c2}]
    set ratio [expr {$divider * $cDie / $cSeries}]

    # Terms of (5.17) and the added ones
    set gMotional [expr {$rx * pow($w * $ct, 2) * $ratio * $ratio}]
    set gCap [expr {$qcap eq "inf" ? 0.0 : $ratio * $ratio * $w * $ct / $qcap}]
    set gFeedback [expr {$divider * $divider / $rfb}]
    set gAcross [expr {$divider * $divider * $gacross}]
    set gRo1 [expr {1.0 / $ro1}]
    set gRo2 [expr {1.0 / $ro2}]
    set gInput [expr {pow($c1 / $c2, 2) * $gin}]
    set gLead [expr {2 * $rlead * pow($w * $cSeries, 2) * $ratio * $ratio}]
    set total [expr {$gMotional + $gCap + $gFeedback + $gRo1 + $gRo2 + $gInput + $gAcross + $gextra + $gLead}]

    return [dict create f $f w $w ct $ct ratio $ratio c1 $c1 c2 $c2 \
        gMotional $gMotional gCap $gCap gFeedback $gFeedback gRo1 $gRo1 gRo2 $gRo2 \
        gInput $gInput gAcross $gAcross gExtra $gextra gLead $gLead gTotal $total \
        rl [expr {1.0 / $total}] gmCrit [expr {$total * $c2 / $c1}]]
}

# Loop gain gm1 RL C1/C2 (5.3)
proc codesign::loop_gain {load gm1} {
    return [expr {$gm1 * [dict get $load rl] * [dict get $load c1] / [dict get $load c2]}]
}

# Growth time constant (6.1), with the resonator Q loaded by the circuit's share
proc codesign::growth_tau {load q gain} {
    if {$gain <= 1} {
        error "no growth at a loop gain of $gain"
    }
    set qLoaded [expr {$q * [dict get $load gMotional] / [dict get $load gTotal]}]
    return [expr {2 * $qLoaded / ([dict get $load w] * ($gain - 1))}]
}

# Pulling by C_T (4.10), in ppm per fF
proc codesign::pulling {load cx} {
    return [expr {$cx / (2 * pow([dict get $load ct], 2)) * 1e-15 * 1e6}]
}

# Zero-peak swing of the smaller node for a bias current (5.19), I1/Ibias of 1
proc codesign::swing {load current} {
    set drain [expr {$current * [dict get $load rl]}]
    set ratio [expr {[dict get $load c1] / [dict get $load c2]}]
    return [expr {$ratio < 1 ? $drain * $ratio : $drain}]
}

# Loading of a candidate at a bias current; corner = nominal or worst
proc codesign::candidate {resonator design area unitsOut unitsIn rfb current corner qcap} {
    variable capHigh
    set capFactor [expr {$corner eq "worst" ? $capHigh : 1.0}]
    set mim [dict get $design mimUnit]
    set cpad [dict get $resonator cpad]
    set c1 [expr {$unitsOut * $mim * $capFactor + $cpad + [dict get $design cOutDevice]}]
    set c2 [expr {$unitsIn * $mim * $capFactor + $cpad + [dict get $design cInDevice]}]
    set inputs [dict create fs [dict get $resonator fs] rx [dict get $resonator rx] \
        c0 [dict get $resonator c0] cx [dict get $resonator cx] lbond [dict get $resonator lbond] \
        c1 $c1 c2 $c2 cacross [dict get $design cAcross] qcap $qcap rfb $rfb \
        ro1 [expr {[dict get $design va1] / $current}] ro2 [expr {[dict get $design va2] / $current}] \
        gin [dict get $design gInput] gacross [dict get $design gAcross] \
        gextra [dict get $design gOutExtra] rlead [dict get $design rLead]]
    return [loading $inputs]
}

# gm1 at the worst case for a tt gm1: resistor high, -3 sigma
proc codesign::worst_gm {gm} {
    variable resHigh
    variable gmSigma
    return [expr {$gm / $resHigh * (1 - 3 * $gmSigma)}]
}

# Lowest tt current of M1 that meets the gain and swing targets at the worst case
proc codesign::required_current {resonator design area unitsOut unitsIn rfb qcap} {
    set current [dict get $design current]
    set gmPerAmp [dict get $design gmPerAmp]
    for {set step 0} {$step < 30} {incr step} {
        set load [candidate $resonator $design $area $unitsOut $unitsIn $rfb $current worst $qcap]
        set gmNeeded [expr {[dict get $design gainTarget] * [dict get $load gmCrit]}]
        set forGain [expr {$gmNeeded / [worst_gm [expr {$gmPerAmp * [dict get $design gmRfRatio]}]]}]
        set forSwing [expr {[dict get $design swingTarget] / ([dict get $load rl] \
            * min(1.0, [dict get $load c1] / [dict get $load c2])) / [dict get $design coldCurrent]}]
        set next [expr {max($forGain, $forSwing)}]
        if {abs($next - $current) < 1e-9} {
            break
        }
        set current $next
    }
    return [list $current $load]
}

# Sweep area, C1/C2 units and Rfb. Rfb C2' stays under 40 ns, and pulling stays
# under 13 ppm/fF so that the pushing budget keeps its 14 fF of C_T.
proc codesign::sweep {params design qcap} {
    set best {}
    for {set areaStep 2} {$areaStep <= 30} {incr areaStep} {
        set area [expr {$areaStep * 0.05}]
        set resonator [fbar $params $area]
        foreach unitsOut {2 3 4 5 6 7 8} {
            foreach unitsIn {2 3 4 5 6 7 8} {
                for {set rfb 20e3} {$rfb <= 100e3} {set rfb [expr {$rfb + 5e3}]} {
                    set c2 [expr {$unitsIn * [dict get $design mimUnit] + [dict get $resonator cpad] \
                        + [dict get $design cInDevice]}]
                    if {$rfb * $c2 >= 40e-9} {
                        continue
                    }
                    lassign [required_current $resonator $design $area $unitsOut $unitsIn $rfb $qcap] current load
                    set nominal [candidate $resonator $design $area $unitsOut $unitsIn $rfb $current nominal $qcap]
                    if {[pulling $nominal [dict get $resonator cx]] > [dict get $design pullingLimit]} {
                        continue
                    }
                    if {$best eq "" || $current < [dict get $best current]} {
                        set best [dict create current $current area $area unitsOut $unitsOut \
                            unitsIn $unitsIn rfb $rfb load $load]
                    }
                }
            }
        }
    }
    return $best
}

# Print the chosen design and the drawn core's margin
proc codesign::report {} {
    variable root
    variable design
    set params [read_params [file join $root model fbar_params.spice]]

    puts "sweeping area, C1/C2 units and Rfb"
    set best [sweep $params $design inf]
    set area [dict get $best area]
    set resonator [fbar $params $area]
    set current [dict get $best current]
    set nominal [candidate $resonator $design $area [dict get $best unitsOut] [dict get $best unitsIn] \
        [dict get $best rfb] $current nominal inf]
    set gm [expr {$current * [dict get $design gmPerAmp]}]
    set gain [loop_gain $nominal [expr {$gm * [dict get $design gmRfRatio]}]]
    puts "lowest current design, worst case at a loop gain of [dict get $design gainTarget]"
    puts [format "  area            %.2f" $area]
    puts [format "  C1', C2'        %.3f pF, %.3f pF (%d and %d MIM units)" \
        [expr {[dict get $nominal c1] * 1e12}] [expr {[dict get $nominal c2] * 1e12}] \
        [dict get $best unitsOut] [dict get $best unitsIn]]
    puts [format "  Rfb             %.0f kOhm" [expr {[dict get $best rfb] / 1e3}]]
    puts [format "  RL              %.0f Ohm" [dict get $nominal rl]]
    puts [format "  critical gm     %.3f mS" [expr {[dict get $nominal gmCrit] * 1e3}]]
    puts [format "  gm1 needed      %.2f mS" [expr {$gm * 1e3}]]
    puts [format "  M1 current      %.0f uA" [expr {$current * 1e6}]]
    puts [format "  f_osc           %.5f GHz" [expr {[dict get $nominal f] / 1e9}]]
    puts [format "  pulling         %.1f ppm/fF" [pulling $nominal [dict get $resonator cx]]]
    puts [format "  growth tau      %.0f ns" [expr {[growth_tau $nominal [dict get $resonator q] $gain] * 1e9}]]

    # Drawn core at its own area and bias
    set area [dict get $params fbar_area]
    set resonator [fbar $params $area]
    set current [dict get $design current]
    set gm [expr {$current * [dict get $design gmPerAmp] * [dict get $design gmRfRatio]}]
    puts "drawn core: area $area, [expr {round($current * 1e6)}] uA"
    foreach qcap {inf 500} label {"ideal MIM" "MIM Q of 500 (estimate)"} {
        set nominal [candidate $resonator $design $area [dict get $design unitsOut] \
            [dict get $design unitsIn] [dict get $design rfb] $current nominal $qcap]
        set worst [candidate $resonator $design $area [dict get $design unitsOut] \
            [dict get $design unitsIn] [dict get $design rfb] $current worst $qcap]
        set gainWorst [loop_gain $worst [worst_gm $gm]]
        puts [format "  %-24s loop gain %.2f at tt, %.2f worst case, margin %.2f" $label \
            [loop_gain $nominal $gm] $gainWorst [expr {$gainWorst / [dict get $design gainTarget]}]]
    }
}

# Run ngspice on a deck and return its name = value lines
proc codesign::run_deck {path} {
    set log [file rootname $path].log
    if {[catch {exec ngspice -b $path >& $log} message]} {
        error "ngspice failed on $path: see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(Error|ERROR).*$} $text line]} {
        error "ngspice reported an error on $path: $line"
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Fetch values that a deck must have printed
proc codesign::fetch {values names} {
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no value for $name"
        }
        lappend result [dict get $values $name]
    }
    return $result
}

# Instance names of the core's devices, read from the netlist
proc codesign::core_devices {netlist} {
    set channel [open $netlist]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set text [string tolower "\n$text"]
    set start [string first "\n.subckt pierce_core " $text]
    set end [string first "\n.ends" $text [expr {$start + 1}]]
    if {$start < 0 || $end < 0} {
        error "$netlist: no pierce_core subcircuit"
    }
    set body [string range $text $start $end]
    set devices [dict create]
    foreach line [split $body \n] {
        set fields [split [regsub -all {\s+} [string trim $line] " "]]
        if {[llength $fields] < 6 || ![string match x* [lindex $fields 0]]} {
            continue
        }
        lassign $fields name drain gate source bulk model
        set device [list $name $model]
        if {$model eq "sky130_fd_pr__nfet_01v8" && $drain eq "xout" && $source eq "vss"} {
            dict set devices m1 $device
        } elseif {$model eq "sky130_fd_pr__pfet_01v8" && $drain eq "xout" && $gate eq "ib"} {
            dict set devices m2 $device
        } elseif {[lsort [list $drain $source]] eq {xin xout}} {
            dict lappend devices feedback $device
        }
    }
    foreach role {m1 m2 feedback} {
        if {![dict exists $devices $role]} {
            error "$netlist: pierce_core has no device in the role $role"
        }
    }
    return $devices
}

# Operating-point reference of a device parameter
proc codesign::op_ref {device parameter} {
    lassign $device name model
    return "@m.xcore.$name.m$model\[$parameter\]"
}

# Circuit shared by the check decks
proc codesign::circuit {header netlist} {
    variable root
    return [join [list \
        ".include $header" ".include $netlist" \
        ".include [file join $root model fbar_params.spice]" \
        ".include [file join $root model fbar.spice]" \
        ".include [file join $root benches mixer_load.spice]" \
        "vsup vdd 0 {vdd}" "ven ens 0 {vdd}" "ren ens en 50" \
        "xbias en arm ib_core ib_det ib_cmp vdd 0 ib_buf bias_cgm" \
        "xdetload ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "xcmpload ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "xbuf xin lo vdd 0 ib_buf lo_buffer" "xsquarer lo vdd sq vdd 0 lo_squarer" "xmixer lo 0 mixer_load"] \n]
}

# Double-injection return ratio near f_osc, as nutmeg lines; sets gain and fzero
proc codesign::return_ratio_lines {first} {
    set second [expr {$first + 1}]
    return [string map [list @1 ac$first @2 ac$second] {
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac lin 2001 1.88g 1.96g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac lin 2001 1.88g 1.96g
let tv = -@1.v(xin) / @1.v(g)
let ti = @2.i(vinj) / (1 - @2.i(vinj))
let near = -(tv * ti - 1) / (tv + ti + 2)
let fnear = real(@1.frequency)
let gain = 0
let fzero = 0
let n = length(near)
let k = 0
while k < n - 1
  let a0 = imag(near[k])
  let a1 = imag(near[k+1])
  if a0 * a1 <= 0 and a0 ne a1
    let frac = a0 / (a0 - a1)
    let value = real(near[k]) + frac * (real(near[k+1]) - real(near[k]))
    if value > gain
      let gain = value
      let fzero = fnear[k] + frac * (fnear[k+1] - fnear[k])
    end
  end
  let k = k + 1
end
}]
}

# Simulate the core and compare the equations with it
proc codesign::check {} {
    global env
    variable root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set folder $env(SIGNOFF_DIR)
    file mkdir $folder
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unknown"}]
    puts "codesign check at $corner"

    set devices [core_devices $netlist]
    set m1 [dict get $devices m1]
    set m2 [dict get $devices m2]
    set feedback [dict get $devices feedback]
    set circuit [circuit $header $netlist]
    set params [read_params [file join $root model fbar_params.spice]]
    set resonator [fbar $params [dict get $params fbar_area]]

    # Return ratio at the operating point, then with a small-signal gm added beside
    # M1 so that the gm1 at a ratio of 1 comes from a secant, not from scaling
    puts "simulating the return ratio"
    set feedbackGds [join [lmap device $feedback {op_ref $device gds}] " + "]
    set deck [file join $folder loop.spice]
    set channel [open $deck w]
    puts $channel "codesign return ratio\n$circuit"
    puts $channel [join {
        "xcore g xin xout ib_core en vdd 0 pierce_core" "xres xin xout 0 fbar"
        "vinj g xin dc 0 ac 0" "iinj 0 g dc 0 ac 0"
        "cdelta xcore.g1 sense 1" "rdelta sense 0 1e12" "gdelta xout 0 sense 0 0"
        ".control" "set num_threads=1" "op"} \n]
    puts $channel "let gm1 = [op_ref $m1 gm]\nlet ro1 = 1 / [op_ref $m1 gds]\nlet ro2 = 1 / [op_ref $m2 gds]"
    puts $channel "let rfb = 1 / ($feedbackGds)\nlet vxin = v(xin)"
    puts $channel "echo \"gm1 = \$&gm1\"\necho \"ro1 = \$&ro1\"\necho \"ro2 = \$&ro2\"\necho \"rfb = \$&rfb\"\necho \"vxin = \$&vxin\""
    puts $channel [return_ratio_lines 1]
    puts $channel "if gain > 0\n  echo \"gain1 = \$&gain\"\n  echo \"fzero = \$&fzero\""
    puts $channel "  let delta = op1.gm1 * (1 / gain - 1)\n  echo \"delta = \$&delta\"\n  alter @gdelta\[gain\] = \$&delta"
    puts $channel [return_ratio_lines 3]
    puts $channel "  if gain > 0\n    echo \"gain2 = \$&gain\"\n  end\nend\n.endc\n.end"
    close $channel
    set values [run_deck $deck]
    lassign [fetch $values {gm1 ro1 ro2 rfb vxin gain1 fzero delta gain2}] gm1 ro1 ro2 rfb vxin gain1 fzero delta gain2
    set gmCritSim [expr {$gm1 + $delta * (1 - $gain1) / ($gain2 - $gain1)}]

    # Shunt and across admittances of the die network at f_osc, pads added
    puts "simulating the die network at [format %.5f [expr {$fzero / 1e9}]] GHz"
    set deck [file join $folder network.spice]
    set channel [open $deck w]
    puts $channel "codesign die network\n$circuit"
    puts $channel [join {
        "xcore xin xin xout ib_core en vdd 0 pierce_core"
        "cpadin xin 0 {fbar_cpad}" "cpadout xout 0 {fbar_cpad}"
        "vport1 port1 0 dc 0 ac 0" "cport1 port1 xin 1"
        "vport2 port2 0 dc 0 ac 0" "cport2 port2 xout 1"
        ".control" "set num_threads=1"
        "alter @vport1[acmag] = 1"} \n]
    puts $channel "ac lin 1 $fzero $fzero\nalter @vport1\[acmag\] = 0\nalter @vport2\[acmag\] = 1\nac lin 1 $fzero $fzero"
    puts $channel [join {
        "let w = 2 * pi * real(ac1.frequency)"
        "let y11 = -ac1.i(vport1)" "let y21 = -ac1.i(vport2)" "let y12 = -ac2.i(vport1)" "let y22 = -ac2.i(vport2)"
        "let c2 = imag(y11 + y12) / w" "let c1 = imag(y22 + y12) / w" "let cacross = -imag(y12) / w"
        "let gxin = real(y11 + y12)" "let gxout = real(y22 + y12)" "let gacross = -real(y12)"
        "let gmrf = real(y21 - y12)" "echo \"gmrf = $&gmrf\""
        "echo \"c1 = $&c1\"" "echo \"c2 = $&c2\"" "echo \"cacross = $&cacross\""
        "echo \"gxin = $&gxin\"" "echo \"gxout = $&gxout\"" "echo \"gacross = $&gacross\""
        ".endc" ".end"} \n]
    close $channel
    lassign [fetch [run_deck $deck] {c1 c2 cacross gxin gxout gacross gmrf}] \
        c1 c2 cacross gxin gxout gacross gmrf

    # Buffer input conductance with its loads, at the same bias and frequency
    puts "simulating the buffer input"
    set deck [file join $folder buffer.spice]
    set channel [open $deck w]
    puts $channel "codesign buffer input"
    puts $channel [join [list ".include $header" ".include $netlist" \
        ".include [file join $root benches mixer_load.spice]" \
        "vsup vdd 0 {vdd}" "vxin xin 0 dc $vxin ac 1" "ven ens 0 {vdd}" "ren ens en 50" \
        "xbias en arm ib_core ib_det ib_cmp vdd 0 ib_buf bias_cgm" \
        "xbuf xin lo vdd 0 ib_buf lo_buffer" "xsquarer lo vdd sq vdd 0 lo_squarer" "xmixer lo 0 mixer_load" \
        ".control" "set num_threads=1" "ac lin 1 $fzero $fzero" \
        "let gbuffer = real(-i(vxin))" "echo \"gbuffer = \$&gbuffer\"" ".endc" ".end"] \n]
    close $channel
    lassign [fetch [run_deck $deck] {gbuffer}] gbuffer

    # Equation (5.17) with the simulated elements and an ideal MIM
    set inputs [dict create fs [dict get $resonator fs] rx [dict get $resonator rx] \
        c0 [dict get $resonator c0] cx [dict get $resonator cx] lbond [dict get $resonator lbond] \
        c1 $c1 c2 $c2 cacross $cacross qcap inf rfb $rfb ro1 $ro1 ro2 $ro2 gin $gbuffer \
        gacross 0 gextra 0 rlead 0]
    set plain [loading $inputs]

    # The same with what the die network loses at f_osc beyond those elements,
    # mostly the M1 gate resistor at xin and the mirror gate coupling at xout
    dict set inputs gin $gxin
    dict set inputs gacross [expr {$gacross - 1 / $rfb}]
    dict set inputs gextra [expr {$gxout - 1 / $ro1 - 1 / $ro2}]
    set load [loading $inputs]

    # The gate resistor delays gm1, so only Re(gm) at f_osc sustains the loop:
    # refer the critical gm at the drain back to M1's operating point
    set gmCritEquation [expr {[dict get $load gmCrit] * $gm1 / $gmrf}]

    foreach {name value} [list gm1_ms [expr {$gm1 * 1e3}] ro1_kohm [expr {$ro1 / 1e3}] \
            ro2_kohm [expr {$ro2 / 1e3}] rfb_kohm [expr {$rfb / 1e3}] c1_pf [expr {$c1 * 1e12}] \
            c2_pf [expr {$c2 * 1e12}] cacross_ff [expr {$cacross * 1e15}] gbuffer_us [expr {$gbuffer * 1e6}] \
            gxout_extra_us [expr {($gxout - 1 / $ro1 - 1 / $ro2) * 1e6}] \
            gxin_extra_us [expr {($gxin - $gbuffer) * 1e6}] \
            gacross_extra_us [expr {($gacross - 1 / $rfb) * 1e6}] \
            gmcrit_plain_ms [expr {[dict get $plain gmCrit] * 1e3}] gm_rf_ratio [expr {$gmrf / $gm1}] \
            rl_ohm [dict get $load rl] f_osc_ghz [expr {[dict get $load f] / 1e9}] \
            f_zero_ghz [expr {$fzero / 1e9}] loop_gain_sim $gain1 \
            gmcrit_equation_ms [expr {$gmCritEquation * 1e3}] gmcrit_sim_ms [expr {$gmCritSim * 1e3}]] {
        puts [format "%s = %.5g" $name $value]
    }
    puts [format "gmcrit_error_pct = %.3f" [expr {abs($gmCritEquation - $gmCritSim) / $gmCritSim * 100}]]
    puts [format "loopgain_gm_error_pct = %.3f" [expr {abs($gain1 - $gm1 / $gmCritEquation) / $gain1 * 100}]]

    # Margin with an estimated MIM Q
    dict set inputs qcap 500
    set estimated [loading $inputs]
    puts [format "loop_gain_equation = %.4g" [loop_gain $load $gmrf]]
    puts [format "loop_gain_qcap500 = %.4g" [loop_gain $estimated $gmrf]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {$argv eq "--check"} {
            codesign::check
        } elseif {$argv eq ""} {
            codesign::report
        } else {
            error "usage: tclsh model/codesign.tcl \[--check\]"
        }
    } message]} {
        puts stderr "codesign: $message"
        exit 1
    }
}
