package require tcltest
namespace import ::tcltest::*

namespace eval kit_compare_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases kit_compare]
    variable scratch [exec mktemp -d]
}

proc kit_compare_test::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc kit_compare_test::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs the comparison on the three files. Returns the exit status, the first
# line printed and the report, or "none" when no report was written.
proc kit_compare_test::run {ours reference kit} {
    variable root
    variable scratch
    set output [file join [exec mktemp -d -p $scratch] kit_compare.md]
    set status [catch {exec [info nameofexecutable] $root/tools/kit_compare.tcl \
        $ours $reference $kit $output 2>@1} printed]
    set report none
    if {[file exists $output]} {set report [read_text $output]}
    return [list $status [lindex [split $printed \n] 0] $report]
}

proc kit_compare_test::run_cases {} {
    variable cases
    return [run $cases/ours.lib $cases/reference.lib $cases/kit.lib]
}

# Runs the cases with SOURCE (ours, reference or kit) changed by EDIT, a command
# given its lines. Returns the status, the first line and whether a report was written.
proc kit_compare_test::run_edited {source edit} {
    variable cases
    variable scratch
    set lines [{*}$edit [split [read_text $cases/$source.lib] \n]]
    set files [dict create ours $cases/ours.lib reference $cases/reference.lib kit $cases/kit.lib]
    dict set files $source [exec mktemp -p $scratch --suffix _$source.lib]
    write_text [dict get $files $source] [join $lines \n]
    lassign [run {*}[dict values $files]] status printed report
    return [list $status $printed [expr {$report ne "none"}]]
}

proc kit_compare_test::row {report label} {
    foreach line [split $report \n] {
        if {[string match "| $label |*" $line]} {return $line}
    }
    return "no row $label"
}

# First and last line of the group that opens on line START
proc kit_compare_test::group_span {lines start} {
    set depth 0
    for {set index $start} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        incr depth [expr {[regexp -all \{ $line] - [regexp -all \} $line]}]
        if {$depth == 0} break
    }
    return [list $start $index]
}

# Deletes the timing group of the arc from PIN, counting from the group's
# related_pin line.
proc kit_compare_test::delete_arc {pin lines} {
    set start [expr {[lsearch $lines "*related_pin : \"$pin\";"] - 1}]
    return [lreplace $lines {*}[group_span $lines $start]]
}

proc kit_compare_test::substitute {from to lines} {
    set index [lsearch -glob $lines *$from*]
    lset lines $index [string map [list $from $to] [lindex $lines $index]]
    return $lines
}

