# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#     gen/block.tcl CELL [RECIPE [NETLIST [FOLDER]]]
# The defaults are cells/CELL/layout.tcl, build/xschem/CELL.spice and build (for mag/, gds/ and lef/magic/).

# Exit directly, because Magic's quit ends with status 0.
proc stop {message} {
    puts stderr "gen/block.tcl: $message"
    exit 1
}

namespace eval block {
    variable lv_models {sg13_lv_nmos sg13_lv_pmos}
    variable orientations {N 0 S 180 FN h FS v}
    variable metals {metal1 metal2 metal3 metal4 metal5 metal6}
    variable narrowest 0.6       ;# LV finger width from which the kit's strap vias are kept

    # Half sides in microns: pads by metal level, cuts by via level
    variable via_pad {5 0.5 6 0.82}
    variable via_cut {1 0.1 2 0.1 3 0.1 4 0.1 5 0.31}

    variable circuit
    variable placed [dict create]
    variable bounds [dict create]
    variable shapes {}
    variable pins {}
    variable size {}
}

proc block::paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# LV MOS

# Each finger of an LV device is a cell of its own from the kit generator, because with
# more fingers the generator labels only some of the source and drain contacts. Source,
# drain and gate are on their Metal2 straps, as on the HV devices. Without its bottom
# gate contact the kit generator puts the tap ring too close to the gate (pSD.i, pSD.j),
# so both contacts are drawn and only the top one is returned.
proc block::lv_finger {name device options} {
    variable drawn_lv
    variable narrowest
    set model [dict get $device model]
    set fingers [devices::whole $name $device ng 1]
    devices::single $name $device
    set length [devices::on_grid $name l [devices::size $name $device l]]
    set width [devices::on_grid $name "a finger" [expr {[devices::size $name $device w] / $fingers}]]
    if {$width < $devices::least_finger - 1e-9} {error "$name: a finger of $width um is under the kit generator's minimum"}
    set guard [expr {[dict exists $options guard] ? [dict get $options guard] : 0}]
    if {$guard ni {0 1}} {error "$name: guard $guard is neither 0 nor 1"}

    # Under 0.6 um the kit's Via1 on the source and drain come too close to those on the
    # gate (V1.b, M2.b), so a narrow finger takes its Via1 on a Metal1 stub 0.75 um out.
    # A tap ring would cross the stubs, so the finger has none and its neighbours' rings
    # tie the substrate or well.
    set narrow [expr {$width < $narrowest - 1e-9}]
    if {$narrow} {set guard 0}
    set cell ogbus_${model}_[devices::nm $width]_[devices::nm $length][expr {$guard ? "_guard" : ""}]
    if {[info exists drawn_lv] && [dict exists $drawn_lv $cell]} {return [dict get $drawn_lv $cell]}
    devices::fresh $cell
    sg13g2::${model}_draw [dict merge [sg13g2::${model}_defaults] [list \
        w $width l $length nf 1 m 1 guard $guard doports 1 \
        viasrc [expr {$narrow ? 0 : 100}] viadrn [expr {$narrow ? 0 : 100}]]]
    set strap [expr {$narrow ? "metal1" : "metal2"}]
    set shapes [devices::port_shapes [list D $strap S $strap G metal2 B metal1]]
    devices::drop_labels
    set shapes [devices::gate_pads $name $shapes]
    if {$narrow} {
        foreach terminal {D S} {
            lassign [lindex [dict get $shapes $terminal] 0] - x1 y1 x2 y2
            set centre [expr {($y1 + $y2) / 2.0}]
            set side [expr {$x1 + $x2 < 0 ? -1 : 1}]
            # The pad keeps the Metal1 space (M1.b) from the contact strip, so that the
            # two leave no notch where the strip is taller than the link.
            set via [expr {$side * 0.75}]
            set inner [expr {$side < 0 ? $x1 : $x2}]
            paint_box metal1 [expr {min($inner, $via)}] [expr {$centre - 0.08}] [expr {max($inner, $via)}] [expr {$centre + 0.08}]
            paint_box metal1 [expr {min($inner + $side * 0.3, $via + $side * 0.2)}] [expr {$centre - 0.15}] \
                [expr {max($inner + $side * 0.3, $via + $side * 0.2)}] [expr {$centre + 0.15}]
            set strap [list metal2 [expr {$via - 0.1}] [expr {$centre - 0.375}] [expr {$via + 0.1}] [expr {$centre + 0.375}]]
            paint_box {*}$strap
            paint_box via1 [expr {$via - 0.1}] [expr {$centre - 0.1}] [expr {$via + 0.1}] [expr {$centre + 0.1}]
            dict set shapes $terminal [list $strap]
        }
    }

    set terminals [dict create]
    foreach terminal {D G S} {
        if {![dict exists $shapes $terminal]} {error "$name: the kit generator labelled no $terminal"}
        dict set terminals $terminal [dict get $shapes $terminal]
    }
    if {$guard} {
        dict set terminals B [dict get $shapes B]
    } elseif {$model eq "sg13_lv_pmos"} {
        dict set terminals B [list [list well]]
    } else {
        dict set terminals B [list [list substrate]]
    }
    set result [dict create cell $cell bounds [devices::cell_bounds] terminals $terminals]
    dict set drawn_lv $cell $result
    return $result
}

