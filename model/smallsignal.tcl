# Small-signal network arithmetic

namespace eval smallsignal {}

# Complex numbers as {real imaginary}
proc smallsignal::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc smallsignal::sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc smallsignal::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc smallsignal::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        error "division by a zero admittance"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc smallsignal::scale {a factor} {
    return [list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]]
}

proc smallsignal::re {a} {
    return [lindex $a 0]
}

proc smallsignal::im {a} {
    return [lindex $a 1]
}

# Nodal admittance matrix: a dict with its node list and entries "row,column"
proc smallsignal::matrix {nodes} {
    return [dict create nodes $nodes]
}

proc smallsignal::get {matrix row column} {
    if {[dict exists $matrix $row,$column]} {
        return [dict get $matrix $row,$column]
    }
    return {0.0 0.0}
}

# Add y to entry row,column; entries at ground (an empty name) are dropped
proc smallsignal::stamp {matrixName row column y} {
    upvar 1 $matrixName matrix
    if {$row eq "" || $column eq ""} {
        return
    }
    dict set matrix $row,$column [add [get $matrix $row $column] $y]
}

# Two-terminal admittance between nodes a and b
proc smallsignal::branch {matrixName a b y} {
    upvar 1 $matrixName matrix
    stamp matrix $a $a $y
    stamp matrix $b $b $y
    stamp matrix $a $b [scale $y -1]
    stamp matrix $b $a [scale $y -1]
}

# Current into node "to" of gain times the voltage of node "from"
proc smallsignal::transfer {matrixName to from y} {
    upvar 1 $matrixName matrix
    stamp matrix $to $from $y
}

# Eliminate inner nodes (Kron reduction), keeping the others in order
proc smallsignal::reduce {matrix inner} {
    set nodes [dict get $matrix nodes]
    foreach node $inner {
        set pivot [get $matrix $node $node]
        set nodes [lsearch -all -inline -exact -not $nodes $node]
        set next [dict create nodes $nodes]
        foreach row $nodes {
            foreach column $nodes {
                set value [sub [get $matrix $row $column] \
                    [div [mul [get $matrix $row $node] [get $matrix $node $column]] $pivot]]
                dict set next $row,$column $value
            }
        }
        set matrix $next
    }
    return $matrix
}

# Terminal admittances of a MOSFET from its operating point, as a matrix on
# its own terminals d g s b. The op values come from BSIM4 in ngspice: the
# intrinsic gm, gds, gmbs and charge derivatives refer to the operating drain,
# which is the instance's source when the reported vds (sign-adjusted for
# PMOS) is negative, while the junction and overlap capacitances stay with the
# instance's terminals. The source and drain resistances rsh*nrs and rsh*nrd
# sit outside the intrinsic device, and with rbodymod 1 the five body
# resistors join the intrinsic body, the junctions and the bulk terminal.
# With gmScale 0 the matrix is the device's passive part.
proc smallsignal::mosfet {op omega {gmScale 1.0}} {
    foreach name {gm gds gmbs cgg cgd cgs cgb cdg cdd cds cdb csg csd css csb
                  cbg cbd cbs cbb cgso cgdo cgbo capbd capbs vds nrd nrs rsh
                  rbodymod rbpb rbpd rbps rbdb rbsb} {
        if {![dict exists $op $name]} {
            error "operating point has no $name"
        }
        set value [dict get $op $name]
        if {![string is double -strict $value]} {
            error "operating point value $name is not a number: $value"
        }
        set $name $value
    }
    set gm [expr {$gm * $gmScale}]
    set inner {}
    set dp d
    set sp s
    if {$rsh * $nrd > 0} {
        set dp dp
        lappend inner dp
    }
    if {$rsh * $nrs > 0} {
        set sp sp
        lappend inner sp
    }
    set bp b
    set db b
    set sb b
    if {$rbodymod != 0} {
        set bp bp
        set db db
        set sb sb
        lappend inner bp db sb
    }
    set y [matrix [concat {d g s b} $inner]]

    # Intrinsic part between the operating drain and source
    if {$vds >= 0} {
        set drain $dp
        set source $sp
    } else {
        set drain $sp
        set source $dp
    }
    set rows [list $drain g $source $bp]
    set charges [list \
        [list $cdg $cdd $cds $cdb] \
        [list $cgg $cgd $cgs $cgb] \
        [list $csg $csd $css $csb] \
        [list $cbg $cbd $cbs $cbb]]
    set columns [list g $drain $source $bp]
    foreach row $rows charge $charges {
        foreach column $columns value $charge {
            stamp y $row $column [list 0.0 [expr {$omega * $value}]]
        }
    }

    # Drain current gm vgs + gds vds + gmbs vbs, and its return at the source
    foreach {column value} [list g $gm $drain $gds $bp $gmbs $source [expr {-$gm - $gds - $gmbs}]] {
        stamp y $drain $column [list $value 0.0]
        stamp y $source $column [list [expr {-$value}] 0.0]
    }

    # Overlaps, junctions, body resistors and series resistances
    branch y g $dp [list 0.0 [expr {$omega * $cgdo}]]
    branch y g $sp [list 0.0 [expr {$omega * $cgso}]]
    branch y g $bp [list 0.0 [expr {$omega * $cgbo}]]
    branch y $db $dp [list 0.0 [expr {$omega * $capbd}]]
    branch y $sb $sp [list 0.0 [expr {$omega * $capbs}]]
    if {$rbodymod != 0} {
        foreach {a b r} [list bp b $rbpb bp db $rbpd bp sb $rbps db b $rbdb sb b $rbsb] {
            if {$r <= 0} {
                error "body resistance of zero with rbodymod $rbodymod"
            }
            branch y $a $b [list [expr {1.0 / $r}] 0.0]
        }
    }
    if {$dp eq "dp"} {
        branch y d dp [list [expr {1.0 / ($rsh * $nrd)}] 0.0]
    }
    if {$sp eq "sp"} {
        branch y s sp [list [expr {1.0 / ($rsh * $nrs)}] 0.0]
    }
    return [reduce $y $inner]
}
