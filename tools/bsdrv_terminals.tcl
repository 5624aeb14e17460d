# Run as: tclsh tools/bsdrv_terminals.tcl OUTPUT
source [file join [file dirname [file normalize [info script]]] commit.tcl]

namespace eval bsdrv_terminals {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell og_bsdrv_n
    variable bench bsdrv_n_stress
    variable corners {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}
    # MOS limits from the process specification, sections 2.1, 2.4 and 2.5; HBT from section 3.1
    variable limits {lv 1.65 hv 3.3 vce 1.4 veb 1.0}
    variable mos_keys {vgs vgd vds vbs vbd vbg}
    variable hbt_keys {vce veb_reverse ic_ma_per_emitter nx base_peak}
}

proc bsdrv_terminals::read_text {path} {
    if {[catch {open $path} channel]} {error "cannot read $path"}
    set text [read $channel]
    close $channel
    return $text
}

# DEVICES OF THE CELL
# Each device of the subcircuit as {name class nets}, in netlist order. The MIM
# capacitor has no terminal limit and is left out.
proc bsdrv_terminals::devices {netlist cell} {
    set lines {}
    foreach line [split $netlist \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set devices {}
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
            if {![llength $devices]} {error "$cell has no devices"}
            return [list $ports $devices]
        }
        if {$first eq "" || [string index $first 0] in {* .}} continue

        set nets [lsearch -all -inline -not [lrange $words 1 end] *=*]
        set model [string tolower [lindex $nets end]]
        set nets [lrange $nets 0 end-1]
        switch -glob -- $model {
            sg13_lv_?mos {set class lv}
            sg13_hv_?mos {set class hv}
            npn13g2 {set class hbt}
            cap_cmim continue
            default {error "[lindex $words 0]: no terminal limit known for $model"}
        }
        lappend devices [list [lindex $words 0] $class $nets]
    }
    error "no subcircuit $cell in the netlist"
}

# The pull-up HBT, whose collector is on the VDD port
proc bsdrv_terminals::pull_up {devices} {
    set found {}
    foreach device $devices {
        lassign $device name class nets
        if {$class eq "hbt" && [string equal -nocase [lindex $nets 0] VDD]} {lappend found $name}
    }
    if {[llength $found] != 1} {error "expected one HBT with its collector on VDD, found [llength $found]"}
    return [lindex $found 0]
}

# POST.LOG OF ONE RUN
# The lines that benches/bsdrv_n/measure.tcl prints in stress mode: "device NAME lv|hv
# vgs V vgd V vds V vbs V vbd V vbg V", "hbt NAME vce V veb_reverse V ic_ma_per_emitter I
# nx N base_peak V" and "figure = value". Any other line fails.
proc bsdrv_terminals::parse {text} {
    variable mos_keys
    variable hbt_keys
    set figures [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        switch -- [lindex $words 0] {
            device {
                set keys $mos_keys
                set name [lindex $words 1]
                set class [lindex $words 2]
                set pairs [lrange $words 3 end]
                if {$class ni {lv hv}} {error "garbled line: $line"}
            }
            hbt {
                set keys $hbt_keys
                set name [lindex $words 1]
                set class hbt
                set pairs [lrange $words 2 end]
            }
            default {
                if {[regexp {^\w+ = (\S+)$} [string trim $line] -> value] && [string is double -strict $value]} continue
                error "garbled line: $line"
            }
        }
        if {[llength $pairs] != 2 * [llength $keys]} {error "garbled line: $line"}
        set values [dict create class $class]
        foreach {key value} $pairs expected $keys {
            if {$key ne $expected} {error "garbled line: $line"}
            if {![string is double -strict $value]} {error "$name $key is '$value', not a number"}
            dict set values $key [expr {double($value)}]
        }
        if {[dict exists $figures $name]} {error "$name given twice"}
        dict set figures $name $values
    }
    return $figures
}

# Every device of the netlist must be in a run's figures, with its class, and no other.
proc bsdrv_terminals::check {figures devices where} {
    set names {}
    foreach device $devices {
        lassign $device name class
        lappend names $name
        if {![dict exists $figures $name]} {error "$where has no line for $name"}
        set given [dict get $figures $name class]
        if {$given ne $class} {error "$where gives $name as $given, the netlist as $class"}
    }
    foreach name [dict keys $figures] {
        if {$name ni $names} {error "$where has $name, which the netlist lacks"}
    }
}

