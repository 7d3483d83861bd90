# SPICE netlist reading for the co-design check

namespace eval netlist {}

# A SPICE number with an optional scale suffix
proc netlist::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower [string trim $text "'\{\} "]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return $value
}

# Split a card into fields, keeping quoted and braced values whole
proc netlist::fields {line} {
    return [regexp -all -inline {[^\s=']+\s*=\s*'[^']*'|[^\s=']+\s*=\s*\{[^\}]*\}|[^\s=']+\s*=\s*[^\s']+|\S+} $line]
}

# Kind of a kit device from its model name
proc netlist::kind {model} {
    if {[regexp {^sky130_fd_pr__([np])fet_} $model -> type]} {
        return [list mos $type 4]
    }
    if {[regexp {^sky130_fd_pr__res_(high|xhigh)_po} $model]} {
        return [list res "" 3]
    }
    if {[regexp {^sky130_fd_pr__cap_mim_m[34]_[12]$} $model]} {
        return [list mim "" 2]
    }
    return {}
}

# Read one cell: its ports and elements. Every element is a dict with kind
# (mos, res, mim, cap), name, nodes, model, type and its numeric sizes.
proc netlist::cell {path cell} {
    if {![file readable $path]} {
        error "$path: cannot read the netlist"
    }
    set channel [open $path]
    set text [string tolower [read $channel]]
    close $channel
    set text [regsub -all {\n\+} $text " "]

    set ports {}
    set elements {}
    set inside 0
    set found 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set fields [fields $line]
        if {!$inside} {
            if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq $cell} {
                set inside 1
                set found 1
                foreach field [lrange $fields 2 end] {
                    if {[string first = $field] >= 0} {
                        break
                    }
                    lappend ports $field
                }
            }
            continue
        }
        if {[lindex $fields 0] eq ".ends"} {
            set inside 0
            break
        }
        lappend elements [element $path $line $fields]
    }
    if {!$found} {
        error "$path: no subcircuit $cell"
    }
    if {$inside} {
        error "$path: subcircuit $cell has no .ends"
    }
    return [dict create ports $ports elements $elements]
}

# One element card
proc netlist::element {path line fields} {
    set name [lindex $fields 0]
    set positional {}
    set params [dict create]
    foreach field [lrange $fields 1 end] {
        if {[regexp {^([^\s=]+)\s*=\s*(.*)$} $field -> key value]} {
            dict set params $key [string trim $value "'\{\} "]
        } else {
            lappend positional $field
        }
    }
    switch -glob -- $name {
        x* {
            set model [lindex $positional end]
            set kind [kind $model]
            if {$kind eq ""} {
                error "$path: unsupported instance: $line"
            }
            lassign $kind kindName type count
            set nodes [lrange $positional 0 end-1]
            if {[llength $nodes] != $count} {
                error "$path: $name has [llength $nodes] nodes, $model needs $count: $line"
            }
            set element [dict create kind $kindName name $name nodes $nodes model $model type $type]
            set multiplier 1.0
            foreach key {m mult} {
                if {[dict exists $params $key]} {
                    set multiplier [expr {$multiplier * [number [dict get $params $key]]}]
                }
            }
            dict set element count $multiplier

            # a poly resistor of a fixed drawn width carries it in its model
            # name, and the kit wraps the plain model in its instance x0
            dict set element inner ""
            if {$kindName eq "res" && [regexp {_(\d+)p(\d+)$} $model -> whole fraction]} {
                dict set element inner .x0
                if {![dict exists $params w]} {
                    dict set params w $whole.$fraction
                }
            }
            foreach key {w l} {
                if {![dict exists $params $key]} {
                    error "$path: $name has no $key: $line"
                }
                if {[catch {number [dict get $params $key]} value]} {
                    error "$path: $name has a garbled $key: $line"
                }
                if {$value <= 0} {
                    error "$path: $name has a non-positive $key: $line"
                }
                dict set element $key $value
            }
            return $element
        }
        c* {
            if {[llength $positional] < 3} {
                error "$path: garbled capacitor: $line"
            }
            if {[catch {number [lindex $positional 2]} value]} {
                error "$path: garbled capacitor value: $line"
            }
            return [dict create kind cap name $name nodes [lrange $positional 0 1] value $value count 1.0]
        }
        default {
            error "$path: unsupported element: $line"
        }
    }
}

# Devices of the core by role. A MOSFET matches whichever way round its
# source and drain are written, so fingers of an extracted core collect under
# the role of the schematic's device. Other elements are kept as others.
proc netlist::core_roles {cell} {
    set expected {g xin xout ib en vdd vss}
    if {[dict get $cell ports] ne $expected} {
        error "pierce_core ports are [dict get $cell ports], expected $expected"
    }
    set roles [dict create m1 {} m2 {} m3 {} feedback {} rg {} c1 {} c2 {} cdec {} other {}]
    foreach element [dict get $cell elements] {
        set nodes [dict get $element nodes]
        set role other
        switch -- [dict get $element kind] {
            mos {
                lassign $nodes drain gate source
                set channel [lsort [list $drain $source]]
                set type [dict get $element type]
                if {$type eq "n" && $gate eq "g1" && $channel eq {vss xout}} {
                    set role m1
                } elseif {$type eq "p" && $gate eq "ib" && $channel eq {vdd xout}} {
                    set role m2
                } elseif {$type eq "p" && $gate eq "ib" && $channel eq {ib vdd}} {
                    set role m3
                } elseif {$channel eq {xin xout}} {
                    set role feedback
                }
            }
            res {
                if {[lsort [lrange $nodes 0 1]] eq {g g1}} {
                    set role rg
                }
            }
            mim {
                switch -- [lsort $nodes] {
                    {vss xout} {set role c1}
                    {vss xin} {set role c2}
                    {ib vdd} {set role cdec}
                }
            }
        }
        dict lappend roles $role $element
    }
    foreach role {m1 m2 feedback} {
        if {[dict get $roles $role] eq ""} {
            error "pierce_core has no device in the role $role"
        }
    }
    return $roles
}

# Summed sizes of each role: MOSFET width by model and the lengths used,
# resistor width and length, MIM area
proc netlist::role_sizes {roles} {
    set sizes [dict create]
    dict for {role elements} $roles {
        if {$role eq "other"} {
            continue
        }
        foreach element $elements {
            set count [dict get $element count]
            set prefix "$role [dict get $element model]"
            switch -- [dict get $element kind] {
                mos {
                    add sizes "$prefix width" [expr {$count * [dict get $element w]}]
                    set length [dict get $element l]
                    if {[dict exists $sizes "$prefix length"] && [dict get $sizes "$prefix length"] != $length} {
                        error "pierce_core role $role mixes lengths of [dict get $element model]"
                    }
                    dict set sizes "$prefix length" $length
                }
                res {
                    dict set sizes "$prefix width" [dict get $element w]
                    add sizes "$prefix length" [expr {$count * [dict get $element l]}]
                }
                mim {
                    add sizes "$prefix area" [expr {$count * [dict get $element w] * [dict get $element l]}]
                }
            }
        }
    }
    return $sizes
}

proc netlist::add {dictName key value} {
    upvar 1 $dictName values
    if {[dict exists $values $key]} {
        set value [expr {[dict get $values $key] + $value}]
    }
    dict set values $key $value
}

# Fail unless two cores have the same devices in every role
proc netlist::compare_sizes {sizes reference} {
    set problems {}
    foreach key [lsort -unique [concat [dict keys $sizes] [dict keys $reference]]] {
        if {![dict exists $sizes $key]} {
            lappend problems "$key missing"
        } elseif {![dict exists $reference $key]} {
            lappend problems "$key not in the schematic"
        } else {
            set value [dict get $sizes $key]
            set expected [dict get $reference $key]
            if {abs($value - $expected) > 1e-6 * abs($expected)} {
                lappend problems "$key is $value, the schematic has $expected"
            }
        }
    }
    if {$problems ne ""} {
        error "pierce_core does not match its schematic: [join $problems {; }]"
    }
}
