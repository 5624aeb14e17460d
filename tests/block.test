package require tcltest
namespace import ::tcltest::*

namespace eval block_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    variable cell og_bsdrv_n
    variable scratch [file join $root build block_test]
    file delete -force $scratch
    file mkdir $scratch
}

# Runs a command from the project's root: {exit status, output}
proc block_test::run {args} {
    variable root
    set status 0
    if {[catch {exec env -C $root {*}$args < /dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {error $output}
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc block_test::contents {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc block_test::write {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# The recipe and netlist with one piece of text replaced (which must be there), drawn
# into a folder of its own: {exit status, the generator's lines other than Magic DRC}
proc block_test::variant {what from to} {
    variable root
    variable cell
    variable scratch
    variable magicrc
    set recipe [file join $root cells $cell layout.tcl]
    set netlist [file join $root build xschem $cell.spice]
    set file [expr {$what eq "recipe" ? $recipe : $netlist}]
    set text [contents $file]
    if {[string first $from $text] < 0} {error "the $what holds no '$from'"}
    set folder [exec mktemp -d -p $scratch]
    set copy [file join $folder [file tail $file]]
    write $copy [string map [list $from $to] $text]
    if {$what eq "recipe"} {set recipe $copy} else {set netlist $copy}
    lassign [run magic -dnull -noconsole -rcfile $magicrc gen/block.tcl $cell $recipe $netlist $folder] status output
    set lines [lsearch -all -inline [split $output \n] gen/block.tcl:*]
    return [list $status [lsearch -all -inline -not $lines {gen/block.tcl: DRC *}] $folder]
}

block_test::run make --no-print-directory -s build/xschem/$block_test::cell.spice

# REFUSALS

test block-unplaced {a netlist device that the recipe does not place is refused} -body {
    lrange [block_test::variant recipe "device QU 38.0 51.8\n" ""] 0 1
} -result {1 {{gen/block.tcl: og_bsdrv_n: the recipe does not place QU}}}

test block-not-in-netlist {a device that the recipe places and the netlist lacks is refused} -body {
    lrange [block_test::variant netlist "XMNS yb Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1\n" ""] 0 1
} -result {1 {{gen/block.tcl: the recipe places MNS, which the netlist does not hold}}}

test block-twice {a device placed twice is refused} -body {
    lrange [block_test::variant recipe "device QU 38.0 51.8\n" "device QU 38.0 51.8\ndevice QU 38.0 51.8\n"] 0 1
} -result {1 {{gen/block.tcl: the recipe places QU twice}}}

test block-wrong-net {a wire that ends on a terminal of another net is refused} -body {
    lrange [block_test::variant recipe "# PINS\n" "# PINS\nwire metal2 VDD 0.2 {MNC1.D {MNC1.D 5.0}}\n"] 0 1
} -result {1 {{gen/block.tcl: MNC1.D is on ckb, not on VDD}}}

test block-no-pin {a port without a pin is refused} -body {
    lrange [block_test::variant recipe "pin Y metal3 59.52 14.3 60 14.5\n" ""] 0 1
} -result {1 {{gen/block.tcl: og_bsdrv_n: the recipe gives no pin Y}}}

test block-no-recipe {a missing recipe fails} -body {
    lindex [block_test::run magic -dnull -noconsole -rcfile $block_test::magicrc gen/block.tcl \
        og_bsdrv_n build/block_test/none.tcl] 0
} -result 1

test block-row-cell {a row cell is refused} -body {
    set output [lindex [block_test::run magic -dnull -noconsole -rcfile $block_test::magicrc gen/block.tcl og_mux2_2] 1]
    regexp {gen/block.tcl: og_mux2_2 is not a block cell} $output
} -result 1

# SIGNOFF ON THE SCRATCH CONFIGURATION

test block-signoff {og_bsdrv_n passes signoff's drc and lvs} -body {
    lassign [block_test::run tools/bsdrv_layout.sh] status output
    list $status [regexp -line {^PASS  drc } $output] [regexp -line {^PASS  lvs } $output]
} -result {0 1 1}

test block-marker {every HV device of og_bsdrv_n lies inside ThickGateOx} -body {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    block_test::run $python tests/cases/bsdrv_devices/marker.py build/gds/og_bsdrv_n.gds
} -result {0 {marker.py: every HV device lies inside ThickGateOx}}

test block-open-plate {lvs fails once the via that joins the MIM top plate to na is taken out} -body {
    lassign [block_test::variant recipe "via na \$plate_x 37.0 6 5\n" ""] status lines folder
    if {$status != 0} {error "the variant was not drawn: $lines"}
    set relative [string range $folder [string length $block_test::root/] end]
    set config [block_test::contents [file join $block_test::root build bsdrv_layout og_bsdrv_n.toml]]
    set config [regsub -line {^layout = .*$} $config "layout = \"$relative/gds/{cell}.gds\""]
    block_test::write [file join $folder og_bsdrv_n_open.toml] $config
    lassign [block_test::run signoff run $relative/og_bsdrv_n_open.toml --only lvs] status output
    list $status [regexp {na \(1 cap_cmim top plate} $output]
} -result {1 1}

file delete -force $block_test::scratch
cleanupTests
