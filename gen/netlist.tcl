namespace eval netlist {
    variable mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}

    # The 3.3 V rating of the thick-oxide devices holds only from these lengths up
    # (process specification, sections 2.4 and 2.5).
    variable least_length {sg13_hv_nmos 0.6 sg13_hv_pmos 0.5}
}

# SPICE value with an engineering suffix, in microns
proc netlist::microns {text} {
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        error "cannot read the value '$text'"
    }
    set scale [dict create {} 1e6 m 1e3 u 1.0 n 1e-3 p 1e-6]
    if {![dict exists $scale $suffix]} {error "cannot read the value '$text'"}
    return [expr {$number * [dict get $scale $suffix]}]
}

# Subcircuit CELL of a netlist text: ports and MOS devices
proc netlist::parse {text cell} {
    variable mos_models
    variable least_length

    # Continuation lines join the line before them.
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
        if {[string index $keyword 0] ne "x" && [string index $keyword 0] ne "m"} {
            error "$cell: cannot read the line '$line'"
        }
        set name [lindex $words 0]
        if {[string index $keyword 0] eq "x"} {set name [string range $name 1 end]}
        set model [lindex $words 5]
        if {$model ni $mos_models} {
            error "$cell: device $name has model '$model', which the generator does not draw"
        }
        set device [dict create model $model \
            d [lindex $words 1] g [lindex $words 2] s [lindex $words 3] b [lindex $words 4] \
            ng 1 m 1]
        foreach pair [lrange $words 6 end] {
            if {![regexp {^([A-Za-z]+)=(.+)$} $pair -> key value]} {
                error "$cell: cannot read the parameter '$pair' of $name"
            }
            set key [string tolower $key]
            switch -- $key {
                w - l {dict set device $key [microns $value]}
                ng - m {
                    if {![string is integer -strict $value] || $value < 1} {
                        error "$cell: $key=$value of $name is not a positive whole number"
                    }
                    dict set device $key $value
                }
                default {}
            }
        }
        foreach key {w l} {
            if {![dict exists $device $key]} {error "$cell: device $name has no $key"}
        }
        if {[dict exists $least_length $model] && [dict get $device l] < [dict get $least_length $model] - 1e-9} {
            error "$cell: $name is $model with l=[dict get $device l] um, under the [dict get $least_length $model] um its 3.3 V rating needs"
        }
        if {[dict exists $devices $name]} {error "$cell: device $name appears twice"}
        dict set devices $name $device
    }
    if {$found != 1} {error "$cell: the netlist holds $found subcircuits named $cell, not one"}
    if {[dict size $devices] == 0} {error "$cell: the subcircuit holds no devices"}
    return [dict create ports $ports devices $devices]
}

proc netlist::read {file cell} {
    if {![file readable $file]} {error "$cell: no netlist at $file"}
    set channel [open $file]
    set text [::read $channel]
    close $channel
    return [parse $text $cell]
}

proc netlist::polarity {model} {
    if {[string match *nmos $model]} {return n}
    return p
}

# Width of one finger: w is the device's total width, drawn as ng fingers.
proc netlist::finger_width {name device band_height} {
    set width [expr {[dict get $device w] / [dict get $device ng]}]
    set nanometres [expr {round($width * 1000.0)}]
    if {$nanometres % 5 != 0} {
        error "$name: a finger of [format %.4g $width] um is off the 5 nm grid"
    }
    if {$nanometres > round($band_height * 1000.0)} {
        set kind [expr {[polarity [dict get $device model]] eq "n" ? "NMOS" : "PMOS"}]
        error "$name: a finger of [format %.4g $width] um does not fit the [format %.4g $band_height] um $kind band"
    }
    return [expr {$nanometres / 1000.0}]
}
