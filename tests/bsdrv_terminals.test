package require tcltest
namespace import ::tcltest::*

namespace eval bsdrv_terminals_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases bsdrv_terminals]
    variable scratch [exec mktemp -d]
}
source [file join $bsdrv_terminals_test::root tools bsdrv_terminals.tcl]

proc bsdrv_terminals_test::figures {name} {
    variable cases
    return [bsdrv_terminals::parse [bsdrv_terminals::read_text [file join $cases $name.post]]]
}

proc bsdrv_terminals_test::devices {} {
    variable cases
    lassign [bsdrv_terminals::devices [bsdrv_terminals::read_text [file join $cases netlist.spice]] og_bsdrv_n] ports devices
    return $devices
}

# A copy of the run folders with the post.log of each load: LOADS is {cload case ...}.
proc bsdrv_terminals_test::runs {loads} {
    variable cases
    variable scratch
    set base [exec mktemp -d -p $scratch]
    file copy {*}[glob [file join $cases runs *]] $base
    foreach {load name} $loads {
        file copy [file join $cases $name.post] [file join $base typ_1p20V_25C_cload_${load}_vdd_1.32 post.log]
    }
    return $base
}

proc bsdrv_terminals_test::row {text device {quantity ""}} {
    foreach line [split $text \n] {
        if {[string match "| $device | $quantity*" $line]} {return $line}
    }
    return none
}

proc bsdrv_terminals_test::one_corner {} {
    set devices [devices]
    set figures [bsdrv_terminals::merge [figures light] [figures heavy]]
    return [bsdrv_terminals::table $devices typ_1p20V_25C {0.2p 1p} [dict create typ_1p20V_25C $figures] 1.32 abc1234]
}

# NETLIST
test terminals-devices {the devices with a limit, in netlist order, the capacitor left out} -body {
    bsdrv_terminals_test::devices
} -result {{XMP1 lv {y1 CLK VDD VDD}} {XMH1 hv {nb CLK Y VSS}} {XQU hbt {VDD nb Y VSS}} {XQD hbt {Y n2 VSS VSS}}}

test terminals-pull-up {the pull-up HBT has its collector on VDD} -body {
    bsdrv_terminals::pull_up [bsdrv_terminals_test::devices]
} -result XQU

test terminals-no-pull-up {a netlist without an HBT on VDD fails} -body {
    bsdrv_terminals::pull_up {{XQD hbt {Y n2 VSS VSS}}}
} -returnCodes error -result {expected one HBT with its collector on VDD, found 0}

test terminals-unknown-model {a device of an unknown model fails} -body {
    bsdrv_terminals::devices ".subckt og_bsdrv_n A Y\nXR1 A Y rppd w=1u l=2u\n.ends\n" og_bsdrv_n
} -returnCodes error -result {XR1: no terminal limit known for rppd}

# POST.LOG
test terminals-parse {a device line and an HBT line are read, figure lines passed over} -body {
    set figures [bsdrv_terminals_test::figures light]
    list [dict get $figures XMP1] [dict get $figures XQU]
} -result {{class lv vgs 1.3 vgd 1.651 vds 1.2 vbs 0.0 vbd 1.2 vbg 1.3} {class hbt vce 1.3 veb_reverse 0.4 ic_ma_per_emitter 0.2 nx 10.0 base_peak 2.1}}

test terminals-largest-light-first {the largest of each figure over the two loads} -body {
    set figures [bsdrv_terminals::merge [bsdrv_terminals_test::figures light] [bsdrv_terminals_test::figures heavy]]
    list [dict get $figures XMP1] [dict get $figures XMH1] [dict get $figures XQD]
} -result {{class lv vgs 1.35 vgd 1.651 vds 1.2 vbs 0.0 vbd 1.2 vbg 1.35} {class hv vgs 2.1 vgd 1.2 vds 3.3 vbs 0.5 vbd 2.2 vbg 1.1} {class hbt vce 1.41 veb_reverse 0.05 ic_ma_per_emitter 0.7 nx 10.0 base_peak 0.9}}