# Drops the last row of the first table after the line matching AFTER.
proc kit_compare_test::drop_row {after lines} {
    set start [lsearch -start [lsearch -glob $lines $after] -glob $lines {*values (*}]
    lset lines $start+6 [string trimright [lindex $lines $start+6] ", \\"]
    return [lreplace $lines $start+7 $start+7]
}

# TABLE ENTRIES

# Entry [i][j] of every table in the cases is entry [3][3] plus 0.01 (i - 3)
# + 0.001 (j - 3) for delays and a tenth of that for energies, so reading any
# other entry would change the last digit shown.
test kit-compare-middle "every table figure is entry \[3\]\[3\]" -body {
    lassign [kit_compare_test::run_cases] status printed report
    list $status {*}[lmap label {
        {D0 to X rise delay} {D1 to X fall transition} {A to Z fall delay}
        {TE_B to Z rise delay (enable)} {TE_B to Z disable, 1 to Z}
    } {kit_compare_test::row $report $label}]
} -result {0 {| D0 to X rise delay | ns | 0.200 | 0.250 | 0.80 | 0.300 |}\
    {| D1 to X fall transition | ns | 0.140 | 0.140 | 1.00 | 0.150 |}\
    {| A to Z fall delay | ns | 0.310 | 0.320 | 0.97 | 0.380 |}\
    {| TE_B to Z rise delay (enable) | ns | 0.320 | 0.320 | 1.00 | 0.340 |}\
    {| TE_B to Z disable, 1 to Z | ns | 0.050 | 0.040 | 1.25 |}}

test kit-compare-ratio "the ratio is ours over the kit cell through our runs, either way round" -body {
    lassign [kit_compare_test::run_cases] status printed report
    list [kit_compare_test::row $report Area] [kit_compare_test::row $report {D0 capacitance}]
} -result {{| Area | um2 | 20.00 | 16.00 | 1.25 | 18.50 |} {| D0 capacitance | fF | 2.00 | 2.50 | 0.80 | 2.80 |}}

test kit-compare-energy "switching energy is rise_power plus fall_power at \[3\]\[3\]" -body {
    lassign [kit_compare_test::run_cases] status printed report
    set sum [format %.2f [expr {(0.0123 + 0.0456) * 1000}]]
    string equal [kit_compare_test::row $report {D0 switching energy}] \
        "| D0 switching energy | fJ | $sum | 40.00 | 1.45 | 50.00 |"
} -result 1

# KIT LIBERTY

test kit-compare-pins "pins map by position, and the kit's conditional S arcs are left out" -body {
    lassign [kit_compare_test::run_cases] status printed report
    list [kit_compare_test::row $report og_mux2_2] [kit_compare_test::row $report {S to X rise delay}] \
        [regexp {conditional timing and internal_power groups \(with when\) from S} $report]
} -result {{| og_mux2_2 | sg13g2_mux2_2 | D0 = A0, D1 = A1, S = S, X = X |}\
    {| S to X rise delay | ns | 0.240 | 0.260 | 0.92 | 0.340 |} 1}

test kit-compare-halves "the kit's rise-only enable arc and scalar fall_power are shown and noted" -body {
    lassign [kit_compare_test::run_cases] status printed report
    list [kit_compare_test::row $report {TE_B to Z fall delay (enable)}] \
        [kit_compare_test::row $report {TE_B switching energy}] \
        [regexp {no cell_fall or fall_transition in the three_state_enable arc from TE_B} $report] \
        [regexp {fall_power from TE_B of sg13g2_einvn_2 as a scalar of 0.00 fJ} $report] \
        [regexp {A to Z fall delay \(cell_fall\).* load 0.137033 pF} $report]
} -result {{| TE_B to Z fall delay (enable) | ns | 0.330 | 0.330 | 1.00 | n/a |}\
    {| TE_B switching energy | fJ | 31.00 | 25.00 | 1.24 | 7.50 |} 1 1 1}

test kit-compare-header "the report names its generator, files, command and commit" -body {
    lassign [kit_compare_test::run_cases] status printed report
    set commit [exec git -C $kit_compare_test::root describe --always --dirty --abbrev=7]
    list [lindex [split $report \n] 0] [string match "Generated by tools/kit_compare.tcl from the Liberty files\
        `tests/cases/kit_compare/ours.lib` (ours), `tests/cases/kit_compare/reference.lib`*`tests/cases/kit_compare/kit.lib`*\
        with `make kit-compare` at commit $commit; do not edit." [lindex [split $report \n] 2]]
} -result {{# Characterised cells beside the kit} 1}

# MISSING AND GARBLED INPUT

test kit-compare-missing-cell "a reference without the kit cell fails and writes nothing" -body {
    kit_compare_test::run_edited reference {kit_compare_test::substitute {cell (sg13g2_mux2_2)} {cell (sg13g2_mux2_1)}}
} -match glob -result {1 {*reference*.lib has no cell sg13g2_mux2_2} 0}

test kit-compare-missing-pin "a kit cell without A1 fails" -body {
    kit_compare_test::run_edited kit {kit_compare_test::substitute {pin (A1)} {pin (A2)}}
} -match glob -result {1 {*sg13g2_mux2_2: pin A1 is not in the Liberty cell} 0}

test kit-compare-missing-arc "ours without the arc from S or the kit's Liberty without the arc from A1 fails" -body {
    list [kit_compare_test::run_edited ours {kit_compare_test::delete_arc S}] \
        [kit_compare_test::run_edited kit {kit_compare_test::delete_arc A1}]
} -match glob -result {{1 {*og_mux2_2 pin X: no unconditional combinational arc from S gives cell_rise} 0}\
    {1 {*sg13g2_mux2_2 pin X: no unconditional combinational arc from A1 gives cell_rise} 0}}

test kit-compare-missing-table "an arc without its cell_fall fails" -body {
    kit_compare_test::run_edited reference {kit_compare_test::substitute {        cell_fall} {        cell_drop}}
} -match glob -result {1 {*sg13g2_mux2_2 pin X: the combinational arc from A0 at line * has 0 cell_fall tables, not 1} 0}

# Only the kit's own Liberty may give an enable arc as its rising half alone.
test kit-compare-half-reference "a rise-only enable arc in the reference fails" -body {
    kit_compare_test::run_edited reference {kit_compare_test::substitute three_state_enable three_state_enable_rise}
} -match glob -result {1 {*sg13g2_einvn_2 pin Z: no unconditional three_state_enable arc from TE_B gives cell_fall} 0}

test kit-compare-6x7 "a table with six rows fails" -body {
    kit_compare_test::run_edited ours {kit_compare_test::drop_row {*related_pin : "D1";}}
} -match glob -result {1 {*og_mux2_2 pin X: cell_rise at line * is 7x7 with 6 rows of 7, not 7x7} 0}

test kit-compare-bad-value "a garbled number in a table fails" -body {
    kit_compare_test::run_edited kit {kit_compare_test::substitute 0.3000, 0.3x00,}
} -match glob -result {1 {*kit*.lib:*: unparsable number in values ("*0.3x00*")} 0}

test kit-compare-bad-area "a garbled area fails" -body {
    kit_compare_test::run_edited ours {kit_compare_test::substitute {area : 20.0;} {area : 20.0.1;}}
} -match glob -result {1 {*og_mux2_2 area: '20.0.1' is not a number} 0}

test kit-compare-corner "files at different temperatures fail" -body {
    kit_compare_test::run_edited kit {kit_compare_test::substitute {nom_temperature : 25;} {nom_temperature : 125;}}
} -match glob -result {1 {*nom_temperature differs between the files: 25 in ours, 25 in reference, 125 in kit} 0}

# Points closer than a millionth of their value count as the same.
test kit-compare-point "loads just over a millionth apart in ours and the reference fail, just under pass" -body {
    lmap load {0.12960013 0.1296001} {
        kit_compare_test::run_edited reference [list kit_compare_test::substitute \
            {0.078, 0.1296, 0.216} "0.078, $load, 0.216"]
    }
} -match glob -result {{1 {*og_mux2_2 D0 to X rise delay: cell_rise is read at (0.3294, 0.1296) in ours and at (0.3294, 0.12960013) in the reference} 0} {0 {} 1}}

test kit-compare-no-file "a missing Liberty file fails" -body {
    set cases $kit_compare_test::cases
    lrange [kit_compare_test::run $cases/ours.lib $kit_compare_test::scratch/none.lib $cases/kit.lib] 0 1
} -match glob -result {1 {*cannot read */none.lib}}

file delete -force $kit_compare_test::scratch

# Only a direct run exits, because tests/all.tcl sources every file into one interpreter.
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {exit $failed}
