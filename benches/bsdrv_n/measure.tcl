#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "measure.tcl: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Inf and NaN pass "string is double", so they are refused here.
proc number {text what} {
    if {![string is double -strict $text] || [catch {expr {abs(double($text)) < Inf}} finite] || !$finite} {
        fail "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# LEVEL LINES
# The decks echo "supply V", "phase NAME high|low V" and "peak NAME V". A line
# that starts with one of these words and does not parse fails the run,
# because an echo of a failed measure leaves the value out.
proc read_levels {text} {
    set supply {}
    set phases {}
    set peaks {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            supply {
                if {[llength $words] != 2} { fail "garbled line: $line" }
                if {$supply ne ""} { fail "two supply lines" }
                set supply [number [lindex $words 1] "supply"]
            }
            phase {
                if {[llength $words] != 4} { fail "garbled line: $line" }
                lassign $words - name want value
                if {$want ni {high low}} { fail "garbled line: $line" }
                if {[dict exists $phases $name]} { fail "phase $name given twice" }
                dict set phases $name [list $want [number $value "phase $name"]]
            }
            peak {
                if {[llength $words] != 3} { fail "garbled line: $line" }
                lassign $words - name value
                if {[dict exists $peaks $name]} { fail "peak $name given twice" }
                dict set peaks $name [number $value "peak $name"]
            }
        }
    }
    if {$supply eq ""} { fail "no supply line" }
    if {$supply <= 0} { fail "supply $supply is not positive" }
    if {![dict size $phases]} { fail "no phase lines" }
    return [list $supply $phases $peaks]
}

# Swing as a share of VDD, the least over the phases.
proc swing {supply phases} {
    set least {}
    set worst {}
    dict for {name entry} $phases {
        lassign $entry want value
        set share [expr {$want eq "high" ? $value / $supply : 1.0 - $value / $supply}]
        if {$least eq "" || $share < $least} {
            set least $share
            set worst $name
        }
    }
    return [list [expr {100.0 * $least}] $worst]
}

# Boost, the least base peak above VDD.
proc boost {supply peaks} {
    set least {}
    set worst {}
    dict for {name value} $peaks {
        if {$least eq "" || $value < $least} {
            set least $value
            set worst $name
        }
    }
    return [list [expr {$least - $supply}] $worst]
}

proc levels {directory} {
    lassign [read_levels [read_file [file join $directory run.log]]] supply phases peaks
    lassign [swing $supply $phases] percent phase
    puts "least swing in phase $phase"
    puts [format "swing_pct = %.4f" $percent]
    if {[dict size $peaks]} {
        lassign [boost $supply $peaks] volts phase
        puts "least base peak in phase $phase"
        puts [format "boost_v = %.4f" $volts]
    }
}

# WAVEFORM FILE
# ngspice's binary raw format: a text header, then each point's values as
# little-endian doubles.
proc read_raw {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set marker [string first "Binary:\n" $data]
    if {$marker < 0} { fail "$path has no binary section" }
    set header [split [string range $data 0 [expr {$marker - 1}]] \n]
    set count {}
    set points {}
    set names {}
    set in_variables 0
    foreach line $header {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
        if {[regexp {^Flags:\s*(.*)} $line -> flags] && [string trim $flags] ne "real"} {
            fail "$path holds '$flags' data, expected real"
        }
        if {$line eq "Variables:"} {
            set in_variables 1
            continue
        }
        if {$in_variables && [regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
            if {$index != [llength $names]} { fail "$path: variable $index out of order" }
            lappend names [string tolower $name]
        }
    }
    if {$count eq "" || $points eq ""} { fail "$path: no variable or point count" }
    if {[llength $names] != $count} { fail "$path: $count variables declared, [llength $names] listed" }

    set values [string range $data [expr {$marker + 8}] end]
    if {[string length $values] != 8 * $count * $points} {
        fail "$path: [string length $values] bytes of data, expected [expr {8 * $count * $points}]"
    }
    binary scan $values q* flat

    set waves {}
    for {set column 0} {$column < $count} {incr column} {
        set wave {}
        for {set index $column} {$index < [llength $flat]} {incr index $count} {
            lappend wave [lindex $flat $index]
        }
        dict set waves [lindex $names $column] $wave
    }
    return $waves
}

# DEVICES OF THE DRIVER
# Joins continuation lines, then lists each device of the subcircuit as
# {name kind nets parameters}. kind is the model or subcircuit name. The netlist is
# the schematic's or an extracted one, with parasitic R and C lines.
proc read_devices {netlist cell} {
    set lines {}
    foreach line [split $netlist \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set ports {}
    set devices {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            return [list $ports $devices]
        }
        if {$first eq "" || [string index $first 0] in {* .}} continue

        # Parasitics of an extracted netlist carry no stress limit.
        if {[string index $first 0] in {c r}} {
            if {[llength $words] < 4 || ![regexp -nocase {^[0-9.]+(e[-+]?[0-9]+)?[a-z]*$} [lindex $words 3]]} {
                fail "garbled line: $line"
            }
            continue
        }

        set nets {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lassign [split $word =] key value
                dict set parameters [string tolower $key] $value
            } else {
                lappend nets $word
            }
        }
        set kind [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        lappend devices [list [lindex $words 0] $kind $nets $parameters]
    }
    fail "no subcircuit $cell in the netlist"
}

proc largest {wave} {
    set most {}
    foreach value $wave {
        if {$most eq "" || $value > $most} {
            set most $value
        }
    }
    return $most
}

proc difference {waves high low} {
    set result {}
    foreach a [dict get $waves $high] b [dict get $waves $low] {
        lappend result [expr {$a - $b}]
    }
    return $result
}

proc magnitude {wave} {
    set result {}
    foreach value $wave {
        lappend result [expr {abs($value)}]
    }
    return $result
}

# Each net of the driver as the name of its waveform.
proc wave_name {net ports connections instance waves} {
    set position [lsearch -exact -nocase $ports $net]
    if {$position >= 0} {
        set net [lindex $connections $position]
        set name [string tolower "v($net)"]
    } else {
        set name [string tolower "v($instance.$net)"]
    }
    if {$net eq "0"} {
        return ""
    }
    if {![dict exists $waves $name]} {
        fail "no waveform $name"
    }
    return $name
}

proc stress {directory} {
    # driver instance and its connections
    set deck [read_file [file join $directory run.sp]]
    if {![regexp -line -nocase {^(xdut)\s+(.*)$} $deck -> instance rest]} {
        fail "run.sp has no xdut line"
    }
    set words [regexp -all -inline {\S+} $rest]
    set cell [lindex $words end]
    set connections [lrange $words 0 end-1]
    set instance [string tolower $instance]

    set netlist_path [expr {[info exists ::env(SIGNOFF_NETLIST)] ? $::env(SIGNOFF_NETLIST) : [file join $directory cells.spice]}]
    lassign [read_devices [read_file $netlist_path] $cell] ports devices
    if {[llength $ports] != [llength $connections]} {
        fail "$cell has [llength $ports] ports, xdut connects [llength $connections]"
    }
    set waves [read_raw [file join $directory stress.raw]]
    set length [llength [dict get $waves time]]
    dict set waves 0 [lrepeat $length 0.0]

    set lv {}
    set hv {}
    set reverse {}
    set collector {}
    set current {}
    foreach device $devices {
        lassign $device name kind nets parameters
        set names {}
        foreach net $nets {
            set wave [wave_name $net $ports $connections $instance $waves]
            lappend names [expr {$wave eq "" ? 0 : $wave}]
        }
        switch -glob -- [string tolower $kind] {
            sg13_lv_?mos - sg13_hv_?mos {
                if {[llength $names] != 4} { fail "$name: [llength $names] terminals" }
                lassign $names drain gate source bulk
                set row {}
                foreach {label high low} [list vgs $gate $source vgd $gate $drain vds $drain $source \
                        vbs $bulk $source vbd $bulk $drain vbg $bulk $gate] {
                    dict set row $label [largest [magnitude [difference $waves $high $low]]]
                }
                set most [tcl::mathfunc::max {*}[dict values $row]]
                set class [expr {[string match -nocase sg13_lv_* $kind] ? "lv" : "hv"}]
                if {$class eq "lv"} {
                    lappend lv $most
                } else {
                    lappend hv $most
                }
                puts [format "device %s %s vgs %.4f vgd %.4f vds %.4f vbs %.4f vbd %.4f vbg %.4f" $name $class \
                    {*}[dict values $row]]
            }
            npn13g2 {
                if {[llength $names] != 4} { fail "$name: [llength $names] terminals" }
                lassign $names emitter_collector base emitter
                set collector_wave $emitter_collector
                if {![dict exists $parameters nx]} { fail "$name has no Nx" }
                set emitters [dict get $parameters nx]
                if {![string is integer -strict $emitters] || $emitters < 1} { fail "$name: Nx '$emitters'" }
                set current_name [string tolower "i(@q.$instance.$name.qnpn13g2\[ic\])"]
                if {![dict exists $waves $current_name]} { fail "no waveform $current_name" }
                set vce [largest [difference $waves $collector_wave $emitter]]
                set veb [largest [difference $waves $emitter $base]]
                set ic [expr {1000.0 * [largest [magnitude [dict get $waves $current_name]]] / $emitters}]
                set peak [largest [dict get $waves $base]]
                lappend collector $vce
                lappend reverse $veb
                lappend current $ic
                puts [format "hbt %s vce %.4f veb_reverse %.4f ic_ma_per_emitter %.4f nx %d base_peak %.4f" \
                    $name $vce $veb $ic $emitters $peak]
            }
            cap_cmim {}
            default { fail "$name: no limit known for $kind" }
        }
    }
    if {![llength $collector]} { fail "no npn13G2 in $cell" }
    if {![llength $lv]} { fail "no sg13_lv MOS in $cell" }
    if {![llength $hv]} { fail "no sg13_hv MOS in $cell" }

    puts [format "lv_stress_v = %.4f" [tcl::mathfunc::max {*}$lv]]
    puts [format "hv_stress_v = %.4f" [tcl::mathfunc::max {*}$hv]]
    puts [format "veb_reverse_v = %.4f" [tcl::mathfunc::max {*}$reverse]]
    puts [format "vce_max_v = %.4f" [tcl::mathfunc::max {*}$collector]]
    puts [format "ic_peak_ma_per_emitter = %.4f" [tcl::mathfunc::max {*}$current]]
}

# Highest rate of a search whose swing holds at every rate up to it. The
# phase names are PHASE.RATE, with the rate in MHz.
proc fmax {directory minimum} {
    lassign [read_levels [read_file [file join $directory run.log]]] supply phases
    set rates {}
    dict for {name entry} $phases {
        if {![regexp {^([^.]+)\.(\d+)$} $name -> phase rate]} {
            fail "phase $name has no rate"
        }
        dict lappend rates $rate $phase $entry
    }
    set best {}
    foreach rate [lsort -integer [dict keys $rates]] {
        lassign [swing $supply [dict get $rates $rate]] percent phase
        puts [format "rate %d MHz swing %.2f %% (phase %s)" $rate $percent $phase]
        if {$percent < $minimum} {
            break
        }
        set best $rate
    }
    if {$best eq ""} {
        fail "swing under $minimum % at the lowest rate"
    }
    if {$best == [lindex [lsort -integer [dict keys $rates]] end]} {
        puts "swing holds at every rate searched, so the figure is a lower bound"
    }
    puts "fmax_mhz = $best"
}

# MAIN
if {[info script] eq $argv0} {
    if {[llength $argv] < 1} {
        fail "usage: measure.tcl levels|stress|fmax \[DIRECTORY\]"
    }
    if {[llength $argv] > 1} {
        set directory [lindex $argv 1]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set directory $env(SIGNOFF_DIR)
    } else {
        set directory ""
    }
    if {$directory eq ""} {
        fail "no run folder: give one or set SIGNOFF_DIR"
    }
    switch -- [lindex $argv 0] {
        levels { levels $directory }
        stress { stress $directory }
        fmax { fmax $directory 90.0 }
        default { fail "unknown mode [lindex $argv 0]" }
    }
}