# The larger of each figure of two runs
proc bsdrv_terminals::merge {figures more} {
    if {![dict size $figures]} {return $more}
    dict for {name values} $more {
        dict for {key value} $values {
            if {$key eq "class"} continue
            if {$value > [dict get $figures $name $key]} {dict set figures $name $key $value}
        }
    }
    return $figures
}

# RUN FOLDERS
# The loads of the rows that the bench's figures feed, from the limits file
proc bsdrv_terminals::loads {limits bench} {
    set found {}
    foreach block [lrange [split [string map {"\[\[" \x01} $limits] \x01] 1 end] {
        if {![string match "spec\]\]*" $block]} continue
        if {![regexp "figure\\s*=\\s*\"$bench\\." $block]} continue
        if {![regexp {cload\s*=\s*\[([^\]]*)\]} $block -> list]} {error "a $bench row has no cload list"}
        foreach {- load} [regexp -all -inline {"([^"]+)"} $list] {lappend found $load}
    }
    if {![llength $found]} {error "no row reads $bench"}
    return [lsort -unique $found]
}

# The figures of one corner, the largest over the runs of every load. Each run folder
# is named for its corner, and its deck sets cload and vdd.
proc bsdrv_terminals::corner {base corner loads devices} {
    set runs [dict create]
    set supply {}
    foreach folder [lsort [glob -nocomplain -type d -directory $base ${corner}_*]] {
        set deck [read_text [file join $folder run.sp]]
        if {![regexp -line {^\.param cload=(\S+)} $deck -> load]} {error "$folder/run.sp sets no cload"}
        if {![regexp -line {^\.param vdd=(\S+)} $deck -> vdd]} {error "$folder/run.sp sets no vdd"}
        if {[dict exists $runs $load]} {error "two runs at $corner with cload=$load"}
        if {$supply ne "" && $vdd != $supply} {error "runs at $corner differ in vdd ($supply, $vdd)"}
        set supply $vdd
        dict set runs $load $folder
    }
    set figures [dict create]
    foreach load $loads {
        if {![dict exists $runs $load]} {error "no run at $corner with cload=$load in $base"}
        set log [file join [dict get $runs $load] post.log]
        set more [parse [read_text $log]]
        check $more $devices $log
        set figures [merge $figures $more]
    }
    return [list $supply $figures]
}

# TABLE
proc bsdrv_terminals::figure {value limit} {
    set text [format %.3f $value]
    if {$limit ne "" && $value > $limit} {append text " over"}
    return $text
}

proc bsdrv_terminals::short {corner} {
    return [lindex [split $corner _] 0]
}

# The worst of KEYS over devices of CLASS: {value device key corner}
proc bsdrv_terminals::worst {results corners devices class keys} {
    set best {}
    foreach corner $corners {
        foreach device $devices {
            lassign $device name kind
            if {$kind ne $class} continue
            foreach key $keys {
                set value [dict get $results $corner $name $key]
                if {$best eq "" || $value > [lindex $best 0]} {set best [list $value $name $key $corner]}
            }
        }
    }
    return $best
}

