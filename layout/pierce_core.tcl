# pierce_core layout

# Device sizes in um. Widths are per finger, and M3 is one M2 finger.
set m1_w 4.5
set m1_l 0.25
set m1_nf 10
set m2_w 8.0
set m2_l 1.0
set m2_nf 30
set m3_nf 1
set rg_l 2.3
set cap_side 5.9
set cap_units 2
set cdec_side 16
set mfb {0.42 2.5}
set mfbp {0.84 0.5}
set mpu {1 0.15}
set minvp {1 0.15}
set minvn {0.5 0.15}
set mpd {0.42 0.15}

if {$cap_units % 2 != 0 || $cap_units < 2 || $m2_nf % 2 != 0} {
    error "pierce_core: cap_units must be even and at least 2, and m2_nf even"
}

drc off
snap internal
load pierce_core
units microns

# Geometry helpers
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# Via with its two metals, grown along its longer side (and all round on the upper
# metal above metal2) to meet the enclosure rules
proc via {type x0 y0 x1 y1} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $type]
    set e 0.06
    if {$x1 - $x0 > $y1 - $y0} {
        set gx $e
        set gy 0
    } else {
        set gx 0
        set gy $e
    }
    foreach metal $metals {
        set ax $gx
        set ay $gy
        if {$metal in {m3 m4 m5}} {
            set ax $e
            set ay $e
        }
        rect $metal [expr {$x0 - $ax}] [expr {$y0 - $ay}] [expr {$x1 + $ax}] [expr {$y1 + $ay}]
    }
    rect $type $x0 $y0 $x1 $y1
}

proc pin {net layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $net c $layer
    port make
}

proc place {inst device x y args} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::sky130_fd_pr__$device $inst {*}$args
    select cell $inst
    set bb [box values]
    select clear
    return $bb
}

# Place a transistor centred on height y, and return its centre, finger pitch and size
proc fet {inst device x y w l nf args} {
    lassign [place $inst $device $x 0 w $w l $l nf $nf guard 0 {*}$args] x0 y0 x1 y1
    set dy [expr {$y - ($y0 + $y1) / 2.0}]
    select cell $inst
    move n [grid $dy]um
    select clear
    return [dict create cx [expr {($x0 + $x1) / 2.0}] cy $y p [expr {$l + 0.29}] w $w l $l nf $nf]
}

proc sdx {d j} {
    expr {[dict get $d cx] + ($j - [dict get $d nf] / 2.0) * [dict get $d p]}
}

proc gx {d k} {
    expr {[dict get $d cx] + ($k + 0.5 - [dict get $d nf] / 2.0) * [dict get $d p]}
}

proc top {d} { expr {[dict get $d cy] + [dict get $d w] / 2.0} }
proc bot {d} { expr {[dict get $d cy] - [dict get $d w] / 2.0} }

# Half width of the metal over a gate contact
proc padx {d} {
    set l [dict get $d l]
    expr {$l > 0.33 ? $l / 2.0 - 0.02 : 0.145}
}

