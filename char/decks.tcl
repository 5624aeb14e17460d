# Run as: tclsh char/decks.tcl [CELL ...]
source [file join [file dirname [info script]] char.tcl]

# The kit counterparts run at the typical corner only, for the comparison report.
set cells [expr {[llength $argv] ? $argv : [ogbus::built]}]
set references [lsort -unique [lmap cell $cells {ogbus::field $cell counterpart}]]
set references [lmap cell $references {expr {[dict exists $reference::cells $cell] ? $cell : [continue]}}]
set root $char::root
set base [file join $root build char]
file mkdir $base

char::spiceinit $base

set targets {}
set reference_targets {}
set rules {}
foreach corner [char::corners] {
    set corner_name [dict get $corner name]
    set members $cells
    if {$corner_name eq [dict get [lindex [char::corners] 0] name]} {lappend members {*}$references}
    foreach cell $members {
        set grid [char::grid $cell $corner_name]
        foreach run [char::runs $cell] {
            lassign $run name arc
            set folder [char::folder $corner_name $cell $name]
            file mkdir $folder
            set text [char::deck $cell $corner $name $arc $grid]
            set deck [file join $folder deck.sp]
            # An unchanged deck keeps its time stamp, so make reruns only what moved.
            set old ""
            if {[file exists $deck]} {
                set channel [open $deck]
                set old [read $channel]
                close $channel
            }
            if {$old ne $text} {
                set channel [open $deck w]
                puts -nonewline $channel $text
                close $channel
            }
            set relative [file join build char $corner_name $cell $name]
            if {$cell in $references} {
                lappend reference_targets $relative/deck.out
            } else {
                lappend targets $relative/deck.out
            }
            lappend rules "$relative/deck.out: $relative/deck.sp build/extracted/$cell.spice.md5"
        }
    }
}

set channel [open [file join $base runs.mk] w]
puts $channel "CHAR_RUNS := [join $targets " \\\n\t"]\n"
puts $channel "REFERENCE_RUNS := [join $reference_targets " \\\n\t"]\n"
puts $channel ".PHONY: char-runs reference-runs\nchar-runs: \$(CHAR_RUNS)\nreference-runs: \$(REFERENCE_RUNS)\n"
foreach rule $rules {
    puts $channel "$rule\n\tchar/run.sh \$(@D)\n"
}
close $channel
puts "char/decks.tcl: [llength $targets] decks for [join $cells {, }], [llength $reference_targets] for [join $references {, }]"
