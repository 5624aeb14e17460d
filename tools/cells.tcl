# Run as: tclsh tools/cells.tcl built|all|row|block|references
source [file join [file dirname [info script]] .. cells library.tcl]
source [file join [file dirname [info script]] .. char reference.tcl]
switch -- [lindex $argv 0] {
    built {puts [join [ogbus::built] " "]}
    all {puts [join [ogbus::names] " "]}
    row - block {puts [join [ogbus::names [lindex $argv 0]] " "]}
    references {puts [join [lsort -unique [lmap cell [ogbus::built] {
        set kit [ogbus::field $cell counterpart]
        expr {[dict exists $reference::cells $kit] ? $kit : [continue]}
    }]] " "]}
    default {puts stderr "usage: tclsh tools/cells.tcl built|all|row|block|references"; exit 2}
}
