package require tcltest
namespace import ::tcltest::*

namespace eval input_cap_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases input_cap]
    variable scratch [exec mktemp -d]
    variable corner_name typ_1p20V_25C
    variable limit 0.05                 ;# either way, as the arcs of issue 1
    variable slew 50e-12                ;# 20 % to 80 %

    # Side states worked out from each function: the other inputs at which the pin moves the output
    variable side_states {
        og_einvn_2 {A {{TE_B 0}}}
        og_mux2_2 {D0 {{D1 0 S 0} {D1 1 S 0}}}
    }
}
source [file join $input_cap_test::root char char.tcl]
source [file join $input_cap_test::root char liberty.tcl]
source [file join $input_cap_test::root gen verilog.tcl]

proc input_cap_test::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc input_cap_test::positive {word} {
    return [expr {[regexp {^[+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word] && $word > 0}]
}

proc input_cap_test::label {state} {
    return [join [lmap {pin level} $state {string cat $pin . $level}] _]
}

# SEPARATE MEASUREMENT

proc input_cap_test::subckt {netlist cell} {
    foreach line [split [char::text_of $netlist netlist] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" [string trim $line] -> ports]} {return $ports}
    }
    error "$netlist holds no subcircuit $cell"
}

# The pin rises at 1 ns and falls at 6 ns on a straight ramp, and each event's charge is
# read over 5 ns from 0.5 ns before its edge, so the output has settled well within it.
proc input_cap_test::deck {netlist cell pin output load corner states} {
    variable slew
    set vdd [dict get $corner vdd]
    set ports [subckt $netlist $cell]
    foreach needed [list $pin $output VDD VSS] {
        if {$needed ni $ports} {error "$netlist: $cell has no port $needed"}
    }
    set ramp [expr {$slew / 0.6}]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set lines [list "* $cell $pin input capacitance by charge over swing, [dict get $corner name]" \
        ".lib $models mos_[dict get $corner process]" ".temp [dict get $corner temp]" \
        ".include $netlist" "xdut $ports $cell" "vvdd VDD 0 $vdd" "vvss VSS 0 0" \
        "cload $output 0 $load" \
        "vin $pin 0 pwl(0 0 1n 0 [expr {1e-9 + $ramp}] $vdd 6n $vdd [expr {6e-9 + $ramp}] 0)"]
    foreach {other level} [lindex $states 0] {lappend lines "v$other $other 0 0"}
    lappend lines ".control"
    foreach state $states {
        foreach {other level} $state {lappend lines "alter v$other dc=[expr {$level * $vdd}]"}
        lappend lines "tran 1p 11n 0 5p" \
            "meas tran charge_rise integ i(vin) from=0.5n to=5.5n" \
            "meas tran charge_fall integ i(vin) from=5.5n to=10.5n" \
            "let up = -charge_rise/$vdd" "let down = charge_fall/$vdd" \
            "echo incap [label $state] \$&up \$&down" "destroy all"
    }
    lappend lines "echo incap done" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Rise and fall capacitance in pF of each state, from the printed output of the deck
proc input_cap_test::parse {text states} {
    set labels [lmap state $states {label $state}]
    set values [dict create]
    set finished 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^(error|fatal)\M|simulation interrupted|no simulations run|meas\S*\s.*failed} $line]} {
            error "ngspice reports '$line'"
        }
        if {$line eq "incap done"} {
            set finished 1
            continue
        }
        if {![regexp {^incap\s+(\S+)\s*(.*)$} $line -> label rest]} continue
        if {$label ni $labels} {error "ngspice printed the unknown state '$label'"}
        if {[dict exists $values $label]} {error "ngspice printed $label twice"}
        if {[llength $rest] != 2} {error "the state $label reads '$rest', not a rise and a fall charge"}
        foreach word $rest {
            if {![positive $word]} {error "the state $label reads '$word', not a positive number"}
        }
        dict set values $label [lmap word $rest {expr {$word * 1e12}}]
    }
    if {!$finished} {error "the ngspice run did not reach its end"}
    foreach label $labels {
        if {![dict exists $values $label]} {error "ngspice printed no charge for $label"}
    }
    return $values
}

