# Known-answer tests of the co-design equations

source [file join [file dirname [info script]] .. model codesign.tcl]

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name"
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

# Plan figures: area 0.5 of a 1 ohm, 1 pF, Q 2000 resonator at 1.9 GHz, no bond wire
set params [dict create fbar_fs 1.9e9 fbar_rx_ref 1 fbar_c0_ref 1e-12 fbar_q 2000 \
    fbar_area 0.5 fbar_lbond 0 fbar_cpad 150e-15]
set resonator [codesign::fbar $params 0.5]
set paper [dict create fs 1.9e9 rx [dict get $resonator rx] c0 [dict get $resonator c0] \
    cx [dict get $resonator cx] lbond 0 c1 0.8e-12 c2 0.8e-12 cacross 0 qcap 500 \
    rfb 200e3 ro1 3e3 ro2 30e3 gin 0 gacross 0 gextra 0 rlead 0]

puts "resonator scaling"
check "Rx is 2 ohm at area 0.5" {[near [dict get $resonator rx] 2.0 1e-9]}
check "C0 is 0.5 pF at area 0.5" {[near [dict get $resonator c0] 0.5e-12 1e-9]}
check "Cx is 20.9 fF at area 0.5" {[near [dict get $resonator cx] 20.94e-15 2e-3]}

puts "plan figures"
set load [codesign::loading $paper]
check "f_osc is 1.922 GHz" {[near [dict get $load f] 1.9221e9 1e-4]}
check "f_osc lies above fs" {[dict get $load f] > 1.9e9}
check "RL is about 720 ohm" {[near [dict get $load rl] 720 0.03]}
check "RL is 705 ohm at f_osc" {[near [dict get $load rl] 705.0 0.005]}
check "critical gm is about 1.4 mS" {[near [dict get $load gmCrit] 1.4e-3 0.03]}
check "loop gain of 3 needs about 4.2 mS" {[near [expr {3 * [dict get $load gmCrit]}] 4.2e-3 0.03]}
check "pulling is about 13 ppm/fF" {[near [codesign::pulling $load [dict get $resonator cx]] 13.0 0.03]}
check "growth tau is about 110 ns at a gain of 3" \
    {[near [codesign::growth_tau $load 2000 3.0] 110e-9 0.03]}
check "motional term is 0.945 mS" {[near [dict get $load gMotional] 0.945e-3 0.01]}
check "swing of 0.5 mA is 0.35 V" {[near [codesign::swing $load 0.5e-3] 0.3525 0.01]}

puts "squares and signs"
set twice [codesign::loading [dict replace $paper rx 4.0]]
check "motional term doubles with Rx" {[near [dict get $twice gMotional] [expr {2 * [dict get $load gMotional]}] 1e-9]}
set ideal [codesign::loading [dict replace $paper qcap inf]]
check "ideal MIM has no capacitor-Q term" {[dict get $ideal gCap] == 0}
check "ideal MIM raises RL" {[dict get $ideal rl] > [dict get $load rl]}
set bond [codesign::loading [dict replace $paper lbond 0.8e-9]]
check "bond wires raise C_T" {[dict get $bond ct] > [dict get $load ct]}
check "bond wires lower f_osc" {[dict get $bond f] < [dict get $load f]}
set input [codesign::loading [dict replace $paper gin 100e-6]]
check "xin conductance reflects by (C1/C2)^2" \
    {[near [dict get $input gInput] 100e-6 1e-9]}

puts "unequal C1 and C2, both orders"
set larger [codesign::loading [dict replace $paper c1 1.2e-12 c2 0.8e-12]]
set smaller [codesign::loading [dict replace $paper c1 0.8e-12 c2 1.2e-12]]
check "feedback term follows ((C1+C2)/C2)^2" \
    {[near [dict get $larger gFeedback] [expr {6.25 / 200e3}] 1e-9]}
check "feedback term with C1 < C2" \
    {[near [dict get $smaller gFeedback] [expr {pow(2.0 / 1.2, 2) / 200e3}] 1e-9]}
