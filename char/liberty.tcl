# Run as: tclsh char/liberty.tcl CORNER OUTPUT [CELL ...]
source [file join [file dirname [info script]] char.tcl]

namespace eval liberty {}

proc liberty::number {value} {
    return [format %.6g $value]
}

proc liberty::row {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

proc liberty::table {indent name template slews loads rows} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{" \
        "$pad  index_1 ([row $slews]);" "$pad  index_2 ([row $loads]);" "$pad  values ( \\"]
    set last [expr {[llength $rows] - 1}]
    set index 0
    foreach values $rows {
        lappend lines "$pad    [row $values][expr {$index < $last ? ", \\" : " \\"}]"
        incr index
    }
    lappend lines "$pad  );" "$pad\}"
    return [join $lines \n]
}

# Liberty condition of one input state: !A&TE_B
proc liberty::condition {state} {
    set terms {}
    dict for {pin level} $state {lappend terms [expr {$level ? $pin : "!$pin"}]}
    return [join $terms &]
}

proc liberty::cell_area {cell} {
    set file [file join $char::root build lef $cell.lef]
    if {[dict exists $reference::cells $cell]} {
        set file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    }
    set text [char::text_of $file "LEF of $cell"]
    set start [string first "MACRO $cell" $text]
    if {$start < 0} {error "no MACRO $cell in $file"}
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $text $start end] -> width height]} {
        error "no SIZE of $cell in $file"
    }
    return [expr {$width * $height}]
}

# MEASURED DATA OF ONE CELL AT ONE CORNER

# Grid point rows of a timing run by row and column: {d1 s1 q1 i1 l1} for each timed
# event and {q i l} for a three-state deck's disabling event
proc liberty::points {folder size width} {
    set results [measure::read [file join $folder deck.out]]
    if {![dict exists $results point]} {error "$folder: no grid point was printed"}
    set grid [dict create]
    foreach values [dict get $results point] {
        if {[llength $values] != $width + 2} {error "$folder: a grid point has [llength $values] values, not [expr {$width + 2}]"}
        set row [expr {int([lindex $values 0])}]
        set column [expr {int([lindex $values 1])}]
        dict set grid $row $column [lrange $values 2 end]
    }
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            if {![dict exists $grid $row $column]} {error "$folder: grid point $row,$column is missing"}
        }
    }
    return $grid
}

# Internal energy of one output event, in pJ: what the supply gave beyond the static
# current of the final state, less the load's C V^2 where the supply charged the load.
proc liberty::energy {charge standing length vdd load rising} {
    set joules [expr {(-$charge - $standing * $length) * $vdd}]
    if {$rising} {set joules [expr {$joules - $load * 1e-12 * $vdd * $vdd}]}
    return [expr {$joules * 1e12}]
}