# Mean over the side states: rise, fall and their mean, in pF
proc input_cap_test::mean_of {values} {
    set count [dict size $values]
    if {$count == 0} {error "no side state to average"}
    set rise 0.0
    set fall 0.0
    dict for {label pair} $values {
        set rise [expr {$rise + [lindex $pair 0] / $count}]
        set fall [expr {$fall + [lindex $pair 1] / $count}]
    }
    return [dict create rise_capacitance $rise fall_capacitance $fall capacitance [expr {($rise + $fall) / 2}]]
}

proc input_cap_test::measure {netlist cell pin corner} {
    variable side_states
    set states [dict get $side_states $cell $pin]
    set output [char::output_pin $cell]
    set load [expr {[lindex [char::grid $cell [dict get $corner name]] 1 0] * 1e-12}]
    set folder [exec mktemp -d]
    try {
        char::spiceinit $folder
        write_text $folder/deck.sp [deck $netlist $cell $pin $output $load $corner $states]
        if {[catch {exec env SPICE_USERINIT_DIR=$folder sh -c {cd "$1" && exec ngspice -b deck.sp} sh $folder 2>@1} text]} {
            set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$|^child process exited}]
            set reason [lindex [concat [lsearch -all -inline -regexp $lines {(?i)error}] [lrange $lines end end]] 0]
            error "ngspice failed on $netlist: [string trim $reason]"
        }
        return [mean_of [parse $text $states]]
    } finally {
        file delete -force $folder
    }
}

# LIBERTY

proc input_cap_test::liberty_values {path cell pin} {
    if {![file readable $path]} {error "no Liberty at $path"}
    set library [verilog::read_liberty $path]
    if {![dict exists $library complex capacitive_load_unit] \
            || [dict get $library complex capacitive_load_unit] ne {1 pf}} {
        error "$path: the capacitance unit is not 1 pf"
    }
    set group [verilog::find_pin [verilog::find_cell $library $cell] $cell $pin]
    set values [dict create]
    foreach name {rise_capacitance fall_capacitance capacitance} {
        set value [verilog::attribute $group $name]
        if {![positive $value]} {error "$path: $cell pin $pin $name '$value' is not a positive number"}
        dict set values $name [expr {double($value)}]
    }
    return $values
}

# DECISION

proc input_cap_test::check {what measured liberty} {
    variable limit
    set error [expr {$liberty / $measured - 1}]
    if {abs($error) > $limit} {
        error [format "%s: Liberty %.4g pF is %+.1f %% from the measured %.4g pF, outside %g %%" \
            $what $liberty [expr {$error * 100}] $measured [expr {$limit * 100}]]
    }
    return [format %+.1f [expr {$error * 100}]]
}

proc input_cap_test::compare {cell pin} {
    variable root
    variable corner_name
    set measured [measure [file join $root build extracted $cell.spice] $cell $pin [char::corner $corner_name]]
    set liberty [liberty_values [file join $root build lib ogbus_$corner_name.lib] $cell $pin]
    set words {}
    set failures {}
    dict for {name value} $measured {
        set what "$cell pin $pin $name"
        if {[catch {check $what $value [dict get $liberty $name]} result]} {
            lappend failures $result
        } else {
            lappend words [format "%s %.4g against %.4g pF (%s %%)" $name [dict get $liberty $name] $value $result]
        }
    }
    if {[llength $failures]} {error [join $failures \n]}
    return "input capacitance: $cell pin $pin, Liberty [join $words {, }]"
}

# MEASURED CELLS
test input-cap-einvn-2-a "og_einvn_2 pin A capacitance in the Liberty is the measured mean over its side states" -body {
    puts [input_cap_test::compare og_einvn_2 A]
} -result {}

test input-cap-mux2-2-d0 "og_mux2_2 pin D0 capacitance in the Liberty is the measured mean over its side states" -body {
    puts [input_cap_test::compare og_mux2_2 D0]
} -result {}

# DECISION CASES
test input-cap-high-inside "a Liberty value 4.9 % over the measured one passes" -body {
    input_cap_test::check A 0.006 [expr {0.006 * 1.049}]
} -result +4.9

