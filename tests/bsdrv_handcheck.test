package require tcltest
namespace import ::tcltest::*

namespace eval handcheck_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases bsdrv_handcheck]
    variable netlist [file join $root build xschem og_bsdrv_n.spice]
    variable deck [file join $root benches bsdrv_n boost_caps.sp]
    variable kit ""
    if {[info exists ::env(PDK_ROOT)]} {variable kit [file join $::env(PDK_ROOT) ihp-sg13g2]}
    variable corner typ_1p20V_25C
    variable vdd 1.2
    variable temp 25
    # MIM densities CMIMA and CMIMP, SG13G2 Process Specification, section 2.12
    variable mim_area 1.5e-3            ;# F/m2
    variable mim_edge 40e-12            ;# F/m
    # The simulated boost lies 19 % under the estimate, because na starts short
    # of VDD, XMHC leaks charge to VDD until g follows na, and nb stays under na
    # by XMHU's drop. A tolerance of 25 % covers that and still rejects a boost
    # halved or doubled.
    variable tolerance 0.25             ;# of the estimated boost, either way
    variable least_ratio 10             ;# MIM over the boosted nodes' parasitics
    variable boosted {na nb g}
    variable held {VDD VSS ck pa pab Y}
    variable sources {vvdd VDD vvss VSS vck ck vpa pa vpab pab vy Y vna na vnb nb vg g}
    variable measured ""
}

proc handcheck_test::read_text {path} {
    if {![file readable $path]} {error "no file at $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc handcheck_test::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc handcheck_test::number {word what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]} {
        error "$what holds '$word', which is not a number"
    }
    return [expr {double($word)}]
}

# A SPICE value with an optional scale suffix (16e-6, 16u)
proc handcheck_test::spice_value {word what} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set scale 1.0
    set last [string tolower [string index $word end]]
    if {[dict exists $scales $last]} {
        set scale [dict get $scales $last]
        set word [string range $word 0 end-1]
    }
    return [expr {[number $word $what] * $scale}]
}

# NETLIST

# Devices of og_bsdrv_n as {name nets model parameters}
proc handcheck_test::devices {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set devices {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "og_bsdrv_n"} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {return $devices}
        if {$first eq "" || [string index $first 0] in {* .}} continue
        set nets {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend nets $word
            }
        }
        lappend devices [list [lindex $words 0] [lrange $nets 0 end-1] [lindex $nets end] $parameters]
    }
    error "$path holds no complete subcircuit og_bsdrv_n"
}

# The bootstrap MIM from its w, l and m and the process densities, in F
proc handcheck_test::mim {path} {
    variable mim_area
    variable mim_edge
    set found {}
    foreach device [devices $path] {
        if {[lindex $device 2] eq "cap_cmim"} {lappend found $device}
    }
    if {[llength $found] != 1} {error "og_bsdrv_n holds [llength $found] cap_cmim, not 1"}
    lassign [lindex $found 0] name nets model parameters
    if {$nets ne {na pa}} {error "$name joins '$nets', not na and pa"}
    foreach key {w l m} {
        if {![dict exists $parameters $key]} {error "$name has no $key"}
    }
    set width [spice_value [dict get $parameters w] "w of $name"]
    set length [spice_value [dict get $parameters l] "l of $name"]
    set count [spice_value [dict get $parameters m] "m of $name"]
    if {$width <= 0 || $length <= 0 || $count < 1} {error "$name is $width by $length m, m=$count"}
    return [expr {$count * ($mim_area * $width * $length + $mim_edge * 2 * ($width + $length))}]
}

# The deck holds every net next to na, nb and g, so a device that reaches
# another net would leave its capacitance out.
proc handcheck_test::neighbours {path} {
    variable boosted
    variable held
    foreach device [devices $path] {
        lassign $device name nets
        set touches 0
        foreach net $nets {
            if {$net in $boosted} {set touches 1}
        }
        if {!$touches} continue
        foreach net $nets {
            if {$net ni $boosted && $net ni $held} {error "$name joins $net, which the capacitance deck does not hold"}
        }
    }
    return ok
}

# CAPACITANCES