# Via from a source or drain strip to metal2, between y0 and y1
proc sdvia {d j y0 y1} {
    set x [sdx $d $j]
    via via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Gate tab on the top (side 1) or bottom (side -1) contact, out to metal2 at its end
proc gatetab {d k side {len 0.9}} {
    set x [gx $d $k]
    set h [padx $d]
    if {$side > 0} {
        set y0 [expr {[top $d] + 0.16}]
        set y1 [expr {[top $d] + $len}]
        rect m1 [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
        via via1 [expr {$x - 0.16}] [expr {$y1 - 0.32}] [expr {$x + 0.16}] $y1
        return [list $x [expr {$y1 - 0.32}] $y1]
    }
    set y0 [expr {[bot $d] - $len}]
    set y1 [expr {[bot $d] - 0.16}]
    rect m1 [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
    via via1 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] [expr {$y0 + 0.32}]
    return [list $x $y0 [expr {$y0 + 0.32}]]
}

# Tie a dummy gate to its outer strip j over the top contact
proc tiegate {d k j} {
    set g [gx $d $k]
    set s [sdx $d $j]
    set t [top $d]
    if {$s > $g} {
        rect m1 [expr {$g + [padx $d] - 0.18}] [expr {$t - 0.1}] [expr {$s + 0.115}] [expr {$t + 0.435}]
    } else {
        rect m1 [expr {$s - 0.115}] [expr {$t - 0.1}] [expr {$g - [padx $d] + 0.18}] [expr {$t + 0.435}]
    }
}

# Metal over an unused gate contact, for its minimum area
proc padfill {d k side} {
    set x [gx $d $k]
    set h [padx $d]
    if {$side > 0} {
        rect m1 [expr {$x - $h}] [expr {[top $d] + 0.16}] [expr {$x + $h}] [expr {[top $d] + 0.6}]
    } else {
        rect m1 [expr {$x - $h}] [expr {[bot $d] - 0.6}] [expr {$x + $h}] [expr {[bot $d] - 0.16}]
    }
}

# Stacked vias from metal2 up to metal5, 1.8 um square, centred at x y
proc stack {x y} {
    foreach layer {m2 m3 m4 m5} {
        rect $layer [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    }
    via via2 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    via via3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    via via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

# Single-finger transistor with vias on both strips
proc small {inst device x y size} {
    set d [fet $inst $device $x $y {*}$size 1]
    sdvia $d 0 [expr {$y - 0.16}] [expr {$y + 0.16}]
    sdvia $d 1 [expr {$y - 0.16}] [expr {$y + 0.16}]
    return $d
}

# Substrate (p) or n-well (n) tap ring on metal1 with its centre line on the box
proc ring {kind x0 y0 x1 y1} {
    if {$kind eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    foreach {a0 b0 a1 b1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect $diff [expr {$a0 - 0.205}] [expr {$b0 - 0.205}] [expr {$a1 + 0.205}] [expr {$b1 + 0.205}]
        rect li [expr {$a0 - 0.17}] [expr {$b0 - 0.17}] [expr {$a1 + 0.17}] [expr {$b1 + 0.17}]
        rect m1 [expr {$a0 - 0.17}] [expr {$b0 - 0.17}] [expr {$a1 + 0.17}] [expr {$b1 + 0.17}]
        if {$a0 == $a1} {
            rect $cont [expr {$a0 - 0.085}] [expr {$b0 + 0.3}] [expr {$a1 + 0.085}] [expr {$b1 - 0.3}]
            rect mcon [expr {$a0 - 0.085}] [expr {$b0 + 0.3}] [expr {$a1 + 0.085}] [expr {$b1 - 0.3}]
        } else {
            rect $cont [expr {$a0 + 0.3}] [expr {$b0 - 0.085}] [expr {$a1 - 0.3}] [expr {$b1 + 0.085}]
            rect mcon [expr {$a0 + 0.3}] [expr {$b0 - 0.085}] [expr {$a1 - 0.3}] [expr {$b1 + 0.085}]
        }
    }
}

# C1 and C2 array
puts "pierce_core: C1 and C2 array"

# One unit cell for every position. Columns go dummy, A B B A, dummy, with A on
# xout (C1) and B on xin (C2), so both have their centroid in the middle. Rows go
# dummy, cap_units / 2 active rows, a routing channel, dummy.
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cu_0_0 w $cap_side l $cap_side
set cap_cell [instance list celldef cu_0_0]
select cell cu_0_0
lassign [box values] ux0 uy0 uw uh
select clear
# Spread the columns to 62.7 um at least, the width that the transistor bands
# above the array need
set px [expr {max($uw + 0.34, (62.7 - $uw) / 5.0)}]
set py [expr {$uh + 0.5}]
set ncol 6
set nrow [expr {$cap_units / 2 + 2}]
set chan 4.3
set rowy {}
for {set row 0} {$row < $nrow - 1} {incr row} {
    lappend rowy [expr {$row * $py}]
}
lappend rowy [expr {($nrow - 2) * $py + $uh + $chan}]
set arr_w [expr {($ncol - 1) * $px + $uw}]
set arr_top [expr {[lindex $rowy end] + $uh}]

proc captype {col ncol row nrow} {
    if {$col == 0 || $col == $ncol - 1 || $row == 0 || $row == $nrow - 1} {
        return dummy
    }
    expr {(($col - 1) % 4 == 0 || ($col - 1) % 4 == 3) ? "A" : "B"}
}

for {set col 0} {$col < $ncol} {incr col} {
    for {set row 0} {$row < $nrow} {incr row} {
        set x [expr {$col * $px}]
        set y [lindex $rowy $row]
        if {$col > 0 || $row > 0} {
            box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
            getcell $cap_cell
            identify cu_${col}_${row}
        }
        # tie dummy top plates to their bottom plates
        if {[captype $col $ncol $row $nrow] eq "dummy"} {
            rect m4 [expr {$x + $cap_side - 0.5}] [expr {$y + 3}] [expr {$x + $uw - 0.1}] [expr {$y + 5}]
        }
    }
}

# Bottom plates: one metal3 sheet on vss, so that their capacitance to the substrate
# loads neither xin nor xout; narrow bridges cross the channel
set r1 [lindex $rowy end-1]
set yc [expr {$r1 + $uh}]
rect m3 0 0 $arr_w $yc
rect m3 0 [lindex $rowy end] $arr_w $arr_top
for {set col 0} {$col < $ncol - 1} {incr col} {
    set x [expr {$col * $px + $uw}]
    rect m3 $x $yc [expr {$x + 0.34}] [lindex $rowy end]
}

# Top plates: each active column joined on metal4, A columns up to the xout track,
# B columns up to vias onto the xin line in metal5
set xa_min 1e9
set xa_max -1e9
set xb_min 1e9
set xb_max -1e9
for {set col 1} {$col < $ncol - 1} {incr col} {
    set x [expr {$col * $px}]
    set x0 [expr {$x + 1.5}]
    set x1 [expr {$x + $cap_side - 1.1}]
    for {set row 1} {$row < $nrow - 2} {incr row} {
        rect m4 $x0 [expr {[lindex $rowy $row] + $cap_side - 0.5}] $x1 [expr {[lindex $rowy $row + 1] + 1}]
    }
    if {[captype $col $ncol 1 $nrow] eq "A"} {
        rect m4 $x0 [expr {$r1 + $cap_side - 0.5}] $x1 [expr {$yc + 3.9}]
        set xa_min [expr {min($xa_min, $x0)}]
        set xa_max [expr {max($xa_max, $x1)}]
    } else {
        rect m4 $x0 [expr {$r1 + $cap_side - 0.5}] $x1 [expr {$yc + 1.45}]
        set xm [expr {($x0 + $x1) / 2.0}]
        via via4 [expr {$xm - 0.6}] [expr {$yc + 0.2}] [expr {$xm + 0.6}] [expr {$yc + 1.4}]
        set xb_min [expr {min($xb_min, $xm - 0.8)}]
        set xb_max [expr {max($xb_max, $xm + 0.8)}]
    }
}

# xout track in metal4 along the channel, out to the left edge, and xin in metal5
# out to the right edge
set edge_l -2
set edge_r [expr {$arr_w + 3}]
rect m4 $edge_l [expr {$yc + 1.9}] $xa_max [expr {$yc + 3.9}]
pin xout m4 $edge_l [expr {$yc + 1.9}] [expr {$edge_l + 2}] [expr {$yc + 3.9}]
rect m5 $xb_min $yc $edge_r [expr {$yc + 1.6}]
pin xin m5 [expr {$edge_r - 2}] $yc $edge_r [expr {$yc + 1.6}]

# Risers in metal5 to the transistors: xout left of the B columns, xin right of them
set xout_x [expr {$xb_min - 3.0}]
set xin_x [expr {$xb_max + 6.0}]
via via4 [expr {$xout_x - 0.6}] [expr {$yc + 2.3}] [expr {$xout_x + 0.6}] [expr {$yc + 3.5}]

# NMOS band: M1, Rg, Mfb, Mpd and Minvn in one substrate ring
puts "pierce_core: NMOS band"
set band_l 0.5
set band_r [expr {$arr_w + 2}]
set nring_y0 [expr {$arr_top + 1.5}]
set nring_y1 [expr {$nring_y0 + max(10.5, $rg_l + 7.5)}]
set yn [expr {($nring_y0 + $nring_y1) / 2.0}]
ring p $band_l $nring_y0 $band_r $nring_y1

# Bottom plates of the array to the ring
rect m3 0 [expr {$arr_top - 0.6}] $arr_w [expr {$nring_y0 + 0.17}]
for {set x 2} {$x < $arr_w - 2} {set x [expr {$x + 6}]} {
    via via1 $x [expr {$nring_y0 - 0.16}] [expr {$x + 1.0}] [expr {$nring_y0 + 0.16}]
    via via2 $x [expr {$nring_y0 - 0.2}] [expr {$x + 1.0}] [expr {$nring_y0 + 0.2}]
}

# M1: fingers with the gate contacted at both ends, sources on even strips
# (min_allc keeps the generator from contacting alternate ends at this length)
set m1 [fet m1 nfet_01v8 [expr {$xout_x + 2.0}] $yn $m1_w $m1_l $m1_nf min_allc 0.2]
set last [sdx $m1 $m1_nf]
set bar0 [expr {[gx $m1 0] - 0.17}]
set bar1 [expr {$last + 0.73}]

# gate bars above and below the fingers, joined right of them
rect m1 $bar0 [expr {[top $m1] + 0.16}] $bar1 [expr {[top $m1] + 0.6}]
rect m1 $bar0 [expr {[bot $m1] - 0.6}] $bar1 [expr {[bot $m1] - 0.16}]
rect m1 [expr {$last + 0.33}] [expr {[bot $m1] - 0.6}] $bar1 [expr {[top $m1] + 0.6}]
box values [grid [expr {$last + 0.33}]]um [grid $yn]um [grid $bar1]um [grid [expr {$yn + 0.5}]]um
label g1 c m1

# drains to a bus above the centre line, sources to one below it and down to the ring
for {set j 0} {$j <= $m1_nf} {incr j} {
    if {$j % 2} {
        sdvia $m1 $j [expr {$yn + $m1_w / 4 - 0.3}] [expr {$yn + $m1_w / 4 + 0.3}]
    } else {
        sdvia $m1 $j [expr {$yn - $m1_w / 4 - 0.3}] [expr {$yn - $m1_w / 4 + 0.3}]
    }
}
set m1_x0 [expr {[sdx $m1 0] - 0.13}]
rect m2 [expr {$xout_x - 0.9}] [expr {$yn + $m1_w / 4 - 0.4}] [expr {[sdx $m1 [expr {$m1_nf - 1}]] + 0.13}] [expr {$yn + $m1_w / 4 + 0.4}]
rect m2 [expr {$m1_x0 - 1.5}] [expr {$yn - $m1_w / 4 - 0.4}] [expr {$last + 0.13}] [expr {$yn - $m1_w / 4 + 0.4}]
rect m2 [expr {$m1_x0 - 1.5}] [expr {$nring_y0 - 0.2}] $m1_x0 [expr {$yn - 0.2}]
via via1 [expr {$m1_x0 - 1.5}] [expr {$nring_y0 - 0.16}] $m1_x0 [expr {$nring_y0 + 0.16}]

# xout from the channel up to M1's drains
rect m5 [expr {$xout_x - 0.8}] [expr {$yc + 2.0}] [expr {$xout_x + 0.8}] [expr {$yn + 1.2}]
stack $xout_x [expr {$yn + 1.2}]

# Rg right of M1, with g1 at its top end and g at its bottom end
set rg_x [expr {$bar1 + 2.0}]
lassign [place rg res_high_po_5p73 $rg_x 0 l $rg_l guard 0] rx0 ry0 rx1 ry1
set dy [expr {$yn - ($ry0 + $ry1) / 2.0}]
select cell rg
move n [grid $dy]um
select clear
set rx [expr {($rx0 + $rx1) / 2.0}]
set rtop [expr {$yn + $rg_l / 2.0 + 0.6}]
set rbot [expr {$yn - $rg_l / 2.0 - 0.6}]

# g1 from the gate bars to Rg's top end, g from its bottom end to the right edge
rect m1 [expr {$last + 0.33}] [expr {$yn + 1.6}] [expr {$rx - 2}] [expr {$yn + 2.2}]
rect m1 [expr {$rx - 2.5}] [expr {$yn + 1.6}] [expr {$rx - 1.5}] $rtop
via via1 [expr {$rx - 1}] [expr {$rbot - 1.2}] [expr {$rx + 1}] [expr {$rbot - 0.2}]
via via2 [expr {$rx - 1}] [expr {$rbot - 1.2}] [expr {$rx + 1}] [expr {$rbot - 0.2}]
set g_y [expr {$nring_y0 + 0.8}]
rect m3 [expr {$rx - 1.06}] $g_y [expr {$rx + 1.06}] [expr {$rbot - 0.2}]
rect m3 $rx $g_y $edge_r [expr {$g_y + 0.8}]
pin g m3 [expr {$edge_r - 1}] $g_y $edge_r [expr {$g_y + 0.8}]

# Mfb between Rg and the xin riser, drain up to the M2 row, gate to vdd
set xin_y [expr {$yn + 1.5}]
stack $xin_x $xin_y
set mfb_d [small mfb nfet_01v8_lvt [expr {$xin_x - 3.9}] $xin_y $mfb]
rect m2 [sdx $mfb_d 1] [expr {$xin_y - 0.2}] $xin_x [expr {$xin_y + 0.2}]
set mfb_xout [sdx $mfb_d 0]
via via2 [expr {$mfb_xout - 0.2}] [expr {$xin_y - 0.2}] [expr {$mfb_xout + 0.2}] [expr {$xin_y + 0.2}]
lassign [gatetab $mfb_d 0 1] mfb_gx
padfill $mfb_d 0 -1

# Mpd right of the xin riser, Minvn further right under the enable PMOS
set mpd_y [expr {$yn - 1.8}]
set mpd_d [small mpd nfet_01v8 [expr {$xin_x + 2.5}] $mpd_y $mpd]
rect m2 [expr {$xin_x - 0.6}] [expr {$mpd_y - 0.2}] [sdx $mpd_d 0] [expr {$mpd_y + 0.2}]
rect m2 [expr {$xin_x - 0.6}] [expr {$mpd_y - 0.2}] [expr {$xin_x + 0.2}] $xin_y
set mpd_s [sdx $mpd_d 1]
rect m2 [expr {$mpd_s - 0.13}] [expr {$nring_y0 - 0.16}] [expr {$mpd_s + 0.13}] $mpd_y
via via1 [expr {$mpd_s - 0.13}] [expr {$nring_y0 - 0.16}] [expr {$mpd_s + 0.13}] [expr {$nring_y0 + 0.16}]
lassign [gatetab $mpd_d 0 1] mpd_gx mpd_gy0 mpd_gy1
padfill $mpd_d 0 -1

# M2 row: two halves of M2 round M3, dummies at both ends and beside M3
puts "pierce_core: M2 and M3 row"
set pwell_y0 [expr {$nring_y1 + 0.8}]
set pring_y0 [expr {$pwell_y0 + 0.6}]
set yp [expr {$pring_y0 + 2.8 + $m2_w / 2.0 + 0.45}]
set pring_y1 [expr {$yp + $m2_w / 2.0 + 2.0}]
set pwell_y1 [expr {$pring_y1 + 0.6}]
rect nwell [expr {$band_l - 0.6}] $pwell_y0 [expr {$band_r + 0.6}] $pwell_y1
ring n $band_l $pring_y0 $band_r $pring_y1
set half [expr {$m2_nf / 2}]
set p2 [expr {$m2_l + 0.29}]
set span [expr {(2 * ($half + 1) + $m3_nf + 2) * $p2 + 3 * 0.29 + 0.8}]
set x [expr {$arr_w / 2.0 - $span / 2.0 - 0.18}]

# strip and gate nets of the outer half; the other half is its mirror image
set lstrips [list vdd]
set lgates [list vdd]
for {set j 1} {$j <= $half + 1} {incr j} {
    lappend lstrips [expr {$j % 2 ? "vdd" : "xout"}]
    if {$j <= $half} {
        lappend lgates ib
    }
}
set cstrips [list ib ib]
set cgates [list ib]
for {set j 1} {$j <= $m3_nf} {incr j} {
    lappend cgates ib
    lappend cstrips [expr {$j % 2 ? "vdd" : "ib"}]
}
lappend cgates [lindex $cstrips end]
lappend cstrips [lindex $cstrips end]
set islands [list L $lstrips $lgates C $cstrips $cgates R [lreverse $lstrips] [lreverse $lgates]]

set pfets {}
foreach {name strips gates} $islands {
    set nf [llength $gates]
    set d [fet row$name pfet_01v8 $x $yp $m2_w $m2_l $nf]
    dict set d strips $strips
    dict set d gates $gates
    lappend pfets $d
    set x [expr {[sdx $d $nf] + 0.145 + 0.4 - 0.18}]
}
lassign $pfets rowl rowc rowr
set t [top $rowl]
set b [bot $rowl]

# strips to the buses: vdd below the centre line, xout and ib above it
foreach d $pfets {
    set j 0
    foreach net [dict get $d strips] {
        if {$net eq "vdd"} {
            sdvia $d $j [expr {$b + 0.35}] [expr {$yp - 0.45}]
        } else {
            sdvia $d $j [expr {$yp + 0.45}] [expr {$t - 0.35}]
        }
        incr j
    }
    set k 0
    foreach net [dict get $d gates] {
        if {$net eq "ib"} {
            gatetab $d $k 1 0.95
        } elseif {$k == 0} {
            tiegate $d $k 0
        } else {
            tiegate $d $k [expr {$k + 1}]
        }
        incr k
    }
}

# gate line, vdd bus, xout bus in two halves joined over M3, ib strips to the gate line
set row_x1 [expr {[sdx $rowr [dict get $rowr nf]] + 0.2}]
set gl0 [expr {$t + 0.58}]
set gl1 [expr {$t + 1.0}]
set gl_x0 [expr {[gx $rowl 1] - 0.3}]
rect m2 [expr {$band_l - 0.3}] [expr {$b + 0.25}] $row_x1 [expr {$yp - 0.35}]
via via1 [expr {$band_l - 0.16}] [expr {$b + 0.4}] [expr {$band_l + 0.16}] [expr {$yp - 0.5}]
set xl0 [expr {[sdx $rowl 2] - 0.2}]
set xl1 [expr {[sdx $rowl [dict get $rowl nf]] + 0.2}]
set xr0 [expr {[sdx $rowr 0] - 0.2}]
rect m2 [expr {min($xl0, $xout_x - 0.9)}] [expr {$yp + 0.35}] $xl1 [expr {$t - 0.25}]
rect m2 $xr0 [expr {$yp + 0.35}] [expr {$row_x1 + 2.5}] [expr {$t - 0.25}]
via via2 [expr {$xl1 - 0.6}] [expr {$yp + 1.2}] $xl1 [expr {$yp + 2.8}]
via via2 $xr0 [expr {$yp + 1.2}] [expr {$xr0 + 0.6}] [expr {$yp + 2.8}]
rect m3 [expr {$xl1 - 0.6}] [expr {$yp + 1.2}] [expr {$xr0 + 0.6}] [expr {$yp + 2.8}]
rect m2 [expr {[sdx $rowc 0] - 0.2}] [expr {$yp + 0.35}] [expr {[sdx $rowc 1] + 0.2}] $gl1
stack $xout_x [expr {$yp + 2.0}]
rect m5 [expr {$xout_x - 0.8}] [expr {$yn + 1.2}] [expr {$xout_x + 0.8}] [expr {$yp + 2.0}]

# Mfb's drain up to the xout bus
rect m3 [expr {$mfb_xout - 0.2}] $xin_y [expr {$mfb_xout + 0.2}] [expr {$yp + 1.5}]
via via2 [expr {$mfb_xout - 0.2}] [expr {$yp + 1.1}] [expr {$mfb_xout + 0.2}] [expr {$yp + 1.5}]

# Mfb's gate to vdd on the n-well ring
rect m2 [expr {$mfb_gx - 0.16}] [expr {$xin_y + 0.5}] [expr {$mfb_gx + 0.16}] $pring_y0
via via1 [expr {$mfb_gx - 0.16}] [expr {$pring_y0 - 0.16}] [expr {$mfb_gx + 0.16}] [expr {$pring_y0 + 0.16}]

# xin up to the space under the M2 row
set xin_py [expr {$pring_y0 + 1.35}]
stack $xin_x $xin_py
rect m5 [expr {$xin_x - 0.8}] [expr {$yc + 0.5}] [expr {$xin_x + 0.8}] $xin_py

# Mfbp right of the row: source up to the xout bus, drain down to xin, gate to vss
set ysmall [expr {$yp - 2.0}]
set mfbp_d [small mfbp pfet_01v8 [expr {$row_x1 + 1.0}] $ysmall $mfbp]
set s [sdx $mfbp_d 0]
rect m2 [expr {$s - 0.16}] $ysmall [expr {$s + 0.16}] [expr {$yp + 0.5}]
set s [sdx $mfbp_d 1]
set xin_end [expr {$s + 0.8}]
rect m2 [expr {$s - 0.16}] [expr {$ysmall - 0.16}] $xin_end [expr {$ysmall + 0.16}]
rect m2 [expr {$xin_end - 0.35}] [expr {$xin_py - 0.2}] $xin_end [expr {$ysmall + 0.16}]
via via2 [expr {$xin_end - 0.35}] [expr {$xin_py - 0.2}] $xin_end [expr {$xin_py + 0.2}]
rect m3 $xin_x [expr {$xin_py - 0.2}] $xin_end [expr {$xin_py + 0.2}]
lassign [gatetab $mfbp_d 0 -1] gxp gy0 gy1
rect m2 [expr {$gxp - 0.16}] [expr {$nring_y1 - 0.16}] [expr {$gxp + 0.16}] $gy1
via via1 [expr {$gxp - 0.16}] [expr {$nring_y1 - 0.16}] [expr {$gxp + 0.16}] [expr {$nring_y1 + 0.16}]
padfill $mfbp_d 0 1

# Enable inverter and pull-up beside Mfbp, Minvn under them
puts "pierce_core: enable devices"
set mpu_d [small mpu pfet_01v8 [expr {$xin_end + 1.0}] $ysmall $mpu]
set minvp_d [small minvp pfet_01v8 [expr {[sdx $mpu_d 1] + 0.8}] $ysmall $minvp]
set s [sdx $mpu_d 0]
rect m2 [expr {$s - 0.16}] $ysmall [expr {$s + 0.16}] $gl1
rect m2 $gl_x0 $gl0 [expr {$s + 0.16}] $gl1
set vx0 [expr {[sdx $mpu_d 1] - 0.1}]
set vx1 [expr {[sdx $minvp_d 0] + 0.1}]
rect m1 $vx0 [expr {$ysmall - 0.15}] $vx1 [expr {$ysmall + 0.15}]
set vxm [expr {($vx0 + $vx1) / 2.0}]
rect m1 [expr {$vxm - 0.15}] $ysmall [expr {$vxm + 0.15}] $pring_y1
lassign [gatetab $mpu_d 0 -1] gx_pu gy0 gy1
lassign [gatetab $minvp_d 0 -1] gx_ip
padfill $mpu_d 0 1
padfill $minvp_d 0 1
set en_y0 $gy0
rect m2 [expr {$gx_pu - 0.22}] [expr {$en_y0 - 0.06}] $edge_r [expr {$en_y0 + 0.38}]
pin en m2 [expr {$edge_r - 1}] $en_y0 $edge_r [expr {$en_y0 + 0.32}]

# enb from Minvp down to Minvn and across to Mpd's gate
set enb_x [sdx $minvp_d 1]
set minvn_d [small minvn nfet_01v8 [expr {$enb_x - 0.145}] $mpd_y $minvn]
via via2 [expr {$enb_x - 0.16}] [expr {$ysmall - 0.2}] [expr {$enb_x + 0.16}] [expr {$ysmall + 0.2}]
via via2 [expr {$enb_x - 0.16}] [expr {$mpd_y - 0.2}] [expr {$enb_x + 0.16}] [expr {$mpd_y + 0.2}]
rect m3 [expr {$enb_x - 0.2}] $mpd_y [expr {$enb_x + 0.2}] $ysmall
set enb_y [expr {($mpd_gy0 + $mpd_gy1) / 2.0}]
via via2 [expr {$mpd_gx - 0.16}] [expr {$enb_y - 0.2}] [expr {$mpd_gx + 0.16}] [expr {$enb_y + 0.2}]
rect m3 [expr {$mpd_gx - 0.2}] [expr {$enb_y - 0.2}] [expr {$enb_x + 0.2}] [expr {$enb_y + 0.2}]
rect m3 [expr {$enb_x - 0.2}] $mpd_y [expr {$enb_x + 0.2}] [expr {$enb_y + 0.2}]
set s [sdx $minvn_d 1]
rect m2 [expr {$s - 0.13}] [expr {$nring_y0 - 0.16}] [expr {$s + 0.13}] $mpd_y
via via1 [expr {$s - 0.13}] [expr {$nring_y0 - 0.16}] [expr {$s + 0.13}] [expr {$nring_y0 + 0.16}]
lassign [gatetab $minvn_d 0 1] gx_in gy0 gy1
padfill $minvn_d 0 -1
rect m2 [expr {$gx_in - 0.16}] $gy0 [expr {$gx_in + 0.16}] [expr {$en_y0 + 0.32}]

# Cdec above the row: two units with their bottom-plate contacts outside, top
# plates joined in the middle on vdd, bottom plates on ib
puts "pierce_core: Cdec"
set cy0 [expr {$pwell_y1 + 1.5}]
set xmid [expr {$arr_w / 2.0}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cdec_0 w $cdec_side l $cdec_side
set cdec_cell [instance list celldef cdec_0]
select cell cdec_0
lassign [box values] dx0 dy0 dw dh
move to [grid [expr {$xmid - 0.3 - $dw}]]um [grid $cy0]um
sideways
select clear
box values [grid [expr {$xmid + 0.3}]]um [grid $cy0]um [grid [expr {$xmid + 0.3}]]um [grid $cy0]um
getcell $cdec_cell
identify cdec_1
select clear
rect m3 [expr {$xmid - 0.4}] $cy0 [expr {$xmid + 0.4}] [expr {$cy0 + $dh}]
set cdec_top [expr {$cy0 + $dh}]
rect m4 [expr {$xmid - 0.2 - 0.6}] [expr {$cy0 + 2}] [expr {$xmid + 0.2 + 0.6}] [expr {$cdec_top - 2}]
rect m4 [expr {$xmid - 0.8}] [expr {$pring_y1 - 0.6}] [expr {$xmid + 0.8}] [expr {$cdec_top + 1.5}]
pin vdd m4 [expr {$xmid - 0.8}] [expr {$cdec_top + 0.5}] [expr {$xmid + 0.8}] [expr {$cdec_top + 1.5}]
via via3 [expr {$xmid - 0.5}] [expr {$pring_y1 - 0.5}] [expr {$xmid + 0.5}] [expr {$pring_y1 + 0.5}]
via via2 [expr {$xmid - 0.5}] [expr {$pring_y1 - 0.5}] [expr {$xmid + 0.5}] [expr {$pring_y1 + 0.5}]
via via1 [expr {$xmid - 0.5}] [expr {$pring_y1 - 0.16}] [expr {$xmid + 0.5}] [expr {$pring_y1 + 0.16}]

# ib from the Cdec plates to the gate line and out at the top
set ibx [expr {$xmid - 6}]
rect m3 [expr {$ibx - 0.5}] $gl0 [expr {$ibx + 0.5}] [expr {$cy0 + 1}]
via via2 [expr {$ibx - 0.5}] $gl0 [expr {$ibx + 0.5}] $gl1
rect m3 [expr {$ibx - 0.5}] [expr {$cdec_top - 1}] [expr {$ibx + 0.5}] [expr {$cdec_top + 1.5}]
pin ib m3 [expr {$ibx - 0.5}] [expr {$cdec_top + 0.5}] [expr {$ibx + 0.5}] [expr {$cdec_top + 1.5}]

# vss out at the left edge
rect m2 $edge_l [expr {$yn - 0.5}] [expr {$band_l + 0.16}] [expr {$yn + 0.5}]
via via1 [expr {$band_l - 0.16}] [expr {$yn - 0.5}] [expr {$band_l + 0.16}] [expr {$yn + 0.5}]
pin vss m2 $edge_l [expr {$yn - 0.5}] [expr {$edge_l + 1}] [expr {$yn + 0.5}]

puts "pierce_core: layout drawn"

# Save the cells and the GDS in the working folder
select top cell
writeall force
gds write pierce_core
puts "pierce_core: wrote pierce_core.gds"
quit -noprompt
