# Run as: openroad -no_splash -exit tools/bus_drivers.tcl, with OGBUS_ODB and OGBUS_NETLIST set
# Each three-state driver of the structural netlist must still drive its bus net in
# the routed database, so that no bus bit has lost a driver on the way.

namespace eval bus_drivers {}

proc bus_drivers::expected {file} {
    if {[catch {open $file} channel]} {error "cannot read $file"}
    set text [read $channel]
    close $channel
    set drivers [dict create]
    foreach {all master name ports} [regexp -all -inline {(og_e(?:inv|buf)n_\d+)\s+(\S+)\s*\(([^;]*)\)\s*;} $text] {
        if {![regexp {\.Z\s*\(\s*([^\s)]+)\s*\)} $ports -> net]} {error "$file: $name has no Z connection"}
        dict set drivers $name [list $master $net]
    }
    if {[dict size $drivers] == 0} {error "$file holds no three-state driver"}
    return $drivers
}

proc bus_drivers::check {odb netlist} {
    set drivers [expected $netlist]
    if {![file readable $odb]} {error "cannot read $odb"}
    read_db $odb
    set block [ord::get_db_block]
    set missing {}
    dict for {name entry} $drivers {
        lassign $entry master net
        set instance [$block findInst $name]
        if {$instance eq "NULL" || $instance eq ""} {lappend missing "$name is gone"; continue}
        if {[[$instance getMaster] getName] ne $master} {lappend missing "$name is no longer $master"; continue}
        set routed [[$instance findITerm Z] getNet]
        if {$routed eq "NULL" || [$routed getName] ne $net} {lappend missing "$name no longer drives $net"}
    }
    return [list [dict size $drivers] $missing]
}

if {[info exists ::env(OGBUS_ODB)]} {
    if {[catch {bus_drivers::check $::env(OGBUS_ODB) $::env(OGBUS_NETLIST)} result]} {
        puts "bus_drivers: $result"
        exit 1
    }
    lassign $result count missing
    if {[llength $missing]} {
        puts "bus_drivers: [join $missing {; }]"
        exit 1
    }
    puts "bus_drivers: all $count three-state drivers keep their bus nets"
}