test input-cap-high-past "a Liberty value 5.1 % over the measured one fails" -body {
    input_cap_test::check A 0.006 [expr {0.006 * 1.051}]
} -returnCodes error -result {A: Liberty 0.006306 pF is +5.1 % from the measured 0.006 pF, outside 5 %}

test input-cap-low-inside "a Liberty value 4.9 % under the measured one passes" -body {
    input_cap_test::check A 0.006 [expr {0.006 * 0.951}]
} -result -4.9

test input-cap-low-past "a Liberty value 5.1 % under the measured one fails" -body {
    input_cap_test::check A 0.006 [expr {0.006 * 0.949}]
} -returnCodes error -result {A: Liberty 0.005694 pF is -5.1 % from the measured 0.006 pF, outside 5 %}

test input-cap-disabled-state "the og_einvn_2 A value of its disabled state alone fails" -body {
    input_cap_test::check A 0.005986 0.003195
} -returnCodes error -result {A: Liberty 0.003195 pF is -46.6 % from the measured 0.005986 pF, outside 5 %}

test input-cap-mean "the measured figure is the mean over the side states, for each edge" -body {
    dict map {name value} [input_cap_test::mean_of {D1.0_S.0 {0.003 0.002} D1.1_S.0 {0.001 0.004}}] {format %.4g $value}
} -result {rise_capacitance 0.002 fall_capacitance 0.003 capacitance 0.0025}

test input-cap-mean-empty "no side state to average fails" -body {
    input_cap_test::mean_of {}
} -returnCodes error -result {no side state to average}

# NGSPICE OUTPUT
proc input_cap_test::parse_edited {map} {
    variable cases
    return [parse [string map $map [char::text_of [file join $cases ngspice.out] "ngspice output"]] {{D1 0 S 0} {D1 1 S 0}}]
}

test input-cap-parse "the output is read in pF for both side states" -body {
    dict map {label pair} [input_cap_test::parse_edited {}] {lmap value $pair {format %.5g $value}}
} -result {D1.0_S.0 {0.0028875 0.0028893} D1.1_S.0 {0.0028812 0.0028836}}

test input-cap-parse-unfinished "an output without its end fails" -body {
    input_cap_test::parse_edited {"incap done" ""}
} -returnCodes error -result {the ngspice run did not reach its end}

test input-cap-parse-missing "an output without one side state fails" -body {
    input_cap_test::parse_edited {"incap D1.1_S.0" "nothing"}
} -returnCodes error -result {ngspice printed no charge for D1.1_S.0}

test input-cap-parse-unknown "an output with a state not asked for fails" -body {
    input_cap_test::parse_edited {"incap D1.1_S.0" "incap D1.1_S.1"}
} -returnCodes error -result {ngspice printed the unknown state 'D1.1_S.1'}

test input-cap-parse-twice "a side state printed twice fails" -body {
    input_cap_test::parse_edited {"incap D1.1_S.0" "incap D1.0_S.0"}
} -returnCodes error -result {ngspice printed D1.0_S.0 twice}

test input-cap-parse-garbled "a garbled charge fails" -body {
    input_cap_test::parse_edited {2.88752E-15 2.887x2E-15}
} -returnCodes error -result {the state D1.0_S.0 reads '2.887x2E-15', not a positive number}

test input-cap-parse-negative "a negative charge, as from a swapped sense, fails" -body {
    input_cap_test::parse_edited {2.88752E-15 -2.88752E-15}
} -returnCodes error -result {the state D1.0_S.0 reads '-2.88752E-15', not a positive number}

test input-cap-parse-one-value "a state with one charge fails" -body {
    input_cap_test::parse_edited {" 2.88926E-15" ""}
} -returnCodes error -result {the state D1.0_S.0 reads '2.88752E-15', not a rise and a fall charge}

test input-cap-parse-failed-measure "a failed measure fails" -body {
    input_cap_test::parse_edited {"incap done" "meas charge_rise failed!\nincap done"}
} -returnCodes error -result {ngspice reports 'meas charge_rise failed!'}