proc liberty::collect {cell corner} {
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    lassign [char::grid $cell $name] slews loads
    set size [llength $slews]
    set data [dict create slews $slews loads $loads arcs {} constraints {}]
    set clocks [arcs::clocks [ogbus::field $cell precharge]]

    foreach run [char::runs $cell] {
        lassign $run run_name arc
        set folder [char::folder $name $cell $run_name]
        if {[string match timing_* $run_name]} {
            set three_state [expr {[dict get $arc kind] eq "three_state"}]
            set evaluating [expr {[dict get $arc related] in $clocks}]
            set evaluating [expr {[llength $clocks] && !$evaluating}]
            set grid [points $folder $size [expr {$three_state ? 8 : $evaluating ? 5 : 10}]]
            set low [dict get $arc low]
            set high [dict get $arc high]

            # Events: output edge, offset of its values, and whether it was timed. A
            # three-state output that leaves 0 for z rises in Liberty's terms.
            set events {}
            if {$three_state} {
                set level [expr {$low eq "z" ? $high : $low}]
                lappend events [list [expr {$level ? "rise" : "fall"}] 0 1] [list [expr {$level ? "fall" : "rise"}] 5 0]
            } elseif {$evaluating} {
                lappend events [list rise 0 1]
            } else {
                lappend events [list [expr {$high ? "rise" : "fall"}] 0 1] [list [expr {$high ? "fall" : "rise"}] 5 1]
            }
            foreach event $events {
                lassign $event edge offset timed
                set delays {}
                set slew_rows {}
                set energies {}
                for {set row 0} {$row < $size} {incr row} {
                    set delay_row {}
                    set slew_row {}
                    set energy_row {}
                    for {set column 0} {$column < $size} {incr column} {
                        set values [dict get $grid $row $column]
                        if {$timed} {
                            lassign [lrange $values $offset [expr {$offset + 4}]] delay slew charge current length
                            lappend delay_row [expr {$delay * 1e9}]
                            lappend slew_row [expr {$slew * 1e9}]
                        } else {
                            lassign [lrange $values $offset [expr {$offset + 2}]] charge current length
                        }
                        set rising [expr {$timed && $edge eq "rise"}]
                        lappend energy_row [energy $charge [expr {-$current}] $length $vdd [lindex $loads $column] $rising]
                    }
                    lappend delays $delay_row
                    lappend slew_rows $slew_row
                    lappend energies $energy_row
                }
                if {!$timed} {
                    dict lappend data turn_off [dict create related [dict get $arc related] edge $edge energy $energies]
                    continue
                }
                set key [list [dict get $arc related] [dict get $arc kind] $edge]
                dict lappend data arcs [dict create key $key side [dict get $arc side] \
                    delay $delays slew $slew_rows energy $energies sense_arc $arc]
            }
        } elseif {[string match disable_* $run_name]} {
            set results [measure::read [file join $folder deck.out]]
            set enabled_level [expr {[dict get $arc low] eq "z" ? [dict get $arc high] : [dict get $arc low]}]
            set delays {}
            foreach values [dict get $results row] {
                lappend delays [expr {[lindex $values 1] * 1e9}]
            }
            if {[llength $delays] != $size} {error "$folder: [llength $delays] slews, not $size"}
            # Leaving 0 for z is the Liberty rise of a disable arc.
            set edge [expr {$enabled_level ? "fall" : "rise"}]
            set rows [lmap delay $delays {lrepeat $size $delay}]
            dict lappend data disables [dict create related [dict get $arc related] edge $edge delay $rows]
        } elseif {[string match constraint_* $run_name]} {
            dict set data constraints $arc [constraints [file join $folder deck.out]]
        } elseif {$run_name eq "static"} {
            set results [measure::read [file join $folder deck.out]]
            dict for {key values} $results {
                if {[string match leakage_* $key]} {
                    dict set data leakage [string range $key 8 end] [expr {[lindex $values 0 0] * 1e12}]
                }
            }
            dict set data input_capacitance [input_capacitance $cell $results]
        } elseif {$run_name eq "offcap"} {
            set results [measure::read [file join $folder deck.out]]
            set values {}
            set states {}
            dict for {key row} $results {
                if {![string match offcap_* $key]} continue
                lassign [lindex $row 0] up down
                lappend values [expr {($up + $down) / 2 * 1e12}]
                lappend states [string range $key 7 end]
            }
            lassign [measure::worst $values] worst index
            dict set data off_capacitance $worst
            dict set data off_state [lindex $states $index]
        }
    }
    return $data
}

# Setup and hold of one input from its constraint run, in ns: the greatest over its
# side states of each check and input edge. Hold is one value for both edges.
proc liberty::constraints {file} {
    set results [measure::read $file]
    set found [dict create]
    dict for {key rows} $results {
        if {![regexp {^(setup|hold)_(rise|fall)_} $key -> check edge]} {error "$file: unknown result '$key'"}
        foreach values $rows {
            if {[llength $values] != 1} {error "$file: '$key' holds [llength $values] values, not 1"}
            dict lappend found $check,$edge [expr {[lindex $values 0] * 1e9}]
            dict lappend found $check [expr {[lindex $values 0] * 1e9}]
        }
    }
    foreach needed {setup,rise setup,fall hold} {
        if {![dict exists $found $needed]} {error "$file: no [string map {, " "} $needed] search"}
    }
    set hold [lindex [measure::worst [dict get $found hold]] 0]
    return [dict create \
        setup_rise [lindex [measure::worst [dict get $found setup,rise]] 0] \
        setup_fall [lindex [measure::worst [dict get $found setup,fall]] 0] \
        hold_rise $hold hold_fall $hold]
}