check "xin term scales by (C1/C2)^2 in both orders" \
    {[near [dict get [codesign::loading [dict replace $paper c1 1.2e-12 c2 0.8e-12 gin 1e-4]] gInput] 2.25e-4 1e-9]}
check "critical gm is lower with C1 = C2 than with C1 < C2" \
    {[dict get $load gmCrit] < [dict get $smaller gmCrit]}
check "swing takes the smaller node" \
    {[near [codesign::swing $smaller 1e-3] [expr {[dict get $smaller rl] * 1e-3 * 0.8 / 1.2}] 1e-9]}

puts "garbled and missing inputs"
check "missing C2 fails" {[fails {codesign::loading [dict remove $paper c2]}]}
check "garbled Rx fails" {[fails {codesign::loading [dict replace $paper rx 2ohm]}]}
check "negative C1 fails" {[fails {codesign::loading [dict replace $paper c1 -0.8e-12]}]}
check "zero ro1 fails" {[fails {codesign::loading [dict replace $paper ro1 0]}]}
check "growth with gain under 1 fails" {[fails {codesign::growth_tau $load 2000 0.9}]}
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] codesign_test_[pid]]
file mkdir $folder
set channel [open [file join $folder garbled.spice] w]
puts $channel ".param fbar_fs = 1.9e9\n.param fbar_rx_ref = 1\n.param fbar_c0_ref = 1x\n.param fbar_q = 2000"
close $channel
check "parameter file without a numeric C0 fails" \
    {[fails {codesign::read_params [file join $folder garbled.spice]}]}
check "missing parameter file fails" \
    {[fails {codesign::read_params [file join $folder none.spice]}]}
file delete -force $folder


puts "SPICE numbers"
check "3.4f is 3.4e-15" {[near [netlist::number 3.4f] 3.4e-15 1e-12]}
check "1meg is 1e6" {[near [netlist::number 1meg] 1e6 1e-12]}
check "45 is 45" {[near [netlist::number 45] 45.0 1e-12]}
check "4.5x fails" {[fails {netlist::number 4.5x}]}
check "an empty value fails" {[fails {netlist::number ""}]}

puts "pierce_core in schematic form and as a finger-split extraction"
set cases [file join [file dirname [info script]] cases]
set reference [netlist::cell [file join $cases pierce_core_reference.spice] pierce_core]
set referenceRoles [netlist::core_roles $reference]
set referenceSizes [netlist::role_sizes $referenceRoles]
set fingers [netlist::cell [file join $cases pierce_core_fingers.spice] pierce_core]
set roles [netlist::core_roles $fingers]
set sizes [netlist::role_sizes $roles]
check "schematic M1 is one device of 45 um" \
    {[llength [dict get $referenceRoles m1]] == 1 && [near [dict get $referenceSizes "m1 sky130_fd_pr__nfet_01v8 width"] 45.0 1e-9]}
check "extraction has M1 in 10 fingers" {[llength [dict get $roles m1]] == 10}
check "extraction has M2 in 30 fingers" {[llength [dict get $roles m2]] == 30}
check "M3, Rg, C1, C2 and Cdec are found" \
    {[llength [dict get $roles m3]] == 1 && [llength [dict get $roles rg]] == 1 && [llength [dict get $roles c1]] == 2
     && [llength [dict get $roles c2]] == 2 && [llength [dict get $roles cdec]] == 2}
check "both feedback devices are found, source and drain swapped" {[llength [dict get $roles feedback]] == 2}
set drains [lmap element [dict get $roles m1] {lindex [dict get $element nodes] 0}]
check "M1 fingers come in both source-drain orders" {"xout" in $drains && "vss" in $drains}
check "M1 fingers sum to 45 um" {[near [dict get $sizes "m1 sky130_fd_pr__nfet_01v8 width"] 45.0 1e-9]}
check "M2 fingers sum to 240 um" {[near [dict get $sizes "m2 sky130_fd_pr__pfet_01v8 width"] 240.0 1e-9]}
check "C1 units sum to the schematic's area" \
    {[near [dict get $sizes "c1 sky130_fd_pr__cap_mim_m3_1 area"] [dict get $referenceSizes "c1 sky130_fd_pr__cap_mim_m3_1 area"] 1e-9]}
