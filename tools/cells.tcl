# Run as: tclsh tools/cells.tcl built|all|row|block
source [file join [file dirname [info script]] .. cells library.tcl]
switch -- [lindex $argv 0] {
    built {puts [join [ogbus::built] " "]}
    all {puts [join [ogbus::names] " "]}
    row - block {puts [join [ogbus::names [lindex $argv 0]] " "]}
    default {puts stderr "usage: tclsh tools/cells.tcl built|all|row|block"; exit 2}
}