# Per grid point, the delay of the slowest side state, with that state's slew
proc liberty::slowest {entries} {
    set first [lindex $entries 0]
    set delays [dict get $first delay]
    set slews [dict get $first slew]
    set size [llength $delays]
    set delay_rows {}
    set slew_rows {}
    for {set row 0} {$row < $size} {incr row} {
        set delay_row {}
        set slew_row {}
        for {set column 0} {$column < [llength [lindex $delays $row]]} {incr column} {
            set candidates [lmap entry $entries {lindex [dict get $entry delay] $row $column}]
            lassign [measure::worst $candidates] delay index
            lappend delay_row $delay
            lappend slew_row [lindex [dict get [lindex $entries $index] slew] $row $column]
        }
        lappend delay_rows $delay_row
        lappend slew_rows $slew_row
    }
    return [list $delay_rows $slew_rows]
}

proc liberty::mean_rows {entries key} {
    set first [dict get [lindex $entries 0] $key]
    set result {}
    for {set row 0} {$row < [llength $first]} {incr row} {
        set values {}
        for {set column 0} {$column < [llength [lindex $first $row]]} {incr column} {
            set sum 0.0
            foreach entry $entries {set sum [expr {$sum + [lindex [dict get $entry $key] $row $column]}]}
            lappend values [expr {$sum / [llength $entries]}]
        }
        lappend result $values
    }
    return $result
}