check "parasitic capacitors are read as others" \
    {[llength [lmap element [dict get $roles other] {expr {[dict get $element kind] eq "cap" ? 1 : [continue]}}]] == 4}
check "Rg takes its 5.73 um width from its model name" \
    {[near [dict get $sizes "rg sky130_fd_pr__res_high_po_5p73 width"] 5.73 1e-9]}
check "Rg is reached through the kit's inner instance x0" \
    {[dict get [lindex [dict get $roles rg] 0] inner] eq ".x0"}
check "the extraction matches the schematic" {![fails {netlist::compare_sizes $sizes $referenceSizes}]}
check "the project's schematic netlist reads into every role" \
    {![fails {netlist::core_roles [netlist::cell [file join $cases .. .. build xschem pierce_core.spice] pierce_core]}]}

puts "garbled and mismatched cores"
check "a garbled finger width fails" \
    {[fails {netlist::cell [file join $cases pierce_core_garbled.spice] pierce_core}]}
set missing [dict replace $roles m1 [lrange [dict get $roles m1] 1 end]]
check "a missing M1 finger fails against the schematic" \
    {[fails {netlist::compare_sizes [netlist::role_sizes $missing] $referenceSizes}]}
set longer [lreplace [dict get $roles m1] 0 0 [dict replace [lindex [dict get $roles m1] 0] l 0.3]]
check "an M1 finger of another length fails" \
    {[fails {netlist::role_sizes [dict replace $roles m1 $longer]}]}
set swapped [dict replace $roles m2 [dict get $roles m3] m3 [dict get $roles m2]]
check "M2 and M3 swapped fails" \
    {[fails {netlist::compare_sizes [netlist::role_sizes $swapped] $referenceSizes}]}
check "a core without M1 fails" \
    {[fails {netlist::core_roles [dict replace $fingers elements \
        [lmap element [dict get $fingers elements] {expr {[dict get $element model] eq "sky130_fd_pr__nfet_01v8"
            && [lindex [dict get $element nodes] 1] eq "g1" ? [continue] : $element}}]]}]}
check "ports in another order fail" \
    {[fails {netlist::core_roles [dict replace $fingers ports {xin g xout ib en vdd vss}]}]}
check "a missing subcircuit fails" \
    {[fails {netlist::cell [file join $cases pierce_core_fingers.spice] lo_buffer}]}

# Operating points and .ac admittances of single devices at 1.92 GHz, typed in
# from ngspice runs of the tt corner (W 4.5 um L 0.25 um NMOS, and W 240 um
# L 1 um PMOS)
set nmos [dict create gm 0.000378042 gds 6.44684e-06 gmbs 8.69032e-05 cgg 5.74707e-15 cgd 3.65312e-17 \
    cgs -4.63908e-15 cgb -1.14453e-15 cdg -1.75927e-15 cdd -1.65639e-17 cds 2.25515e-15 cdb -4.79318e-16 \
    csg -2.63445e-15 csd -2.74683e-17 css 3.37937e-15 csb -7.17454e-16 cbg -1.35335e-15 cbd 7.50096e-18 \
    cbs -9.9545e-16 cbb 2.3413e-15 cgso 1.10841e-15 cgdo 1.10841e-15 cgbo 2.30242e-20 capbd 2.11171e-15 \
    capbs 3.00955e-15 vds 0.799312 nrd 0.0311111 nrs 0.0311111 rsh 463.3 \
    rbodymod 1 rbpb 50 rbpd 50 rbps 50 rbdb 50 rbsb 50]
set pmos [dict create gm 0.000804482 gds 1.63903e-06 gmbs 0.00021922 cgg 1.05908e-12 cgd -4.31587e-17 \
    cgs -8.92009e-13 cgb -1.67031e-13 cdg -3.27234e-13 cdd 1.04854e-16 cds 4.19678e-13 cdb -9.25492e-14 \
    csg -4.90409e-13 csd -1.54963e-17 css 6.29102e-13 csb -1.38678e-13 cbg -2.4144e-13 cbd -4.61991e-17 \
    cbs -1.56771e-13 cbb 3.98258e-13 cgso 1.77669e-14 cgdo 1.75589e-14 cgbo 0 capbd 5.46315e-14 \
    capbs 8.75111e-14 vds 0.999809 nrd 0.00120833 nrs 0.00120833 rsh 1534.12 \
    rbodymod 1 rbpb 50 rbpd 50 rbps 50 rbdb 50 rbsb 50]