test terminals-largest-heavy-first {the same in the other order} -body {
    set figures [bsdrv_terminals::merge [bsdrv_terminals_test::figures heavy] [bsdrv_terminals_test::figures light]]
    list [dict get $figures XMP1] [dict get $figures XMH1] [dict get $figures XQD]
} -result {{class lv vgs 1.35 vgd 1.651 vds 1.2 vbs 0.0 vbd 1.2 vbg 1.35} {class hv vgs 2.1 vgd 1.2 vds 3.3 vbs 0.5 vbd 2.2 vbg 1.1} {class hbt vce 1.41 veb_reverse 0.05 ic_ma_per_emitter 0.7 nx 10.0 base_peak 0.9}}

test terminals-missing-device {a post.log without a device of the netlist fails} -body {
    bsdrv_terminals::check [bsdrv_terminals_test::figures missing] [bsdrv_terminals_test::devices] missing.post
} -returnCodes error -result {missing.post has no line for XMH1}

test terminals-unknown-device {a post.log with a device that the netlist lacks fails} -body {
    bsdrv_terminals::check [bsdrv_terminals_test::figures unknown_device] [bsdrv_terminals_test::devices] unknown_device.post
} -returnCodes error -result {unknown_device.post has XMH9, which the netlist lacks}

test terminals-wrong-class {a device given as LV where the netlist has HV fails} -body {
    bsdrv_terminals::check [bsdrv_terminals_test::figures wrong_class] [bsdrv_terminals_test::devices] wrong_class.post
} -returnCodes error -result {wrong_class.post gives XMH1 as lv, the netlist as hv}

test terminals-garbled {a device line with a value left out fails} -body {
    bsdrv_terminals_test::figures garbled
} -returnCodes error -result {garbled line: device XMH1 hv vgs 2.0000 vgd vds 3.2000 vbs 0.4000 vbd 2.2000 vbg 1.0000}

test terminals-not-a-number {a value that is not a number fails} -body {
    bsdrv_terminals_test::figures not_a_number
} -returnCodes error -result {XMH1 vds is '3.2.000', not a number}

test terminals-twice {a device given twice fails} -body {
    bsdrv_terminals_test::figures twice
} -returnCodes error -result {XMP1 given twice}

test terminals-other-line {a line that is neither a device, an HBT nor a figure fails} -body {
    bsdrv_terminals::parse "device XMP1 lv vgs 1 vgd 1 vds 1 vbs 0 vbd 1 vbg 1\nmeasure.tcl: no waveform v(xdut.nb)\n"
} -returnCodes error -result {garbled line: measure.tcl: no waveform v(xdut.nb)}

# RUN FOLDERS
test terminals-loads {the loads of the rows that read the bench} -body {
    bsdrv_terminals::loads {
[[spec]]
name = "bsdrv_n_swing"
figure = "bsdrv_n.swing_pct"
at = {cload = ["0.2p", "0.6p", "1p"]}

[[spec]]
name = "bsdrv_n_lv_stress"
figure = "bsdrv_n_stress.lv_stress_v"
at = {vdd = 1.32, cload = ["0.2p", "1p"]}

[[spec]]
name = "bsdrv_n_vce"
figure = "bsdrv_n_stress.vce_max_v"
at = {vdd = 1.32, cload = ["1p", "0.2p"]}
} bsdrv_n_stress
} -result {0.2p 1p}

test terminals-no-loads {a limits file without a row of the bench fails} -body {
    bsdrv_terminals::loads "\[\[spec\]\]\nname = \"x\"\nfigure = \"bsdrv_n.swing_pct\"\n" bsdrv_n_stress
} -returnCodes error -result {no row reads bsdrv_n_stress}

test terminals-corner {the largest over the run folders of both loads, and their supply} -body {
    lassign [bsdrv_terminals::corner [bsdrv_terminals_test::runs {0.2p heavy 1p light}] typ_1p20V_25C {0.2p 1p} \
        [bsdrv_terminals_test::devices]] supply figures
    list $supply [dict get $figures XMP1 vgs] [dict get $figures XMP1 vgd] [dict get $figures XQD vce]
} -result {1.32 1.35 1.651 1.41}