proc liberty::mean {values} {
    if {[llength $values] == 0} {error "no value to average"}
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# LIBERTY TEXT

proc liberty::cell_text {cell corner data} {
    set out [char::output_pin $cell]
    set slews [dict get $data slews]
    set loads [dict get $data loads]
    set lines [list "  cell ($cell) \{" "    area : [number [cell_area $cell]];"]

    set leakage [dict get $data leakage]
    set values [dict values $leakage]
    lappend lines "    cell_leakage_power : [number [mean $values]];"
    dict for {label value} $leakage {
        set state [state_of $label [char::input_pins $cell]]
        lappend lines "    leakage_power () \{" "      value : [number $value];" \
            "      when : \"[condition $state]\";" "    \}"
    }

    set clocks [arcs::clocks [ogbus::field $cell precharge]]
    foreach pin [char::input_pins $cell] {
        lassign [dict get $data input_capacitance $pin] rise fall
        lappend lines "    pin ($pin) \{" "      direction : \"input\";" \
            "      capacitance : [number [expr {($rise + $fall) / 2}]];" \
            "      rise_capacitance : [number $rise];" "      fall_capacitance : [number $fall];" \
            "      max_transition : [number [lindex $slews end]];"
        if {$pin in $clocks} {lappend lines "      clock : true;"}
        if {[dict exists $data constraints $pin]} {
            set values [dict get $data constraints $pin]
            foreach {check type} {setup setup_rising hold hold_falling} {
                lappend lines "      timing () \{" "        related_pin : \"[lindex $clocks 0]\";" \
                    "        timing_type : $type;" \
                    "        rise_constraint (scalar) \{" "          values (\"[number [dict get $values ${check}_rise]]\");" "        \}" \
                    "        fall_constraint (scalar) \{" "          values (\"[number [dict get $values ${check}_fall]]\");" "        \}" \
                    "      \}"
            }
        }
        lappend lines "    \}"
    }

    lappend lines "    pin ($out) \{" "      direction : \"output\";" \
        "      function : \"[ogbus::field $cell function]\";"
    if {[ogbus::field $cell three_state] ne ""} {
        lappend lines "      three_state : \"[ogbus::field $cell three_state]\";" \
            "      capacitance : [number [dict get $data off_capacitance]];"
    }
    lappend lines "      max_capacitance : [number [lindex $loads end]];"

    # Timing groups: one for each related pin and kind
    set groups [dict create]
    foreach entry [dict get $data arcs] {
        lassign [dict get $entry key] related kind edge
        dict lappend groups [list $related $kind] $entry
    }
    set energies [dict create]
    dict for {group entries} $groups {
        lassign $group related kind
        set arcs [lmap entry $entries {dict get $entry sense_arc}]
        if {$kind eq "combinational"} {
            set sense [arcs::sense $arcs]
            set type combinational
        } else {
            set sense [expr {[dict get [lindex $arcs 0] low] eq "z" ? "positive_unate" : "negative_unate"}]
            set type three_state_enable
        }
        lappend lines "      timing () \{" "        related_pin : \"$related\";" \
            "        timing_sense : $sense;" "        timing_type : $type;"
        # A precharged cell's data input only rises while the cell evaluates.
        set edges {rise fall}
        if {[llength $clocks] && $related ni $clocks} {set edges rise}
        foreach edge $edges {
            set chosen [lmap entry $entries {expr {[lindex [dict get $entry key] 2] eq $edge ? $entry : [continue]}}]
            if {[llength $chosen] == 0} {error "$cell: no $edge arc from $related"}
            lassign [slowest $chosen] delays transitions
            lappend lines [table 8 cell_$edge delay_template $slews $loads $delays]
            lappend lines [table 8 ${edge}_transition delay_template $slews $loads $transitions]
            dict lappend energies [list $related $edge] {*}$chosen
        }
        lappend lines "      \}"
    }
    if {[dict exists $data disables]} {
        set by_pin [dict create]
        foreach entry [dict get $data disables] {dict lappend by_pin [dict get $entry related] $entry}
        dict for {related entries} $by_pin {
            lappend lines "      timing () \{" "        related_pin : \"$related\";" \
                "        timing_sense : positive_unate;" "        timing_type : three_state_disable;"
            foreach edge {rise fall} {
                set chosen [lmap entry $entries {expr {[dict get $entry edge] eq $edge ? $entry : [continue]}}]
                if {[llength $chosen] != 1} {error "$cell: [llength $chosen] $edge disable arcs from $related"}
                # The turn-off time stands as its own transition too, as the kit's tables have it.
                set rows [dict get [lindex $chosen 0] delay]
                lappend lines [table 8 cell_$edge delay_template $slews $loads $rows]
                lappend lines [table 8 ${edge}_transition delay_template $slews $loads $rows]
            }
            lappend lines "      \}"
        }
    }

    # Each edge's energy is the mean over side states, and from a three-state enable
    # over the events that Liberty counts as that edge, disabling ones among them.
    if {[dict exists $data turn_off]} {
        foreach entry [dict get $data turn_off] {
            dict lappend energies [list [dict get $entry related] [dict get $entry edge]] $entry
        }
    }
    set powers [dict create]
    dict for {key entries} $energies {dict set powers {*}$key [mean_rows $entries energy]}
    dict for {related edges} $powers {
        lappend lines "      internal_power () \{" "        related_pin : \"$related\";"
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} continue
            lappend lines [table 8 ${edge}_power energy_template $slews $loads [dict get $edges $edge]]
        }
        lappend lines "      \}"
    }
    lappend lines "    \}" "  \}"
    return [join $lines \n]
}

