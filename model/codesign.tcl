#!/usr/bin/env tclsh
# Pierce co-design equations

source [file join [file dirname [info script]] smallsignal.tcl]
source [file join [file dirname [info script]] netlist.tcl]

namespace eval codesign {
    variable pi [expr {acos(-1)}]
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Kit corner spreads: res_high_po sheet +13.8% and MIM +11.5% at the high corner.
    # Cold raises ro1, ro2 and Rfb, so their tt values stand in for it.
    variable resHigh 1.138
    variable capHigh 1.115
    # Mismatch of the loop gain, one sigma, from the loopgain run of 30 samples at ss_cold
    variable gmSigma 0.021

    # Core as drawn, at tt, from the element values that the codesign check
    # prints: M1's current and terminal gm, output conductances and mirror
    # loss per ampere, M1's gate network, non-MIM capacitance at xin and xout,
    # the MIM unit and the blocks on xin. The worst case adds layoutCap of
    # wiring at each node until the core is extracted. The pulling limit
    # comes from pushing: 37 ppm/V at 12.7 ppm/fF meant about 1 fF of C_T
    # change from 1.62 V to 1.98 V, and 30 ppm/fF with twice that change
    # uses a third of the 500 ppm/V.
    variable design [dict create \
        current 728.6e-6 f 1.9215e9 gmPerAmp 10.187 gds1PerAmp 0.2017 gds2PerAmp 0.03064 mirrorPerAmp 0.09168 \
        gateIn 177.4e-6 gateAcross 25.49e-6 gateOut -11.93e-6 \
        h 0.9588 hq -0.1980 k 0.005180 kq 0.02523 t0 -45.98e-6 t0q -220.7e-6 \
        cInDevice 76.87e-15 cOutDevice 89.37e-15 cAcross 9.13e-15 mimUnit 73.2e-15 \
        gLoad 42.09e-6 cLoad 20.27e-15 unitsOut 2 unitsIn 2 rfb 75.6e3 \
        gainTarget 3.4 swingTarget 0.2 coldCurrent 0.69 pullingLimit 30.0 settleLimit 30e-9 \
        layoutCap 20e-15 minimumUnits 2]