test terminals-missing-run {a load without its run fails} -body {
    bsdrv_terminals::corner [bsdrv_terminals_test::runs {0.2p light 1p heavy}] typ_1p20V_25C {0.2p 0.6p 1p} \
        [bsdrv_terminals_test::devices]
} -returnCodes error -match glob -result {no run at typ_1p20V_25C with cload=0.6p in *}

test terminals-missing-post-log {a run folder without its post.log fails} -body {
    bsdrv_terminals::corner [bsdrv_terminals_test::runs {0.2p light}] typ_1p20V_25C {0.2p 1p} \
        [bsdrv_terminals_test::devices]
} -returnCodes error -match glob -result {cannot read */typ_1p20V_25C_cload_1p_vdd_1.32/post.log}

test terminals-corner-garbled {a garbled post.log in a run folder fails} -body {
    bsdrv_terminals::corner [bsdrv_terminals_test::runs {0.2p light 1p garbled}] typ_1p20V_25C {0.2p 1p} \
        [bsdrv_terminals_test::devices]
} -returnCodes error -match glob -result {garbled line: device XMH1*}

# TABLE
test terminals-table-mos {a MOS row, with the value just past its limit marked and the one at it not} -body {
    bsdrv_terminals_test::row [bsdrv_terminals_test::one_corner] XMP1
} -result {| XMP1 | LV | 1.65 | 1.350 | 1.651 over | 1.200 |}

test terminals-table-hv {an HV row against 3.3 V} -body {
    bsdrv_terminals_test::row [bsdrv_terminals_test::one_corner] XMH1
} -result {| XMH1 | HV | 3.3 | 2.100 | 1.200 | 3.300 |}

test terminals-table-hbt {the HBT rows against 1.4 V and 1.0 V} -body {
    set text [bsdrv_terminals_test::one_corner]
    list [bsdrv_terminals_test::row $text XQD VCE] [bsdrv_terminals_test::row $text XQU "reverse VEB"]
} -result {{| XQD | VCE | 1.4 | 1.410 over |} {| XQU | reverse VEB | 1.0 | 0.400 |}}

test terminals-table-base {the peak base voltage of the pull-up HBT} -body {
    bsdrv_terminals_test::row [bsdrv_terminals_test::one_corner] XQU "peak base"
} -result {| XQU | peak base voltage | | 2.200 |}

test terminals-table-head {the generator on the first line, the commit in the caption} -body {
    set lines [split [bsdrv_terminals_test::one_corner] \n]
    list [lindex $lines 0] [regexp {at commit abc1234\.$} [lindex $lines 4]]
} -result {{Generated by `make bsdrv-terminals` (tools/bsdrv_terminals.tcl); do not edit.} 1}

test terminals-table-dirty {a tree with uncommitted changes is named in the caption} -body {
    bsdrv_terminals::commit_words abc1234-dirty
} -result {abc1234 with uncommitted changes}

test terminals-table-largest {the largest of the table over two corners, unequal in both directions} -body {
    set heavy [bsdrv_terminals::merge [bsdrv_terminals_test::figures heavy] {}]
    set light [bsdrv_terminals_test::figures light]
    set devices [bsdrv_terminals_test::devices]
    list [bsdrv_terminals::worst [dict create typ $heavy slow $light] {typ slow} $devices lv {vgs vgd vds}] \
        [bsdrv_terminals::worst [dict create typ $light slow $heavy] {typ slow} $devices lv {vgs vgd vds}] \
        [bsdrv_terminals::worst [dict create typ $heavy slow $light] {typ slow} $devices hbt vce]
} -result {{1.651 XMP1 vgd slow} {1.651 XMP1 vgd typ} {1.41 XQD vce typ}}

file delete -force $bsdrv_terminals_test::scratch
cleanupTests