set omega [expr {2 * acos(-1) * 1.92e9}]
proc yvalues {y drain gate omega} {
    return [list \
        [expr {[smallsignal::im [smallsignal::get $y $gate $gate]] / $omega}] \
        [smallsignal::re [smallsignal::get $y $drain $gate]] \
        [expr {[smallsignal::im [smallsignal::get $y $drain $gate]] / $omega}] \
        [smallsignal::re [smallsignal::get $y $drain $drain]] \
        [expr {[smallsignal::im [smallsignal::get $y $drain $drain]] / $omega}] \
        [expr {[smallsignal::im [smallsignal::get $y $gate $drain]] / $omega}]]
}
proc matches {values measured} {
    foreach value $values expected $measured {
        if {![near $value $expected 0.005]} {
            return 0
        }
    }
    return 1
}

puts "small-signal device model against ngspice .ac"
set nmosMeasured {7.93861e-15 0.000375427 -2.89459e-15 6.44633e-06 3.20525e-15 -1.07231e-15}
check "NMOS with its drain on the drain terminal" \
    {[matches [yvalues [smallsignal::mosfet $nmos $omega] d g $omega] $nmosMeasured]}
set reversed [dict replace $nmos vds -0.799312 capbd 3.00955e-15 capbs 2.11171e-15]
check "NMOS written source first reads the same" \
    {[matches [yvalues [smallsignal::mosfet $reversed $omega] s g $omega] $nmosMeasured]}
check "NMOS read with the wrong orientation does not match" \
    {![matches [yvalues [smallsignal::mosfet $reversed $omega] d g $omega] $nmosMeasured]}
check "PMOS with its body network" \
    {[matches [yvalues [smallsignal::mosfet $pmos $omega] d g $omega] \
        {1.09173e-12 0.000844253 -3.45047e-13 2.58391e-05 7.22611e-14 -1.77762e-14}]}
check "no gm leaves no forward conductance at low frequency" \
    {abs([smallsignal::re [smallsignal::get [smallsignal::mosfet $nmos 1.0 0.0] d g]]) < 1e-9}
check "a missing op value fails" {[fails {smallsignal::mosfet [dict remove $nmos cgg] $omega}]}
check "a garbled op value fails" {[fails {smallsignal::mosfet [dict replace $nmos gm 1x] $omega}]}
set divider [smallsignal::matrix {a m b}]
smallsignal::branch divider a m {1e-3 0.0}
smallsignal::branch divider m b {5e-4 0.0}
check "two resistors in series reduce to 3 kOhm" \
    {[near [smallsignal::re [smallsignal::get [smallsignal::reduce $divider m] a a]] [expr {1.0 / 3e3}] 1e-12]}
check "division by a zero admittance fails" {[fails {smallsignal::div {1.0 0.0} {0.0 0.0}}]}

puts "critical gm of the equation"
set network [dict create omega [expr {2 * acos(-1) * 1.922e9}] gm1 5e-3 gds1 [expr {1 / 3e3}] \
    gds2 [expr {1 / 30e3}] mirror 0.0 gateIn 0.0 gateAcross 0.0 gateOut 0.0 otherIn 0.0 otherOut 0.0 \
    feedback [expr {1 / 200e3}] h 1.0 hq 0.0 k 0.0 kq 0.0 t0 0.0 t0q 0.0 \
    cIn [expr {0.8e-12 - 150e-15}] cOut [expr {0.8e-12 - 150e-15}] cAcross 0.0]