# PLACEMENT AND SHAPES

proc block::transform {orientation x y} {
    switch -- $orientation {
        N {return [list $x $y]}
        S {return [list [expr {-$x}] [expr {-$y}]]}
        FN {return [list [expr {-$x}] $y]}
        FS {return [list $x [expr {-$y}]]}
    }
}

proc block::place_rectangle {orientation x0 y0 rectangle} {
    lassign $rectangle x1 y1 x2 y2
    lassign [transform $orientation $x1 $y1] a1 b1
    lassign [transform $orientation $x2 $y2] a2 b2
    return [list [expr {min($a1, $a2) + $x0}] [expr {min($b1, $b2) + $y0}] \
        [expr {max($a1, $a2) + $x0}] [expr {max($b1, $b2) + $y0}]]
}

# Terminal reference NAME.TERMINAL or NAME.TERMINAL.FINGER: the placed shape and its net
proc block::terminal {reference} {
    variable placed
    variable circuit
    set parts [split $reference .]
    if {[llength $parts] ni {2 3}} {error "cannot read the terminal '$reference'"}
    lassign $parts name terminal index
    if {$index eq ""} {set index 0}
    if {![dict exists $placed $name]} {error "$reference: $name is not placed"}
    set entry [dict get $placed $name]
    if {![dict exists $entry terminals $terminal]} {error "$reference: $name has no terminal $terminal"}
    set list [dict get $entry terminals $terminal]
    if {![string is integer -strict $index] || $index < 0 || $index >= [llength $list]} {
        error "$reference: $name has [llength $list] shapes on $terminal"
    }
    set shape [lindex $list $index]
    if {[llength $shape] != 5} {error "$reference: $terminal of $name is the [lindex $shape 0], not a shape"}
    set net [dict get [devices::nets [dict get $circuit devices $name]] $terminal]
    return [list $shape $net]
}

# A coordinate is a number or a terminal reference, whose centre gives it.
proc block::coordinate {value axis net} {
    if {[string is double -strict $value]} {return $value}
    lassign [terminal $value] shape terminal_net
    if {$terminal_net ne $net} {error "$value is on $terminal_net, not on $net"}
    lassign $shape - x1 y1 x2 y2
    return [expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]
}

proc block::point {item net} {
    if {[llength $item] == 1} {set item [list $item $item]}
    if {[llength $item] != 2} {error "cannot read the point '$item'"}
    return [list [coordinate [lindex $item 0] x $net] [coordinate [lindex $item 1] y $net]]
}

proc block::layer {name} {
    variable metals
    if {$name ni [concat $metals {nwell}]} {error "layer '$name' is not drawn by gen/block.tcl"}
    return $name
}

# RECIPE COMMANDS

namespace eval block::recipe {}

proc block::recipe::size {width height} {
    set ::block::size [list $width $height]
}

# outline NAME: bounds of the device's cell (of one finger) as drawn, before placing
proc block::recipe::outline {name {options {}}} {
    variable ::block::circuit
    if {![dict exists $circuit devices $name]} {error "the recipe places $name, which the netlist does not hold"}
    set device [dict get $circuit devices $name]
    if {[dict get $device model] in $::block::lv_models} {
        return [dict get [::block::lv_finger $name $device $options] bounds]
    }
    return [dict get [devices::draw $name $device $options] bounds]
}