# NETLIST AND NGSPICE
test input-cap-netlist-missing "a missing netlist fails" -body {
    input_cap_test::measure $input_cap_test::scratch/og_mux2_2.spice og_mux2_2 D0 [char::corner $input_cap_test::corner_name]
} -returnCodes error -match glob -result {no netlist at */og_mux2_2.spice}

test input-cap-netlist-port "a netlist whose og_mux2_2 lacks D0 fails" -body {
    set netlist $input_cap_test::scratch/no_d0.spice
    input_cap_test::write_text $netlist [string map {".subckt og_mux2_2 D0 D1" ".subckt og_mux2_2 DX D1"} \
        [char::text_of [file join $input_cap_test::root build extracted og_mux2_2.spice] netlist]]
    input_cap_test::measure $netlist og_mux2_2 D0 [char::corner $input_cap_test::corner_name]
} -returnCodes error -match glob -result {*: og_mux2_2 has no port D0}

test input-cap-ngspice-fails "a netlist that ngspice cannot run fails" -body {
    input_cap_test::measure [file join $input_cap_test::root tests cases offcap unknown_model.spice] og_einvn_2 A \
        [char::corner $input_cap_test::corner_name]
} -returnCodes error -match glob -result {ngspice failed on */unknown_model.spice: *}

# LIBERTY
proc input_cap_test::liberty_edited {map} {
    variable cases
    variable scratch
    set path [exec mktemp -p $scratch --suffix .lib]
    write_text $path [string map $map [char::text_of [file join $cases typ.lib] Liberty]]
    return [liberty_values $path og_mux2_2 D0]
}

test input-cap-liberty "pin D0 capacitances of og_mux2_2 are read" -body {
    input_cap_test::liberty_edited {}
} -result {rise_capacitance 0.00224 fall_capacitance 0.002248 capacitance 0.002244}

test input-cap-liberty-missing "a missing Liberty fails" -body {
    input_cap_test::liberty_values $input_cap_test::scratch/none.lib og_mux2_2 D0
} -returnCodes error -match glob -result {no Liberty at */none.lib}

test input-cap-liberty-no-pin "og_mux2_2 without pin D0 fails" -body {
    input_cap_test::liberty_edited {"pin (D0)" "pin (DX)"}
} -returnCodes error -result {og_mux2_2: pin D0 is not in the Liberty cell}

test input-cap-liberty-no-attribute "pin D0 without a fall_capacitance fails" -body {
    input_cap_test::liberty_edited {"fall_capacitance : 0.002248;" ""}
} -returnCodes error -match glob -result {*: og_mux2_2 pin D0 fall_capacitance '' is not a positive number}

test input-cap-liberty-garbled "a capacitance that is not a number fails" -body {
    input_cap_test::liberty_edited {"rise_capacitance : 0.00224;" "rise_capacitance : 0.0022x4;"}
} -returnCodes error -match glob -result {*: og_mux2_2 pin D0 rise_capacitance '0.0022x4' is not a positive number}

test input-cap-liberty-unit "a Liberty in fF fails" -body {
    input_cap_test::liberty_edited {"(1, pf)" "(1, ff)"}
} -returnCodes error -match glob -result {*: the capacitance unit is not 1 pf}

# CHARACTERISER'S READER

# Static deck results of og_mux2_2 D0 and S as the deck prints them, in F. D0 moves X only
# while S = 0; its states with S = 1 carry other charges, which must not enter the mean.
proc input_cap_test::static_results {order} {
    set d0 {
        capacitance_D0_D1.0_S.0 {{3e-15 2e-15}}
        capacitance_D0_D1.1_S.0 {{1e-15 4e-15}}
        capacitance_D0_D1.0_S.1 {{9e-15 9e-15}}
        capacitance_D0_D1.1_S.1 {{7e-15 7e-15}}
    }
    if {$order eq "reversed"} {
        set d0 [concat {*}[lreverse [lmap {key value} $d0 {list $key $value}]]]
    }
    return [dict create {*}$d0 \
        capacitance_D1_D0.0_S.0 {{5e-15 5e-15}} capacitance_D1_D0.0_S.1 {{4e-15 4e-15}} \
        capacitance_D1_D0.1_S.0 {{5e-15 5e-15}} capacitance_D1_D0.1_S.1 {{4e-15 4e-15}} \
        capacitance_S_D0.0_D1.0 {{8e-15 8e-15}} capacitance_S_D0.0_D1.1 {{6e-15 2e-15}} \
        capacitance_S_D0.1_D1.0 {{2e-15 6e-15}} capacitance_S_D0.1_D1.1 {{8e-15 8e-15}}]
}