set noLoad [dict create g 0.0 c 0.0]
set plain [codesign::loading [dict replace $paper qcap inf]]
set paperResonator [dict replace [codesign::fbar $params 0.5] lbond 0]
check "with no added terms the critical gm is that of (5.17)" \
    {[near [lindex [codesign::critical_gm $network $paperResonator $noLoad inf] 0] [dict get $plain gmCrit] 1e-6]}
set halfGain [dict replace $network h 0.5]
check "half the forward transfer doubles the critical gm" \
    {[near [lindex [codesign::critical_gm $halfGain $paperResonator $noLoad inf] 0] [expr {2 * [dict get $plain gmCrit]}] 1e-6]}
set lossy [dict replace $network gateIn 200e-6]
set lagging [dict replace $lossy hq -0.2]
set leading [dict replace $lossy hq 0.2]
set critical [lindex [codesign::critical_gm $lossy $paperResonator $noLoad inf] 0]
check "a lagging gm lowers the critical gm" \
    {[lindex [codesign::critical_gm $lagging $paperResonator $noLoad inf] 0] < $critical}
check "a leading gm raises the critical gm" \
    {[lindex [codesign::critical_gm $leading $paperResonator $noLoad inf] 0] > $critical}
check "gate feedback raises the critical gm" \
    {[lindex [codesign::critical_gm [dict replace $lossy k 0.01] $paperResonator $noLoad inf] 0] > $critical}
check "a term at an unknown place fails" \
    {[fails {codesign::loading [dict replace $paper terms {stray {drain 1e-6}}]}]}

puts "gain of 1 on the parabola through three runs"
proc parabola {x} {
    return [expr {1 + 2.0 * ($x - 1) + 0.5 * ($x - 1) * ($x - 1)}]
}
check "the parabola reaches 1 at 1" \
    {[near [codesign::interpolate_unity {0.0 0.5 1.2} [list [parabola 0.0] [parabola 0.5] [parabola 1.2]]] 1.0 1e-9]}
check "the same in the other order" \
    {[near [codesign::interpolate_unity {1.2 0.5 0.0} [list [parabola 1.2] [parabola 0.5] [parabola 0.0]]] 1.0 1e-9]}
check "repeated runs fail" {[fails {codesign::interpolate_unity {0.0 0.0 1.0} {0.5 0.5 1.5}}]}

puts "gm at a lower current, EKV interpolation"
# gm/I times n Ut of 0.5 puts the inversion coefficient at 2
check "a quarter of the current gives 0.366 of the gm" \
    {[near [codesign::gm_scale 0.5 1.0 0.25] [expr {0.25 * 4 / (1 + sqrt(3))}] 1e-9]}
check "the full current gives the full gm" {[near [codesign::gm_scale 0.5 1.0 1.0] 1.0 1e-12]}
check "gm falls less than the current" {[codesign::gm_scale 0.5 1.0 0.5] > 0.5}
check "gm/I past weak inversion fails" {[fails {codesign::gm_scale 40.0 0.0336 0.5}]}
check "a zero fraction fails" {[fails {codesign::gm_scale 0.5 1.0 0.0}]}

puts "floor and regulated amplitude of the drawn core"
set drawn [codesign::fbar $params [dict get $params fbar_area]]
set choice [codesign::alc_choice $drawn $codesign::design $codesign::alc]
set floor [dict get $choice floor]
check "the floor keeps the return ratio with its margin" \
    {[dict get $choice ratio] >= 1.5 * [dict get $codesign::alc floorMargin]}
check "one step lower does not" \
    {[codesign::floor_ratio $drawn $codesign::design $codesign::alc [expr {$floor - 0.01}]] < 1.5 * [dict get $codesign::alc floorMargin]}
check "A_reg at least its margin times the floor swing at ff_hot" \
    {[dict get $choice amplitude] >= [dict get $codesign::alc targetMargin] * [dict get $codesign::alc floorSwingHot]}
check "A_reg within 10 mV of it" \
    {[dict get $choice amplitude] < [dict get $codesign::alc targetMargin] * [dict get $codesign::alc floorSwingHot] + 0.01}
check "a return ratio out of reach fails" \
    {[fails {codesign::alc_choice $drawn $codesign::design [dict replace $codesign::alc floorRatio 50.0]}]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
