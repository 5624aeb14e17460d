package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char char.tcl]
source [file join $root char liberty.tcl]
source [file join $root gen verilog.tcl]

namespace eval char_test {
    variable root $::root
}

proc char_test::output {lines} {
    return [join [concat $lines [list "result done"]] \n]
}

# MEASUREMENT PARSER

test parse-rows {each name keeps its rows in order} -body {
    measure::parse [char_test::output {"result point 0 0 1e-10 2e-10" "result point 0 1 3e-10 4e-10"}]
} -result {point {{0.0 0.0 1e-10 2e-10} {0.0 1.0 3e-10 4e-10}}}

test parse-failed-measure {a failed measure fails, never reads as a zero} -body {
    measure::parse [char_test::output {"Error: measure  delay_two  trig(TRIG) : out of interval" "result point 0 0 1e-10"}]
} -returnCodes error -match glob -result {*out of interval*}

test parse-missing-vector {a value that ngspice could not print fails} -body {
    measure::parse [char_test::output {"delay_one: no such vector." "result point 0 0 1e-10"}]
} -returnCodes error -match glob -result {*no such vector*}

test parse-garbled-number {a garbled number fails} -body {
    measure::parse [char_test::output {"result point 0 0 1.2.3e-10"}]
} -returnCodes error -match glob -result {*'1.2.3e-10'*is not a number}

test parse-nan {nan is no number} -body {
    measure::parse [char_test::output {"result leakage_A.0 nan"}]
} -returnCodes error -match glob -result {*is not a number}

test parse-unfinished {a run that stopped before its end fails} -body {
    measure::parse "result point 0 0 1e-10"
} -returnCodes error -match glob -result {*did not reach its end}

test parse-missing-file {a missing ngspice output fails} -body {
    measure::read /nonexistent/deck.out
} -returnCodes error -match glob -result {no ngspice output at*}

# WORST STATE

test worst-later {the greater value is found after the first} -body {
    measure::worst {2.0 5.0}
} -result {5.0 1}

test worst-earlier {and before it} -body {
    measure::worst {5.0 2.0}
} -result {5.0 0}

test worst-empty {nothing to pick from fails} -body {
    measure::worst {}
} -returnCodes error -match glob -result {no value*}

test slowest-both-orders {per point, the slower state's delay comes with that state's slew} -body {
    set first [dict create delay {{1.0 4.0}} slew {{10.0 40.0}}]
    set second [dict create delay {{2.0 3.0}} slew {{20.0 30.0}}]
    set forward [liberty::slowest [list $first $second]]
    set backward [liberty::slowest [list $second $first]]
    list [expr {$forward eq $backward}] $forward
} -result {1 {{{2.0 4.0}} {{20.0 40.0}}}}

test offcap-larger-state {the off capacitance takes the larger A state, in either order} -body {
    list [measure::worst {0.0041 0.0052}] [measure::worst {0.0052 0.0041}]
} -result {{0.0052 1} {0.0052 0}}

# ENERGY

test energy-rising {a rising output leaves the load's C V^2 out} -body {
    format %.4f [liberty::energy -1e-12 0 1e-9 1.2 0.5 1]
} -result 0.4800

test energy-falling {a falling output keeps all that the supply gave} -body {
    format %.4f [liberty::energy -1e-12 0 1e-9 1.2 0.5 0]
} -result 1.2000

test energy-standing {standing current over the window is taken off} -body {
    format %.4f [liberty::energy -1e-12 1e-4 1e-9 1.2 0.5 0]
} -result 1.0800

# ARCS

test arcs-einvn {og_einvn_2: A inverts, TE_B enables or disables in each state of A} -body {
    set found [arcs::find {A TE_B} {!A} {TE_B}]
    lmap arc $found {list [dict get $arc related] [dict get $arc side] [dict get $arc low] [dict get $arc high]}
} -result {{A {TE_B 0} 1 0} {TE_B {A 0} 1 z} {TE_B {A 1} 0 z}}

test arcs-mux-sense {og_mux2_2: data inputs are positive, the select is non-unate} -body {
    set found [arcs::find {D0 D1 S} {(S&D1)|(!S&D0)} {}]
    lmap pin {D0 D1 S} {arcs::sense [lmap arc $found {expr {[dict get $arc related] eq $pin ? $arc : [continue]}}]}
} -result {positive_unate positive_unate non_unate}

test arcs-garbled {a function naming an unknown pin fails} -body {
    arcs::find {A} {!B} {}
} -returnCodes error -match glob -result {*names B, which has no level}

# BUILT VIEWS

proc char_test::built {file} {
    return [file exists [file join $char_test::root $file]]
}

testConstraint views [expr {[char_test::built build/lib/ogbus_typ_1p20V_25C.lib] && [char_test::built build/verilog/og_einvn_2.v]}]

test views-max-capacitance {each output's max_capacitance is the largest load the characteriser ran} -constraints views -body {
    set wrong {}
    foreach corner [char::corners] {
        set name [dict get $corner name]
        set library [verilog::read_liberty [file join $char_test::root build lib ogbus_$name.lib]]
        foreach cell [ogbus::built] {
            set pin [verilog::find_pin [verilog::find_cell $library $cell] $cell [char::output_pin $cell]]
            set stated [verilog::attribute $pin max_capacitance]
            set largest [lindex [char::grid $cell $name] 1 end]
            if {abs($stated - $largest) > 1e-9} {lappend wrong "$cell $name $stated $largest"}
        }
    }
    set wrong
} -result {}

test views-specify {each specify delay is the typical Liberty's entry [3][3]} -constraints views -body {
    set wrong {}
    set library [verilog::read_liberty [file join $char_test::root build lib ogbus_typ_1p20V_25C.lib]]
    foreach cell [ogbus::built] {
        set channel [open [file join $char_test::root build verilog $cell.v]]
        set text [read $channel]
        close $channel
        set pin [verilog::find_pin [verilog::find_cell $library $cell] $cell [char::output_pin $cell]]
        foreach timing [verilog::children $pin timing] {
            if {[verilog::attribute $timing timing_type combinational] ne "combinational"} continue
            set related [string trim [verilog::attribute $timing related_pin] \"]
            set tables [dict create]
            foreach table [dict get $timing groups] {dict set tables [dict get $table type] $table}
            set rise [verilog::middle_value [dict get $tables cell_rise] $cell]
            set fall [verilog::middle_value [dict get $tables cell_fall] $cell]
            if {![regexp "\\($related => \[A-Z0-9_\]+\\) = \\(($::verilog::number), ($::verilog::number)\\);" $text -> one two]
                    || $one != $rise || $two != $fall} {
                lappend wrong "$cell $related"
            }
        }
    }
    set wrong
} -result {}

cleanupTests
