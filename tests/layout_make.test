package require tcltest
namespace import ::tcltest::*

namespace eval layout_make_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases layout_make]
    variable cell og_einvn_2
    variable views [list gds/$cell.gds mag/$cell.mag lef/magic/$cell.lef lef/$cell.lef]
}

# A scratch tree with the sources that the layout rule reads and one built cell. The
# copies keep their times, so make sees the views as up to date.
proc layout_make_test::copy {} {
    variable root
    variable cell
    variable views
    set tree [exec mktemp -d]
    file mkdir $tree/tests $tree/char
    exec cp -a {*}[lmap name {Makefile cells gen tech tools} {file join $root $name}] $tree
    exec cp -a {*}[glob $root/tests/*.mk] $tree/tests
    exec cp -a $root/char/reference.tcl $tree/char
    foreach view [list xschem/$cell.spice {*}$views] {
        file mkdir [file dirname $tree/build/$view]
        exec cp -a $root/build/$view $tree/build/$view
    }
    return $tree
}

# Puts the refused recipe in the tree, newer than the views
proc layout_make_test::refuse {tree} {
    variable cases
    variable cell
    set recipe [file join $tree cells $cell layout.tcl]
    file copy -force [file join $cases og_einvn_2_refused.tcl] $recipe
    file mtime $recipe [clock seconds]
}

# Runs make for the cell's layout and LEF in the tree. Returns make's status, the views
# that are left and the generator's lines of the log.
proc layout_make_test::make {tree} {
    variable cell
    variable views
    set status [catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -C $tree build/gds/$cell.gds build/lef/$cell.lef 2>@1} output]
    set left [lmap view $views {expr {[file exists $tree/build/$view] ? $view : [continue]}}]
    set log [file join $tree build $cell.magic.log]
    set lines {}
    if {[file exists $log]} {
        set channel [open $log]
        set lines [lsearch -all -inline [split [read $channel] \n] gen/ogbus.tcl:*]
        close $channel
    }
    return [list $status $left $lines]
}

# REFUSED RECIPE

test layout-refused-incremental {a refused recipe fails make and removes the views of the last build} -setup {
    set tree [layout_make_test::copy]
    layout_make_test::refuse $tree
} -body {
    layout_make_test::make $tree
} -cleanup {
    file delete -force $tree
} -match glob -result {1 {} {{gen/ogbus.tcl: og_einvn_2: the Z contact at slot 10 of the n row has no room clear of n1 p1}}}

test layout-refused-clean {a refused recipe fails make in a tree without views} -setup {
    set tree [layout_make_test::copy]
    foreach view $layout_make_test::views {file delete $tree/build/$view}
    layout_make_test::refuse $tree
} -body {
    lrange [layout_make_test::make $tree] 0 1
} -cleanup {
    file delete -force $tree
} -result {1 {}}

# GOOD RECIPE

test layout-remade {the committed recipe, newer than its views, is drawn again and passes} -setup {
    set tree [layout_make_test::copy]
    file mtime [file join $tree cells og_einvn_2 layout.tcl] [clock seconds]
} -body {
    layout_make_test::make $tree
} -cleanup {
    file delete -force $tree
} -match glob -result [list 0 $layout_make_test::views {{gen/ogbus.tcl: og_einvn_2 is * um wide, Magic DRC errors: 0} {gen/ogbus.tcl: og_einvn_2 written}}]

# ERROR OUTSIDE THE GENERATOR'S CATCH

test layout-uncaught-error {a generator that stops before its catch fails make although Magic exits 0} -setup {
    set tree [layout_make_test::copy]
    set channel [open $tree/gen/ogbus.tcl]
    set text [read $channel]
    close $channel
    set channel [open $tree/gen/ogbus.tcl w]
    puts -nonewline $channel "error {garbled generator}\n$text"
    close $channel
} -body {
    set magic_status [catch {exec magic -dnull -noconsole -rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
        $tree/gen/ogbus.tcl og_einvn_2 < /dev/null >& /dev/null}]
    list $magic_status [lrange [layout_make_test::make $tree] 0 1]
} -cleanup {
    file delete -force $tree
} -result {0 {1 {}}}

# DRIVER BLOCK

# A driver recipe that leaves XQU unplaced, in a tree with the driver's netlist and
# older views. The views are stand-ins, because tests/block.test redraws the built ones.
proc layout_make_test::refuse_block {tree} {
    variable root
    exec cp -a $root/build/xschem/og_bsdrv_n.spice $tree/build/xschem/og_bsdrv_n.spice
    foreach view {gds/og_bsdrv_n.gds lef/magic/og_bsdrv_n.lef lef/og_bsdrv_n.lef} {
        file mkdir [file dirname $tree/build/$view]
        set channel [open $tree/build/$view w]
        puts $channel "stand-in view"
        close $channel
        file mtime $tree/build/$view [expr {[clock seconds] - 3600}]
    }
    set recipe [file join $tree cells og_bsdrv_n layout.tcl]
    set channel [open $recipe]
    set text [read $channel]
    close $channel
    if {[string first "device QU 38.0 51.8\n" $text] < 0} {error "the recipe places no QU at 38.0 51.8"}
    set channel [open $recipe w]
    puts -nonewline $channel [string map [list "device QU 38.0 51.8\n" ""] $text]
    close $channel
}

test layout-block-refused {a refused driver recipe fails make and removes the driver's views} -setup {
    set tree [layout_make_test::copy]
    layout_make_test::refuse_block $tree
} -body {
    set status [catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -C $tree build/gds/og_bsdrv_n.gds build/lef/og_bsdrv_n.lef 2>@1}]
    set left [lmap view {gds/og_bsdrv_n.gds lef/magic/og_bsdrv_n.lef lef/og_bsdrv_n.lef} {
        expr {[file exists $tree/build/$view] ? $view : [continue]}
    }]
    set channel [open $tree/build/og_bsdrv_n.magic.log]
    set lines [lsearch -all -inline [split [read $channel] \n] {gen/block.tcl: og_bsdrv_n:*}]
    close $channel
    list $status $left $lines
} -cleanup {
    file delete -force $tree
} -result {1 {} {{gen/block.tcl: og_bsdrv_n: the recipe does not place QU}}}

cleanupTests
