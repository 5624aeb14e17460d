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

# CORNERS

test corners-comment {a value with a comment after it is read, and hbt and cap default to typ} -body {
    char::parse_corners [join {
        {[[corner]]} {name = "slow"} {process = "ss"} {vdd = 1.08} {temp = 125}
        {cap = "bcs"                 # MIM at its least}
        {} {[[spec]]} {name = "row"}
        {[[corner]]} {name = "typ"} {process = "tt"} {vdd = 1.2} {temp = 25}
    } \n] limits.toml
} -result {{hbt typ cap bcs name slow process ss vdd 1.08 temp 125} {hbt typ cap typ name typ process tt vdd 1.2 temp 25}}

test corners-garbled {a corner line that cannot be read fails} -body {
    char::parse_corners [join {{[[corner]]} {name = "typ"} {process = "tt"} {vdd 1.2} {temp = 25}} \n] limits.toml
} -returnCodes error -result {limits.toml: cannot read the corner line 'vdd 1.2'}

test corners-missing-key {a corner without its supply fails} -body {
    char::parse_corners [join {{[[corner]]} {name = "typ"} {process = "tt"} {temp = 25}} \n] limits.toml
} -returnCodes error -result {a corner in limits.toml has no vdd}

test corners-none {a specification without corners fails} -body {
    char::parse_corners [join {{[[spec]]} {name = "row"}} \n] limits.toml
} -returnCodes error -result {limits.toml names no corner}

test corners-locked {the locked corners carry their MIM corners} -body {
    lmap corner [char::corners] {list [dict get $corner name] [dict get $corner cap]}
} -result {{typ_1p20V_25C typ} {slow_1p08V_125C bcs} {fast_1p32V_m40C wcs}}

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

test arcs-precharge {og_dmux2_1: data arcs only while CLK is high, and only where the output rises} -body {
    set found [arcs::find {CLK D0 D1 S} {CLK&((S&D1)|(!S&D0))} {} {!CLK}]
    lmap arc $found {
        expr {[dict get $arc related] eq "CLK" ? [continue] : [list [dict get $arc related] [dict get $arc side] [dict get $arc low] [dict get $arc high]]}
    }
} -result {{D0 {CLK 1 D1 0 S 0} 0 1} {D0 {CLK 1 D1 1 S 0} 0 1} {D1 {CLK 1 D0 0 S 1} 0 1} {D1 {CLK 1 D0 1 S 1} 0 1} {S {CLK 1 D0 0 D1 1} 0 1} {S {CLK 1 D0 1 D1 0} 1 0}}

test arcs-precharge-clock {the clock keeps both edges in every state that lets it move the output} -body {
    llength [lmap arc [arcs::find {CLK D0 D1 S} {CLK&((S&D1)|(!S&D0))} {} {!CLK}] {
        expr {[dict get $arc related] eq "CLK" ? $arc : [continue]}
    }]
} -result 4

test arcs-precharge-two-clocks {a precharge condition over two pins gives no single clock} -setup {
    dict set ogbus::cells og_two_clocks {kind row built 0 ports {{A input} {B input} {Y output}}
        function {A&B} three_state {} precharge {!A&!B} counterpart sg13g2_mux2_1 compare nearest}
} -body {
    char::constrained_pins og_two_clocks
} -cleanup {
    dict unset ogbus::cells og_two_clocks
} -returnCodes error -match glob -result {*names 2 pins, not one clock}

test constraint-cases-dmux {each input of og_dmux2_1 is searched where its edge changes X while CLK is high} -body {
    lmap case [char::constraint_cases og_dmux2_1 S] {lrange $case 0 2}
} -result {{setup rise pushout} {hold rise runt} {setup fall runt} {setup rise runt} {setup fall pushout} {hold fall runt}}

# CONSTRAINTS

proc char_test::constraint_file {lines} {
    set file [file join [exec mktemp -d] deck.out]
    set channel [open $file w]
    puts $channel [char_test::output $lines]
    close $channel
    return $file
}

test constraints-worst-later {the greater setup of two side states is taken, found second} -body {
    liberty::constraints [char_test::constraint_file {"result setup_rise_S.0 2e-11" "result setup_rise_S.1 5e-11"
        "result setup_fall_S.0 0" "result hold_rise_S.0 0"}]
} -result {setup_rise 0.05 setup_fall 0.0 hold_rise 0.0 hold_fall 0.0}

test constraints-worst-earlier {and found first} -body {
    liberty::constraints [char_test::constraint_file {"result setup_rise_S.0 5e-11" "result setup_rise_S.1 2e-11"
        "result setup_fall_S.0 0" "result hold_rise_S.0 0"}]
} -result {setup_rise 0.05 setup_fall 0.0 hold_rise 0.0 hold_fall 0.0}

test constraints-hold-both-edges {hold is the greater over both input edges, for both} -body {
    liberty::constraints [char_test::constraint_file {"result setup_rise_S.0 0" "result setup_fall_S.0 0"
        "result hold_rise_S.0 1e-11" "result hold_fall_S.1 3e-11"}]
} -result {setup_rise 0.0 setup_fall 0.0 hold_rise 0.03 hold_fall 0.03}

test constraints-missing-search {a run without a falling setup search fails} -body {
    liberty::constraints [char_test::constraint_file {"result setup_rise_S.0 0" "result hold_rise_S.0 0"}]
} -returnCodes error -match glob -result {*no setup fall search}

test constraints-unknown {an unknown result name fails} -body {
    liberty::constraints [char_test::constraint_file {"result setup_rise_S.0 0" "result setup_fall_S.0 0"
        "result hold_rise_S.0 0" "result recovery_rise_S.0 0"}]
} -returnCodes error -match glob -result {*unknown result 'recovery_rise_S.0'}

test constraints-garbled {a garbled value fails} -body {
    liberty::constraints [char_test::constraint_file {"result setup_rise_S.0 0" "result setup_fall_S.0 4.x"
        "result hold_rise_S.0 0"}]
} -returnCodes error -match glob -result {*is not a number}

test constraints-unbounded {a search with no passing offset fails the run} -body {
    liberty::constraints [char_test::constraint_file {"result setup_rise_S.0 0" "error: S setup fall S.0 fails 1 ns from the clock edge"
        "result setup_fall_S.0 1e-9" "result hold_rise_S.0 0"}]
} -returnCodes error -match glob -result {*fails 1 ns from the clock edge*}

# BUILT VIEWS

test views-max-capacitance {each output's max_capacitance is the largest load the characteriser ran} -body {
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

test views-specify {each specify delay is the typical Liberty's entry [3][3]} -body {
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
            if {![dict exists $tables cell_fall]} {
                # A precharged cell's input arc rises only and has one delay.
                if {![regexp "\\($related => \[A-Z0-9_\]+\\) = ($::verilog::number);" $text -> one] || $one != $rise} {
                    lappend wrong "$cell $related"
                }
                continue
            }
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
