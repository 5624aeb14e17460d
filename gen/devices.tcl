source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval devices {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Terminals in the order of the kit's xschem symbols
    variable terminals {
        sg13_hv_nmos {D G S B}
        sg13_hv_pmos {D G S B}
        cap_cmim {c0 c1}
        npn13G2 {C B E S}
    }

    variable least_finger 0.15     ;# kit generator's wmin
    variable plate_range {2.0 30.0} ;# cap_cmim side, kit generator's lmin and lmax
    variable emitter_range {1 10}  ;# npn13G2 Nx that the model takes

    # Thick-oxide marker beyond every drawn shape of an HV device (TGO.b)
    variable marker_margin 0.27

    variable least_m2_area 0.144   ;# M2.d, um2

    variable drawn [dict create]
}

proc devices::nm {microns} {
    return [expr {int(round($microns * 1000.0))}]
}

# NETLIST

# Subcircuit CELL of a netlist in the form gen/netlist.sh writes: its ports and, for each
# instance, the model, the nets in symbol order and the parameters (keys in lower case).
proc devices::parse {text cell} {
    variable terminals
    set lines {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set ports {}
    set devices [dict create]
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                incr found
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} continue
        if {[string index $keyword 0] ni {x m c q}} {error "$cell: cannot read the line '$line'"}
        set name [lindex $words 0]
        if {[string index $keyword 0] eq "x"} {set name [string range $name 1 end]}

        set nodes {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } elseif {[dict size $parameters] > 0} {
                error "$cell: cannot read '$word' of $name"
            } else {
                lappend nodes $word
            }
        }
        if {[llength $nodes] < 2} {error "$cell: $name has no model"}
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {[dict exists $terminals $model] && [llength $nodes] != [llength [dict get $terminals $model]]} {
            error "$cell: $name ($model) has [llength $nodes] nets, not [llength [dict get $terminals $model]]"
        }
        if {[dict exists $devices $name]} {error "$cell: device $name appears twice"}
        dict set devices $name [dict create model $model nodes $nodes parameters $parameters]
    }
    if {$found != 1} {error "$cell: the netlist holds $found subcircuits named $cell, not one"}
    return [dict create ports $ports devices $devices]
}

proc devices::read {file cell} {
    if {![file readable $file]} {error "$cell: no netlist at $file"}
    set channel [open $file]
    set text [::read $channel]
    close $channel
    return [parse $text $cell]
}

# Net of each terminal of a device, by the symbol's pin names
proc devices::nets {device} {
    variable terminals
    set nets [dict create]
    foreach terminal [dict get $terminals [dict get $device model]] net [dict get $device nodes] {
        dict set nets $terminal $net
    }
    return $nets
}

# CHECKS

proc devices::parameter {name device key} {
    set parameters [dict get $device parameters]
    if {![dict exists $parameters $key]} {error "$name: [dict get $device model] has no $key"}
    return [dict get $parameters $key]
}

proc devices::size {name device key} {
    set value [parameter $name $device $key]
    if {[catch {netlist::microns $value} microns]} {error "$name: $key: $microns"}
    return $microns
}

proc devices::whole {name device key default} {
    set parameters [dict get $device parameters]
    if {![dict exists $parameters $key]} {return $default}
    set value [dict get $parameters $key]
    if {![string is integer -strict $value]} {error "$name: $key=$value is not a whole number"}
    return $value
}

# Length on the 5 nm grid, in microns
proc devices::on_grid {name what microns} {
    set nanometres [expr {$microns * 1000.0}]
    if {abs($nanometres - round($nanometres / 5.0) * 5.0) > 1e-6} {
        error "$name: $what of [format %.4g $microns] um is off the 5 nm grid"
    }
    return [expr {round($nanometres / 5.0) * 5 / 1000.0}]
}

proc devices::single {name device} {
    set count [whole $name $device m 1]
    if {$count != 1} {error "$name: m=$count is not drawn, only one device for each instance"}
}

# MAGIC HELPERS

# Every terminal's shape, from the ports that the kit generator labels: the largest
# rectangle of the layer under the label, in microns. Layers are given by label
# pattern and are metal1 to metal6.
proc devices::port_shapes {layers} {
    set shapes [dict create]
    set index [port first]
    while {$index != -1} {
        set label [port $index name]
        findlabel $label
        set layer ""
        foreach {pattern candidate} $layers {
            if {[string match $pattern $label]} {
                set layer $candidate
                break
            }
        }
        if {$layer eq ""} {error "the kit generator's port $label is not expected"}
        select clear
        if {[catch {select chunk allm[string index $layer end]} message]} {
            error "no $layer under the kit generator's port $label: $message"
        }
        dict lappend shapes $label [list $layer {*}[select bbox]]
        select clear
        set index [port $index next]
    }
    return $shapes
}

