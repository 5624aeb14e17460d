# Run as: tclsh tools/pin_access.tcl LEF ...
# Every signal pin must hold a Via1 cut on a column of the pin grid whose Metal2 landing
# keeps the Metal2 spacing to the macro's own Metal2 obstructions.
namespace eval pin_access {
    variable pitch 0.48
    variable offset 0.0
    variable via_half 0.095        ;# Via1 cut
    variable landing {0.145 0.1}   ;# Metal2 around a Via1, half width and half height
    variable space 0.21            ;# M2.b
}

proc pin_access::read {file} {
    if {[catch {open $file} channel]} {error "cannot read $file"}
    set text [::read $channel]
    close $channel
    set macros [dict create]
    set macro ""
    set pin ""
    set layer ""
    set in_obs 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO {set macro [lindex $words 1]; dict set macros $macro {pins {} obs {}}}
            PIN {set pin [lindex $words 1]}
            OBS {set in_obs 1}
            LAYER {set layer [lindex $words 1]}
            END {
                if {[lindex $words 1] eq $pin} {set pin ""}
                if {[llength $words] == 1 && $in_obs} {set in_obs 0}
            }
            RECT {
                if {$macro eq ""} {error "$file: RECT outside a MACRO"}
                set numbers [lrange $words 1 4]
                foreach value $numbers {
                    if {![string is double -strict $value]} {error "$file: cannot read '[string trim $line]'"}
                }
                if {$in_obs && $layer eq "Metal2"} {
                    dict set macros $macro obs [linsert [dict get $macros $macro obs] end $numbers]
                } elseif {$pin ne "" && $layer eq "Metal1" && $pin ni {VDD VSS}} {
                    set pins [dict get $macros $macro pins]
                    dict lappend pins $pin $numbers
                    dict set macros $macro pins $pins
                }
            }
        }
    }
    if {[dict size $macros] == 0} {error "$file holds no MACRO"}
    return $macros
}

proc pin_access::distance {a b} {
    lassign $a a1 b1 a2 b2
    lassign $b c1 d1 c2 d2
    return [expr {hypot(max($c1 - $a2, $a1 - $c2, 0), max($d1 - $b2, $b1 - $d2, 0))}]
}

# One free Via1 site of a pin, or "" when there is none
proc pin_access::site {rects obs} {
    variable pitch
    variable offset
    variable via_half
    variable landing
    variable space
    lassign $landing half_width half_height
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set column [expr {ceil(($x1 + $via_half - $offset) / $pitch - 1e-9) * $pitch + $offset}]} \
                {$column <= $x2 - $via_half + 1e-9} {set column [expr {$column + $pitch}]} {
            for {set y [expr {$y1 + $via_half}]} {$y <= $y2 - $via_half + 1e-9} {set y [expr {$y + 0.005}]} {
                set metal [list [expr {$column - $half_width}] [expr {$y - $half_height}] \
                    [expr {$column + $half_width}] [expr {$y + $half_height}]]
                set free 1
                foreach block $obs {
                    if {[distance $metal $block] < $space - 1e-9} {set free 0; break}
                }
                if {$free} {return [list [format %.3f $column] [format %.3f $y]]}
            }
        }
    }
    return ""
}

proc pin_access::check {file} {
    set blocked {}
    dict for {macro data} [read $file] {
        dict for {pin rects} [dict get $data pins] {
            if {[site $rects [dict get $data obs]] eq ""} {lappend blocked $macro/$pin}
        }
    }
    return $blocked
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set status 0
    foreach file $argv {
        if {[catch {pin_access::check $file} blocked]} {
            puts stderr "tools/pin_access.tcl: $blocked"
            set status 1
        } elseif {[llength $blocked]} {
            puts stderr "tools/pin_access.tcl: no Via1 site clear of the cell's Metal2 on [join $blocked {, }]"
            set status 1
        }
    }
    exit $status
}
