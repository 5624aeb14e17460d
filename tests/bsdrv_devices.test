package require tcltest
namespace import ::tcltest::*

namespace eval bsdrv_devices_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases bsdrv_devices]
    variable magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable scratch [exec mktemp -d]
    variable drawn ""
}

# Runs a command from the project's root: {exit status, output}
proc bsdrv_devices_test::run {args} {
    variable root
    set status 0
    if {[catch {exec env -C $root {*}$args < /dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {error $output}
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc bsdrv_devices_test::netlist {} {
    variable cases
    set channel [open [file join $cases bsdrv_devices.spice]]
    set text [read $channel]
    close $channel
    return $text
}

# Draws the test cell from TEXT in a folder of its own: {exit status, the driver's lines}
proc bsdrv_devices_test::draw {text} {
    variable scratch
    variable magicrc
    set folder [exec mktemp -d -p $scratch]
    set file [file join $folder bsdrv_devices.spice]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    lassign [run magic -dnull -noconsole -rcfile $magicrc tests/cases/bsdrv_devices/draw.tcl $file $folder] status output
    set lines [lsearch -all -inline [split $output \n] draw.tcl:*]
    return [list $status [lsearch -all -inline -not $lines {draw.tcl: Magic DRC*}]]
}

# The test netlist with one piece of text replaced, which must be there
proc bsdrv_devices_test::variant {from to} {
    set text [netlist]
    if {[string first $from $text] < 0} {error "the test netlist holds no '$from'"}
    return [draw [string map [list $from $to] $text]]
}

# The unchanged test cell is drawn once for the tests that need it.
proc bsdrv_devices_test::as_drawn {} {
    variable drawn
    if {$drawn eq ""} {set drawn [draw [netlist]]}
    return $drawn
}

# RATED LENGTHS

test devices-nmos-short {an HV NMOS 10 nm under 0.6 um is refused and the driver exits 1} -body {
    bsdrv_devices_test::variant {sg13_hv_nmos w=4u l=0.6u} {sg13_hv_nmos w=4u l=0.59u}
} -result {1 {{draw.tcl: MN: sg13_hv_nmos with l=0.59 um is refused, because its 3.3 V rating needs l of at least 0.6 um}}}

test devices-nmos-rated {an HV NMOS at 0.6 um is drawn} -body {
    bsdrv_devices_test::as_drawn
} -result {0 {{draw.tcl: bsdrv_devices written}}}

test devices-pmos-short {an HV PMOS 10 nm under 0.5 um is refused} -body {
    bsdrv_devices_test::variant {sg13_hv_pmos w=4u l=0.5u} {sg13_hv_pmos w=4u l=0.49u}
} -result {1 {{draw.tcl: MP: sg13_hv_pmos with l=0.49 um is refused, because its 3.3 V rating needs l of at least 0.5 um}}}

test devices-pmos-rated {an HV PMOS at 0.5 um is drawn} -body {
    lindex [bsdrv_devices_test::as_drawn] 0
} -result 0

test devices-nmos-pmos-length {the NMOS length on a PMOS is drawn, the PMOS length on an NMOS refused} -body {
    list [lindex [bsdrv_devices_test::variant {sg13_hv_pmos w=4u l=0.5u} {sg13_hv_pmos w=4u l=0.6u}] 0] \
        [lindex [bsdrv_devices_test::variant {sg13_hv_nmos w=4u l=0.6u} {sg13_hv_nmos w=4u l=0.5u}] 0]
} -result {0 1}

# EMITTERS

test devices-npn-none {an npn13G2 with Nx = 0 is refused} -body {
    bsdrv_devices_test::variant {npn13G2 Nx=10} {npn13G2 Nx=0}
} -result {1 {{draw.tcl: Q: npn13G2 with Nx=0 is refused, because the model takes 1 to 10 emitters}}}

test devices-npn-eleven {an npn13G2 with Nx = 11 is refused} -body {
    bsdrv_devices_test::variant {npn13G2 Nx=10} {npn13G2 Nx=11}
} -result {1 {{draw.tcl: Q: npn13G2 with Nx=11 is refused, because the model takes 1 to 10 emitters}}}

test devices-npn-one {an npn13G2 with one emitter is drawn} -body {
    bsdrv_devices_test::variant {npn13G2 Nx=10} {npn13G2 Nx=1}
} -result {0 {{draw.tcl: bsdrv_devices written}}}

test devices-npn-ten {an npn13G2 with ten emitters is drawn} -body {
    lindex [bsdrv_devices_test::as_drawn] 0
} -result 0

test devices-npn-fraction {an Nx that is no whole number is refused} -body {
    lindex [bsdrv_devices_test::variant {npn13G2 Nx=10} {npn13G2 Nx=2.5}] 0
} -result 1

test devices-pcell-refusals {the PCell script alone refuses Nx = 0 and 11 with status 1} -body {
    set scratch $bsdrv_devices_test::scratch
    lmap count {0 11} {
        lindex [bsdrv_devices_test::run $bsdrv_devices_test::python gen/npn13g2.py $count --folder $scratch] 0
    }
} -result {1 1}

test devices-pcell-pins {the PCell script gives the collector and base on Metal1, the emitter on Metal2} -body {
    set folder [exec mktemp -d -p $bsdrv_devices_test::scratch]
    lassign [bsdrv_devices_test::run $bsdrv_devices_test::python gen/npn13g2.py 10 --folder $folder] status
    set channel [open [file join $folder ogbus_npn13G2_10.pins]]
    set pins [read $channel]
    close $channel
    list $status [file exists [file join $folder ogbus_npn13G2_10.gds]] \
        [dict keys $pins] [lmap terminal {C B E} {lindex [dict get $pins $terminal] 0}]
} -result {0 1 {C B E} {metal1 metal1 metal2}}

# THICK-OXIDE MARKER

proc bsdrv_devices_test::marker {gds} {
    variable python
    return [run $python tests/cases/bsdrv_devices/marker.py $gds]
}

proc bsdrv_devices_test::marker_case {bare} {
    variable scratch
    variable magicrc
    set gds [file join [exec mktemp -d -p $scratch] markers.gds]
    lassign [run magic -dnull -noconsole -rcfile $magicrc tests/cases/bsdrv_devices/marker.tcl $gds {*}$bare] status output
    if {$status != 0} {error "marker.tcl failed: $output"}
    return [marker $gds]
}

test devices-marker {HV devices without tap rings lie wholly inside ThickGateOx} -body {
    bsdrv_devices_test::marker_case {}
} -result {0 {marker.py: every HV device lies inside ThickGateOx}}

test devices-marker-bare {the check finds the gate heads outside once the generator's hint is taken away} -body {
    lassign [bsdrv_devices_test::marker_case bare] status output
    list $status [regexp -all -line {^marker.py: ogbus_sg13_hv_[np]mos_\S+: [0-9.]+ um2 of device shapes outside ThickGateOx$} $output]
} -result {1 2}

test devices-marker-no-device {a GDS without HV devices fails the marker check} -body {
    set folder [exec mktemp -d -p $bsdrv_devices_test::scratch]
    bsdrv_devices_test::run $bsdrv_devices_test::python gen/npn13g2.py 1 --folder $folder
    lindex [bsdrv_devices_test::marker [file join $folder ogbus_npn13G2_1.gds]] 0
} -result 1

test devices-marker-no-file {a missing GDS fails the marker check} -body {
    lindex [bsdrv_devices_test::marker [file join $bsdrv_devices_test::scratch none.gds]] 0
} -result 1

# OTHER MODELS AND BROKEN INPUT

test devices-unknown-model {a model the generator does not draw is refused} -body {
    bsdrv_devices_test::variant {cap_cmim w=25e-6} {cap_rfcmim w=25e-6}
} -result {1 {{draw.tcl: C: model 'cap_rfcmim' is not drawn by gen/devices.tcl}}}

test devices-lv-model {an LV MOS is refused too} -body {
    bsdrv_devices_test::variant {sg13_hv_nmos w=4u} {sg13_lv_nmos w=4u}
} -result {1 {{draw.tcl: MN: model 'sg13_lv_nmos' is not drawn by gen/devices.tcl}}}

test devices-garbled-length {a length that cannot be read fails} -body {
    bsdrv_devices_test::variant {l=0.6u} {l=0.6x}
} -result {1 {{draw.tcl: MN: l: cannot read the value '0.6x'}}}

test devices-missing-length {an HV MOS without l fails} -body {
    bsdrv_devices_test::variant {w=4u l=0.5u} {w=4u}
} -result {1 {{draw.tcl: MP: sg13_hv_pmos has no l}}}

test devices-fingers {an HV MOS of two fingers is refused} -body {
    bsdrv_devices_test::variant {w=4u l=0.6u ng=1} {w=4u l=0.6u ng=2}
} -result {1 {{draw.tcl: MN: ng=2 is refused, because only single-finger HV devices are drawn}}}

test devices-multiplier {m above 1 is refused} -body {
    bsdrv_devices_test::variant {l=25e-6 m=1} {l=25e-6 m=2}
} -result {1 {{draw.tcl: C: m=2 is not drawn, only one device for each instance}}}

test devices-plate-size {a plate over the generator's 30 um is refused} -body {
    bsdrv_devices_test::variant {w=25e-6 l=25e-6} {w=31e-6 l=25e-6}
} -result {1 {{draw.tcl: C: cap_cmim w=31 um is outside the kit generator's 2.0 to 30.0 um}}}

test devices-no-netlist {a missing netlist fails} -body {
    set folder [exec mktemp -d -p $bsdrv_devices_test::scratch]
    lassign [bsdrv_devices_test::run magic -dnull -noconsole -rcfile $bsdrv_devices_test::magicrc \
        tests/cases/bsdrv_devices/draw.tcl [file join $folder none.spice] $folder] status output
    list $status [regexp {draw.tcl: bsdrv_devices: no netlist at } $output]
} -result {1 1}

# SIGNOFF

test devices-signoff {the test cell passes signoff's drc and lvs} -body {
    lassign [bsdrv_devices_test::run tests/cases/bsdrv_devices/check.sh] status output
    list $status [regexp -line {^PASS  drc } $output] [regexp -line {^PASS  lvs } $output]
} -result {0 1 1}

# The two tests below read the layout that the test above drew.
test devices-signoff-marker {the test cell's HV devices lie wholly inside ThickGateOx} -body {
    bsdrv_devices_test::marker [file join $bsdrv_devices_test::root build bsdrv_devices bsdrv_devices.gds]
} -result {0 {marker.py: every HV device lies inside ThickGateOx}}

test devices-swapped-plates {lvs fails on a schematic with the capacitor's plates swapped} -body {
    set folder [file join $bsdrv_devices_test::root build bsdrv_devices]
    if {![file exists [file join $folder bsdrv_devices.gds]]} {error "no layout from check.sh"}
    set channel [open [file join $folder swapped.spice] w]
    puts -nonewline $channel [string map {{XC CT CB} {XC CB CT}} [bsdrv_devices_test::netlist]]
    close $channel
    set channel [open [file join $folder bsdrv_devices.toml]]
    set config [read $channel]
    close $channel
    set channel [open [file join $folder bsdrv_devices_swapped.toml] w]
    puts -nonewline $channel [regsub -line {^schematic = .*$} $config {schematic = "build/bsdrv_devices/swapped.spice"}]
    close $channel
    lassign [bsdrv_devices_test::run signoff run build/bsdrv_devices/bsdrv_devices_swapped.toml --only lvs] status output
    list $status [regexp {port CT lacks 1 cap_cmim bottom plate} $output]
} -result {1 1}

file delete -force $bsdrv_devices_test::scratch
cleanupTests
