package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases area]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# A driver GDS from tests/cases/area/block.py, in a folder of its own, so that it
# carries the driver's file name
proc block {folder args} {
    set path [file join [makeDirectory $folder] og_bsdrv_n.gds]
    exec $::python [file join $::cases block.py] $path {*}$args
    return $path
}
set gds [block whole]

proc read_output {output} {
    set channel [open $output]
    set text [read $channel]
    close $channel
    return $text
}

proc report {json lef {gds ""}} {
    if {$gds eq ""} {set gds $::gds}
    set output [makeFile {} area.md]
    set status [catch {exec tclsh [file join $::root tools area_report.tcl] \
        [file join $::cases $json] [file join $::cases $lef] $output $gds 2>@1} message]
    if {$status} {return -code error $message}
    return [read_output $output]
}

# The driver's part alone, over the report written by the last call of report
proc driver {gds lef {output ""}} {
    if {$output eq ""} {set output [file join [temporaryDirectory] area.md]}
    set status [catch {exec tclsh [file join $::root tools area_report.tcl] \
        -driver $gds [file join $::cases $lef] $output 2>@1} message]
    if {$status} {return -code error $message}
    return [read_output $output]
}

test area-kit-by-hand {sg13g2_einvn_2 is 4.32 um by 3.78 um, 16.33 um2} -body {
    regexp {\| og_einvn_2 \| 14.52 \| sg13g2_einvn_2 \| 16.33 \| 0.89 \|} [report report.json kit.lef]
} -result 1

test area-mux-ratio {og_mux2_2 against sg13g2_mux2_2 at 5.28 by 3.78 um} -body {
    regexp {\| og_mux2_2 \| 21.77 \| sg13g2_mux2_2 \| 19.96 \| 1.09 \|} [report report.json kit.lef]
} -result 1

test area-ebufn-ratio {og_ebufn_4 against sg13g2_ebufn_4 at 7.2 by 3.78 um} -body {
    regexp {\| og_ebufn_4 \| 21.77 \| sg13g2_ebufn_4 \| 27.22 \| 0.80 \|} [report report.json kit.lef]
} -result 1

test area-dmux-ratio {og_dmux2_1 against sg13g2_mux2_1 at 4.8 by 3.78 um} -body {
    regexp {\| og_dmux2_1 \| 19.96 \| sg13g2_mux2_1 \| 18.14 \| 1.10 \|} [report report.json kit.lef]
} -result 1

test area-missing-figure {a report without a built cell's area fails} -body {
    report report_without_einvn.json kit.lef
} -returnCodes error -match glob -result {*has no og_einvn_2.area_um2*}

test area-missing-counterpart {a kit LEF without the counterpart fails} -body {
    report report.json kit_without_mux.lef
} -returnCodes error -match glob -result {*has no sg13g2_mux2_2*}

test area-garbled-report {a garbled report fails} -body {
    report garbled.json kit.lef
} -returnCodes error -match glob -result {*}

test area-missing-file {a missing report fails} -body {
    report nosuch.json kit.lef
} -returnCodes error -match glob -result {*cannot read*}

test area-driver-by-hand {a 20 x 10 um block against sg13g2_buf_16 at 12 by 3.78 um} -body {
    regexp {\| og_bsdrv_n \| 200.00 \| sg13g2_buf_16 \| 45.36 \| 4.4 \|} [report report.json kit.lef]
} -result 1

test area-driver-shares {a 5 x 4 um MIM and two 2 x 3 um HBTs in 200 um2} -body {
    set text [report report.json kit.lef]
    list [regexp {\| MIM capacitor, 1 cell \| 20.00 \| 10.0 \|} $text] \
        [regexp {\| npn13G2, 2 cells \| 12.00 \| 6.0 \|} $text] \
        [regexp {\| Rest \| 168.00 \| 84.0 \|} $text]
} -result {1 1 1}

test area-driver-alone {the driver's part alone keeps the row cells' part, once} -body {
    set whole [report report.json kit.lef]
    set again [driver $gds kit.lef]
    list [expr {$again eq $whole}] [regexp -all {## og_bsdrv_n} $again] [regexp {\| og_einvn_2 \| 14.52 } $again]
} -result {1 1 1}

test area-driver-missing-gds {a missing driver GDS fails} -body {
    report report.json kit.lef [file join [temporaryDirectory] nosuch og_bsdrv_n.gds]
} -returnCodes error -match glob -result {*cannot read*}

test area-driver-garbled-gds {a garbled driver GDS fails} -body {
    set path [file join [makeDirectory garbled] og_bsdrv_n.gds]
    makeFile "not a stream file" $path
    report report.json kit.lef $path
} -returnCodes error -match glob -result {*block_area.py: cannot read*}

test area-driver-no-boundary {a driver GDS without its prBoundary fails} -body {
    report report.json kit.lef [block no_boundary --without boundary]
} -returnCodes error -match glob -result {*has no prBoundary*}

test area-driver-no-mim {a driver GDS without a MIM cell fails} -body {
    report report.json kit.lef [block no_mim --without mim]
} -returnCodes error -match glob -result {*places no ogbus_cap_cmim_* cell*}

test area-driver-no-hbt {a driver GDS without HBT cells fails} -body {
    report report.json kit.lef [block no_hbt --without hbt]
} -returnCodes error -match glob -result {*places no ogbus_npn13G2_* cell*}

test area-driver-overlap {an HBT cell over the MIM cell fails} -body {
    report report.json kit.lef [block overlap --overlap]
} -returnCodes error -match glob -result {*overlap*}

test area-driver-not-block {a GDS named after a row cell fails} -body {
    set path [file join [makeDirectory row] og_mux2_2.gds]
    file copy -force $gds $path
    report report.json kit.lef $path
} -returnCodes error -match glob -result {*og_mux2_2 is not a block cell*}

test area-driver-no-counterpart {a kit LEF without sg13g2_buf_16 fails} -body {
    report report.json kit.lef
    driver $gds kit_without_mux.lef
} -returnCodes error -match glob -result {*has no sg13g2_buf_16*}

test area-driver-no-report {the driver's part alone fails without an area report to keep} -body {
    driver $gds kit.lef [makeFile "# Something else\n" other.md]
} -returnCodes error -match glob -result {*is not an area report*}

test area-driver-missing-output {the driver's part alone fails without any report} -body {
    driver $gds kit.lef [file join [temporaryDirectory] nosuch.md]
} -returnCodes error -match glob -result {*cannot read*nosuch.md*}

cleanupTests
