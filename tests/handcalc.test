package require tcltest
namespace import ::tcltest::*

namespace eval handcalc_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable liberty [file join $root build lib ogbus_typ_1p20V_25C.lib]
    variable netlist [file join $root build extracted og_einvn_2.spice]
    variable kit ""
    if {[info exists ::env(PDK_ROOT)]} {set kit [file join $::env(PDK_ROOT) ihp-sg13g2]}
    variable vdd 1.2
    variable slew_span 0.6              ;# 20 % to 80 % of the input ramp
    # The Liberty runs a few percent slower than the hand delays, because the drive
    # current sags as the output nears its midpoint. The rise hand delay is about 1.4
    # times the fall, so the tolerance must stay under 25 % to reject a swapped edge.
    variable tolerance 0.15             ;# of the hand delay, either way
    variable measured ""
}
source [file join $handcalc_test::root cells library.tcl]
source [file join $handcalc_test::root char measure.tcl]

proc handcalc_test::read_text {path} {
    if {![file readable $path]} {error "no file at $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc handcalc_test::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc handcalc_test::number {word what} {
    set word [string trim $word]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
        error "$what holds '$word', which is not a number"
    }
    return [expr {double($word)}]
}

# HAND CALCULATION

# Ramp-input delay from the input midpoint, after Advanced Information Device
# Engineering, Lecture 7: CMOS Logic Integrated Circuits (1), section "Transient
# response". RAMP is the full input ramp, in the unit of TAU.
proc handcalc_test::ramp_delay {ramp tau} {
    set ramp [number $ramp "the ramp time"]
    set tau [number $tau "the time constant"]
    if {$ramp < 0 || $tau <= 0} {error "cannot take a delay for ramp $ramp and tau $tau"}
    set delay [expr {$ramp / 4 + $tau / 2}]
    if {$delay >= $ramp / 2} {return $delay}
    return [expr {sqrt($tau * $ramp / 2)}]
}

proc handcalc_test::within {hand liberty} {
    variable tolerance
    set hand [number $hand "the hand delay"]
    set liberty [number $liberty "the Liberty delay"]
    if {$hand <= 0} {error "the hand delay $hand is not positive"}
    return [expr {abs($liberty / $hand - 1) <= $tolerance}]
}

# LIBERTY

# Bodies of the groups in TEXT whose head matches the expression HEAD
proc handcalc_test::groups {text head} {
    set bodies {}
    foreach span [regexp -all -indices -inline -- "$head\\s*\\\{" $text] {
        set open [lindex $span 1]
        set depth 0
        set close -1
        for {set index $open} {$index < [string length $text]} {incr index} {
            switch -- [string index $text $index] {
                "\{" {incr depth}
                "\}" {if {[incr depth -1] == 0} {set close $index; break}}
            }
        }
        if {$close < 0} {error "a group '$head' is not closed"}
        lappend bodies [string range $text [expr {$open + 1}] [expr {$close - 1}]]
    }
    return $bodies
}

proc handcalc_test::group {text head name} {
    set bodies [groups $text $head]
    if {[llength $bodies] != 1} {error "[llength $bodies] groups $name, not 1"}
    return [lindex $bodies 0]
}

# Text of a group body without its inner groups, where its own attributes lie
proc handcalc_test::shallow {body} {
    set result ""
    set depth 0
    foreach character [split $body ""] {
        if {$character eq "\{"} {incr depth}
        if {$depth == 0} {append result $character}
        if {$character eq "\}"} {incr depth -1}
    }
    return $result
}

proc handcalc_test::attribute {body name} {
    set found [regexp -all -inline -line -- "^\\s*$name\\s*:\\s*(\[^;\]*);" [shallow $body]]
    if {[llength $found] != 2} {error "[expr {[llength $found] / 2}] attributes $name, not 1"}
    return [string trim [lindex $found 1] "\" \t"]
}

proc handcalc_test::numbers {text what} {
    set words [split $text ,]
    if {[llength $words] == 0} {error "$what is empty"}
    return [lmap word $words {number $word $what}]
}

