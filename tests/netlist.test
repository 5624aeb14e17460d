package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root cells library.tcl]

namespace eval netlist_test {}

proc netlist_test::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs tree/gen/netlist.sh under a fresh HOME. Returns the exit status, the
# output and whatever was left in that HOME.
proc netlist_test::run {tree cell} {
    set home [exec mktemp -d]
    set status [catch {exec env HOME=$home $tree/gen/netlist.sh $cell 2>@1} output]
    set leftover [exec ls -A $home]
    file delete -force $home
    return [list $status $output $leftover]
}

# A scratch tree with netlist.sh and one cell, so the built netlist keeps its time.
proc netlist_test::copy {root cell} {
    set tree [exec mktemp -d]
    file mkdir $tree/gen $tree/cells
    file copy $root/gen/netlist.sh $tree/gen
    file copy $root/cells/$cell $tree/cells
    return $tree
}

# BUILT CELLS
foreach cell [ogbus::built] {
    test netlist-$cell "$cell netlists with the library port order" -setup {
        set tree [netlist_test::copy $root $cell]
    } -body {
        lassign [netlist_test::run $tree $cell] status output leftover
        set lines [split [netlist_test::read_text $tree/build/xschem/$cell.spice] \n]
        set subckt [lsearch -all -inline -regexp $lines "^\\.subckt ${cell}( |\$)"]
        list $status $leftover [llength $subckt] [lrange [lindex $subckt 0] 2 end] \
            [llength [lsearch -all $lines {*IS MISSING*}]] \
            [llength [lsearch -all -regexp $lines {^\.ends\s*$}]]
    } -cleanup {
        file delete -force $tree
    } -result [list 0 {} 1 [ogbus::port_order $cell] 0 1]
}

# UNKNOWN SYMBOL
test netlist-unknown-symbol "a schematic with an unknown symbol fails" -setup {
    set tree [exec mktemp -d]
    file mkdir $tree/gen $tree/cells/og_einvn_2
    file copy $root/gen/netlist.sh $tree/gen
    file copy $root/cells/og_einvn_2/og_einvn_2.sym $tree/cells/og_einvn_2
    set schematic [netlist_test::read_text $root/cells/og_einvn_2/og_einvn_2.sch]
    regsub {sg13g2_pr/sg13_lv_nmos\.sym} $schematic nokit/nosuch.sym schematic
    set channel [open $tree/cells/og_einvn_2/og_einvn_2.sch w]
    puts -nonewline $channel $schematic
    close $channel
} -body {
    lassign [netlist_test::run $tree og_einvn_2] status output
    list $status [regexp {nosuch +IS MISSING} $output] \
        [file exists $tree/build/xschem/og_einvn_2.spice]
} -cleanup {
    file delete -force $tree
} -result {1 1 0}

# COPY OF A SCHEMATIC
proc netlist_test::run_copy {tree arguments} {
    set status [catch {exec env HOME=$tree/home $tree/gen/netlist.sh {*}$arguments 2>@1} output]
    return [list $status $output]
}

proc netlist_test::copy_tree {root} {
    set tree [copy $root og_bsdrv_n]
    file mkdir $tree/home $tree/case
    file copy $root/tests/cases/og_bsdrv_n_floating_plate/og_bsdrv_n.sch $tree/case
    return $tree
}

test netlist-copy "a copy of a schematic netlists into its own folder and leaves build/xschem alone" -setup {
    set tree [netlist_test::copy_tree $root]
} -body {
    lassign [netlist_test::run_copy $tree [list og_bsdrv_n $tree/case/og_bsdrv_n.sch $tree/out]] status output
    set lines [split [netlist_test::read_text $tree/out/og_bsdrv_n.spice] \n]
    list $status [lrange [lsearch -inline -glob $lines {XCBOOT *}] 0 3] [file exists $tree/build/xschem/og_bsdrv_n.spice]
} -cleanup {
    file delete -force $tree
} -result {0 {XCBOOT plate pa cap_cmim} 0}

test netlist-copy-name "a copy whose file is not named after the cell fails" -setup {
    set tree [netlist_test::copy_tree $root]
    file rename $tree/case/og_bsdrv_n.sch $tree/case/floating.sch
} -body {
    lassign [netlist_test::run_copy $tree [list og_bsdrv_n $tree/case/floating.sch $tree/out]] status output
    list $status [string match "*is not named og_bsdrv_n.sch*" $output] [file exists $tree/out/og_bsdrv_n.spice]
} -cleanup {
    file delete -force $tree
} -result {1 1 0}

test netlist-copy-no-folder "a copy given without its folder fails" -setup {
    set tree [netlist_test::copy_tree $root]
} -body {
    lassign [netlist_test::run_copy $tree [list og_bsdrv_n $tree/case/og_bsdrv_n.sch]] status output
    list $status [string match "usage: *" $output]
} -cleanup {
    file delete -force $tree
} -result {1 1}

# Only a direct run exits, because tests/all.tcl sources every file into one interpreter.
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {exit $failed}
