namespace eval measure {}

# Results a deck printed, as "result NAME VALUE ..." lines, each name with the list of
# its rows. A failed measure, an error
# line, a garbled number or a missing file fails here; none is ever read as a zero.
proc measure::read {file} {
    if {![file readable $file]} {error "no ngspice output at $file"}
    set channel [open $file]
    set text [::read $channel]
    close $channel
    return [parse $text $file]
}

proc measure::parse {text {source output}} {
    set results [dict create]
    set finished 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^(error|fatal)\M|meas\S*\s.*failed|simulation\(s\) aborted|timestep too small|no such vector} $line]} {
            error "$source: ngspice reports '[string range $line 0 120]'"
        }
        if {$line eq "result done"} {
            set finished 1
            continue
        }
        if {![string match "result *" $line]} continue
        set words [lrange $line 1 end]
        if {[llength $words] < 2} {error "$source: cannot read '$line'"}
        set key [lindex $words 0]
        set values {}
        foreach word [lrange $words 1 end] {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "$source: '$word' in '$line' is not a number"
            }
            lappend values [expr {double($word)}]
        }
        dict lappend results $key $values
    }
    if {!$finished} {error "$source: the run did not reach its end"}
    return $results
}

# The greatest of several values, with the index of the state that gave it
proc measure::worst {values} {
    if {[llength $values] == 0} {error "no value to pick a worst from"}
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $best]} {set best $index}
    }
    return [list [lindex $values $best] $best]
}