proc input_cap_test::rounded {capacitances} {
    return [dict map {pin pair} $capacitances {lmap value $pair {format %.4g $value}}]
}

test input-cap-reader-side-states "the characteriser's reader gives each pin the mean over its side states" -body {
    input_cap_test::rounded [liberty::input_capacitance og_mux2_2 [input_cap_test::static_results counting]]
} -result {D0 {0.002 0.003} D1 {0.004 0.004} S {0.004 0.004}}

test input-cap-reader-reversed "the same with the states printed in reverse order" -body {
    input_cap_test::rounded [liberty::input_capacitance og_mux2_2 [input_cap_test::static_results reversed]]
} -result {D0 {0.002 0.003} D1 {0.004 0.004} S {0.004 0.004}}

test input-cap-reader-swapped "the same with the two side states' charges exchanged" -body {
    set results [input_cap_test::static_results counting]
    dict set results capacitance_D0_D1.0_S.0 {{1e-15 4e-15}}
    dict set results capacitance_D0_D1.1_S.0 {{3e-15 2e-15}}
    input_cap_test::rounded [liberty::input_capacitance og_mux2_2 $results]
} -result {D0 {0.002 0.003} D1 {0.004 0.004} S {0.004 0.004}}

test input-cap-reader-missing-side "a side state missing from the results fails" -body {
    set results [input_cap_test::static_results counting]
    liberty::input_capacitance og_mux2_2 [dict remove $results capacitance_D0_D1.1_S.0]
} -returnCodes error -result {og_mux2_2: no capacitance of D0 in its side state D1.1_S.0}

test input-cap-reader-two-rows "a side state printed twice fails" -body {
    set results [input_cap_test::static_results counting]
    dict lappend results capacitance_D0_D1.0_S.0 {3e-15 2e-15}
    liberty::input_capacitance og_mux2_2 $results
} -returnCodes error -result {og_mux2_2: capacitance_D0_D1.0_S.0 holds 2 rows, not one}

test input-cap-reader-one-value "a side state with one charge fails" -body {
    set results [input_cap_test::static_results counting]
    dict set results capacitance_D0_D1.0_S.0 {3e-15}
    liberty::input_capacitance og_mux2_2 $results
} -returnCodes error -result {og_mux2_2: capacitance_D0_D1.0_S.0 holds 1 values, not a rise and a fall}

test input-cap-reader-unknown-pin "a result of no input of the cell fails" -body {
    set results [input_cap_test::static_results counting]
    dict set results capacitance_D2_D0.0_S.0 {{3e-15 2e-15}}
    liberty::input_capacitance og_mux2_2 $results
} -returnCodes error -result {cannot tell the pin of capacitance_D2_D0.0_S.0}

test input-cap-reader-no-side-state "an input that never moves the output fails" -setup {
    dict set ogbus::cells og_standin {
        kind row built 0 ports {{A input} {B input} {X output}}
        function {A} three_state {} precharge {} counterpart sg13g2_mux2_1 compare nearest
    }
} -body {
    liberty::input_capacitance og_standin {
        capacitance_A_B.0 {{1e-15 1e-15}} capacitance_A_B.1 {{1e-15 1e-15}}
        capacitance_B_A.0 {{1e-15 1e-15}} capacitance_B_A.1 {{1e-15 1e-15}}
    }
} -cleanup {
    dict unset ogbus::cells og_standin
} -returnCodes error -result {og_standin: B has no side state}

file delete -force $input_cap_test::scratch

# Only a direct run exits, because tests/all.tcl sources every file into one interpreter.
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {exit $failed}