# Capacitance in F from each of na, nb, g to each held net, as a dict keyed
# "driven held", from the printed output of the capacitance deck
proc handcheck_test::parse_caps {text} {
    variable sources
    variable boosted
    variable held
    set caps [dict create]
    set finished 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^(error|fatal)\M|simulation interrupted|no such vector|singular matrix} $line]} {
            error "ngspice reports '$line'"
        }
        if {$line eq "caps done"} {
            set finished 1
            continue
        }
        if {![string match "cap *" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {error "the capacitance deck printed '$line', not three fields"}
        lassign $words - driven source value
        foreach word [list $driven $source] {
            if {![dict exists $sources $word]} {error "the capacitance deck printed the unknown source $word"}
        }
        set key "[dict get $sources $driven] [dict get $sources $source]"
        if {[dict exists $caps $key]} {error "the capacitance deck printed $key twice"}
        dict set caps $key [number $value "the capacitance $key"]
    }
    if {!$finished} {error "the capacitance deck did not reach its end"}
    foreach driven $boosted {
        foreach net $held {
            if {![dict exists $caps "$driven $net"]} {error "the capacitance deck printed no $driven to $net"}
        }
    }
    return $caps
}

# Runs the capacitance deck with nb and Y at START before the precharge
proc handcheck_test::capacitances {netlist start} {
    variable kit
    variable deck
    variable temp
    variable vdd
    if {![file readable $netlist]} {error "no netlist at $netlist"}
    set models [file join $kit libs.tech ngspice models]
    if {![file readable [file join $models cornerMOShv.lib]]} {error "no HV MOS models under $models"}
    set plugins [lsort [glob -nocomplain [file join $kit libs.tech ngspice osdi *.osdi]]]
    if {![llength $plugins]} {error "no OSDI models under $kit"}
    set body [lrange [split [read_text $deck] \n] 1 end]

    set folder [exec mktemp -d]
    try {
        set lines [list "set num_threads=1" "set ng_nomodcheck"]
        foreach plugin $plugins {lappend lines "osdi '$plugin'"}
        write_text [file join $folder .spiceinit] [join $lines \n]\n
        set lines [list "* og_bsdrv_n boost capacitances, start $start V" \
            ".lib $models/cornerMOSlv.lib mos_tt" ".lib $models/cornerMOShv.lib mos_tt" \
            ".lib $models/cornerHBT.lib hbt_typ" ".lib $models/cornerCAP.lib cap_typ" \
            ".temp $temp" ".param vdd=$vdd start=$start" ".include $netlist"]
        write_text [file join $folder deck.sp] [join [concat $lines $body] \n]
        if {[catch {exec env -C $folder SPICE_USERINIT_DIR=$folder ngspice -b deck.sp 2>@1} output]} {
            error "ngspice failed: [join [lrange [split [string trim $output] \n] end-3 end] { | }]"
        }
        return [parse_caps $output]
    } finally {
        file delete -force $folder
    }
}

# ESTIMATE

# Peak of nb by charge conservation on na, nb and g together. Before the edge
# na and g sit at VDD and nb at START, with pa at 0 and pab at VDD. After it the
# three meet at one level, pa is at VDD, pab at 0 and Y at VDD. MIM replaces the
# simulated capacitance from na to pa.
proc handcheck_test::estimate {caps mim start} {
    variable vdd
    variable boosted
    variable held
    set before [dict create na $vdd nb $start g $vdd VDD $vdd VSS 0 ck 0 pa 0 pab $vdd Y $start]
    set after [dict create VDD $vdd VSS 0 ck 0 pa $vdd pab 0 Y $vdd]
    dict set caps "na pa" $mim
    set charge 0.0
    set total 0.0
    foreach driven $boosted {
        foreach net $held {
            set capacitance [dict get $caps "$driven $net"]
            set charge [expr {$charge + $capacitance * ([dict get $before $driven] - [dict get $before $net]
                + [dict get $after $net])}]
            set total [expr {$total + $capacitance}]
        }
    }
    if {$total <= 0} {error "the boosted nodes have a capacitance of $total F"}
    return [expr {$charge / $total}]
}