# device NAME X Y ?ORIENTATION? ?OPTIONS?; OPTIONS: guard 0|1, pitch (between LV fingers)
proc block::recipe::device {name x y {orientation N} {options {}}} {
    variable ::block::placed
    variable ::block::circuit
    variable ::block::orientations
    variable ::block::lv_models
    if {![dict exists $circuit devices $name]} {error "the recipe places $name, which the netlist does not hold"}
    if {[dict exists $placed $name]} {error "the recipe places $name twice"}
    if {![dict exists $orientations $orientation]} {error "$name: orientation '$orientation' is not one of [dict keys $orientations]"}
    set device [dict get $circuit devices $name]

    if {[dict get $device model] in $lv_models} {
        set result [::block::lv_finger $name $device $options]
        set count [devices::whole $name $device ng 1]
        lassign [dict get $result bounds] x1 - x2
        set pitch [expr {[dict exists $options pitch] ? [dict get $options pitch] : $x2 - $x1}]
    } else {
        set result [devices::draw $name $device $options]
        set count 1
        set pitch 0
    }

    set instances {}
    set terminals [dict create]
    for {set finger 0} {$finger < $count} {incr finger} {
        set origin_x [expr {$x + $finger * $pitch}]
        lappend instances [list [dict get $result cell] $origin_x $y]
        dict for {terminal list} [dict get $result terminals] {
            foreach shape $list {
                if {[llength $shape] == 5} {
                    set shape [list [lindex $shape 0] {*}[::block::place_rectangle $orientation $origin_x $y [lrange $shape 1 end]]]
                }
                dict lappend terminals $terminal $shape
            }
        }
    }
    dict set ::block::bounds [dict get $result cell] [dict get $result bounds]
    dict set placed $name [dict create orientation $orientation instances $instances terminals $terminals]
}