# Rise and fall capacitance of each input in pF: the mean over the side states in which
# it moves the output. The static deck runs every state of the other inputs, and the
# rest are left out.
proc liberty::input_capacitance {cell results} {
    set pins [char::input_pins $cell]
    dict for {key values} $results {
        if {[string match capacitance_* $key]} {capacitance_pin $key $pins}
    }
    set arcs [char::cell_arcs $cell]
    set result [dict create]
    foreach pin $pins {
        set rises {}
        set falls {}
        foreach arc $arcs {
            if {[dict get $arc related] ne $pin} continue
            set side [arcs::label [dict get $arc side]]
            set key capacitance_${pin}_$side
            if {![dict exists $results $key]} {error "$cell: no capacitance of $pin in its side state $side"}
            set rows [dict get $results $key]
            if {[llength $rows] != 1} {error "$cell: $key holds [llength $rows] rows, not one"}
            set values [lindex $rows 0]
            if {[llength $values] != 2} {error "$cell: $key holds [llength $values] values, not a rise and a fall"}
            lassign $values up down
            lappend rises [expr {$up * 1e12}]
            lappend falls [expr {$down * 1e12}]
        }
        if {![llength $rises]} {error "$cell: $pin has no side state"}
        dict set result $pin [list [mean $rises] [mean $falls]]
    }
    return $result
}

# The input of a key capacitance_PIN_STATE, where STATE gives every other input
proc liberty::capacitance_pin {key pins} {
    foreach pin $pins {
        set prefix capacitance_${pin}_
        if {![string match $prefix* $key]} continue
        set others [lsearch -all -inline -exact -not $pins $pin]
        if {![catch {state_of [string range $key [string length $prefix] end] $others}]} {return $pin}
    }
    error "cannot tell the pin of $key"
}

proc liberty::state_of {label pins} {
    set state [dict create]
    foreach pin $pins {
        if {![regexp "(?:^|_)[string map {. \\.} $pin]\\.(\[01\])(?:_|$)" $label -> level]} {
            error "the state '$label' gives no level of $pin"
        }
        dict set state $pin $level
    }
    return $state
}

proc liberty::library_text {corner cells} {
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set first [lindex $cells 0]
    lassign [char::grid $first $name] slews loads
    set lines [list "/* Generated by char/liberty.tcl from ngspice runs of char/char.tcl on the netlists of" \
        "   signoff extract; do not edit. */" \
        "library (ogbus_$name) \{" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" "  voltage_unit : \"1V\";" "  current_unit : \"1uA\";" \
        "  capacitive_load_unit (1, pf);" "  leakage_power_unit : \"1pW\";" "  pulling_resistance_unit : \"1kohm\";" \
        "  nom_process : 1;" "  nom_temperature : $temp;" "  nom_voltage : $vdd;" \
        "  operating_conditions ($name) \{" "    process : 1;" "    temperature : $temp;" "    voltage : $vdd;" "  \}" \
        "  default_operating_conditions : $name;" \
        "  input_threshold_pct_rise : 50;" "  input_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" "  output_threshold_pct_fall : 50;" \
        "  slew_lower_threshold_pct_rise : 20;" "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_upper_threshold_pct_rise : 80;" "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_derate_from_library : 1;" \
        "  default_cell_leakage_power : 0;" "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0.005;" "  default_input_pin_cap : 0.005;" "  default_output_pin_cap : 0;" \
        "  default_max_transition : [number [lindex $slews end]];" \
        "  lu_table_template (delay_template) \{" \
        "    variable_1 : input_net_transition;" "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([row $slews]);" "    index_2 ([row $loads]);" "  \}" \
        "  power_lut_template (energy_template) \{" \
        "    variable_1 : input_transition_time;" "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([row $slews]);" "    index_2 ([row $loads]);" "  \}"]
    foreach cell $cells {
        lappend lines [cell_text $cell $corner [collect $cell $corner]]
    }
    lappend lines "\}"
    return [join $lines \n]
}

if {[info script] eq $::argv0} {
    lassign $argv corner_name output
    set cells [lrange $argv 2 end]
    if {$corner_name eq "" || $output eq ""} {
        puts stderr "usage: tclsh char/liberty.tcl CORNER OUTPUT \[CELL ...\]"
        exit 2
    }
    if {![llength $cells]} {set cells [ogbus::built]}
    if {[catch {liberty::library_text [char::corner $corner_name] $cells} text]} {
        puts stderr "char/liberty.tcl: $text"
        exit 1
    }
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel $text
    close $channel
}
