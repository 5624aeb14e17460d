package require tcltest
namespace import ::tcltest::*

namespace eval bsdrv_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases bsdrv_n]
    variable measure [file join $root benches bsdrv_n measure.tcl]
    variable scratch [exec mktemp -d]
    variable count 0
}

proc bsdrv_test::folder {} {
    variable scratch
    variable count
    set folder [file join $scratch [incr count]]
    file mkdir $folder
    return $folder
}

proc bsdrv_test::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Printed lines of measure.tcl, or an error that starts with its exit status.
# SIGNOFF_NETLIST is cleared, so the run folder's cells.spice is read.
proc bsdrv_test::measure {mode folder args} {
    variable measure
    if {[catch {exec env -u SIGNOFF_NETLIST {*}$args tclsh $measure $mode $folder 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind eq "CHILDSTATUS"} {
            regsub {\n?child process exited abnormally$} $output {} output
            return -code error "exit $status: $output"
        }
        return -code error $output
    }
    return [split $output \n]
}

# LEVELS

proc bsdrv_test::levels {lines} {
    set folder [folder]
    write [file join $folder run.log] [join $lines \n]\n
    return [measure levels $folder]
}

proc bsdrv_test::levels_case {name} {
    variable cases
    set folder [folder]
    file copy [file join $cases $name] [file join $folder run.log]
    return [measure levels $folder]
}

test levels-run {the log of a swing run at the typical corner} -body {
    bsdrv_test::levels_case swing.out
} -result {{least swing in phase p2} {swing_pct = 99.5092} {least base peak in phase p3} {boost_v = 0.7649}}

test levels-high-inside {a high phase at 0.9501 of the supply} -body {
    bsdrv_test::levels {{supply 1.2} {phase p2 high 1.14012} {phase e2 low 0}}
} -result {{least swing in phase p2} {swing_pct = 95.0100}}

test levels-high-past {a high phase at 0.9499 of the supply} -body {
    bsdrv_test::levels {{supply 1.2} {phase p2 high 1.13988} {phase e2 low 0}}
} -result {{least swing in phase p2} {swing_pct = 94.9900}}

test levels-low-inside {a low phase at 0.0499 of the supply} -body {
    bsdrv_test::levels {{supply 1.2} {phase p2 high 1.2} {phase e2 low 0.05988}}
} -result {{least swing in phase e2} {swing_pct = 95.0100}}

test levels-low-past {a low phase at 0.0501 of the supply} -body {
    bsdrv_test::levels {{supply 1.2} {phase p2 high 1.2} {phase e2 low 0.06012}}
} -result {{least swing in phase e2} {swing_pct = 94.9900}}

test levels-worst-first {the least swing in the first phase line} -body {
    bsdrv_test::levels {{supply 1.2} {phase p3 high 1.15} {phase e2 low 0.012} {phase p2 high 1.17} {phase e3 low 0.03}}
} -result {{least swing in phase p3} {swing_pct = 95.8333}}

test levels-worst-last {the least swing in the last phase line} -body {
    bsdrv_test::levels {{supply 1.2} {phase e3 low 0.03} {phase p2 high 1.17} {phase e2 low 0.012} {phase p3 high 1.15}}
} -result {{least swing in phase p3} {swing_pct = 95.8333}}

test levels-peak-first {the least base peak in the first peak line} -body {
    bsdrv_test::levels {{supply 1.2} {phase p2 high 1.2} {peak p2 1.95} {peak p3 2.01}}
} -result {{least swing in phase p2} {swing_pct = 100.0000} {least base peak in phase p2} {boost_v = 0.7500}}

test levels-peak-last {the least base peak in the last peak line} -body {
    bsdrv_test::levels {{supply 1.2} {phase p2 high 1.2} {peak p3 2.01} {peak p2 1.95}}
} -result {{least swing in phase p2} {swing_pct = 100.0000} {least base peak in phase p2} {boost_v = 0.7500}}

test levels-no-supply {a log without its supply line fails} -body {
    bsdrv_test::levels {{phase p2 high 1.2} {phase e2 low 0}}
} -returnCodes error -result {exit 1: measure.tcl: no supply line}

test levels-no-phase {a log without phase lines fails} -body {
    bsdrv_test::levels {{supply 1.2} {peak p2 1.95}}
} -returnCodes error -result {exit 1: measure.tcl: no phase lines}

# ngspice echoes a failed measure, and a missing vector, as "phase e2 low " with no value.
test levels-failed-measure {the echo of a failed measure fails} -body {
    bsdrv_test::levels_case failed.out
} -returnCodes error -result {exit 1: measure.tcl: garbled line: phase e2 low }

test levels-garbled {a phase value that is not a number fails} -body {
    bsdrv_test::levels {{supply 1.2} {phase p2 high 1.1g4} {phase e2 low 0}}
} -returnCodes error -result {exit 1: measure.tcl: phase p2 is not a number: '1.1g4'}

test levels-nan {a phase value of nan fails} -body {
    bsdrv_test::levels {{supply 1.2} {phase p2 high 1.2} {phase e2 low nan}}
} -returnCodes error -result {exit 1: measure.tcl: phase e2 is not a number: 'nan'}

test levels-inf {a phase value of inf fails} -body {
    bsdrv_test::levels {{supply 1.2} {phase p2 high inf} {phase e2 low 0}}
} -returnCodes error -result {exit 1: measure.tcl: phase p2 is not a number: 'inf'}

test levels-want {a phase that is neither high nor low fails} -body {
    bsdrv_test::levels {{supply 1.2} {phase p2 hi 1.2} {phase e2 low 0}}
} -returnCodes error -result {exit 1: measure.tcl: garbled line: phase p2 hi 1.2}

test levels-twice {a phase given twice fails} -body {
    bsdrv_test::levels {{supply 1.2} {phase p2 high 1.2} {phase e2 low 0} {phase p2 high 1.19}}
} -returnCodes error -result {exit 1: measure.tcl: phase p2 given twice}

test levels-peak-missing {the echo of a failed peak measure fails} -body {
    bsdrv_test::levels {{supply 1.2} {phase p2 high 1.2} {peak p2 1.95} {peak p3 }}
} -returnCodes error -result {exit 1: measure.tcl: garbled line: peak p3 }

# STRESS FROM NGSPICE
# stress.sp sets the nets of stress.spice from sources and writes stress.raw as
# the bench does. Its xdut line maps CLK to CK, Y to OUT and VSS to ground.

proc bsdrv_test::ngspice_run {} {
    variable cases
    set folder [folder]
    file copy [file join $cases stress.sp] [file join $folder run.sp]
    file copy [file join $cases stress.spice] [file join $folder cells.spice]
    if {[catch {exec env -C $folder SPICE_USERINIT_DIR=$folder ngspice -b run.sp 2>@1} output]} {
        error "ngspice failed: [string range $output end-400 end]"
    }
    return $folder
}

test stress-ngspice {the waveforms of a real ngspice run} -body {
    bsdrv_test::measure stress [bsdrv_test::ngspice_run]
} -result {{device XMN1 lv vgs 1.3200 vgd 1.3200 vds 1.5000 vbs 0.0000 vbd 1.5000 vbg 1.3200} {device XMH1 hv vgs 1.6000 vgd 1.3000 vds 0.3200 vbs 0.0000 vbd 0.3200 vbg 1.6000} {device XMH2 hv vgs 1.3200 vgd 1.7800 vds 3.1000 vbs 0.0000 vbd 3.1000 vbg 1.3200} {hbt XQU vce 1.2200 veb_reverse 0.3200 ic_ma_per_emitter 2.0000 nx 10 base_peak 2.8000} {hbt XQD vce 1.3200 veb_reverse 0.5000 ic_ma_per_emitter 3.0000 nx 5 base_peak 0.8500} {lv_stress_v = 1.5000} {hv_stress_v = 3.1000} {veb_reverse_v = 0.5000} {vce_max_v = 1.3200} {ic_peak_ma_per_emitter = 3.0000}}

test stress-netlist-env {the netlist named by SIGNOFF_NETLIST is read in place of cells.spice} -body {
    set folder [bsdrv_test::ngspice_run]
    set netlist [file join $folder moved.spice]
    file rename [file join $folder cells.spice] $netlist
    lindex [bsdrv_test::measure stress $folder SIGNOFF_NETLIST=$netlist] end
} -result {ic_peak_ma_per_emitter = 3.0000}

test stress-raw-short {a raw file cut short by one value fails} -body {
    set folder [bsdrv_test::ngspice_run]
    set path [file join $folder stress.raw]
    set channel [open $path r+]
    chan truncate $channel [expr {[file size $path] - 8}]
    close $channel
    bsdrv_test::measure stress $folder
} -returnCodes error -match glob -result {exit 1: measure.tcl: */stress.raw: * bytes of data, expected *}

test stress-raw-header {a raw file cut inside its header fails} -body {
    set folder [bsdrv_test::ngspice_run]
    set path [file join $folder stress.raw]
    set channel [open $path r+]
    chan truncate $channel 200
    close $channel
    bsdrv_test::measure stress $folder
} -returnCodes error -match glob -result {exit 1: measure.tcl: */stress.raw has no binary section}

# STRESS FROM WRITTEN WAVEFORMS
# The raw files below follow ngspice's binary layout: a text header naming each
# vector, then each point's values as little-endian doubles.

proc bsdrv_test::write_raw {path waves} {
    set names [dict keys $waves]
    set points [llength [dict get $waves time]]
    set lines [list "Title: * written by bsdrv_measure.test" "Plotname: Transient Analysis" "Flags: real" \
        "No. Variables: [llength $names]" "No. Points: $points" "Variables:"]
    set index 0
    foreach name $names {
        set type [dict get {t time v voltage i current} [string index $name 0]]
        lappend lines "\t$index\t$name\t$type"
        incr index
    }
    set values {}
    for {set point 0} {$point < $points} {incr point} {
        foreach name $names {
            lappend values [lindex [dict get $waves $name] $point]
        }
    }
    set channel [open $path wb]
    puts -nonewline $channel "[join $lines \n]\nBinary:\n[binary format q* $values]"
    close $channel
}

# Every net at most 1.2 V from every other, and 1 and 2 mA in the HBTs
namespace eval bsdrv_test {
    variable quiet {
        time {0 1e-9 2e-9}
        v(clk) {0 1.2 0}
        v(y) {1.2 0 1.2}
        v(vdd) {1.2 1.2 1.2}
        v(vss) {0 0 0}
        v(xdut.n1) {1.2 0 1.2}
        v(xdut.n2) {0 0.8 0}
        v(xdut.na) {1.2 1.2 1.2}
        v(xdut.nb) {1.2 0.2 1.2}
        i(@q.xdut.xqu.qnpn13g2[ic]) {0 1e-3 0}
        i(@q.xdut.xqd.qnpn13g2[ic]) {0 2e-3 0}
    }
    variable devices {
        {XMN1 n1 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1}
        {XMH1 na CLK VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1}
        {XQU VDD nb Y VSS npn13G2 Nx=10}
        {XQD Y n2 VSS VSS npn13G2 Nx=10}
    }
}

# Printed lines for DEVICES on the quiet nets, with WAVES changed; an empty wave is left out.
proc bsdrv_test::stress {devices waves {xdut "xdut CLK Y VDD VSS og_stress"}} {
    variable quiet
    set folder [folder]
    write [file join $folder run.sp] "* stress case\n$xdut\n.end\n"
    write [file join $folder cells.spice] ".subckt og_stress CLK Y VDD VSS\n[join $devices \n]\n.ends\n"
    set waves [dict filter [dict merge $quiet $waves] script {name values} {llength $values}]
    write_raw [file join $folder stress.raw] $waves
    return [measure stress $folder]
}

# Values of the named figures among printed LINES
proc bsdrv_test::figures {lines args} {
    set found {}
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return [lmap name $args {dict get $found $name}]
}

proc bsdrv_test::line {lines kind name} {
    return [lsearch -inline -glob $lines "$kind $name *"]
}

test stress-quiet {the quiet nets} -body {
    bsdrv_test::figures [bsdrv_test::stress $bsdrv_test::devices {}] \
        lv_stress_v hv_stress_v veb_reverse_v vce_max_v ic_peak_ma_per_emitter
} -result {1.2000 1.2000 0.0000 1.2000 0.2000}

test stress-lv-inside {an LV pair at 1.6499 V} -body {
    bsdrv_test::figures [bsdrv_test::stress $bsdrv_test::devices {v(xdut.n1) {0 1.6499 0}}] lv_stress_v
} -result 1.6499

test stress-lv-past {an LV pair at 1.6501 V} -body {
    bsdrv_test::figures [bsdrv_test::stress $bsdrv_test::devices {v(xdut.n1) {0 1.6501 0}}] lv_stress_v
} -result 1.6501

test stress-hv-inside {an HV pair at 3.2999 V} -body {
    bsdrv_test::figures [bsdrv_test::stress $bsdrv_test::devices {v(xdut.na) {0 3.2999 0}}] hv_stress_v
} -result 3.2999

test stress-hv-past {an HV pair at 3.3001 V} -body {
    bsdrv_test::figures [bsdrv_test::stress $bsdrv_test::devices {v(xdut.na) {0 3.3001 0}}] hv_stress_v
} -result 3.3001

test stress-pair-difference {an LV pair between two nets, each below the limit} -body {
    set devices [lreplace $bsdrv_test::devices 0 0 {XMN1 n1 CLK n3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1}]
    set lines [bsdrv_test::stress $devices {v(xdut.n1) {0 1.2 -0.4501} v(xdut.n3) {0 0 1.2}}]
    list [bsdrv_test::figures $lines lv_stress_v] [bsdrv_test::line $lines device XMN1]
} -result {1.6501 {device XMN1 lv vgs 1.2000 vgd 0.4501 vds 1.6501 vbs 1.2000 vbd 1.2000 vbg 1.2000}}

namespace eval bsdrv_test {
    variable greatest {
        {XMN1 n1 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1}
        {XMN2 n3 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1}
        {XMH1 na CLK VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1}
        {XMH2 nc CLK VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1}
        {XQU VDD nb Y VSS npn13G2 Nx=10}
        {XQD Y n2 VSS VSS npn13G2 Nx=10}
    }
    variable greatest_waves {
        v(xdut.n1) {0 1.5 0} v(xdut.n3) {0 1.3 0} v(xdut.na) {0 2.9 0} v(xdut.nc) {0 2.5 0}
    }
}

test stress-greatest-first {the greatest LV and HV devices first in the netlist} -body {
    bsdrv_test::figures [bsdrv_test::stress $bsdrv_test::greatest $bsdrv_test::greatest_waves] lv_stress_v hv_stress_v
} -result {1.5000 2.9000}

test stress-greatest-last {the greatest LV and HV devices last in the netlist} -body {
    bsdrv_test::figures [bsdrv_test::stress [lreverse $bsdrv_test::greatest] $bsdrv_test::greatest_waves] lv_stress_v hv_stress_v
} -result {1.5000 2.9000}

# XQU has the greater VCE, XQD the greater reverse VEB and collector current.
namespace eval bsdrv_test {
    variable hbt_waves {
        v(y) {1.2 -0.1 1.2} v(xdut.nb) {0.9 0 0.9} v(xdut.n2) {0 -0.6 0}
        i(@q.xdut.xqu.qnpn13g2[ic]) {0 20e-3 0} i(@q.xdut.xqd.qnpn13g2[ic]) {0 30e-3 0}
    }
}

test stress-hbt-order {VCE, reverse VEB and current of two HBTs in both orders} -body {
    lmap devices [list $bsdrv_test::devices [lreverse $bsdrv_test::devices]] {
        bsdrv_test::figures [bsdrv_test::stress $devices $bsdrv_test::hbt_waves] vce_max_v veb_reverse_v ic_peak_ma_per_emitter
    }
} -result {{1.3000 0.6000 3.0000} {1.3000 0.6000 3.0000}}

test stress-hbt-lines {each HBT's own figures} -body {
    set lines [bsdrv_test::stress $bsdrv_test::devices $bsdrv_test::hbt_waves]
    list [bsdrv_test::line $lines hbt XQU] [bsdrv_test::line $lines hbt XQD]
} -result {{hbt XQU vce 1.3000 veb_reverse 0.3000 ic_ma_per_emitter 2.0000 nx 10 base_peak 0.9000} {hbt XQD vce 1.2000 veb_reverse 0.6000 ic_ma_per_emitter 3.0000 nx 10 base_peak 0.0000}}

test stress-nx-10 {20 mA over Nx = 10} -body {
    set lines [bsdrv_test::stress $bsdrv_test::devices {i(@q.xdut.xqu.qnpn13g2[ic]) {0 20e-3 0}}]
    list [bsdrv_test::figures $lines ic_peak_ma_per_emitter] [lrange [bsdrv_test::line $lines hbt XQU] 6 9]
} -result {2.0000 {ic_ma_per_emitter 2.0000 nx 10}}

test stress-nx-5 {20 mA over Nx = 5} -body {
    set devices [lreplace $bsdrv_test::devices 2 2 {XQU VDD nb Y VSS npn13G2 Nx=5}]
    set lines [bsdrv_test::stress $devices {i(@q.xdut.xqu.qnpn13g2[ic]) {0 20e-3 0}}]
    list [bsdrv_test::figures $lines ic_peak_ma_per_emitter] [lrange [bsdrv_test::line $lines hbt XQU] 6 9]
} -result {4.0000 {ic_ma_per_emitter 4.0000 nx 5}}

test stress-ic-negative {a collector current of -25 mA after a 5 mA peak} -body {
    bsdrv_test::figures [bsdrv_test::stress $bsdrv_test::devices {i(@q.xdut.xqu.qnpn13g2[ic]) {0 5e-3 -25e-3}}] \
        ic_peak_ma_per_emitter
} -result 2.5000

test stress-continuation {device lines continued with +} -body {
    set devices {
        {XMN1 n1 CLK}
        {+ VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1}
        {XMH1 na CLK VSS VSS sg13_hv_nmos}
        {+ w=2u l=0.6u ng=1 m=1}
        {XQU VDD nb Y VSS npn13G2}
        {+ Nx=5}
        {XQD Y n2 VSS VSS npn13G2 Nx=10}
    }
    set lines [bsdrv_test::stress $devices {v(xdut.n1) {0 1.6 0} i(@q.xdut.xqu.qnpn13g2[ic]) {0 20e-3 0}}]
    list [bsdrv_test::figures $lines lv_stress_v ic_peak_ma_per_emitter] [lrange [bsdrv_test::line $lines hbt XQU] 6 9]
} -result {{1.6000 4.0000} {ic_ma_per_emitter 4.0000 nx 5}}

# Device lines as signoff writes an extracted netlist, with parasitic C and R lines
namespace eval bsdrv_test {
    variable extracted {
        {X0 n1 CLK VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0}
        {X1 na CLK VSS VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.6u pre_layout=0}
        {XQD Y n2 VSS VSS npn13g2 nx=10}
        {XQU VDD nb Y VSS npn13g2 nx=5}
        {Cw0 CLK VDD 1.1694e-16}
        {Rw0 n1 n2 12.5}
    }
}

test stress-extracted {an extracted netlist, its C and R lines skipped} -body {
    set lines [bsdrv_test::stress $bsdrv_test::extracted {v(xdut.n1) {0 1.6 0} i(@q.xdut.xqu.qnpn13g2[ic]) {0 20e-3 0}}]
    list [bsdrv_test::figures $lines lv_stress_v hv_stress_v ic_peak_ma_per_emitter] [lrange [bsdrv_test::line $lines hbt XQU] 6 9]
} -result {{1.6000 1.2000 4.0000} {ic_ma_per_emitter 4.0000 nx 5}}

test stress-extracted-c-garbled {a C line without its value fails} -body {
    bsdrv_test::stress [lreplace $bsdrv_test::extracted 4 4 {Cw0 CLK VDD}] {}
} -returnCodes error -result {exit 1: measure.tcl: garbled line: Cw0 CLK VDD}

test stress-extracted-r-garbled {an R line whose value is not a number fails} -body {
    bsdrv_test::stress [lreplace $bsdrv_test::extracted 5 5 {Rw0 n1 n2 n3}] {}
} -returnCodes error -result {exit 1: measure.tcl: garbled line: Rw0 n1 n2 n3}

test stress-extracted-device-garbled {an extracted MOS line short of a terminal fails} -body {
    bsdrv_test::stress [lreplace $bsdrv_test::extracted 0 0 {X0 n1 CLK VSS sg13_lv_nmos ad=0.34p w=1u l=0.13u pre_layout=0}] {}
} -returnCodes error -result {exit 1: measure.tcl: X0: 3 terminals}

test stress-port-mapped {ports joined to other nets by the xdut line} -body {
    set waves [dict merge $bsdrv_test::hbt_waves {v(ck) {0 1.2 0} v(out) {1.2 -0.1 1.2} v(clk) {} v(y) {} v(vss) {}}]
    set lines [bsdrv_test::stress $bsdrv_test::devices $waves "xdut CK OUT VDD 0 og_stress"]
    bsdrv_test::figures $lines vce_max_v veb_reverse_v
} -result {1.3000 0.6000}

test stress-raw-missing {a run without stress.raw fails} -body {
    set folder [bsdrv_test::ngspice_run]
    file delete [file join $folder stress.raw]
    bsdrv_test::measure stress $folder
} -returnCodes error -match glob -result {exit 1: measure.tcl: cannot read */stress.raw}

test stress-no-waveform {a device on a net without a waveform fails} -body {
    bsdrv_test::stress [linsert $bsdrv_test::devices 1 {XMN2 n9 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1}] {}
} -returnCodes error -match glob -result {exit 1: *measure.tcl: no waveform v(xdut.n9)}

test stress-no-port-waveform {a mapped port without a waveform fails} -body {
    bsdrv_test::stress $bsdrv_test::devices {} "xdut CLK OUT VDD VSS og_stress"
} -returnCodes error -match glob -result {exit 1: *measure.tcl: no waveform v(out)}

test stress-no-current {an HBT without its collector current fails} -body {
    bsdrv_test::stress $bsdrv_test::devices {i(@q.xdut.xqd.qnpn13g2[ic]) {}}
} -returnCodes error -match glob -result {exit 1: *measure.tcl: no waveform i(@q.xdut.xqd.qnpn13g2\[ic\])}

test stress-unknown-model {a device of a model without a limit fails} -body {
    bsdrv_test::stress [linsert $bsdrv_test::devices 1 {XR1 n1 n2 rppd w=0.5u l=2u m=1}] {}
} -returnCodes error -match glob -result {exit 1: *measure.tcl: XR1: no limit known for rppd}

test stress-no-nx {an npn13G2 without Nx fails} -body {
    bsdrv_test::stress [lreplace $bsdrv_test::devices 2 2 {XQU VDD nb Y VSS npn13G2}] {}
} -returnCodes error -match glob -result {exit 1: *measure.tcl: XQU has no Nx}

test stress-nx-garbled {an npn13G2 with an Nx that is not a count fails} -body {
    bsdrv_test::stress [lreplace $bsdrv_test::devices 2 2 {XQU VDD nb Y VSS npn13G2 Nx=1O}] {}
} -returnCodes error -match glob -result {exit 1: *measure.tcl: XQU: Nx '1O'}

test stress-no-hbt {a cell without an npn13G2 fails} -body {
    bsdrv_test::stress [lrange $bsdrv_test::devices 0 1] {}
} -returnCodes error -match glob -result {exit 1: *measure.tcl: no npn13G2 in og_stress}

test stress-no-lv {a cell without an LV MOS fails} -body {
    bsdrv_test::stress [lrange $bsdrv_test::devices 1 end] {}
} -returnCodes error -match glob -result {exit 1: *measure.tcl: no sg13_lv MOS in og_stress}

test stress-no-hv {a cell without an HV MOS fails} -body {
    bsdrv_test::stress [lreplace $bsdrv_test::devices 1 1] {}
} -returnCodes error -match glob -result {exit 1: *measure.tcl: no sg13_hv MOS in og_stress}

test stress-no-xdut {a run deck without an xdut line fails} -body {
    bsdrv_test::stress $bsdrv_test::devices {} "xcell CLK Y VDD VSS og_stress"
} -returnCodes error -result {exit 1: measure.tcl: run.sp has no xdut line}

file delete -force $bsdrv_test::scratch

# FMAX

proc bsdrv_test::fmax {lines} {
    set folder [folder]
    write [file join $folder run.log] [join $lines \n]\n
    return [measure fmax $folder]
}

# Four phases at RATE, the least at SHARE of the 1.2 V supply in a high phase.
proc bsdrv_test::rate {rate share} {
    set high [format %.6g [expr {1.2 * $share}]]
    return [list "phase p2.$rate high 1.2" "phase e2.$rate low 0" "phase p3.$rate high $high" "phase e3.$rate high 1.2"]
}

test fmax-inside {the highest rate at 90.01 % and the next at 89.99 %} -body {
    bsdrv_test::fmax [concat {{supply 1.2}} [bsdrv_test::rate 200 0.99] [bsdrv_test::rate 300 0.9001] [bsdrv_test::rate 400 0.8999]]
} -result {{rate 200 MHz swing 99.00 % (phase p3)} {rate 300 MHz swing 90.01 % (phase p3)} {rate 400 MHz swing 89.99 % (phase p3)} {fmax_mhz = 300}}

test fmax-descending {rates listed from the highest down} -body {
    bsdrv_test::fmax [concat {{supply 1.2}} [bsdrv_test::rate 400 0.8999] [bsdrv_test::rate 300 0.9001] [bsdrv_test::rate 200 0.99]]
} -result {{rate 200 MHz swing 99.00 % (phase p3)} {rate 300 MHz swing 90.01 % (phase p3)} {rate 400 MHz swing 89.99 % (phase p3)} {fmax_mhz = 300}}

test fmax-gap {a failing rate under a passing one ends the search} -body {
    lindex [bsdrv_test::fmax [concat {{supply 1.2}} [bsdrv_test::rate 200 0.99] [bsdrv_test::rate 300 0.85] [bsdrv_test::rate 400 0.95]]] end
} -result {fmax_mhz = 200}

test fmax-all-pass {every rate passing gives the highest as a lower bound} -body {
    lrange [bsdrv_test::fmax [concat {{supply 1.2}} [bsdrv_test::rate 200 0.99] [bsdrv_test::rate 300 0.95]]] end-1 end
} -result {{swing holds at every rate searched, so the figure is a lower bound} {fmax_mhz = 300}}

test fmax-lowest-fails {a swing under 90 % at the lowest rate fails} -body {
    bsdrv_test::fmax [concat {{supply 1.2}} [bsdrv_test::rate 200 0.85] [bsdrv_test::rate 300 0.95]]
} -returnCodes error -result {exit 1: rate 200 MHz swing 85.00 % (phase p3)
measure.tcl: swing under 90.0 % at the lowest rate}

test fmax-no-rate {a phase name without its rate fails} -body {
    bsdrv_test::fmax {{supply 1.2} {phase p2 high 1.2} {phase e2.200 low 0}}
} -returnCodes error -result {exit 1: measure.tcl: phase p2 has no rate}

test fmax-garbled {a rate's phase value that is not a number fails} -body {
    bsdrv_test::fmax {{supply 1.2} {phase p2.200 high 1.2} {phase e2.200 low 0.0x}}
} -returnCodes error -result {exit 1: measure.tcl: phase e2.200 is not a number: '0.0x'}

# Only a direct run exits, because tests/all.tcl sources every file into one interpreter.
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {[file normalize $::argv0] eq [file normalize [info script]]} {exit $failed}
