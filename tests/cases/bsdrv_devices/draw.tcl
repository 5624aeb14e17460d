# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#     tests/cases/bsdrv_devices/draw.tcl [NETLIST [FOLDER]]

proc stop {message} {
    puts stderr "draw.tcl: $message"
    exit 1
}

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A wire of the given width through a list of points, with square ends
proc wire {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Vias from metal FROM down to metal TO, pads first so the vias keep their type
proc stack {x y from to} {
    for {set level $to} {$level <= $from} {incr level} {
        set half [expr {$level == 6 ? 0.82 : 0.5}]
        paint_box metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $to} {$level < $from} {incr level} {
        set half [expr {$level == 5 ? 0.31 : 0.2}]
        paint_box via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

if {[catch {
    set here [file dirname [file normalize [info script]]]
    set root [file normalize [file join $here .. .. ..]]
    source [file join $root gen devices.tcl]

    set cell bsdrv_devices
    set arguments [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
    set netlist [expr {[llength $arguments] > 0 ? [lindex $arguments 0] : [file join $here $cell.spice]}]
    set folder [expr {[llength $arguments] > 1 ? [lindex $arguments 1] : [file join $root build $cell]}]
    set folder [file normalize $folder]
    file mkdir $folder

    set circuit [devices::read $netlist $cell]
    set ports [dict get $circuit ports]

    # PLACEMENT: device, origin, options
    set placement {
        MN {0 0 {guard 1}}
        MP {12 0 {guard 1}}
        C {35 0 {}}
        Q {55 0 {}}
    }
    set north 18.0
    set south -18.0

    # DEVICE CELLS

    set drawn [dict create]
    dict for {name device} [dict get $circuit devices] {
        if {![dict exists $placement $name]} {error "$name is not placed in draw.tcl"}
        dict set drawn $name [devices::draw $name $device [lindex [dict get $placement $name] 2]]
    }

    load $cell -silent
    cellname delete $cell
    load $cell -silent
    dict for {name result} $drawn {
        lassign [dict get $placement $name] x y
        box values ${x}um ${y}um ${x}um ${y}um
        getcell [dict get $result cell] child 0 0 parent ${x}um ${y}um
    }

    # WIRES TO PORT PADS
    # Each terminal gets one wire, which ends on a pad that carries the port's label.

    set pads [dict create]
    dict for {name device} [dict get $circuit devices] {
        lassign [dict get $placement $name] x0 y0
        set nets [devices::nets $device]
        set terminals [dict get [dict get $drawn $name] terminals]
        switch -- [dict get $device model] {
            sg13_hv_nmos - sg13_hv_pmos {
                set routes {D {metal2 west north} S {metal2 east south} G {metal2 - north} B {metal1 - south}}
            }
            cap_cmim {set routes {c0 {metal6 - north} c1 {metal5 - south}}}
            npn13G2 {set routes {C {metal1 - north} B {metal1 - south} E {metal2 east north}}}
        }
        dict for {terminal route} $routes {
            lassign $route layer jog side
            set shape [lindex [dict get $terminals $terminal] 0]
            lassign $shape - x1 y1 x2 y2
            set x1 [expr {$x1 + $x0}]
            set x2 [expr {$x2 + $x0}]
            set y1 [expr {$y1 + $y0}]
            set y2 [expr {$y2 + $y0}]
            set target [expr {$side eq "north" ? $north : $south}]
            set cy [expr {($y1 + $y2) / 2.0}]
            set cx [expr {($x1 + $x2) / 2.0}]

            # A wire covers its terminal and never reaches past it towards the device.
            set width 0.4
            switch -- $jog {
                west {
                    set turn [expr {$x1 - 3.5}]
                    paint_box $layer [expr {$turn - $width / 2}] [expr {$cy - $width / 2}] $x2 [expr {$cy + $width / 2}]
                    set points [list $turn $cy $turn $target]
                }
                east {
                    set turn [expr {$x2 + 3.5}]
                    paint_box $layer $x1 [expr {$cy - $width / 2}] [expr {$turn + $width / 2}] [expr {$cy + $width / 2}]
                    set points [list $turn $cy $turn $target]
                }
                default {
                    set width [expr {min($width, $x2 - $x1)}]
                    set start [expr {$side eq "north" ? $y1 + $width / 2 : $y2 - $width / 2}]
                    set points [list $cx $start $cx $target]
                }
            }

            # The plates come down to metal2 beside the capacitor.
            if {$layer in {metal5 metal6}} {
                set level [string index $layer end]
                set stop [expr {$side eq "north" ? $target - 1.5 : $target + 1.5}]
                wire $layer 2.0 [list $cx $cy $cx $stop]
                stack $cx $stop $level 2
                set layer metal2
                set points [list $cx $stop $cx $target]
            }
            wire $layer $width $points
            set net [dict get $nets $terminal]
            if {[dict exists $pads $net]} {error "$net reaches two pads"}
            dict set pads $net [list $layer [lindex $points end-1] $target]
        }
    }

    # PORTS

    set index 0
    foreach port $ports {
        incr index
        if {![dict exists $pads $port]} {error "port $port reaches no terminal"}
        lassign [dict get $pads $port] layer x y
        paint_box $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        box values ${x}um ${y}um ${x}um ${y}um
        label $port FreeSans 16 0 0 0 c $layer
        port $port make $index
    }

    # CHECK AND WRITE

    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {puts "draw.tcl: Magic DRC $why: [llength $boxes] at [lrange [lindex $boxes 0] 0 3]"}
    }
    puts "draw.tcl: Magic DRC errors: $errors"

    set gds [file join $folder $cell.gds]
    file delete $gds
    gds write $gds
    if {![file exists $gds]} {error "Magic wrote no $gds"}
    puts "draw.tcl: $cell written"
} message]} {
    stop $message
}
quit -noprompt