# Removes the kit generator's labels, because same-named labels on different devices
# of a flattened block would join their nets.
proc devices::drop_labels {} {
    select top cell
    set bounds [box values]
    select clear
    box values {*}$bounds
    erase labels
}

proc devices::cell_bounds {} {
    select top cell
    set bounds [box values]
    select clear
    return $bounds
}

# A new cell in memory, never one read from a .mag on Magic's path
proc devices::fresh {cell} {
    if {$cell in [cellname list allcells]} {error "a cell $cell is in memory already"}
    cellname create $cell
    load $cell -silent
}

# The kit puts a Via1 on the gate contacts at both ends, with a Metal2 pad under the
# minimum area (M2.d). Each pad is lengthened away from the channel, where nothing
# else is drawn on Metal2. Only the top contact carries a label, and the bottom one
# is its mirror image, unless the device has no bottom contact (BOTTOM 0). The shapes
# are returned with the labelled pads lengthened.
proc devices::gate_pads {name shapes {bottom 1}} {
    variable least_m2_area
    set result [dict create]
    dict for {label rectangles} $shapes {
        if {![string match G* $label]} {
            dict set result $label $rectangles
            continue
        }
        foreach rectangle $rectangles {
            lassign $rectangle - x1 y1 x2 y2
            set length [expr {ceil(max($y2 - $y1 + 0.15, $least_m2_area / ($x2 - $x1) + 0.01) * 200.0) / 200.0}]
            set ends [list $y1 $y2 [expr {$y1 + $length}]]
            if {$bottom} {lappend ends [expr {-$y2}] [expr {-$y1}] [expr {-$y1 - $length}]}
            foreach {low high outer} $ends {
                box values ${x1}um ${low}um ${x2}um ${high}um
                select clear
                select area via1
                set found [expr {[llength [lindex [what -list] 0]] > 0}]
                select clear
                if {!$found} {error "$name: no gate Via1 at $x1 $low $x2 $high"}
                box values ${x1}um [expr {min($low, $outer)}]um ${x2}um [expr {max($high, $outer)}]um
                paint metal2
            }
            dict lappend result $label [list metal2 $x1 $y1 $x2 [expr {max($y2, $y1 + $length)}]]
        }
    }
    return $result
}

# HV MOS

# Options: guard 1 draws the kit's tap ring (a well tie for a PMOS, a substrate tie for an NMOS).
proc devices::hv_mos {name device {options {}}} {
    variable least_finger
    variable marker_margin
    variable drawn

    set model [dict get $device model]
    set length [size $name $device l]
    set width [size $name $device w]
    set least [dict get $::netlist::least_length $model]
    if {$length < $least - 1e-9} {
        error "$name: $model with l=[format %.4g $length] um is refused, because its 3.3 V rating needs l of at least $least um"
    }
    # With more fingers the kit generator labels only some source and drain contacts, so
    # their terminals would be incomplete.
    set fingers [whole $name $device ng 1]
    if {$fingers != 1} {error "$name: ng=$fingers is refused, because only single-finger HV devices are drawn"}
    single $name $device
    set length [on_grid $name "l" $length]
    set finger [on_grid $name "a finger" [expr {$width / $fingers}]]
    if {$finger < $least_finger - 1e-9} {
        error "$name: a finger of $finger um is under the kit generator's [format %.4g $least_finger] um"
    }
    set guard [expr {[dict exists $options guard] ? [dict get $options guard] : 0}]
    if {$guard ni {0 1}} {error "$name: guard $guard is neither 0 nor 1"}

    set cell ogbus_${model}_[nm $width]_[nm $length]_$fingers[expr {$guard ? "_guard" : ""}]
    if {[dict exists $drawn $cell]} {return [dict get $drawn $cell]}

    fresh $cell
    set parameters [dict merge [sg13g2::${model}_defaults] [list \
        w $finger l $length nf $fingers m 1 guard $guard doports 1]]
    sg13g2::${model}_draw $parameters

    # Diffusion, gates and contacts are on their metal2 straps, a tap ring on metal1.
    set shapes [port_shapes {D* metal2 S* metal2 G* metal2 B metal1}]
    drop_labels

    set shapes [gate_pads $name $shapes]

    # Magic has no layer for the thick-oxide marker (ThickGateOx, 44/0) and writes it
    # from the HV diffusion grown by 0.27 um, which leaves the gate contact heads of a
    # device without a tap ring outside it. The kit's deck accepts that, but the marker
    # is given as a mask hint over every shape of the device as well, so that no edge
    # of it runs through the device. Magic keeps the hint in the GDS it writes, not in
    # a saved .mag.
    set bounds [cell_bounds]
    box values {*}$bounds
    select area alldiff,allpoly,allm1,allm2
    lassign [select bbox] x1 y1 x2 y2
    select clear
    property MASKHINTS_THKOX [format "%.3f %.3f %.3f %.3f" \
        [expr {$x1 - $marker_margin}] [expr {$y1 - $marker_margin}] \
        [expr {$x2 + $marker_margin}] [expr {$y2 + $marker_margin}]]

    set terminals [dict create]
    foreach terminal {D G S} {
        set list {}
        dict for {label rectangles} $shapes {
            if {[regexp "^${terminal}\[0-9_\]*$" $label]} {lappend list {*}$rectangles}
        }
        if {$list eq ""} {error "$name: the kit generator labelled no $terminal"}
        dict set terminals $terminal $list
    }
    if {$guard} {
        dict set terminals B [dict get $shapes B]
    } elseif {[string match *pmos $model]} {
        dict set terminals B [list [list well]]
    } else {
        dict set terminals B [list [list substrate]]
    }

    set result [dict create cell $cell bounds [cell_bounds] terminals $terminals]
    dict set drawn $cell $result
    return $result
}

