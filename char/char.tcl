set char_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $char_root cells library.tcl]
source [file join $char_root char reference.tcl]
source [file join $char_root char arcs.tcl]
source [file join $char_root char measure.tcl]

namespace eval char {
    variable root $::char_root
    variable lower 0.2                  ;# slew thresholds, as the kit's Liberty
    variable upper 0.8
    variable quick 0.05                 ;# ns, the edge that only sets a state
    variable pull_ohms 1000             ;# holds a disabled output at a rail
    variable rail_share 0.001           ;# settled: output within this share of VDD of its rail,
    variable current_factor 100         ;# and supply current within this factor of the static current
    variable extensions 24              ;# window extensions before a point fails
    variable growth 1.25                ;# each extension lengthens the window by this factor
    variable options "method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15"
    variable extracted [file join $::char_root build extracted]
}

# ngspice start-up in FOLDER: the kit's compact models, one thread a run
proc char::spiceinit {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck"
    foreach model [lsort [glob [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
        puts $channel "osdi '$model'"
    }
    close $channel
}

# CORNERS AND GRID

proc char::text_of {file what} {
    if {![file readable $file]} {error "no $what at $file"}
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Corners of the locked specification: name, process, vdd, temp, hbt, cap
proc char::corners {} {
    variable root
    set file [file join $root signoff ogbus.limits.toml]
    return [parse_corners [text_of $file "specification"] $file]
}

proc char::parse_corners {text file} {
    set corners {}
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\n\[" \x02} $block] \x02] 0]
        set corner [dict create hbt typ cap typ]
        foreach line [split $block \n] {
            if {[regexp {^\s*(#.*)?$} $line]} continue
            if {![regexp {^\s*(\w+)\s*=\s*(?:"([^"]*)"|([^\s"#]+))\s*(?:#.*)?$} $line -> key quoted bare]} {
                error "$file: cannot read the corner line '[string trim $line]'"
            }
            dict set corner $key [expr {$quoted ne "" ? $quoted : $bare}]
        }
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {error "a corner in $file has no $key"}
        }
        lappend corners $corner
    }
    if {[llength $corners] == 0} {error "$file names no corner"}
    return $corners
}

proc char::corner {name} {
    foreach corner [corners] {
        if {[dict get $corner name] eq $name} {return $corner}
    }
    error "no corner named $name"
}

proc char::kit_liberty {corner_name} {
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner_name.lib]
}

# Slew and load index of the kit counterpart's first cell_rise table, in ns and pF
proc char::grid {cell corner_name} {
    set counterpart [ogbus::field $cell counterpart]
    set text [text_of [kit_liberty $corner_name] "kit Liberty"]
    set start [string first "cell ($counterpart)" $text]
    if {$start < 0} {error "the kit Liberty of $corner_name has no $counterpart"}
    set rest [string range $text $start end]
    if {![regexp {cell_rise\s*\([^)]*\)\s*\{\s*index_1\s*\("([^"]*)"\);\s*index_2\s*\("([^"]*)"\)} $rest -> first second]} {
        error "cannot read the cell_rise index of $counterpart"
    }
    set slews [lmap value [split $first ,] {string trim $value}]
    set loads [lmap value [split $second ,] {string trim $value}]
    foreach value [concat $slews $loads] {
        if {![string is double -strict $value] || $value <= 0} {error "the index of $counterpart holds '$value'"}
    }
    return [list $slews $loads]
}

# RUNS OF ONE CELL AT ONE CORNER

proc char::output_pin {cell} {
    set outputs [lsearch -all -inline -index 1 [ogbus::field $cell ports] output]
    if {[llength $outputs] != 1} {error "$cell has [llength $outputs] outputs; the characteriser takes one"}
    return [lindex $outputs 0 0]
}

proc char::input_pins {cell} {
    return [lmap port [lsearch -all -inline -index 1 [ogbus::field $cell ports] input] {lindex $port 0}]
}

proc char::cell_arcs {cell} {
    return [arcs::find [input_pins $cell] [ogbus::field $cell function] [ogbus::field $cell three_state] \
        [ogbus::field $cell precharge]]
}

# Inputs that are not clocks of a precharged cell, which get setup and hold to its clock
proc char::constrained_pins {cell} {
    set precharge [ogbus::field $cell precharge]
    if {$precharge eq ""} {return {}}
    set clocks [arcs::clocks $precharge]
    if {[llength $clocks] != 1} {error "$cell: the precharge condition '$precharge' names [llength $clocks] pins, not one clock"}
    return [lmap pin [input_pins $cell] {expr {$pin in $clocks ? [continue] : $pin}}]
}

# Run names: one timing deck per arc and side state, one disable deck per three-state
# side state, and the static and off-capacitance decks.
proc char::runs {cell} {
    set runs {}
    foreach arc [cell_arcs $cell] {
        set name [dict get $arc related]_[arcs::label [dict get $arc side]]
        lappend runs [list timing_$name $arc]
        if {[dict get $arc kind] eq "three_state"} {lappend runs [list disable_$name $arc]}
    }
    foreach pin [constrained_pins $cell] {lappend runs [list constraint_$pin $pin]}
    lappend runs [list static {}]
    if {[ogbus::field $cell three_state] ne ""} {lappend runs [list offcap {}]}
    return $runs
}

# DECK TEXT

proc char::header {cell corner title} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    set lines [list "* $cell $title, [dict get $corner name]"]
    lappend lines ".lib $models/cornerMOSlv.lib mos_$process" ".lib $models/cornerMOShv.lib mos_$process"
    lappend lines ".lib $models/cornerHBT.lib hbt_[dict get $corner hbt]"
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    variable extracted
    lappend lines ".include [file join $extracted $cell.spice]"
    lappend lines "xdut [ogbus::port_order $cell] $cell" "vvdd VDD 0 {vdd}" "vvss VSS 0 0"
    return $lines
}

proc char::level {corner value} {
    return [expr {$value ? [dict get $corner vdd] : 0}]
}

# One edge of an input as PWL points: level before, at START the ramp begins
proc char::pwl {before after start ramp} {
    return "$start $before [expr {$start + $ramp}] $after"
}

# A precharged cell's clock at a held level: at BEFORE from the start (low, so the
# cell precharges), then a quick edge at 0.1 ns to the level
proc char::clock_edge {corner value before} {
    variable quick
    if {!$value} {return 0}
    set ramp [expr {$quick * 1e-9 / 0.6}]
    return "pwl(0 $before [pwl $before [level $corner 1] 0.1e-9 [format %.6g $ramp]])"
}

# Output events of one timing deck, each run as a transient of its own from the
# operating point at the input's FROM level. A three-state enable input drives the
# output from the other rail and then disables it while the pull holds it at its level.
# A precharged cell's data input rises once, after its clock has ended the precharge,
# and any other input has both edges.
proc char::timing_events {cell arc} {
    set clocks [arcs::clocks [ogbus::field $cell precharge]]
    set low [dict get $arc low]
    set high [dict get $arc high]
    if {[dict get $arc kind] eq "three_state"} {
        set start [expr {$low eq "z" ? 0 : 1}]
        set driven [expr {$low eq "z" ? $high : $low}]
        return [list \
            [dict create from $start to [expr {1 - $start}] rail $driven timed 1 pull [expr {1 - $driven}] released 1] \
            [dict create from [expr {1 - $start}] to $start rail $driven timed 0 pull $driven released 0]]
    }
    if {[llength $clocks] && [dict get $arc related] ni $clocks} {
        set start [expr {$low ? 1 : 0}]
        return [list [dict create from $start to [expr {1 - $start}] rail 1 timed 1]]
    }
    return [list [dict create from 0 to 1 rail $high timed 1] [dict create from 1 to 0 rail $low timed 1]]
}

# alterparam lines of one event's transient or, with FINAL set, of its final state
# held from the start
proc char::event_params {corner event final} {
    set to [level $corner [dict get $event to]]
    set from [expr {$final ? $to : [level $corner [dict get $event from]]}]
    set lines [list "alterparam from=$from" "alterparam to=$to"]
    if {[dict exists $event pull]} {
        set released [dict get $event released]
        lappend lines "alterparam pull=[expr {$final && $released ? 0 : 1}]" "alterparam released=$released" \
            "alterparam pull_rail=[level $corner [dict get $event pull]]"
    }
    return $lines
}

# One event's transient, paused at each end of its window until the output is within
# rail_share of VDD of RAIL and the mean supply current over the last 5 % of the window
# is within current_factor of the static current, either way. The window's end is left
# in check. A window still unsettled after the last extension prints an error line.
proc char::settle_lines {corner out rail index where} {
    variable rail_share
    variable current_factor
    variable extensions
    variable growth
    set vdd [dict get $corner vdd]
    set longest [format %.6g [expr {pow($growth, $extensions)}]]
    return [list \
        "let span = tr + 0.2e-9 + 5e-9*\$ld/1e-12" "let check = t1s + tr + span" \
        "let last = t1s + tr + span*$longest + 20e-12" "let extension = 0" "let settled = 0" \
        "stop when time > \$&check" "tran 1e-12 \$&last 0 \$&tmax" \
        "while settled eq 0" \
        "meas tran level find v($out) at=\$&check" \
        "let tail = check - 0.05*(check - window_start)" \
        "meas tran supply avg i(vvdd) from=\$&tail to=\$&check" \
        "let ratio = supply/static_$index" \
        "let settled = (abs(level - [level $corner $rail]) le [format %.6g [expr {$rail_share * $vdd}]]) and (ratio le $current_factor) and (ratio ge [format %.6g [expr {1.0 / $current_factor}]])" \
        "if settled eq 0" \
        "if extension ge $extensions" \
        "echo error: $where point \$&row \$&column event $index has not settled after $extensions extensions" \
        "let settled = 1" \
        "else" \
        "let extension = extension + 1" "let span = span*$growth" "let check = t1s + tr + span" \
        "delete all" "stop when time > \$&check" "resume" \
        "end" "end" "end" "delete all"]
}

proc char::timing_deck {cell corner arc grid} {
    variable lower
    variable upper
    variable options
    variable pull_ohms
    lassign $grid slews loads
    set vdd [dict get $corner vdd]
    set out [output_pin $cell]
    set related [dict get $arc related]
    set side [dict get $arc side]
    set where "$cell $related [arcs::label $side]"
    set clocks [arcs::clocks [ogbus::field $cell precharge]]
    set events [timing_events $cell $arc]
    set first [expr {[llength $clocks] && $related ni $clocks ? 0.6e-9 : 0.1e-9}]
    set swing [format %.6g [expr {$upper - $lower}]]

    set lines [header $cell $corner "$related timing, [arcs::label $side]"]
    lappend lines ".param sl=1e-11 ld=1e-15 tr={sl/$swing} t1s=$first from=0 to=0 clock_low=0"
    lappend lines "v$related $related 0 pwl(0 {from} {t1s} {from} {t1s+tr} {to})"
    set clocked 0
    dict for {pin value} $side {
        if {$pin in $clocks} {
            lappend lines "v$pin $pin 0 [clock_edge $corner $value {{clock_low}}]"
            set clocked 1
        } else {
            lappend lines "v$pin $pin 0 [level $corner $value]"
        }
    }
    lappend lines "cload $out 0 {ld}"
    if {[dict get $arc kind] eq "three_state"} {
        lappend lines ".param pull=1 released=1 pull_rail=0" \
            "vhold hold 0 pwl(0 {pull} {t1s-40e-12} {pull} {t1s-20e-12} {pull*(1-released)})" \
            "bhold $out 0 i=v(hold)*(v($out)-{pull_rail})/$pull_ohms"
    }
    lappend lines ".option $options"

    # Vectors made before any run outlive each run's plot.
    lappend lines ".control" "set slews = ( [lmap value $slews {format %.6g [expr {$value * 1e-9}]}] )" \
        "set loads = ( [lmap value $loads {format %.6g [expr {$value * 1e-12}]}] )"
    set names {row column tr t1s tmax window_start span check last extension settled level tail supply ratio}
    for {set index 1} {$index <= [llength $events]} {incr index} {
        lappend names static_$index delay_$index slew_$index charge_$index length_$index
    }
    foreach name $names {lappend lines "let $name = 0"}

    # STATIC CURRENT OF EACH FINAL STATE
    if {$clocked} {lappend lines "alterparam clock_low=$vdd"}
    set index 0
    foreach event $events {
        incr index
        lappend lines {*}[event_params $corner $event 1] "reset" "op" "let static_$index = i(vvdd)" "destroy all" \
            "if static_$index ge 0" "echo error: $where event $index: the final state draws no current from VDD" "end"
    }
    if {$clocked} {lappend lines "alterparam clock_low=0"}

    # GRID
    set half [expr {$vdd / 2}]
    lappend lines "let t1s = $first" "let window_start = t1s - 0.05e-9" \
        "foreach sl \$slews" "let column = 0" "foreach ld \$loads"
    set index 0
    set values {}
    foreach event $events {
        incr index
        lappend lines "alterparam sl=\$sl" "alterparam ld=\$ld" {*}[event_params $corner $event 0] "reset" \
            "let tr = \$sl/$swing" \
            "let tmax = tr/20" "if tmax > 10e-12" "let tmax = 10e-12" "end" "if tmax < 1e-12" "let tmax = 1e-12" "end" \
            {*}[settle_lines $corner $out [dict get $event rail] $index $where]
        if {[dict get $event timed]} {
            set input [expr {[dict get $event from] < [dict get $event to] ? "rise" : "fall"}]
            set output [expr {[dict get $event rail] ? "rise" : "fall"}]
            set low_mark [expr {$vdd * ($output eq "rise" ? $lower : $upper)}]
            set high_mark [expr {$vdd * ($output eq "rise" ? $upper : $lower)}]
            lappend lines \
                "meas tran delay trig v($related) val=$half $input=1 targ v($out) val=$half $output=1" \
                "meas tran slew trig v($out) val=$low_mark $output=1 targ v($out) val=$high_mark $output=1" \
                "let delay_$index = delay" "let slew_$index = slew"
            lappend values "\$&delay_$index" "\$&slew_$index"
        }
        lappend lines "meas tran charge integ i(vvdd) from=\$&window_start to=\$&check" \
            "let charge_$index = charge" "let length_$index = check - window_start" "destroy all"
        lappend values "\$&charge_$index" "\$&static_$index" "\$&length_$index"
    }
    lappend lines "echo result point \$&row \$&column [join $values]" \
        "let column = column + 1" "end" "let row = row + 1" "end" \
        "echo result done" "quit" ".endc" ".end"
    return [join $lines \n]
}

# Turn-off time of a three-state output: from the related pin's midpoint until the
# current into a source holding the output at VDD/2 has fallen to a tenth of its
# enabled value. The load does not enter, so one run a slew serves the whole row.
proc char::disable_deck {cell corner arc grid} {
    variable lower
    variable upper
    variable options
    lassign $grid slews
    set vdd [dict get $corner vdd]
    set out [output_pin $cell]
    set related [dict get $arc related]
    set side [dict get $arc side]
    set enabled [expr {[dict get $arc low] eq "z" ? 1 : 0}]
    set before [level $corner $enabled]
    set after [level $corner [expr {1 - $enabled}]]
    set edge [expr {$enabled ? "fall" : "rise"}]

    set lines [header $cell $corner "$related turn-off, [arcs::label $side]"]
    lappend lines ".param sl=1e-11 tr={sl/[format %.6g [expr {$upper - $lower}]]}"
    lappend lines "v$related $related 0 pwl(0 $before 0.2e-9 $before {0.2e-9+tr} $after)"
    dict for {pin value} $side {lappend lines "v$pin $pin 0 [level $corner $value]"}
    lappend lines "vclamp $out 0 [expr {$vdd / 2}]" ".option $options"
    lappend lines ".control" "set slews = ( [lmap value $slews {format %.6g [expr {$value * 1e-9}]}] )" "let row = 0" \
        "foreach sl \$slews" "alterparam sl=\$sl" "reset" \
        "let tr = \$sl/[format %.6g [expr {$upper - $lower}]]" "let tend = 0.2e-9 + 3*tr + 2e-9" \
        "let tmax = tr/20" "if tmax > 10e-12" "let tmax = 10e-12" "end" "if tmax < 1e-12" "let tmax = 1e-12" "end" \
        "tran 1e-12 \$&tend 0 \$&tmax" \
        "meas tran current_on find i(vclamp) at=0.19e-9" \
        "let tenth = 0.1*current_on" \
        "meas tran time_mid when v($related)=[expr {$vdd / 2}] $edge=1" \
        "meas tran time_off when i(vclamp)=\$&tenth cross=1 from=0.2e-9" \
        "let delay = time_off - time_mid" \
        "echo result row \$&row \$&delay \$&current_on" \
        "destroy all" "let row = row + 1" "end" "echo result done" "quit" ".endc" ".end"
    return [join $lines \n]
}

# Leakage in every input state, and each input's capacitance as charge over swing
# on a quick edge, in every side state, with the lightest load on the output
proc char::static_deck {cell corner grid} {
    variable options
    lassign $grid slews loads
    set vdd [dict get $corner vdd]
    set out [output_pin $cell]
    set inputs [input_pins $cell]
    set clocks [arcs::clocks [ogbus::field $cell precharge]]
    set lines [header $cell $corner "leakage and input capacitance"]
    foreach pin $inputs {lappend lines "v$pin $pin 0 pwl(0 0 1 0)"}
    lappend lines "cload $out 0 [expr {[lindex $loads 0] * 1e-12}]" ".option $options" ".control"

    # A precharged cell has no unique operating point while it evaluates, so its
    # leakage is read at the end of a transient that starts in the precharge.
    foreach state [arcs::states $inputs] {
        foreach pin $inputs {
            lappend lines "alter @v$pin\[pwl\] = \[ [held_points $corner $pin [dict get $state $pin] $clocks] \]"
        }
        if {[llength $clocks]} {
            lappend lines "tran 1e-12 2.5e-9 0 10e-12" "meas tran current avg i(vvdd) from=2e-9 to=2.5e-9" \
                "let power = -current*$vdd" "echo result leakage_[arcs::label $state] \$&power" "destroy all"
        } else {
            lappend lines "op" "let power = -i(vvdd)*$vdd" "echo result leakage_[arcs::label $state] \$&power"
        }
    }

    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        foreach side [arcs::states $others] {
            dict for {other value} $side {
                lappend lines "alter @v$other\[pwl\] = \[ [held_points $corner $other $value $clocks] \]"
            }
            lappend lines "alter @v$pin\[pwl\] = \[ [sweep_points $vdd] \]" \
                {*}[sweep_lines v$pin $vdd capacitance_${pin}_[arcs::label $side]]
        }
        lappend lines "alter @v$pin\[pwl\] = \[ 0 0 1 0 \]"
    }
    lappend lines "echo result done" "quit" ".endc" ".end"
    return [join $lines \n]
}

# PWL points of an input held at one level; a clock of a precharged cell rises to it
# from the precharge, as in clock_edge
proc char::held_points {corner pin value clocks} {
    variable quick
    set volts [level $corner $value]
    if {$pin ni $clocks || !$value} {return "0 $volts 1 $volts"}
    set ramp [expr {$quick * 1e-9 / 0.6}]
    return "0 0 [pwl 0 $volts 0.1e-9 [format %.6g $ramp]] 1 $volts"
}

# Setup to the rising clock and hold to the falling clock of one input of a precharged
# cell, searched at the middle slew and load of its grid. The clock is high from tc to
# tf; the input's midpoint lies OFF before tc (setup) or after tf (hold). Each search
# first tries OFF = 0 and gives 0 if that passes, so no constraint is negative.
# Criteria, by what the input's edge does to the function while the clock is high:
#   1 to 0, setup: the output stays under a tenth of VDD (no runt)
#   0 to 1, setup: the output's midpoint is pushed out no more than a tenth of the
#           clock-to-output delay of an input that settled long before
#   0 to 1, hold: no runt above a tenth of VDD after a late edge
proc char::constraint_deck {cell corner pin grid} {
    set lines [constraint_preamble $cell $corner $pin $grid]
    set index 0
    foreach case [constraint_cases $cell $pin] {
        lassign $case check edge criterion side
        set label [arcs::label $side]
        incr index
        lappend lines {*}[search_lines $cell $corner $pin $case $index]
        lappend lines "echo result ${check}_${edge}_[expr {$label eq "" ? "none" : $label}] \$&found$index"
    }
    lappend lines "echo result done" "quit" ".endc" ".end"
    return [join $lines \n]
}

# Netlist, sources and control start of a constraint deck
proc char::constraint_preamble {cell corner pin grid} {
    variable options
    lassign $grid slews loads
    set middle [expr {[llength $slews] / 2}]
    set ramp [format %.6g [expr {[lindex $slews $middle] * 1e-9 / 0.6}]]
    set load [expr {[lindex $loads $middle] * 1e-12}]
    set clock [arcs::clocks [ogbus::field $cell precharge]]
    set others [lsearch -all -inline -exact -not [constrained_pins $cell] $pin]

    set lines [header $cell $corner "$pin setup and hold to $clock"]
    lappend lines ".param tr=$ramp tc={2e-9+tr} tf={tc+2e-9} tend={tf+1e-9+tr}" \
        ".param td=1e-9 before=0 after=0" \
        "v$clock $clock 0 pwl(0 0 {tc-tr/2} 0 {tc+tr/2} {vdd} {tf-tr/2} {vdd} {tf+tr/2} 0)" \
        "v$pin $pin 0 pwl(0 {before} {td-tr/2} {before} {td+tr/2} {after})"
    foreach other $others {lappend lines ".param level_$other=0" "v$other $other 0 {level_$other}"}
    lappend lines "cload [output_pin $cell] 0 [format %.6g $load]" ".option $options" ".control" \
        "let tr = $ramp" "let tc = 2e-9 + tr" "let tf = tc + 2e-9" \
        "let tend = tf + 1e-9 + tr" "let tmax = tr/20" "if tmax > 5e-12" "let tmax = 5e-12" "end" \
        "let offset = 0" "let low = 0" "let high = 0" "let step = 0" "let td = 0"
    return $lines
}

# Searches of one input: {check edge criterion side} for every side state of the
# other constrained inputs and each edge that changes the function while the clock is high
proc char::constraint_cases {cell pin} {
    set function [ogbus::field $cell function]
    set clock [arcs::clocks [ogbus::field $cell precharge]]
    set others [lsearch -all -inline -exact -not [constrained_pins $cell] $pin]
    set cases {}
    foreach side [arcs::states $others] {
        foreach edge {rise fall} {
            set from [expr {$edge eq "rise" ? 0 : 1}]
            set levels [dict merge $side [list $clock 1]]
            set before [arcs::evaluate $function [dict merge $levels [list $pin $from]]]
            set after [arcs::evaluate $function [dict merge $levels [list $pin [expr {1 - $from}]]]]
            if {$before == $after} continue
            if {$before} {
                lappend cases [list setup $edge runt $side]
            } else {
                lappend cases [list setup $edge pushout $side] [list hold $edge runt $side]
            }
        }
    }
    return $cases
}

# ngspice control lines of one search, leaving the passing offset in found<INDEX>.
# Vectors that must outlive a run's plot are made before its transient.
proc char::search_lines {cell corner pin case index} {
    lassign $case check edge criterion side
    set vdd [dict get $corner vdd]
    set limit [format %.6g [expr {0.1 * $vdd}]]
    set half [format %.6g [expr {$vdd / 2}]]
    set out [output_pin $cell]
    set clock [arcs::clocks [ogbus::field $cell precharge]]
    set from [expr {$edge eq "rise" ? 0 : 1}]
    set lines {}
    # reset undoes alter, so the side levels are parameters
    dict for {other value} $side {lappend lines "alterparam level_$other=[level $corner $value]"}
    lappend lines "alterparam before=[level $corner $from]" "alterparam after=[level $corner [expr {1 - $from}]]" \
        "let passed = 0" "let found$index = 0" "let reference = 0" "let check = 0"
    set edge_time [expr {$check eq "setup" ? "tc - offset" : "tf + offset"}]

    # One trial at the offset in vector OFFSET sets PASSED to 1 or 0
    set trial [list "let td = $edge_time" "alterparam td=\$&td" "reset" "tran 1e-12 \$&tend 0 \$&tmax"]
    switch -- $criterion {
        runt {
            lappend trial "meas tran peak max v($out) from=\$&tc to=\$&tend" "let passed = peak lt $limit"
        }
        pushout {
            lappend trial "let check = tc + 1.1*reference" \
                "meas tran late find v($out) at=\$&check" "let passed = late gt $half"
        }
    }
    lappend trial "destroy all"

    if {$criterion eq "pushout"} {
        lappend lines "let td = tc - 1.5e-9" "alterparam td=\$&td" "reset" "tran 1e-12 \$&tend 0 \$&tmax" \
            "meas tran settled trig v($clock) val=$half rise=1 targ v($out) val=$half rise=1" \
            "let reference = settled" "destroy all"
    }
    lappend lines "let offset = 0" {*}$trial
    lappend lines "if passed" "let found$index = 0" "else" \
        "let low = 0" "let high = 1e-9" "let offset = high" {*}$trial \
        "if passed eq 0" "echo error: $pin $check $edge [arcs::label $side] fails 1 ns from the clock edge" "end" \
        "let step = 0.1*high" "if step < 5e-12" "let step = 5e-12" "end" \
        "while high - low > step" \
        "let offset = (low + high)/2" {*}$trial \
        "if passed" "let high = offset" "else" "let low = offset" "end" \
        "let step = 0.1*high" "if step < 5e-12" "let step = 5e-12" "end" \
        "end" \
        "let found$index = high" "end"
    return $lines
}

# Capacitance of a disabled three-state output, in each state of the other inputs
# that turns it off: a source sweeps the output over the rails and the charge is read.
proc char::offcap_deck {cell corner} {
    variable options
    set vdd [dict get $corner vdd]
    set out [output_pin $cell]
    set inputs [input_pins $cell]
    set lines [header $cell $corner "disabled output capacitance"]
    foreach pin $inputs {lappend lines "v$pin $pin 0 0"}
    lappend lines "vout $out 0 pwl([sweep_points $vdd])"
    lappend lines ".option $options" ".control"
    foreach state [arcs::states $inputs] {
        if {[arcs::output [ogbus::field $cell function] [ogbus::field $cell three_state] $state] ne "z"} continue
        foreach pin $inputs {lappend lines "alter v$pin dc=[level $corner [dict get $state $pin]]"}
        lappend lines {*}[sweep_lines vout $vdd offcap_[arcs::label $state]]
    }
    lappend lines "echo result done" "quit" ".endc" ".end"
    return [join $lines \n]
}

# A quick rise at 0.2 ns and fall at 3 ns, as PWL points
proc char::sweep_points {vdd} {
    variable quick
    set ramp [expr {$quick * 1e-9 / (0.8 - 0.2)}]
    return "0 0 0.2e-9 0 [expr {0.2e-9 + $ramp}] $vdd 3e-9 $vdd [expr {3e-9 + $ramp}] 0"
}

# Charge over swing of SOURCE for the rising and falling sweep of a 6 ns run
proc char::sweep_lines {source vdd key} {
    return [list "tran 1e-12 6e-9 0 5e-12" \
        "meas tran charge_rise integ i($source) from=0.1e-9 to=2.9e-9" \
        "meas tran charge_fall integ i($source) from=2.9e-9 to=5.9e-9" \
        "let up = -charge_rise/$vdd" "let down = charge_fall/$vdd" \
        "echo result $key \$&up \$&down" "destroy all"]
}

proc char::deck {cell corner run arc grid} {
    switch -glob -- $run {
        timing_* {return [timing_deck $cell $corner $arc $grid]}
        disable_* {return [disable_deck $cell $corner $arc $grid]}
        constraint_* {return [constraint_deck $cell $corner $arc $grid]}
        static {return [static_deck $cell $corner $grid]}
        offcap {return [offcap_deck $cell $corner]}
    }
    error "no deck for run $run"
}

proc char::folder {corner_name cell run} {
    variable root
    return [file join $root build char $corner_name $cell $run]
}