proc bsdrv_terminals::table {devices corners loads results supply commit} {
    variable limits
    variable bench
    variable cell

    set head "| Device | Class | Limit (V) |"
    set rule "|---|---|---|"
    foreach corner $corners {
        foreach key {VGS VGD VDS} {
            append head " $key [short $corner] |"
            append rule "---|"
        }
    }
    set mos {}
    set hbt {}
    foreach device $devices {
        lassign $device name class
        if {$class eq "hbt"} continue
        set limit [dict get $limits $class]
        set row "| $name | [string toupper $class] | $limit |"
        foreach corner $corners {
            foreach key {vgs vgd vds} {
                append row " [figure [dict get $results $corner $name $key] $limit] |"
            }
        }
        lappend mos $row
    }

    set up [pull_up $devices]
    foreach device $devices {
        lassign $device name class
        if {$class ne "hbt"} continue
        foreach {key label limit} [list vce VCE [dict get $limits vce] veb_reverse "reverse VEB" [dict get $limits veb]] {
            set row "| $name | $label | $limit |"
            foreach corner $corners {
                append row " [figure [dict get $results $corner $name $key] $limit] |"
            }
            lappend hbt $row
        }
    }
    set row "| $up | peak base voltage | |"
    foreach corner $corners {
        append row " [format %.3f [dict get $results $corner $up base_peak]] |"
    }
    lappend hbt $row

    set corner_head [join [lmap corner $corners {short $corner}] " | "]
    set corner_rule [join [lrepeat [llength $corners] ---] |]
    set names [join $corners ", "]
    set extremes {}
    foreach class {lv hv} {
        lassign [worst $results $corners $devices $class {vgs vgd vds}] value name key corner
        lappend extremes "[string toupper $class] MOS [format %.3f $value] V ([string toupper $key] of $name, [short $corner])"
    }
    set bulk {}
    foreach class {lv hv} {
        lassign [worst $results $corners $devices $class {vbs vbd vbg}] value name key corner
        lappend bulk "[string toupper $class] [format %.3f $value] V ([string toupper $key] of $name, [short $corner])"
    }
    foreach {key label} {vce VCE veb_reverse "reverse VEB"} {
        lassign [worst $results $corners $devices hbt $key] value name - corner
        lappend extremes "$label [format %.3f $value] V ($name, [short $corner])"
    }

    return "Generated by `make bsdrv-terminals` (tools/bsdrv_terminals.tcl); do not edit.

# Terminal voltages of $cell

Largest terminal voltages of each device of $cell over the $bench bench on the schematic at VDD = $supply V and each corner ($names), the larger over the loads (cload [join $loads { and }]), at commit [commit_words $commit].

$head
$rule
[join $mos \n]

| Device | Quantity | Limit (V) | $corner_head |
|---|---|---|$corner_rule|
[join $hbt \n]

The MOS figures are magnitudes. VCE is the largest collector-to-emitter voltage, reverse VEB the largest emitter-to-base voltage and the peak base voltage is taken against VSS. A figure over its limit is marked over. Largest of the table: [join $extremes ", "]. The pairs with the bulk, which the stress rows also count, are left out of the table. Their largest are [join $bulk " and "]."
}

proc bsdrv_terminals::commit_words {commit} {
    if {[string match *-dirty $commit]} {
        return "[string range $commit 0 end-6] with uncommitted changes"
    }
    return $commit
}

# RUN
# One corner at a time, because each run empties the bench's folder.
proc bsdrv_terminals::simulate {corner log} {
    variable root
    variable bench
    set directory [pwd]
    cd $root
    set status [catch {exec signoff sim signoff/ogbus.toml $bench --corner $corner --schematic -j 2 > $log 2>@1} message]
    cd $directory
    if {$status} {error "signoff sim $bench --corner $corner failed ($message); see $log"}
}

proc bsdrv_terminals::report {output} {
    variable root
    variable cell
    variable bench
    variable corners

    lassign [devices [read_text [file join $root build xschem $cell.spice]] $cell] ports devices
    set loads [loads [read_text [file join $root signoff ogbus.limits.toml]] $bench]
    set base [file join $root build signoff ogbus.sim.$bench spec $bench]
    file mkdir [file join $root build bsdrv]
    set results [dict create]
    set supply {}
    foreach corner $corners {
        simulate $corner [file join $root build bsdrv terminals_$corner.log]
        lassign [corner $base $corner $loads $devices] vdd figures
        if {$supply ne "" && $vdd != $supply} {error "vdd differs between corners ($supply, $vdd)"}
        set supply $vdd
        dict set results $corner $figures
    }
    set text [table $devices $corners $loads $results $supply [report_commit $root]]
    set channel [open $output.new w]
    puts -nonewline $channel $text\n
    close $channel
    file rename -force $output.new $output
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set output [lindex $argv 0]
    if {$output eq "" || [llength $argv] > 1} {puts stderr "usage: tclsh tools/bsdrv_terminals.tcl OUTPUT"; exit 2}
    if {[catch {bsdrv_terminals::report $output} message]} {
        puts stderr "tools/bsdrv_terminals.tcl: $message"
        exit 1
    }
}