# Index and rows of the only table NAME in BODY
proc handcalc_test::table {body name} {
    set text [group $body "\\m$name\\s*\\(\[^)\]*\\)" $name]
    foreach key {index_1 index_2} {
        set found [regexp -all -inline -- "\\m$key\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)\\s*;" $text]
        if {[llength $found] != 2} {error "$name has [expr {[llength $found] / 2}] $key, not 1"}
        set $key [numbers [lindex $found 1] "$key of $name"]
    }
    set found [regexp -all -inline -- {\mvalues\s*\(([^)]*)\)\s*;} $text]
    if {[llength $found] != 2} {error "$name has [expr {[llength $found] / 2}] values, not 1"}
    set inside [lindex $found 1]
    if {[regsub -all {"[^"]*"} $inside "" rest] != [llength $index_1] || ![regexp {^[\s,]*$} $rest]} {
        error "the values of $name are not [llength $index_1] quoted rows"
    }
    set rows [lmap {whole row} [regexp -all -inline {"([^"]*)"} $inside] {numbers $row "a row of $name"}]
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {error "a row of $name has [llength $row] values, not [llength $index_2]"}
        foreach value $row {
            if {$value <= 0} {error "$name holds the delay $value"}
        }
    }
    return [dict create slews $index_1 loads $index_2 rows $rows]
}

# Delays of the A to Z arc at the shortest slew and the heaviest load, in ns and pF.
# That point is taken because the input ramp there ends long before the output
# moves, and the cell's own capacitance is under 1 % of the load.
proc handcalc_test::liberty_point {path} {
    set text [read_text $path]
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all {\\\n} $text " " text
    set library [group $text {\mlibrary\s*\([^)]*\)} library]
    if {[attribute $library time_unit] ne "1ns"} {error "$path does not give time in ns"}
    if {![regexp {\mcapacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)\s*;} [shallow $library]]} {
        error "$path does not give capacitance in pF"
    }

    set cell [group $library {\mcell\s*\(\s*"?og_einvn_2"?\s*\)} "cell og_einvn_2"]
    set pin [group $cell {\mpin\s*\(\s*"?Z"?\s*\)} "pin Z"]
    set capacitance [number [attribute $pin capacitance] "the capacitance of Z"]
    if {$capacitance <= 0} {error "Z has the capacitance $capacitance"}

    set arcs {}
    foreach timing [groups $pin {\mtiming\s*\(\s*\)}] {
        if {[attribute $timing related_pin] eq "A" && [attribute $timing timing_type] eq "combinational"} {
            lappend arcs $timing
        }
    }
    if {[llength $arcs] != 1} {error "[llength $arcs] combinational timing groups from A, not 1"}
    set rise [table [lindex $arcs 0] cell_rise]
    set fall [table [lindex $arcs 0] cell_fall]
    foreach key {slews loads} {
        if {[dict get $rise $key] ne [dict get $fall $key]} {error "cell_rise and cell_fall have different $key"}
    }

    set column [expr {[llength [dict get $rise loads]] - 1}]
    return [dict create slew [lindex [dict get $rise slews] 0] load [lindex [dict get $rise loads] end] \
        capacitance $capacitance \
        rise [lindex [dict get $rise rows] 0 $column] fall [lindex [dict get $fall rows] 0 $column]]
}

# NGSPICE

# Saturation current of the pull-down (fall) and the pull-up (rise), in A, with
# the output held at the rail the stack pulls away from
proc handcalc_test::drive_currents {netlist kit} {
    variable vdd
    if {![file readable $netlist]} {error "no netlist at $netlist"}
    set models [file join $kit libs.tech ngspice models cornerMOSlv.lib]
    if {![file readable $models]} {error "no MOS models at $models"}
    set plugins [lsort [glob -nocomplain [file join $kit libs.tech ngspice osdi *.osdi]]]
    if {[llength $plugins] == 0} {error "no OSDI models under $kit"}

    set folder [exec mktemp -d]
    try {
        set lines [list "set num_threads=1" "set ng_nomodcheck"]
        foreach plugin $plugins {lappend lines "osdi '$plugin'"}
        write_text [file join $folder .spiceinit] [join $lines \n]\n

        set lines [list "* og_einvn_2 drive current" ".lib $models mos_tt" ".temp 25" \
            ".include $netlist" "xdut [ogbus::port_order og_einvn_2] og_einvn_2" \
            "vvdd VDD 0 $vdd" "vvss VSS 0 0" "vte_b TE_B 0 0" "va A 0 $vdd" "vz Z 0 $vdd" \
            ".control" "op" "let down = -i(vz)" "echo result pull_down \$&down" \
            "alter va dc=0" "alter vz dc=0" "op" "let up = i(vz)" "echo result pull_up \$&up" \
            "echo result done" "quit" ".endc" ".end"]
        write_text [file join $folder deck.sp] [join $lines \n]\n

        if {[catch {exec env -C $folder SPICE_USERINIT_DIR=$folder ngspice -b deck.sp 2>@1} output]} {
            error "ngspice failed: [join [lrange [split [string trim $output] \n] end-3 end] { | }]"
        }
        set results [measure::parse $output ngspice]
    } finally {
        file delete -force $folder
    }

    set currents [dict create]
    foreach {edge key} {fall pull_down rise pull_up} {
        if {![dict exists $results $key]} {error "ngspice printed no $key"}
        set current [lindex [dict get $results $key] 0 0]
        if {$current <= 0} {error "the $key current is $current A"}
        dict set currents $edge $current
    }
    return $currents
}