# MIM CAPACITOR

proc devices::cmim {name device {options {}}} {
    variable plate_range
    variable drawn
    single $name $device
    lassign $plate_range least most
    set sides {}
    foreach key {w l} {
        set side [size $name $device $key]
        if {$side < $least - 1e-9 || $side > $most + 1e-9} {
            error "$name: cap_cmim $key=[format %.4g $side] um is outside the kit generator's $least to $most um"
        }
        lappend sides [on_grid $name $key $side]
    }
    lassign $sides width length

    set cell ogbus_cap_cmim_[nm $width]_[nm $length]
    if {[dict exists $drawn $cell]} {return [dict get $drawn $cell]}

    # guard 0: a ring would make a cap_rfcmim
    fresh $cell
    set parameters [dict merge [sg13g2::cap_cmim_defaults] [list \
        w $width l $length nx 1 ny 1 guard 0 doports 1]]
    sg13g2::cap_cmim_draw $parameters

    # C1 is the top plate (TopMetal1, Magic's metal6), C2 the bottom plate (Metal5).
    set shapes [port_shapes {C1 metal6 C2 metal5}]
    drop_labels
    set terminals [dict create]
    foreach {terminal label} {c0 C1 c1 C2} {
        if {![dict exists $shapes $label]} {error "$name: the kit generator labelled no $label"}
        dict set terminals $terminal [dict get $shapes $label]
    }

    set result [dict create cell $cell bounds [cell_bounds] terminals $terminals]
    dict set drawn $cell $result
    return $result
}

# NPN13G2

# The kit's PCell draws the device into a GDS cell of our own name, which is read
# as a read-only cell so that its layers reach the GDS unchanged.
proc devices::npn {name device {options {}}} {
    variable root
    variable emitter_range
    variable drawn
    single $name $device
    set count [parameter $name $device nx]
    lassign $emitter_range least most
    if {![string is integer -strict $count] || $count < $least || $count > $most} {
        error "$name: npn13G2 with Nx=$count is refused, because the model takes $least to $most emitters"
    }
    set cell ogbus_npn13G2_$count
    if {[dict exists $drawn $cell]} {return [dict get $drawn $cell]}

    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set folder [file join $root build gds]
    if {[catch {exec $python [file join $root gen npn13g2.py] $count --folder $folder 2>@1} output]} {
        error "$name: gen/npn13g2.py failed: $output"
    }
    set gds [file join $folder $cell.gds]
    set pins [file join $folder $cell.pins]
    foreach file [list $gds $pins] {
        if {![file readable $file]} {error "$name: gen/npn13g2.py wrote no $file"}
    }
    set channel [open $pins]
    set shapes [::read $channel]
    close $channel

    gds readonly true
    gds read $gds
    gds readonly false
    if {$cell ni [cellname list allcells]} {error "$name: $gds holds no cell $cell"}
    load $cell -silent
    set terminals [dict create]
    foreach terminal {C B E} {
        if {![dict exists $shapes $terminal]} {error "$name: $pins gives no $terminal"}
        dict set terminals $terminal [list [dict get $shapes $terminal]]
    }
    dict set terminals S [list [list substrate]]
    set result [dict create cell $cell bounds [cell_bounds] terminals $terminals]
    dict set drawn $cell $result
    return $result
}

# DISPATCH

# Draws one netlist device as a cell of its own and returns its name, its bounds and
# each terminal's shapes ({layer x1 y1 x2 y2}, {substrate} or {well}, in microns).
# The device cell is left loaded, so the caller loads its own cell afterwards.
proc devices::draw {name device {options {}}} {
    set model [dict get $device model]
    switch -- $model {
        sg13_hv_nmos - sg13_hv_pmos {return [hv_mos $name $device $options]}
        cap_cmim {return [cmim $name $device $options]}
        npn13G2 {return [npn $name $device $options]}
        default {error "$name: model '$model' is not drawn by gen/devices.tcl"}
    }
}
