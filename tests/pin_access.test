package require tcltest
namespace import ::tcltest::*

namespace eval pin_access_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases lef]
}
source [file join $pin_access_test::root tools pin_access.tcl]

test access-built-cells {every pin of every committed LEF has a free Via1 site} -body {
    set blocked {}
    foreach file [lsort [glob -directory [file join $pin_access_test::root lef] *.lef]] {
        lappend blocked {*}[pin_access::check $file]
    }
    set blocked
} -result {}

test access-blanket {a Metal2 obstruction over the whole channel blocks the pin} -body {
    pin_access::check [file join $pin_access_test::cases blanket_obs.lef]
} -result og_case/A

test access-rows {Metal2 over the device rows only leaves the pin free} -body {
    pin_access::check [file join $pin_access_test::cases row_obs.lef]
} -result {}

test access-at-limit {Metal2 0.21 um from the highest landing still passes} -body {
    pin_access::site {{0.385 1.570 0.750 1.830}} {{0.185 0.860 2.000 1.425}}
} -result {0.480 1.735}

test access-past-limit {5 nm closer blocks the pin} -body {
    pin_access::site {{0.385 1.570 0.750 1.830}} {{0.185 0.860 2.000 1.430}}
} -result {}

test access-cut-outside {a pin that does not hold the whole cut on its column is not reached} -body {
    pin_access::site {{0.390 1.570 0.750 1.830}} {}
} -result {}

test access-garbled {a garbled rectangle fails} -body {
    set file [makeFile "MACRO og_case\n  OBS\n      LAYER Metal2 ;\n        RECT 0.1 0.x 1 1 ;\n  END\nEND og_case\n" garbled.lef]
    pin_access::check $file
} -returnCodes error -match glob -result {*cannot read*}

test access-missing {a missing LEF fails} -body {
    pin_access::check /nonexistent/cell.lef
} -returnCodes error -match glob -result {cannot read*}

cleanupTests