# wire LAYER NET WIDTH POINTS: square-ended segments through the points
proc block::recipe::wire {layer net width points} {
    set layer [::block::layer $layer]
    set half [expr {$width / 2.0}]
    set resolved [lmap item $points {::block::point $item $net}]
    if {[llength $resolved] < 2} {error "a wire on $net needs two points"}
    foreach from [lrange $resolved 0 end-1] to [lrange $resolved 1 end] {
        lassign $from x1 y1
        lassign $to x2 y2
        if {$x1 != $x2 && $y1 != $y2} {error "a wire on $net runs diagonally from $from to $to"}
        lappend ::block::shapes [list $layer $net [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
    }
}

proc block::recipe::rect {layer net x1 y1 x2 y2} {
    set layer [::block::layer $layer]
    lassign [::block::point [list $x1 $y1] $net] x1 y1
    lassign [::block::point [list $x2 $y2] $net] x2 y2
    lappend ::block::shapes [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# via NET X Y FROM TO ?PAD?: a stack of vias between two metal levels. Below Metal5 the
# cuts are bare contacts (0.2 um), which the wires through them must surround, unless a
# pad (its half side) is asked for.
proc block::recipe::via {net x y from to {pad 0}} {
    lassign [::block::point [list $x $y] $net] x y
    if {$from > $to} {lassign [list $to $from] from to}
    if {$from < 1 || $to > 6 || $from == $to} {error "a via on $net joins metal$from to metal$to"}
    for {set level $from} {$level <= $to} {incr level} {
        set half [expr {$level >= 5 ? [dict get $::block::via_pad $level] : $pad}]
        if {$half > 0} {
            lappend ::block::shapes [list metal$level $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        }
    }
    for {set level $from} {$level < $to} {incr level} {
        set half [dict get $::block::via_cut $level]
        lappend ::block::shapes [list via$level $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    }
}

# shape REFERENCE: the placed terminal shape {layer x1 y1 x2 y2}
proc block::recipe::shape {reference} {
    return [lindex [::block::terminal $reference] 0]
}

# rail NET LAYER Y1 Y2: across the whole block
proc block::recipe::rail {net layer y1 y2} {
    if {$::block::size eq ""} {error "the recipe gives no size before its rails"}
    rect $layer $net 0 $y1 [lindex $::block::size 0] $y2
}

# pin NAME LAYER X1 Y1 X2 Y2: the port's label over that rectangle, which is drawn too
proc block::recipe::pin {name layer x1 y1 x2 y2} {
    rect $layer $name $x1 $y1 $x2 $y2
    lappend ::block::pins [list $name $layer {*}[lrange [lindex $::block::shapes end] 2 end]]
}

# GENERATOR

if {[catch {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set arguments [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
    if {[llength $arguments] < 1 || [llength $arguments] > 4} {error "usage: gen/block.tcl CELL \[RECIPE \[NETLIST \[FOLDER\]\]\]"}
    lassign $arguments cell recipe netlist output
    if {$recipe eq ""} {set recipe [file join $root cells $cell layout.tcl]}
    if {$netlist eq ""} {set netlist [file join $root build xschem $cell.spice]}
    if {$output eq ""} {set output [file join $root build]}
    foreach name {recipe netlist output} {set $name [file normalize [set $name]]}
    source [file join $root cells library.tcl]
    source [file join $root gen devices.tcl]
    dict set devices::terminals sg13_lv_nmos {D G S B}
    dict set devices::terminals sg13_lv_pmos {D G S B}

    if {[ogbus::field $cell kind] ne "block"} {error "$cell is not a block cell"}
    set block::circuit [devices::read $netlist $cell]
    set ports [dict get $block::circuit ports]
    if {$ports ne [ogbus::port_order $cell]} {
        error "$cell: the netlist ports '$ports' differ from cells/library.tcl '[ogbus::port_order $cell]'"
    }

    # RECIPE

    if {![file readable $recipe]} {error "$cell: no recipe at $recipe"}
    namespace eval block::recipe [list source $recipe]
    set missing {}
    foreach name [dict keys [dict get $block::circuit devices]] {
        if {![dict exists $block::placed $name]} {lappend missing $name}
    }
    if {$missing ne ""} {error "$cell: the recipe does not place [join $missing {, }]"}
    if {$block::size eq ""} {error "$cell: the recipe gives no size"}

    # Every placed terminal with its net and its bounds, to write the recipe's wires against
    file mkdir [file join $output mag]
    set channel [open [file join $output mag $cell.terminals] w]
    dict for {name entry} $block::placed {
        set device [dict get $block::circuit devices $name]
        set nets [devices::nets $device]
        foreach instance [dict get $entry instances] {
            lassign $instance child x y
            puts $channel [format "%-8s bounds %s" $name [block::place_rectangle [dict get $entry orientation] $x $y [dict get $block::bounds $child]]]
        }
        dict for {terminal list} [dict get $entry terminals] {
            set index 0
            foreach shape $list {
                puts $channel [format "%-8s %-2s %d %-4s %s" $name $terminal $index [dict get $nets $terminal] $shape]
                incr index
            }
        }
    }
    close $channel

    # INSTANCES

    load $cell -silent
    cellname delete $cell
    load $cell -silent
    dict for {name entry} $block::placed {
        set orientation [dict get $block::orientations [dict get $entry orientation]]
        foreach instance [dict get $entry instances] {
            lassign $instance child x y
            box values ${x}um ${y}um ${x}um ${y}um
            getcell $child $orientation child 0 0 parent ${x}um ${y}um
        }
    }

    # SHAPES

    # Pads go before their cuts, so that the cuts keep their type.
    foreach shape [lsort -index 0 -command {apply {{a b} {
            expr {[string match via* $a] - [string match via* $b]}}}} $block::shapes] {
        lassign $shape layer net x1 y1 x2 y2
        block::paint_box $layer $x1 $y1 $x2 $y2
    }

    # PORTS

    set order 0
    foreach port $ports {
        incr order
        set found {}
        foreach pin $block::pins {
            if {[lindex $pin 0] eq $port} {set found $pin}
        }
        if {$found eq ""} {error "$cell: the recipe gives no pin $port"}
        lassign $found name layer x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $port FreeSans 16 0 0 0 c $layer
        port $port make $order
        switch -- $port {
            VDD {port $port use power}
            VSS {port $port use ground}
            default {
                port $port class [lindex [lsearch -index 0 -inline [ogbus::field $cell ports] $port] 1]
                port $port use signal
            }
        }
    }
    foreach pin $block::pins {
        if {[lindex $pin 0] ni $ports} {error "$cell: the recipe gives a pin [lindex $pin 0], which is not a port"}
    }

    # NET LABELS
    # Every inner net is labelled on a wire of its own in the top cell, because the spec
    # benches probe and preset inner nets by name, and under a layout fault signoff keeps
    # only the names labelled there.
    set inner {}
    foreach device [dict values [dict get $block::circuit devices]] {
        foreach net [dict values [devices::nets $device]] {
            if {$net ni $ports && $net ni $inner} {lappend inner $net}
        }
    }
    foreach net [lsort $inner] {
        set found {}
        foreach shape $block::shapes {
            if {[lindex $shape 1] eq $net && [string match metal* [lindex $shape 0]]} {
                set found $shape
                break
            }
        }
        if {$found eq ""} {error "$cell: the recipe draws no wire on $net to label"}
        lassign $found layer - x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        box values ${x}um ${y}um ${x}um ${y}um
        label $net FreeSans 16 0 0 0 c $layer
    }

    lassign $block::size width height
    property FIXED_BBOX "0 0 $width $height"
    property LEFclass BLOCK

    # CHECK AND WRITE

    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {puts "gen/block.tcl: DRC $why: [llength $boxes] at [lrange [lindex $boxes 0] 0 3]"}
    }
    puts "gen/block.tcl: $cell is $width x $height um, Magic DRC errors: $errors"

    foreach folder {mag gds lef/magic} {file mkdir [file join $output $folder]}
    cd [file join $output mag]
    save $cell
    set gds [file join $output gds $cell.gds]
    set lef [file join $output lef magic $cell.lef]
    file delete $gds $lef
    gds write $gds

    # The LEF is written here, while the device cells are in memory, because the saved
    # .mag holds only the top cell.
    lef write $lef
    foreach view [list $gds $lef] {
        if {![file exists $view]} {error "Magic wrote no $view"}
    }
    puts "gen/block.tcl: $cell written"
} message]} {
    stop $message
}
quit -noprompt