proc handcheck_test::within {estimate simulated} {
    variable vdd
    variable tolerance
    set boost [expr {$estimate - $vdd}]
    if {$boost <= 0} {error "the estimated peak $estimate V is no boost"}
    return [expr {abs(($simulated - $vdd) / $boost - 1) <= $tolerance}]
}

# DESIGN RULE

# Capacitance from na, nb and g to every held net but the MIM itself, in F
proc handcheck_test::parasitic {caps} {
    variable boosted
    variable held
    set total 0.0
    foreach driven $boosted {
        foreach net $held {
            if {"$driven $net" eq "na pa"} continue
            set total [expr {$total + [dict get $caps "$driven $net"]}]
        }
    }
    if {$total <= 0} {error "the boosted nodes have a parasitic capacitance of $total F"}
    return $total
}

proc handcheck_test::rule_ratio {caps mim} {
    if {$mim <= 0} {error "the MIM is $mim F"}
    return [expr {$mim / [parasitic $caps]}]
}

proc handcheck_test::meets_rule {caps mim} {
    variable least_ratio
    return [expr {[rule_ratio $caps $mim] >= $least_ratio}]
}

# SIMULATION

# Supply and precharge peaks from the swing bench's run.log
proc handcheck_test::parse_peaks {text} {
    set found [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            supply - peak {
                set key [lrange $words 0 end-1]
                if {[llength $words] != [expr {[lindex $words 0] eq "peak" ? 3 : 2}]} {
                    error "run.log holds the garbled line '$line'"
                }
                if {[dict exists $found $key]} {error "run.log gives $key twice"}
                dict set found $key [number [lindex $words end] $key]
            }
        }
    }
    foreach key {supply {peak p2} {peak p3}} {
        if {![dict exists $found $key]} {error "run.log gives no $key"}
    }
    return $found
}

# Runs the swing bench at the typical corner and 0.2 pF, in a folder of its own
# apart from any bsdrv_n run started by hand.
proc handcheck_test::simulate {} {
    variable root
    variable corner
    set out build/handcheck/sim
    set run [file join $root $out spec bsdrv_n ${corner}_cload_0.2p]
    set log [file join $run run.log]
    file delete -force $log

    # signoff exits 1 when a row is missed, which the peaks still show, so the
    # run is judged by its log alone. An ngspice error leaves the peaks empty.
    catch {exec env -C $root signoff sim signoff/ogbus.toml bsdrv_n --corner $corner --schematic \
        --at cload=0.2p -j 1 --out $out 2>@1} output
    if {![file readable $log]} {
        error "signoff sim wrote no run.log: [join [lrange [split [string trim $output] \n] 0 2] { | }]"
    }
    return [parse_peaks [read_text $log]]
}

proc handcheck_test::measured {} {
    variable measured
    variable netlist
    variable vdd
    if {$measured ne ""} {return $measured}
    neighbours $netlist
    set mim [mim $netlist]
    set peaks [simulate]
    if {abs([dict get $peaks supply] - $vdd) > 1e-6} {error "the bench ran at [dict get $peaks supply] V, not $vdd V"}
    set result [dict create mim $mim]
    foreach phase {p2 p3} start [list $vdd 0] {
        set caps [capacitances $netlist $start]
        dict set result $phase caps $caps
        dict set result $phase estimate [estimate $caps $mim $start]
        dict set result $phase simulated [dict get $peaks "peak $phase"]
    }
    set measured $result
    return $result
}