# Liberty point, currents, tau and hand delays, from one ngspice run
proc handcalc_test::measured {} {
    variable measured
    variable liberty
    variable netlist
    variable kit
    variable vdd
    variable slew_span
    if {$measured ne ""} {return $measured}

    # Take the output's own capacitance from the Liberty (measured with the output
    # disabled), because at this load it shifts tau by under 1 %.
    set point [liberty_point $liberty]
    set currents [drive_currents $netlist $kit]
    set capacitance [expr {[dict get $point load] + [dict get $point capacitance]}]
    set ramp [expr {[dict get $point slew] / $slew_span}]
    set result [dict create point $point capacitance $capacitance ramp $ramp]
    foreach edge {fall rise} {
        set tau [expr {$vdd * $capacitance * 1e-3 / [dict get $currents $edge]}]
        dict set result current $edge [dict get $currents $edge]
        dict set result tau $edge $tau
        dict set result hand $edge [ramp_delay $ramp $tau]
    }
    set measured $result
    return $result
}

proc handcalc_test::hand_delay {edge} {
    return [dict get [measured] hand $edge]
}

proc handcalc_test::liberty_delay {edge} {
    return [dict get [measured] point $edge]
}

# Runs the Liberty reader on a copy of the built Liberty after the edit FROM to TO
proc handcalc_test::edited_point {from to} {
    variable liberty
    set text [read_text $liberty]
    set count [regsub -- $from $text $to text]
    if {$count != 1} {error "the edit '$from' matched $count times"}
    set path [exec mktemp --suffix .lib]
    try {
        write_text $path $text
        return [liberty_point $path]
    } finally {
        file delete $path
    }
}

# FORMULA
test handcalc-formula-after-ramp "an output crossing after the ramp ends" -body {
    format %.4f [handcalc_test::ramp_delay 1 2]
} -result 1.2500

test handcalc-formula-during-ramp "an output crossing during the ramp" -body {
    format %.4f [handcalc_test::ramp_delay 2 0.1]
} -result 0.3162

test handcalc-formula-step "a step's delay" -body {
    format %.4f [handcalc_test::ramp_delay 0 2]
} -result 1.0000

test handcalc-formula-boundary "both branches meet at tau = ramp / 2" -body {
    list [format %.4f [handcalc_test::ramp_delay 2 1]] \
        [format %.4f [handcalc_test::ramp_delay 2 1.002]] \
        [format %.4f [handcalc_test::ramp_delay 2 0.998]]
} -result {1.0000 1.0010 0.9990}

test handcalc-formula-garbled "a garbled or impossible time fails" -body {
    list [catch {handcalc_test::ramp_delay 1 0}] [catch {handcalc_test::ramp_delay -1 2}] \
        [catch {handcalc_test::ramp_delay 1 2x}] [catch {handcalc_test::ramp_delay "" 2}] \
        [catch {handcalc_test::ramp_delay 1 Inf}]
} -result {1 1 1 1 1}

# TOLERANCE
test handcalc-tolerance-limits "delays just inside and just past the tolerance" -body {
    list [handcalc_test::within 1 1.149] [handcalc_test::within 1 1.151] \
        [handcalc_test::within 1 0.851] [handcalc_test::within 1 0.849]
} -result {1 0 1 0}

test handcalc-tolerance-garbled "a garbled delay fails" -body {
    list [catch {handcalc_test::within 1 1.0.2}] [catch {handcalc_test::within 0 1}] \
        [catch {handcalc_test::within 1 NaN}]
} -result {1 1 1}

