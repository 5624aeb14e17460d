# Run as: tclsh tools/bsdrv_vbe.tcl
source [file join [file dirname [file normalize [info script]]] .. char char.tcl]
source [file join [file dirname [file normalize [info script]]] commit.tcl]

namespace eval bsdrv_vbe {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root benches bsdrv_n vbe.sp]
    variable netlist [file join $root build xschem og_bsdrv_n.spice]
    variable emitters 10
    variable keys {ic_peak_a vbe_peak_v vbe_low_v}
    variable seconds 300
}

# The figures that benches/bsdrv_n/vbe.sp echoes as "name = value". An echo of a
# failed measure leaves the value out, and an ngspice error line fails the run.
proc bsdrv_vbe::parse {text} {
    variable keys
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|Fatal)\M} $line]} {error "ngspice reports '[string trim $line]'"}
        if {![regexp {^(\w+) = ?(.*)$} $line -> key value]} continue
        if {$key ni $keys} continue
        if {![string is double -strict $value]} {error "$key is '$value', not a number"}
        if {[dict exists $figures $key]} {error "$key given twice"}
        dict set figures $key [expr {double($value)}]
    }
    foreach key $keys {
        if {![dict exists $figures $key]} {error "ngspice printed no $key"}
    }
    if {[dict get $figures ic_peak_a] <= 0} {error "peak collector current [dict get $figures ic_peak_a] A is not positive"}
    return $figures
}

# Model sections as in signoff's runs of the same corner
proc bsdrv_vbe::header {corner} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    return [list \
        "* og_bsdrv_n VBE of the pull-up, [dict get $corner name]" \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerMOShv.lib mos_$process" \
        ".lib $models/cornerRES.lib res_typ" \
        ".lib $models/cornerCAP.lib cap_[dict get $corner cap]" \
        ".lib $models/cornerHBT.lib hbt_[dict get $corner hbt]" \
        ".lib $models/cornerDIO.lib dio_$process" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"]
}

proc bsdrv_vbe::run {corner} {
    variable root
    variable deck
    variable netlist
    variable seconds
    set folder [file join $root build bsdrv vbe [dict get $corner name]]
    file mkdir $folder

    char::spiceinit $folder

    # The deck's own title line gives way to the header's.
    set body [lrange [split [char::text_of $deck "deck"] \n] 1 end]
    if {![file readable $netlist]} {error "no netlist at $netlist; run make netlists"}
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [concat [header $corner] [list ".include $netlist"] $body] \n]
    close $channel

    set log [file join $folder run.log]
    set directory [pwd]
    cd $folder
    set status [catch {exec env SPICE_USERINIT_DIR=$folder timeout $seconds ngspice -b run.sp > $log 2>@1} message]
    cd $directory
    if {$status} {error "ngspice failed at [dict get $corner name] ($message); see $log"}
    if {[catch {parse [char::text_of $log "log"]} figures]} {error "[dict get $corner name]: $figures; see $log"}
    return $figures
}

proc bsdrv_vbe::row {corner figures} {
    variable emitters
    set vdd [dict get $corner vdd]
    set current [expr {1000.0 * [dict get $figures ic_peak_a]}]
    set peak [dict get $figures vbe_peak_v]
    set low [dict get $figures vbe_low_v]
    return [format "| %s | %.2f | %.1f | %.2f | %.3f | %.3f | %.3f |" [dict get $corner name] $vdd \
        $current [expr {$current / $emitters}] $peak $low [expr {$vdd - $peak}]]
}

proc bsdrv_vbe::report {} {
    variable root
    set rows {}
    foreach corner [char::corners] {
        lappend rows [row $corner [run $corner]]
    }
    set commit [report_commit $root]
    if {[string match *-dirty $commit]} {set commit "[string range $commit 0 end-6] with uncommitted changes"}
    return "VBE of npn13G2 (Nx = 10) at the peak collector current of XQU charging 1 pF, from benches/bsdrv_n/vbe.sp on the schematic at commit $commit

| Corner | VDD (V) | Peak IC (mA) | Per emitter (mA) | VBE at peak (V) | VBE at 1 % of peak (V) | VDD - VBE at peak (V) |
|---|---|---|---|---|---|---|
[join $rows \n]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv]} {puts stderr "usage: tclsh tools/bsdrv_vbe.tcl"; exit 2}
    if {[catch {puts [bsdrv_vbe::report]} message]} {
        puts stderr "tools/bsdrv_vbe.tcl: $message"
        exit 1
    }
}