# Estimate, simulation and the capacitances from na, nb and g to each held net, in fF
proc handcheck_test::report {phase} {
    variable vdd
    variable boosted
    variable held
    set entry [dict get [measured] $phase]
    set estimate [dict get $entry estimate]
    set simulated [dict get $entry simulated]
    set lines [list [format "bsdrv_handcheck %s: estimate %.4f V, simulated %.4f V, boost ratio %.3f" $phase \
        $estimate $simulated [expr {($simulated - $vdd) / ($estimate - $vdd)}]]]
    foreach driven $boosted {
        set line "bsdrv_handcheck $phase $driven fF:"
        foreach net $held {
            append line [format " %s %.2f" $net [expr {[dict get $entry caps "$driven $net"] * 1e15}]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Caps of a made-up node set: MIM from na to pa, and OTHER from DRIVEN to NET
proc handcheck_test::made_up {other driven net} {
    variable boosted
    variable held
    set caps [dict create]
    foreach node $boosted {
        foreach held_net $held {dict set caps "$node $held_net" 0.0}
    }
    dict set caps "$driven $net" $other
    return $caps
}

# ESTIMATE
test handcheck-estimate-ideal "a MIM alone doubles VDD" -body {
    list [format %.4f [handcheck_test::estimate [handcheck_test::made_up 0 nb VSS] 300e-15 1.2]] \
        [format %.4f [handcheck_test::estimate [handcheck_test::made_up 0 nb VSS] 300e-15 0]]
} -result {2.4000 2.4000}

test handcheck-estimate-shared "a base capacitance to ground shares the boost, more so from 0" -body {
    list [format %.4f [handcheck_test::estimate [handcheck_test::made_up 100e-15 nb VSS] 300e-15 1.2]] \
        [format %.4f [handcheck_test::estimate [handcheck_test::made_up 100e-15 nb VSS] 300e-15 0]]
} -result {2.1000 1.8000}

test handcheck-estimate-gate "a capacitance to the falling pab takes its charge from the boost" -body {
    format %.4f [handcheck_test::estimate [handcheck_test::made_up 100e-15 na pab] 300e-15 1.2]
} -result 1.8000

test handcheck-estimate-follower "from 0, a capacitance to Y costs what a grounded one costs from VDD, because Y rises too" -body {
    format %.4f [handcheck_test::estimate [handcheck_test::made_up 100e-15 nb Y] 300e-15 0]
} -result 2.1000

test handcheck-estimate-missing "a missing capacitance fails" -body {
    handcheck_test::estimate [dict remove [handcheck_test::made_up 0 nb VSS] "g ck"] 300e-15 1.2
} -returnCodes error -match glob -result {*key "g ck" not known*}

test handcheck-estimate-empty "no capacitance at all fails" -body {
    handcheck_test::estimate [handcheck_test::made_up 0 nb VSS] 0 1.2
} -returnCodes error -result {the boosted nodes have a capacitance of 0.0 F}

# TOLERANCE
test handcheck-tolerance-limits "boosts just inside and just past 25 % of the estimate" -body {
    list [handcheck_test::within 2.2 [expr {1.2 + 1.249}]] [handcheck_test::within 2.2 [expr {1.2 + 1.251}]] \
        [handcheck_test::within 2.2 [expr {1.2 + 0.751}]] [handcheck_test::within 2.2 [expr {1.2 + 0.749}]]
} -result {1 0 1 0}

test handcheck-tolerance-no-boost "an estimate at or under VDD fails" -body {
    list [catch {handcheck_test::within 1.2 2.0}] [catch {handcheck_test::within 1.1 2.0}]
} -result {1 1}

# DESIGN RULE
proc handcheck_test::spread {na nb g} {
    set caps [made_up $na na VDD]
    dict set caps "nb Y" $nb
    dict set caps "g ck" $g
    return $caps
}

test handcheck-rule-limits "parasitics just under and just over a tenth of the MIM, spread over na, nb and g" -body {
    list [handcheck_test::meets_rule [handcheck_test::spread 10e-15 10e-15 9.9e-15] 300e-15] \
        [handcheck_test::meets_rule [handcheck_test::spread 10e-15 10e-15 10.1e-15] 300e-15]
} -result {1 0}

test handcheck-rule-each-node "a parasitic past the limit fails from whichever node it hangs" -body {
    list [handcheck_test::meets_rule [handcheck_test::spread 30.1e-15 0 0] 300e-15] \
        [handcheck_test::meets_rule [handcheck_test::spread 0 30.1e-15 0] 300e-15] \
        [handcheck_test::meets_rule [handcheck_test::spread 0 0 30.1e-15] 300e-15] \
        [handcheck_test::meets_rule [handcheck_test::spread 29.9e-15 0 0] 300e-15]
} -result {0 0 0 1}

test handcheck-rule-mim-excluded "the deck's own MIM from na to pa is not a parasitic" -body {
    set caps [handcheck_test::spread 10e-15 10e-15 9.9e-15]
    dict set caps "na pa" 1e-12
    list [format %.2f [expr {[handcheck_test::parasitic $caps] * 1e15}]] [handcheck_test::meets_rule $caps 300e-15]
} -result {29.90 1}

test handcheck-rule-pa-counted "a parasitic from nb or g to pa counts" -body {
    set caps [handcheck_test::spread 10e-15 10e-15 9.9e-15]
    dict set caps "nb pa" 0.2e-15
    handcheck_test::meets_rule $caps 300e-15
} -result 0

test handcheck-rule-missing "a missing capacitance fails" -body {
    handcheck_test::meets_rule [dict remove [handcheck_test::spread 10e-15 10e-15 9.9e-15] "nb VSS"] 300e-15
} -returnCodes error -match glob -result {*key "nb VSS" not known*}

test handcheck-rule-no-parasitic "a deck output without parasitics fails" -body {
    handcheck_test::meets_rule [handcheck_test::spread 0 0 0] 300e-15
} -returnCodes error -result {the boosted nodes have a parasitic capacitance of 0.0 F}

test handcheck-rule-no-mim "no MIM fails" -body {
    handcheck_test::meets_rule [handcheck_test::spread 10e-15 10e-15 9.9e-15] 0.0
} -returnCodes error -result {the MIM is 0.0 F}

# MIM
proc handcheck_test::edited_netlist {from to} {
    variable netlist
    set text [read_text $netlist]
    if {[regsub -line -- $from $text $to text] != 1} {error "the edit '$from' did not match once"}
    set path [exec mktemp --suffix .spice]
    write_text $path $text
    return $path
}

test handcheck-mim "a 16 by 16 um MIM holds 386.56 fF by the process densities" -setup {
    set path [handcheck_test::edited_netlist {^XCBOOT .*$} {XCBOOT na pa cap_cmim w=16e-6 l=16e-6 m=1}]
} -body {
    format %.2f [expr {[handcheck_test::mim $path] * 1e15}]
} -cleanup {
    file delete $path
} -result 386.56

test handcheck-mim-suffix "a MIM written with unit suffixes and m=2 gives twice the value" -setup {
    set path [handcheck_test::edited_netlist {^XCBOOT .*$} {XCBOOT na pa cap_cmim w=16u l=16u m=2}]
} -body {
    format %.2f [expr {[handcheck_test::mim $path] * 1e15}]
} -cleanup {
    file delete $path
} -result 773.12

test handcheck-mim-floating "a MIM whose top plate is not na fails" -setup {
    set path [handcheck_test::edited_netlist {^XCBOOT na pa} {XCBOOT plate pa}]
} -body {
    handcheck_test::mim $path
} -cleanup {
    file delete $path
} -returnCodes error -result {XCBOOT joins 'plate pa', not na and pa}

test handcheck-mim-garbled "a garbled MIM width fails" -setup {
    set path [handcheck_test::edited_netlist {^XCBOOT .*$} {XCBOOT na pa cap_cmim w=16e-6x l=16e-6 m=1}]
} -body {
    handcheck_test::mim $path
} -cleanup {
    file delete $path
} -returnCodes error -result {w of XCBOOT holds '16e-6x', which is not a number}

test handcheck-mim-none "a netlist without a MIM fails" -setup {
    set path [handcheck_test::edited_netlist {^XCBOOT .*$} {}]
} -body {
    handcheck_test::mim $path
} -cleanup {
    file delete $path
} -returnCodes error -result {og_bsdrv_n holds 0 cap_cmim, not 1}

test handcheck-mim-schematic "the schematic's MIM is read from its own w and l" -body {
    set text [handcheck_test::read_text $handcheck_test::netlist]
    if {![regexp -line {^XCBOOT na pa cap_cmim w=(\S+) l=(\S+) m=1$} $text -> width length]} {
        error "no XCBOOT line of the expected form in $handcheck_test::netlist"
    }
    set expected [expr {1.5e-3 * $width * $length + 40e-12 * 2 * ($width + $length)}]
    puts [format "bsdrv_handcheck MIM: w %s, l %s, %.2f fF" $width $length [expr {$expected * 1e15}]]
    expr {abs([handcheck_test::mim $handcheck_test::netlist] / $expected - 1) < 1e-9}
} -result 1

test handcheck-mim-missing-file "a missing netlist fails" -body {
    handcheck_test::mim [file join $handcheck_test::cases nosuch og_bsdrv_n.spice]
} -returnCodes error -result "no file at [file join $handcheck_test::cases nosuch og_bsdrv_n.spice]"

# NEIGHBOURS
test handcheck-neighbours "every net next to na, nb and g is held by the deck" -body {
    handcheck_test::neighbours $handcheck_test::netlist
} -result ok

test handcheck-neighbours-other "a device from nb to a net the deck leaves free fails" -setup {
    set path [handcheck_test::edited_netlist {^(XMHRN nb ck) Y} {\1 n2}]
} -body {
    handcheck_test::neighbours $path
} -cleanup {
    file delete $path
} -returnCodes error -result {XMHRN joins n2, which the capacitance deck does not hold}

# CAPACITANCE OUTPUT
proc handcheck_test::caps_edited {map} {
    variable cases
    return [parse_caps [string map $map [read_text [file join $cases caps.out]]]]
}

test handcheck-caps-parse "the stored deck output gives na, nb and g to each held net" -body {
    set caps [handcheck_test::caps_edited {}]
    list [dict size $caps] [format %.2f [expr {[dict get $caps "na pa"] * 1e15}]]
} -result {27 386.56}

test handcheck-caps-unfinished "a deck output without its end fails" -body {
    handcheck_test::caps_edited {"caps done" ""}
} -returnCodes error -result {the capacitance deck did not reach its end}

test handcheck-caps-unknown "a deck output naming an unknown source fails" -body {
    handcheck_test::caps_edited {"cap vnb vy" "cap vnb vx"}
} -returnCodes error -result {the capacitance deck printed the unknown source vx}

test handcheck-caps-dropped "a deck output with a line left out fails" -body {
    set text [handcheck_test::read_text [file join $handcheck_test::cases caps.out]]
    regexp {cap vg vck [^\n]*\n} $text line
    handcheck_test::caps_edited [list $line ""]
} -returnCodes error -result {the capacitance deck printed no g to ck}

test handcheck-caps-garbled "a garbled capacitance fails" -body {
    handcheck_test::caps_edited {"cap vna vpa 3.8" "cap vna vpa x3.8"}
} -returnCodes error -match glob -result {the capacitance na pa holds 'x3.8*', which is not a number}

test handcheck-caps-twice "a capacitance printed twice fails" -body {
    handcheck_test::caps_edited {"caps done" "cap vna vpa 1e-15\ncaps done"}
} -returnCodes error -result {the capacitance deck printed na pa twice}

test handcheck-caps-error "an ngspice error line fails" -body {
    handcheck_test::caps_edited {"caps done" "Error: no such vector i(vpa)\ncaps done"}
} -returnCodes error -result {ngspice reports 'Error: no such vector i(vpa)'}

test handcheck-caps-wrong-kit "a wrong kit fails" -body {
    set kit $handcheck_test::kit
    set handcheck_test::kit [file join [file dirname $kit] nokit]
    try {
        handcheck_test::capacitances $handcheck_test::netlist 0
    } finally {
        set handcheck_test::kit $kit
    }
} -returnCodes error -match glob -result {no HV MOS models under */nokit/*}

test handcheck-caps-ngspice-fails "a netlist that ngspice rejects fails" -setup {
    set path [handcheck_test::edited_netlist {^(XMHU .*) sg13_hv_pmos} {\1 nokit_pmos}]
} -body {
    handcheck_test::capacitances $path 0
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {ngspice failed: *}

# RUN LOG
proc handcheck_test::peaks_edited {map} {
    variable cases
    return [parse_peaks [string map $map [read_text [file join $cases run.out]]]]
}

test handcheck-peaks-parse "a stored run.log gives the supply and both peaks" -body {
    set found [handcheck_test::peaks_edited {}]
    list [dict get $found supply] [dict get $found {peak p2}] [dict get $found {peak p3}]
} -result {1.2 2.06702 2.05477}

test handcheck-peaks-missing "a run.log without peak p3 fails" -body {
    handcheck_test::peaks_edited {"peak p3" "peek p3"}
} -returnCodes error -result {run.log gives no peak p3}

test handcheck-peaks-empty "a peak line that a failed measure left empty fails" -body {
    handcheck_test::peaks_edited {"peak p2 2.06702" "peak p2 "}
} -returnCodes error -result {run.log holds the garbled line 'peak p2 '}

test handcheck-peaks-garbled "a garbled peak fails" -body {
    handcheck_test::peaks_edited {"peak p2 2.06702" "peak p2 2.06.702"}
} -returnCodes error -result {peak p2 holds '2.06.702', which is not a number}

test handcheck-peaks-twice "a peak given twice fails" -body {
    handcheck_test::peaks_edited {"peak p3 2.05477" "peak p3 2.05477\npeak p2 2.0"}
} -returnCodes error -result {run.log gives peak p2 twice}

# ESTIMATE AGAINST SIMULATION
test handcheck-p2 "after A = 0 (nb from VDD) the simulated peak lies within the tolerance of the estimate" -body {
    puts [handcheck_test::report p2]
    set entry [dict get [handcheck_test::measured] p2]
    handcheck_test::within [dict get $entry estimate] [dict get $entry simulated]
} -result 1

test handcheck-p3 "after A = 1 (nb from 0) the simulated peak lies within the tolerance of the estimate" -body {
    puts [handcheck_test::report p3]
    set entry [dict get [handcheck_test::measured] p3]
    handcheck_test::within [dict get $entry estimate] [dict get $entry simulated]
} -result 1

test handcheck-deck-mim "the deck's MIM from na to pa agrees with the process densities within 1 %" -body {
    set measured [handcheck_test::measured]
    expr {abs([dict get $measured p2 caps "na pa"] / [dict get $measured mim] - 1) < 0.01}
} -result 1

test handcheck-halved-doubled "a halved or doubled simulated boost falls outside the tolerance" -body {
    set result {}
    foreach phase {p2 p3} {
        set entry [dict get [handcheck_test::measured] $phase]
        set boost [expr {[dict get $entry simulated] - $handcheck_test::vdd}]
        foreach factor {0.5 2} {
            lappend result [handcheck_test::within [dict get $entry estimate] [expr {$handcheck_test::vdd + $factor * $boost}]]
        }
    }
    set result
} -result {0 0 0 0}

test handcheck-rule-p2 "after A = 0 the MIM is at least ten times the boosted nodes' parasitics" -body {
    set measured [handcheck_test::measured]
    set caps [dict get $measured p2 caps]
    puts [format "bsdrv_handcheck p2 rule: MIM %.2f fF, parasitics %.2f fF, ratio %.2f" \
        [expr {[dict get $measured mim] * 1e15}] [expr {[handcheck_test::parasitic $caps] * 1e15}] \
        [handcheck_test::rule_ratio $caps [dict get $measured mim]]]
    handcheck_test::meets_rule $caps [dict get $measured mim]
} -result 1

test handcheck-rule-p3 "after A = 1 the MIM is at least ten times the boosted nodes' parasitics" -body {
    set measured [handcheck_test::measured]
    set caps [dict get $measured p3 caps]
    puts [format "bsdrv_handcheck p3 rule: MIM %.2f fF, parasitics %.2f fF, ratio %.2f" \
        [expr {[dict get $measured mim] * 1e15}] [expr {[handcheck_test::parasitic $caps] * 1e15}] \
        [handcheck_test::rule_ratio $caps [dict get $measured mim]]]
    handcheck_test::meets_rule $caps [dict get $measured mim]
} -result 1

test handcheck-order "the estimate and the simulation both put the peak after A = 0 above the one after A = 1" -body {
    set measured [handcheck_test::measured]
    list [expr {[dict get $measured p2 estimate] > [dict get $measured p3 estimate]}] \
        [expr {[dict get $measured p2 simulated] > [dict get $measured p3 simulated]}]
} -result {1 1}

# Only a direct run exits, because tests/all.tcl sources every file into one interpreter.
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {exit $failed}