# LIBERTY READER
test handcalc-liberty-point "the built Liberty gives both delays at its heaviest load" -body {
    set point [handcalc_test::liberty_point $handcalc_test::liberty]
    list [dict get $point slew] [dict get $point load] \
        [expr {[dict get $point rise] > [dict get $point fall]}]
} -result {0.0186 0.604564 1}

test handcalc-liberty-missing-file "a missing Liberty fails" -body {
    handcalc_test::liberty_point /tmp/nosuch/ogbus_typ_1p20V_25C.lib
} -returnCodes error -match glob -result "no file at *"

test handcalc-liberty-missing-table "a missing cell_fall fails" -body {
    handcalc_test::edited_point {(cell \(og_einvn_2\).*?)cell_fall} {\1cell_drop}
} -returnCodes error -result "0 groups cell_fall, not 1"

test handcalc-liberty-garbled "a garbled delay in cell_rise fails" -body {
    handcalc_test::edited_point {(cell \(og_einvn_2\).*?cell_rise.*?values \( \\\n\s*"[^,]*), } {\1x, }
} -returnCodes error -match glob -result "*is not a number"

test handcalc-liberty-short-row "a short row fails" -body {
    handcalc_test::edited_point {(cell \(og_einvn_2\).*?cell_fall.*?values \( \\\n\s*")[^,]*, } {\1}
} -returnCodes error -match glob -result "a row of cell_fall has 6 values, not 7"

test handcalc-liberty-no-capacitance "a Z without its capacitance fails" -body {
    handcalc_test::edited_point {(cell \(og_einvn_2\).*?three_state : "TE_B";\s*)capacitance} {\1max_transition}
} -returnCodes error -result "0 attributes capacitance, not 1"

# NGSPICE
test handcalc-ngspice-currents "both stacks drive a current" -body {
    set currents [handcalc_test::drive_currents $handcalc_test::netlist $handcalc_test::kit]
    list [lsort [dict keys $currents]] [expr {[dict get $currents fall] > 0 && [dict get $currents rise] > 0}]
} -result {{fall rise} 1}

test handcalc-ngspice-missing-netlist "a missing netlist fails" -body {
    handcalc_test::drive_currents /tmp/nosuch/og_einvn_2.spice $handcalc_test::kit
} -returnCodes error -match glob -result "no netlist at *"

test handcalc-ngspice-wrong-kit "a wrong kit fails" -body {
    handcalc_test::drive_currents $handcalc_test::netlist [file join [file dirname $handcalc_test::kit] nokit]
} -returnCodes error -match glob -result "no MOS models at *"

test handcalc-ngspice-fails "a netlist that ngspice rejects fails" -setup {
    set path [exec mktemp --suffix .spice]
    handcalc_test::write_text $path ".subckt og_einvn_2 A TE_B Z VDD VSS\nx0 Z A VSS VSS nokit_nmos w=1u l=0.13u\n.ends\n"
} -body {
    handcalc_test::drive_currents $path $handcalc_test::kit
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result "ngspice failed: *"

# HAND AGAINST LIBERTY
test handcalc-fall "cell_fall of A to Z lies within the tolerance of the hand delay" -body {
    handcalc_test::within [handcalc_test::hand_delay fall] [handcalc_test::liberty_delay fall]
} -result 1

test handcalc-rise "cell_rise of A to Z lies within the tolerance of the hand delay" -body {
    handcalc_test::within [handcalc_test::hand_delay rise] [handcalc_test::liberty_delay rise]
} -result 1

test handcalc-swapped "a swapped edge falls outside the tolerance" -body {
    list [handcalc_test::within [handcalc_test::hand_delay rise] [handcalc_test::liberty_delay fall]] \
        [handcalc_test::within [handcalc_test::hand_delay fall] [handcalc_test::liberty_delay rise]]
} -result {0 0}

test handcalc-doubled "twice the Liberty delay falls outside the tolerance" -body {
    list [handcalc_test::within [handcalc_test::hand_delay fall] [expr {2 * [handcalc_test::liberty_delay fall]}]] \
        [handcalc_test::within [handcalc_test::hand_delay rise] [expr {2 * [handcalc_test::liberty_delay rise]}]]
} -result {0 0}

# Only a direct run exits, because tests/all.tcl sources every file into one interpreter.
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {exit $failed}