    # Amplitude control. gm1 over its current follows the EKV interpolation
    # with n Ut of 33.6 mV at 27 C. The return ratio reads below gm1 over the
    # critical gm by 1 + gm1 K through M1's gate-drain capacitance, K 51 Ohm
    # (doc/records/loopgain_gm_2_m1_width.md). The floor is the difference of
    # two sinks, so its mismatch grows as the floor falls; the loop gain's
    # sigma is taken to grow as 1 / sqrt(floor). The equations read the
    # worst sample at ss_cold 11% high at a floor of 0.20 (1.89 against 1.68
    # from 30 samples of the loopgain deck with the clamp), so floorFit scales
    # them down. The floor keeps a return ratio of 1.5 with 10% margin. The
    # floor's swing at ff_hot is the alc_floor bench's at the floor of 0.20
    # (signoff sim signoff/ascfbosc.toml alc_floor --corner ff_hot at commit
    # 0273fd9). A_reg stands 15% above it, 4% above the least that row
    # alc_floor allows, because each 10 mV more of A_reg costs about 1% of
    # the 2.0 mW at tt.
    variable alc [dict create slopeVoltage 0.0336 gateLoopK 51.0 floorRatio 1.5 floorMargin 1.1 \
        floorFit 0.89 floorSwingHot 0.4031 targetMargin 1.15]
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
# Named losses of the circuit that (5.17) lacks come in the optional dict
# terms, each as {xin|across|xout conductance}, and return reflected to the
# drain under the same names.
proc codesign::loading {inputs} {
    variable pi
    require $inputs {fs rx c0 cx c1 c2 qcap rfb ro1 ro2}
    require $inputs {lbond cacross gin gacross gextra rlead} 0
    set terms [expr {[dict exists $inputs terms] ? [dict get $inputs terms] : {}}]
    dict unset inputs terms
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
    set reflection [dict create xin [expr {pow($c1 / $c2, 2)}] across [expr {$divider * $divider}] xout 1.0]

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
    set reflected [dict create]
    dict for {name term} $terms {
        lassign $term place value
        if {![dict exists $reflection $place]} {
            error "term $name is placed at $place, not at xin, across or xout"
        }
        if {![string is double -strict $value]} {
            error "term $name is not a number: $value"
        }
        set value [expr {[dict get $reflection $place] * $value}]
        dict set reflected $name $value
        set total [expr {$total + $value}]
    }
    if {$total <= 0} {
        error "the drain loading is not positive: $total"
    }

    return [dict create f $f w $w ct $ct ratio $ratio c1 $c1 c2 $c2 \
        gMotional $gMotional gCap $gCap gFeedback $gFeedback gRo1 $gRo1 gRo2 $gRo2 \
        gInput $gInput gAcross $gAcross gExtra $gextra gLead $gLead terms $reflected gTotal $total \
        rl [expr {1.0 / $total}] gmCrit [expr {$total * $c2 / $c1}]]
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

# Core network of a candidate at an M1 current; corner = nominal or worst.
# The worst case has the resistor high, so gm1 falls with the constant-gm
# bias, the MIM high, gm1 at -3 sigma and the layout allowance on both nodes.
proc codesign::candidate_network {design unitsOut unitsIn rfb current corner} {
    variable pi
    variable capHigh
    variable resHigh
    variable gmSigma
    set worst [expr {$corner eq "worst"}]
    set capFactor [expr {$worst ? $capHigh : 1.0}]
    set layout [expr {$worst ? [dict get $design layoutCap] : 0.0}]
    set gm [expr {$current * [dict get $design gmPerAmp]}]
    if {$worst} {
        set gm [expr {$gm / $resHigh * (1 - 3 * $gmSigma)}]
    }
    set network [dict create omega [expr {2 * $pi * [dict get $design f]}] gm1 $gm \
        gds1 [expr {$current * [dict get $design gds1PerAmp]}] \
        gds2 [expr {$current * [dict get $design gds2PerAmp]}] \
        mirror [expr {$current * [dict get $design mirrorPerAmp]}] \
        otherIn 0.0 otherOut 0.0 feedback [expr {1.0 / $rfb}] \
        cIn [expr {[dict get $design cInDevice] + $unitsIn * [dict get $design mimUnit] * $capFactor + $layout}] \
        cOut [expr {[dict get $design cOutDevice] + $unitsOut * [dict get $design mimUnit] * $capFactor + $layout}]]
    foreach name {gateIn gateAcross gateOut h hq k kq t0 t0q cAcross} {
        dict set network $name [dict get $design $name]
    }
    return $network
}

# Loop gain gm1 / critical gm of a candidate, with its loading at the critical gm
proc codesign::candidate {resonator design unitsOut unitsIn rfb current corner qcap} {
    set network [candidate_network $design $unitsOut $unitsIn $rfb $current $corner]
    set load [dict create g [dict get $design gLoad] c [dict get $design cLoad]]
    lassign [critical_gm $network $resonator $load $qcap] gmCrit loading
    dict set loading gain [expr {[dict get $network gm1] / $gmCrit}]
    dict set loading gmCritical $gmCrit
    return $loading
}

# Lowest M1 current that meets the gain and swing targets at the worst case
proc codesign::required_current {resonator design unitsOut unitsIn rfb qcap} {
    set current [dict get $design current]
    for {set step 0} {$step < 30} {incr step} {
        set load [candidate $resonator $design $unitsOut $unitsIn $rfb $current worst $qcap]
        set forGain [expr {$current * [dict get $design gainTarget] / [dict get $load gain]}]
        set forSwing [expr {[dict get $design swingTarget] / ([dict get $load rl] \
            * min(1.0, [dict get $load c1] / [dict get $load c2])) / [dict get $design coldCurrent]}]
        set next [expr {max($forGain, $forSwing)}]
        if {abs($next - $current) < 1e-3 * $current} {
            return [list $next $load]
        }
        set current $next
    }
    error "the required current does not converge"
}

# Largest feedback resistance, in 5 kOhm steps, that settles xin's DC within
# the limit on C2'
proc codesign::feedback_for {resonator design unitsIn} {
    set c2 [expr {$unitsIn * [dict get $design mimUnit] + [dict get $resonator cpad] \
        + [dict get $design cInDevice] + [dict get $design cLoad]}]
    return [expr {5e3 * floor([dict get $design settleLimit] / $c2 / 5e3)}]
}

# Sweep area and C1/C2 units, each with its feedback resistance. Pulling stays
# under the limit so that pushing keeps its budget, and each node has at least
# two MIM units so that C1 and C2 can share a common centroid.
proc codesign::sweep {params design qcap} {
    set best {}
    for {set areaStep 2} {$areaStep <= 30} {incr areaStep} {
        set area [expr {$areaStep * 0.05}]
        set resonator [fbar $params $area]
        for {set unitsOut [dict get $design minimumUnits]} {$unitsOut <= 8} {incr unitsOut} {
            for {set unitsIn [dict get $design minimumUnits]} {$unitsIn <= 8} {incr unitsIn} {
                set rfb [feedback_for $resonator $design $unitsIn]
                lassign [required_current $resonator $design $unitsOut $unitsIn $rfb $qcap] current load
                set nominal [candidate $resonator $design $unitsOut $unitsIn $rfb $current nominal $qcap]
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
    if {$best eq ""} {
        error "no candidate meets the pulling limit"
    }
    return $best
}

# gm1 at a fraction of the design current over gm1 at the design current.
# The inversion coefficient comes from gm/I at the design current through
# gm/I = 2 / (n Ut (1 + sqrt(1 + 4 IC))).
proc codesign::gm_scale {gmPerAmp slopeVoltage fraction} {
    set ratio [expr {$gmPerAmp * $slopeVoltage}]
    if {$ratio <= 0 || $ratio >= 1} {
        error "gm/I of $gmPerAmp per volt is outside the EKV range for n Ut of $slopeVoltage V"
    }
    if {$fraction <= 0} {
        error "no gm at a current fraction of $fraction"
    }
    set ic [expr {((2.0 / $ratio - 1) ** 2 - 1) / 4}]
    return [expr {$fraction * (1 + sqrt(1 + 4 * $ic)) / (1 + sqrt(1 + 4 * $ic * $fraction))}]
}

# Worst-case return ratio of the drawn core at a fraction of its current
proc codesign::floor_ratio {resonator design alc fraction} {
    variable resHigh
    variable gmSigma
    set scale [gm_scale [dict get $design gmPerAmp] [dict get $alc slopeVoltage] $fraction]
    set lower [dict replace $design gmPerAmp [expr {[dict get $design gmPerAmp] * $scale / $fraction}]]
    set current [expr {$fraction * [dict get $design current]}]
    set load [candidate $resonator $lower [dict get $design unitsOut] [dict get $design unitsIn] \
        [dict get $design rfb] $current worst inf]
    set spread [expr {(1 - 3 * $gmSigma / sqrt($fraction)) / (1 - 3 * $gmSigma)}]
    set gm [expr {$current * [dict get $lower gmPerAmp] / $resHigh * (1 - 3 * $gmSigma / sqrt($fraction))}]
    return [expr {[dict get $alc floorFit] * [dict get $load gain] * $spread / (1 + $gm * [dict get $alc gateLoopK])}]
}

# Lowest floor, in steps of 1% of the design current, that keeps the return
# ratio with its margin, and the regulated amplitude above the floor's swing
proc codesign::alc_choice {resonator design alc} {
    set target [expr {[dict get $alc floorRatio] * [dict get $alc floorMargin]}]
    for {set percent 5} {$percent <= 100} {incr percent} {
        set fraction [expr {$percent / 100.0}]
        set ratio [floor_ratio $resonator $design $alc $fraction]
        if {$ratio >= $target} {
            set amplitude [expr {ceil([dict get $alc targetMargin] * [dict get $alc floorSwingHot] * 100 - 1e-9) / 100.0}]
            return [dict create floor $fraction ratio $ratio amplitude $amplitude]
        }
    }
    error "no floor under the full current keeps a return ratio of $target"
}

# Print one design at a current
proc codesign::describe {params design area unitsOut unitsIn rfb current} {
    set resonator [fbar $params $area]
    set nominal [candidate $resonator $design $unitsOut $unitsIn $rfb $current nominal inf]
    set worst [candidate $resonator $design $unitsOut $unitsIn $rfb $current worst inf]
    set estimated [candidate $resonator $design $unitsOut $unitsIn $rfb $current worst 500]
    set gain [dict get $nominal gain]
    puts [format "  area            %.2f" $area]
    puts [format "  C1', C2'        %.3f pF, %.3f pF (%d and %d MIM units)" \
        [expr {[dict get $nominal c1] * 1e12}] [expr {[dict get $nominal c2] * 1e12}] $unitsOut $unitsIn]
    puts [format "  Rfb             %.0f kOhm" [expr {$rfb / 1e3}]]
    puts [format "  RL              %.0f Ohm" [dict get $nominal rl]]
    puts [format "  critical gm     %.3f mS" [expr {[dict get $nominal gmCritical] * 1e3}]]
    puts [format "  M1 current      %.0f uA" [expr {$current * 1e6}]]
    puts [format "  f_osc           %.5f GHz" [expr {[dict get $nominal f] / 1e9}]]
    puts [format "  pulling         %.1f ppm/fF" [pulling $nominal [dict get $resonator cx]]]
    puts [format "  growth tau      %.0f ns" [expr {[growth_tau $nominal [dict get $resonator q] $gain] * 1e9}]]
    puts [format "  gm1/gmcrit      %.2f at tt, %.2f worst case, %.2f worst case with a MIM Q of 500 (estimate)" \
        $gain [dict get $worst gain] [dict get $estimated gain]]
    puts [format "  margin          %.2f on a worst-case target of %.1f" \
        [expr {[dict get $worst gain] / [dict get $design gainTarget]}] [dict get $design gainTarget]]
}

# Print the sweep's lowest-current design and the drawn core
proc codesign::report {} {
    variable root
    variable design
    set params [read_params [file join $root model fbar_params.spice]]

    puts "sweeping area and C1/C2 units, each with its feedback resistance"
    set best [sweep $params $design inf]
    puts "lowest current design for a worst-case gm1/gmcrit of [dict get $design gainTarget]"
    describe $params $design [dict get $best area] [dict get $best unitsOut] [dict get $best unitsIn] \
        [dict get $best rfb] [dict get $best current]
    puts "the same at the drawn core's current"
    describe $params $design [dict get $best area] [dict get $best unitsOut] [dict get $best unitsIn] \
        [dict get $best rfb] [dict get $design current]
    puts "drawn core"
    describe $params $design [dict get $params fbar_area] [dict get $design unitsOut] [dict get $design unitsIn] \
        [dict get $design rfb] [dict get $design current]

    variable alc
    set choice [alc_choice [fbar $params [dict get $params fbar_area]] $design $alc]
    puts "amplitude control on the drawn core"
    puts [format "  floor           %.2f of the full current, worst-case return ratio %.2f" \
        [dict get $choice floor] [dict get $choice ratio]]
    puts [format "  A_reg           %.2f V at xin, zero to peak, for a floor swing of %.3f V at ff_hot" \
        [dict get $choice amplitude] [dict get $alc floorSwingHot]]
}

# Run a deck from benches/ in the run folder and return its name = value lines
proc codesign::run_deck {deck folder} {
    set log [file join $folder [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log}]
    cd $here
    if {![file readable $log]} {
        error "ngspice wrote no log for $deck"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|ERROR|Warning from checkvalid).*$} $text line]} {
        error "ngspice reported an error on $deck: [string trim $line] (see $log)"
    }
    if {$status} {
        error "ngspice failed on $deck: see $log"
    }
    set values [dict create]
    set marker ""
    foreach line [split $text \n] {
        if {[regexp {^\s*showmod\s+(\S+)\s*$} $line -> marker]} {
            continue
        }
        if {$marker ne "" && [regexp {^\s*rsh\s+(\S+)\s*$} $line -> value]} {
            dict set values ${marker}_rsh $value
            set marker ""
            continue
        }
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

# Operating-point quantities read for each kind of element
namespace eval codesign {
    variable mosParameters {gm gds gmbs cgg cgd cgs cgb cdg cdd cds cdb csg csd css csb
        cbg cbd cbs cbb cgso cgdo cgbo capbd capbs vds id nrd nrs rbodymod rbpb rbpd rbps rbdb rbsb}
}

# Control lines that print an element's operating point under key
proc codesign::probe_lines {element path key} {
    variable mosParameters
    set name [dict get $element name]
    set model [expr {[dict exists $element model] ? [dict get $element model] : ""}]
    set lines {}
    switch -- [dict get $element kind] {
        mos {
            foreach parameter $mosParameters {
                lappend lines "let probe = @m.$path.$name.m$model\[$parameter\]" \
                    "echo \"${key}_$parameter = \$&probe\""
            }
            lappend lines "echo \"showmod $key\"" "showmod m.$path.$name.m$model : rsh"
        }
        res {
            set name $name[dict get $element inner]
            foreach part {rhead rbody} {
                lappend lines "let probe = @r.$path.$name.$part\[resistance\]" \
                    "echo \"${key}_$part = \$&probe\""
            }
            foreach end {xc0 xc1} {
                lappend lines "let probe = @c.$path.$name.$end.c0\[capacitance\]" \
                    "echo \"${key}_$end = \$&probe\""
            }
        }
        mim {
            lappend lines "let probe = @c.$path.$name.c1\[capacitance\]" \
                "echo \"${key}_c = \$&probe\""
        }
    }
    return $lines
}

# An element's operating point, gathered from the printed values
proc codesign::element_op {element key values} {
    variable mosParameters
    set op [dict create]
    switch -- [dict get $element kind] {
        mos {
            foreach parameter [concat $mosParameters rsh] {
                dict set op $parameter [fetch $values ${key}_$parameter]
            }
        }
        res {
            lassign [fetch $values [list ${key}_rhead ${key}_rbody ${key}_xc0 ${key}_xc1]] head body end0 end1
            dict set op r [expr {$head + $body}]
            dict set op c0 $end0
            dict set op c1 $end1
        }
        mim {
            dict set op c [fetch $values ${key}_c]
        }
        cap {
            dict set op c [dict get $element value]
        }
    }
    return $op
}

# Terminal admittances of one element at omega, on its own nodes in order
proc codesign::element_y {element op omega {gmScale 1.0}} {
    set nodes [dict get $element nodes]
    switch -- [dict get $element kind] {
        mos {
            set y [smallsignal::mosfet $op $omega $gmScale]
            set terminals {d g s b}
        }
        res {
            set y [smallsignal::matrix {r0 r1 b}]
            smallsignal::branch y r0 r1 [list [expr {1.0 / [dict get $op r]}] 0.0]
            smallsignal::branch y r0 b [list 0.0 [expr {$omega * [dict get $op c0]}]]
            smallsignal::branch y r1 b [list 0.0 [expr {$omega * [dict get $op c1]}]]
            set terminals {r0 r1 b}
        }
        mim - cap {
            set y [smallsignal::matrix {a b}]
            smallsignal::branch y a b [list 0.0 [expr {$omega * [dict get $op c]}]]
            set terminals {a b}
        }
    }
    return [list $terminals $nodes $y]
}

# Stamp an element onto network nodes; nets missing from the map are ground
proc codesign::stamp_element {matrixName element op omega map {gmScale 1.0}} {
    upvar 1 $matrixName matrix
    lassign [element_y $element $op $omega $gmScale] terminals nodes y
    foreach rowTerminal $terminals rowNet $nodes {
        set row [expr {[dict exists $map $rowNet] ? [dict get $map $rowNet] : ""}]
        foreach columnTerminal $terminals columnNet $nodes {
            set column [expr {[dict exists $map $columnNet] ? [dict get $map $columnNet] : ""}]
            smallsignal::stamp matrix $row $column [smallsignal::get $y $rowTerminal $columnTerminal]
        }
    }
}

# Two-port on xin and xout as a pi: shunts, the branch across and the
# transadmittance from xin to the current into xout
proc codesign::pi_model {matrix} {
    set y11 [smallsignal::get $matrix xin xin]
    set y12 [smallsignal::get $matrix xin xout]
    set y21 [smallsignal::get $matrix xout xin]
    set y22 [smallsignal::get $matrix xout xout]
    return [dict create in [smallsignal::add $y11 $y12] out [smallsignal::add $y22 $y12] \
        across [smallsignal::scale $y12 -1] forward [smallsignal::sub $y21 $y12]]
}

# Core network at omega, from the element values: M1's gate network, the
# mirror and everything else on xin and xout, each reduced to a pi on xin and
# xout. M1 enters without its gm, which comes back as an ideal gm from g1 to
# xout; h and k are that gm's transfer from xin and its feedback at xout.
proc codesign::core_network {roles ops omega} {
    set base [dict create g xin xin xin xout xout]
    set gate {}
    set mirror {}
    set rest {}
    dict for {role elements} $roles {
        foreach element $elements {
            set nets [dict get $element nodes]
            set entry [list $role $element]
            if {"g1" in $nets} {
                lappend gate $entry
            } elseif {"ib" in $nets} {
                lappend mirror $entry
            } elseif {"xin" in $nets || "xout" in $nets || "g" in $nets} {
                lappend rest $entry
            }
        }
    }

    # Gate network with M1 passive, then with a unit gm from g1 to xout
    set gateMatrix [smallsignal::matrix {xin xout g1}]
    foreach entry $gate {
        lassign $entry role element
        set scale [expr {$role eq "m1" ? 0.0 : 1.0}]
        stamp_element gateMatrix $element [dict get $ops [dict get $element name]] $omega \
            [dict merge $base {g1 g1}] $scale
    }
    set unitMatrix $gateMatrix
    smallsignal::transfer unitMatrix xout g1 {1.0 0.0}
    set gatePi [pi_model [smallsignal::reduce $gateMatrix g1]]
    set unitPi [pi_model [smallsignal::reduce $unitMatrix g1]]
    set transfer [smallsignal::sub [dict get $unitPi forward] [dict get $gatePi forward]]
    set feedback [smallsignal::sub [dict get $unitPi out] [dict get $gatePi out]]

    # Mirror with the M2 gate node
    set mirrorMatrix [smallsignal::matrix {xin xout ib}]
    foreach entry $mirror {
        lassign $entry role element
        stamp_element mirrorMatrix $element [dict get $ops [dict get $element name]] $omega \
            [dict merge $base {ib ib}]
    }
    set mirrorPi [pi_model [smallsignal::reduce $mirrorMatrix ib]]

    # Everything else on xin and xout
    set restMatrix [smallsignal::matrix {xin xout}]
    foreach entry $rest {
        lassign $entry role element
        stamp_element restMatrix $element [dict get $ops [dict get $element name]] $omega $base
    }
    set restPi [pi_model $restMatrix]

    # Terminal gm and output conductance of M1 and M2 at low frequency
    set low 1.0
    set gm1 0.0
    set gds1 0.0
    set gmOp 0.0
    foreach element [dict get $roles m1] {
        set op [dict get $ops [dict get $element name]]
        lassign [element_y $element $op $low] terminals nodes y
        set drain [lindex $terminals [lsearch -exact $nodes xout]]
        set gm1 [expr {$gm1 + [smallsignal::re [smallsignal::get $y $drain g]]}]
        set gds1 [expr {$gds1 + [smallsignal::re [smallsignal::get $y $drain $drain]]}]
        set gmOp [expr {$gmOp + [dict get $op gm]}]
    }
    set gds2 0.0
    foreach element [dict get $roles m2] {
        lassign [element_y $element [dict get $ops [dict get $element name]] $low] terminals nodes y
        set drain [lindex $terminals [lsearch -exact $nodes xout]]
        set gds2 [expr {$gds2 + [smallsignal::re [smallsignal::get $y $drain $drain]]}]
    }

    set in [smallsignal::add [smallsignal::add [dict get $gatePi in] [dict get $mirrorPi in]] [dict get $restPi in]]
    set out [smallsignal::add [smallsignal::add [dict get $gatePi out] [dict get $mirrorPi out]] [dict get $restPi out]]
    set across [smallsignal::add [smallsignal::add [dict get $gatePi across] [dict get $mirrorPi across]] \
        [dict get $restPi across]]
    set forward [smallsignal::add [smallsignal::add [dict get $gatePi forward] [dict get $mirrorPi forward]] \
        [dict get $restPi forward]]
    return [dict create omega $omega gm1 $gm1 gm1Op $gmOp gds1 $gds1 gds2 $gds2 \
        gateIn [smallsignal::re [dict get $gatePi in]] \
        gateAcross [smallsignal::re [dict get $gatePi across]] \
        gateOut [expr {[smallsignal::re [dict get $gatePi out]] - $gds1}] \
        mirror [expr {[smallsignal::re [dict get $mirrorPi out]] - $gds2}] \
        otherIn [expr {[smallsignal::re [dict get $mirrorPi in]] + [smallsignal::re [dict get $restPi in]]}] \
        otherOut [smallsignal::re [dict get $restPi out]] \
        feedback [expr {[smallsignal::re [dict get $restPi across]] + [smallsignal::re [dict get $mirrorPi across]]}] \
        h [smallsignal::re $transfer] hq [smallsignal::im $transfer] \
        k [smallsignal::re $feedback] kq [smallsignal::im $feedback] \
        t0 [smallsignal::re $forward] t0q [smallsignal::im $forward] \
        cIn [expr {[smallsignal::im $in] / $omega}] cOut [expr {[smallsignal::im $out] / $omega}] \
        cAcross [expr {[smallsignal::im $across] / $omega}]]
}

# Co-design equation for the core network at a gm from g1 to xout. The gate
# feedback is a local loop, so its quadrature part is capacitance at xout.
# The gate resistor delays the gm, and to second order in the admittances the
# quadrature gm lowers the loading by
# Im(Ym) (2 C1 C2 (G1 + G2 + Re Ym) / (C1 + C2) - G1 C2 - G2 C1) / (w C2^2),
# with G1 and G2 the conductances at xout and xin; (5.17) has no such term.
proc codesign::equation {network resonator load qcap gm} {
    dict with network {}
    set cpad [dict get $resonator cpad]
    set c2 [expr {$cpad + $cIn + [dict get $load c]}]
    set c1 [expr {$cpad + $cOut + $gm * $kq / $omega}]
    set xinTotal [expr {$gateIn + [dict get $load g] + $otherIn}]
    set xoutTotal [expr {$gds1 + $gds2 + $gateOut + $gm * $k + $mirror + $otherOut}]
    set inPhase [expr {$gm * $h + $t0}]
    set quadrature [expr {$gm * $hq + $t0q}]
    set phase [expr {$quadrature / ($omega * $c2 * $c2) * (2 * $c1 * $c2 * ($xinTotal + $xoutTotal + $inPhase) \
        / ($c1 + $c2) - $xoutTotal * $c2 - $xinTotal * $c1)}]
    set terms [dict create \
        gate_in [list xin $gateIn] load_in [list xin [dict get $load g]] other_in [list xin $otherIn] \
        gate_across [list across $gateAcross] \
        gate_out [list xout $gateOut] gate_feedback [list xout [expr {$gm * $k}]] \
        mirror [list xout $mirror] other_out [list xout $otherOut] gm_phase [list xout $phase]]
    set inputs [dict create fs [dict get $resonator fs] rx [dict get $resonator rx] \
        c0 [dict get $resonator c0] cx [dict get $resonator cx] lbond [dict get $resonator lbond] \
        c1 $c1 c2 $c2 cacross [expr {max(0.0, $cAcross)}] qcap $qcap rfb [expr {1.0 / $feedback}] \
        ro1 [expr {1.0 / $gds1}] ro2 [expr {1.0 / $gds2}] gin 0 gacross 0 gextra 0 rlead 0 terms $terms]
    set result [loading $inputs]
    dict set result gain [expr {$inPhase * $c1 / $c2 / [dict get $result gTotal]}]
    return $result
}

# Critical gm from g1 to xout: the gate feedback and the xout capacitance
# both follow the gm, so the equation is solved by iteration
proc codesign::critical_gm {network resonator load qcap} {
    set gm 0.0
    for {set step 0} {$step < 30} {incr step} {
        set result [equation $network $resonator $load $qcap $gm]
        set next [expr {([dict get $result gTotal] * [dict get $result c2] / [dict get $result c1] \
            - [dict get $network t0]) / [dict get $network h]}]
        if {$next <= 0} {
            error "no positive critical gm"
        }
        if {abs($next - $gm) < 1e-9 * $next} {
            return [list $next $result]
        }
        set gm $next
    }
    error "the critical gm does not converge"
}

# Plain (5.17): motional, capacitor Q, feedback, ro1 and ro2 only
proc codesign::plain_equation {network resonator load qcap} {
    dict with network {}
    set cpad [dict get $resonator cpad]
    set inputs [dict create fs [dict get $resonator fs] rx [dict get $resonator rx] \
        c0 [dict get $resonator c0] cx [dict get $resonator cx] lbond [dict get $resonator lbond] \
        c1 [expr {$cpad + $cOut}] c2 [expr {$cpad + $cIn + [dict get $load c]}] cacross [expr {max(0.0, $cAcross)}] \
        qcap $qcap rfb [expr {1.0 / $feedback}] ro1 [expr {1.0 / $gds1}] ro2 [expr {1.0 / $gds2}] \
        gin 0 gacross 0 gextra 0 rlead 0]
    return [loading $inputs]
}

# Instances of the loads deck that hang on xin, with their port maps
proc codesign::load_instances {deck cells} {
    set channel [open $deck]
    set text [string tolower [read $channel]]
    close $channel
    set instances {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string index [lindex $fields 0] 0] ne "x" || [string first = $line] >= 0} {
            continue
        }
        set cell [lindex $fields end]
        if {[dict exists $cells $cell] && "xin" in [lrange $fields 1 end-1]} {
            set map [dict create]
            foreach port [dict get $cells $cell ports] net [lrange $fields 1 end-1] {
                if {$port eq "" || $net eq ""} {
                    error "$deck: [lindex $fields 0] does not match the ports of $cell"
                }
                dict set map $port $net
            }
            lappend instances [list [lindex $fields 0] $cell $map]
        }
    }
    if {$instances eq ""} {
        error "$deck: no block on xin"
    }
    return $instances
}

# Admittance of the blocks on xin: each element on xin carries the current
# that its own admittances draw from the node voltages of the .ac run
proc codesign::load_admittance {loads values omega} {
    set total {0.0 0.0}
    foreach entry $loads {
        lassign $entry key element instance map
        lassign [element_y $element [element_op $element $key $values] $omega] terminals nodes y
        set voltages {}
        foreach net $nodes {
            lappend voltages [load_voltage $key $net $values]
        }
        foreach terminal $terminals net $nodes {
            if {[dict exists $map $net] && [dict get $map $net] eq "xin"} {
                foreach column $terminals voltage $voltages {
                    set total [smallsignal::add $total [smallsignal::mul [smallsignal::get $y $terminal $column] $voltage]]
                }
            }
        }
    }
    return $total
}

proc codesign::load_voltage {key net values} {
    set name [regsub -all {[^a-z0-9_]} "${key}_v_$net" _]
    return [fetch $values [list ${name}_re ${name}_im]]
}

# Simulate the core and compare the equation with it
proc codesign::check {} {
    global env
    variable root
    variable pi
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set folder [file normalize $env(SIGNOFF_DIR)]
    file mkdir $folder
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unknown"}]
    puts "codesign check at $corner"

    # Core devices by role, against the schematic's
    set core [netlist::cell $netlist pierce_core]
    set roles [netlist::core_roles $core]
    set schematic [file join $root build xschem pierce_core.spice]
    netlist::compare_sizes [netlist::role_sizes $roles] \
        [netlist::role_sizes [netlist::core_roles [netlist::cell $schematic pierce_core]]]
    puts "pierce_core: [llength [dict get $core elements]] elements, M1 in\
        [llength [dict get $roles m1]] and M2 in [llength [dict get $roles m2]] devices, sizes as in the schematic"

    # Corner, cells and resonator for every deck
    set params [read_params [file join $root model fbar_params.spice]]
    set resonator [fbar $params [dict get $params fbar_area]]
    set channel [open [file join $folder codesign_dut.spice] w]
    foreach path [list $header $netlist [file join $root model fbar_params.spice] \
            [file join $root model fbar.spice] [file join $root benches mixer_load.spice]] {
        puts $channel ".include $path"
    }
    close $channel

    # Operating point of every core element, and M1's summed gm
    set lines {}
    set keys [dict create]
    set index 0
    foreach element [dict get $core elements] {
        set key e[incr index]
        dict set keys [dict get $element name] $key
        lappend lines {*}[probe_lines $element xcore $key]
    }
    lappend lines "let gm1_total = 0"
    foreach element [dict get $roles m1] {
        lappend lines "let gm1_total = gm1_total + @m.xcore.[dict get $element name].m[dict get $element model]\[gm\]"
    }
    set channel [open [file join $folder codesign_probes.spice] w]
    puts $channel [join $lines \n]
    close $channel

    puts "simulating the operating point and the return ratio"
    set values [run_deck [file join $root benches codesign_loop.spice] $folder]
    lassign [fetch $values {vxin gm1_op gm1_terminal gain_0 f_zero added_1 gain_1 added_2 gain_2}] \
        vxin gm1Op gm1Terminal gain0 fZero added1 gain1 added2 gain2
    set ops [dict create]
    foreach element [dict get $core elements] {
        set name [dict get $element name]
        dict set ops $name [element_op $element [dict get $keys $name] $values]
    }

    # Blocks on xin, elements on their xin port
    set loadsDeck [file join $root benches codesign_loads.spice]
    set cells [dict create]
    foreach cell {lo_buffer peak_detector} {
        dict set cells $cell [netlist::cell $netlist $cell]
    }
    set loads {}
    set lines {}
    set index 0
    foreach instance [load_instances $loadsDeck $cells] {
        lassign $instance path cell map
        set ports [dict get $cells $cell ports]
        set inputs [lmap port $ports {expr {[dict get $map $port] eq "xin" ? $port : [continue]}}]
        foreach element [dict get $cells $cell elements] {
            set onInput 0
            foreach net [dict get $element nodes] {
                if {$net in $inputs} {
                    set onInput 1
                }
            }
            if {!$onInput} {
                continue
            }
            set key l[incr index]
            lappend loads [list $key $element $path $map]
            lappend lines {*}[probe_lines $element $path $key]
            foreach net [lsort -unique [dict get $element nodes]] {
                set node [expr {[dict exists $map $net] ? [dict get $map $net] : "$path.$net"}]
                set name [regsub -all {[^a-z0-9_]} "${key}_v_$net" _]
                if {$node in {0 gnd}} {
                    lappend lines "echo \"${name}_re = 0\"" "echo \"${name}_im = 0\""
                } else {
                    lappend lines "let probe = v($node)" \
                        "let part = real(probe)" "echo \"${name}_re = \$&part\"" \
                        "let part = imag(probe)" "echo \"${name}_im = \$&part\""
                }
            }
        }
    }
    set channel [open [file join $folder codesign_load_probes.spice] w]
    puts $channel [join $lines \n]
    close $channel

    # Equation without the loads gives the frequency for the loads' .ac
    set load [dict create g 0.0 c 0.0]
    set f [dict get $resonator fs]
    for {set step 0} {$step < 3} {incr step} {
        set network [core_network $roles $ops [expr {2 * $pi * $f}]]
        set f [dict get [lindex [critical_gm $network $resonator $load inf] 1] f]
    }
    puts "simulating the blocks on xin at [format %.5f [expr {$f / 1e9}]] GHz"
    set channel [open [file join $folder codesign_values.spice] w]
    puts $channel ".param codesign_vxin = $vxin"
    close $channel
    set channel [open [file join $folder codesign_frequency.spice] w]
    puts $channel "let fosc = $f"
    close $channel
    set loadValues [run_deck $loadsDeck $folder]
    set yLoad [load_admittance $loads $loadValues [expr {2 * $pi * $f}]]
    set load [dict create g [smallsignal::re $yLoad] c [expr {[smallsignal::im $yLoad] / (2 * $pi * $f)}]]
    lassign [fetch $loadValues {gload_direct cload_direct}] gLoadDirect cLoadDirect

    # Equation with every term at the critical gm, at its own frequency
    for {set step 0} {$step < 3} {incr step} {
        set network [core_network $roles $ops [expr {2 * $pi * $f}]]
        lassign [critical_gm $network $resonator $load inf] gmCritEquation atCritical
        set f [dict get $atCritical f]
    }
    set plain [plain_equation $network $resonator $load inf]
    set gainEquation [expr {[dict get $network gm1] / $gmCritEquation}]

    # Die network admittances, printed beside the terms
    puts "simulating the die network as a cross-check"
    set channel [open [file join $folder codesign_frequency.spice] w]
    puts $channel "let fosc = $f"
    close $channel
    set networkValues [run_deck [file join $root benches codesign_network.spice] $folder]

    # Simulated critical gm: M1's terminal gm plus the added gm at a gain of 1,
    # on the parabola through the three runs
    set added [interpolate_unity [list 0.0 $added1 $added2] [list $gain0 $gain1 $gain2]]
    set gmCritSim [expr {$gm1Terminal + $added}]

    # Report
    foreach {name value} [list \
            gm1_op_ms [expr {$gm1Op * 1e3}] gm1_terminal_ms [expr {$gm1Terminal * 1e3}] \
            gm1_elements_ms [expr {[dict get $network gm1] * 1e3}] \
            ro1_kohm [expr {1e-3 / [dict get $network gds1]}] ro2_kohm [expr {1e-3 / [dict get $network gds2]}] \
            rfb_kohm [expr {1e-3 / [dict get $network feedback]}] \
            c1_pf [expr {[dict get $atCritical c1] * 1e12}] c2_pf [expr {[dict get $atCritical c2] * 1e12}] \
            cacross_ff [expr {[dict get $network cAcross] * 1e15}] \
            gm_rf_ratio [dict get $network h] \
            g_motional_us [expr {[dict get $atCritical gMotional] * 1e6}] \
            g_feedback_us [expr {[dict get $atCritical gFeedback] * 1e6}] \
            g_ro1_us [expr {[dict get $atCritical gRo1] * 1e6}] g_ro2_us [expr {[dict get $atCritical gRo2] * 1e6}] \
            {*}[concat {*}[lmap {term value} [dict get $atCritical terms] {list g_${term}_us [expr {$value * 1e6}]}]] \
            g_total_us [expr {[dict get $atCritical gTotal] * 1e6}] rl_ohm [dict get $atCritical rl] \
            load_in_us [expr {[dict get $load g] * 1e6}] load_in_direct_us [expr {$gLoadDirect * 1e6}] \
            load_c_ff [expr {[dict get $load c] * 1e15}] load_c_direct_ff [expr {$cLoadDirect * 1e15}] \
            f_osc_ghz [expr {$f / 1e9}] f_zero_ghz [expr {$fZero / 1e9}] \
            net_gxin_us [expr {[dict get $networkValues net_gxin] * 1e6}] \
            net_gxout_us [expr {[dict get $networkValues net_gxout] * 1e6}] \
            net_gacross_us [expr {[dict get $networkValues net_gacross] * 1e6}] \
            net_gm_ms [expr {[dict get $networkValues net_gm] * 1e3}] \
            gmcrit_plain_ms [expr {[dict get $plain gmCrit] * 1e3}] \
            loop_gain_plain [expr {$gm1Terminal / [dict get $plain gmCrit]}] \
            gmcrit_equation_ms [expr {$gmCritEquation * 1e3}] gmcrit_sim_ms [expr {$gmCritSim * 1e3}] \
            loop_gain_equation $gainEquation loop_gain_sim $gain0] {
        puts [format "%s = %.5g" $name $value]
    }
    puts [format "gmcrit_error_pct = %.3f" [expr {abs($gmCritEquation - $gmCritSim) / $gmCritSim * 100}]]
    puts [format "loopgain_gm_error_pct = %.3f" [expr {abs($gain0 - $gainEquation) / $gain0 * 100}]]

    # Margin with an estimated MIM Q
    lassign [critical_gm $network $resonator $load 500] gmCritEstimated
    puts [format "loop_gain_qcap500 = %.4g" [expr {[dict get $network gm1] / $gmCritEstimated}]]

    # Element values for the design sweep
    set current 0.0
    foreach element [dict get $roles m1] {
        set current [expr {$current + abs([dict get $ops [dict get $element name] id])}]
    }
    set mim [dict create c1 0.0 c2 0.0]
    foreach role {c1 c2} {
        foreach element [dict get $roles $role] {
            dict set mim $role [expr {[dict get $mim $role] + [dict get $ops [dict get $element name] c]}]
        }
    }
    puts "element values for the design sweep"
    foreach {name value} [list current $current f $f \
            cInDevice [expr {[dict get $network cIn] - [dict get $mim c2]}] \
            cOutDevice [expr {[dict get $network cOut] - [dict get $mim c1]}] \
            mimOut [dict get $mim c1] mimIn [dict get $mim c2] gLoad [dict get $load g] cLoad [dict get $load c]] {
        puts [format "  %-12s %.5g" $name $value]
    }
    foreach name {gm1 gds1 gds2 mirror gateIn gateAcross gateOut h hq k kq t0 t0q cAcross feedback} {
        puts [format "  %-12s %.5g" $name [dict get $network $name]]
    }
}

# Where a parabola through three points reaches a gain of 1, found from the
# point nearest to it
proc codesign::interpolate_unity {xs ys} {
    lassign $xs x0 x1 x2
    lassign $ys y0 y1 y2
    if {$x0 == $x1 || $x1 == $x2 || $x0 == $x2} {
        error "the added gm runs are not distinct"
    }
    set best [lindex $xs 0]
    foreach x $xs y $ys {
        if {abs($y - 1) < abs([lindex $ys [lsearch -exact $xs $best]] - 1)} {
            set best $x
        }
    }
    set x $best
    for {set step 0} {$step < 50} {incr step} {
        set l0 [expr {($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2))}]
        set l1 [expr {($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2))}]
        set l2 [expr {($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
        set d0 [expr {(2 * $x - $x1 - $x2) / (($x0 - $x1) * ($x0 - $x2))}]
        set d1 [expr {(2 * $x - $x0 - $x2) / (($x1 - $x0) * ($x1 - $x2))}]
        set d2 [expr {(2 * $x - $x0 - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
        set value [expr {$y0 * $l0 + $y1 * $l1 + $y2 * $l2 - 1}]
        set slope [expr {$y0 * $d0 + $y1 * $d1 + $y2 * $d2}]
        if {$slope == 0} {
            error "the return ratio does not change with the added gm"
        }
        set next [expr {$x - $value / $slope}]
        if {abs($next - $x) < 1e-12} {
            return $next
        }
        set x $next
    }
    error "no gain of 1 on the parabola through the added gm runs"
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
