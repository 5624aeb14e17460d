package require tcltest
namespace import ::tcltest::*

namespace eval bsdrv_vbe_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases bsdrv_vbe]
}
source [file join $bsdrv_vbe_test::root tools bsdrv_vbe.tcl]

proc bsdrv_vbe_test::parse {name} {
    variable cases
    return [bsdrv_vbe::parse [char::text_of [file join $cases $name.out] "case"]]
}

test vbe-parse {the three echoed figures are read and the measure lines passed over} -body {
    bsdrv_vbe_test::parse good
} -result {ic_peak_a 0.0110614 vbe_peak_v 1.01211 vbe_low_v 0.761267}

test vbe-failed-measure {the empty echo of a failed measure fails} -body {
    bsdrv_vbe_test::parse failed_measure
} -returnCodes error -result {vbe_low_v is '', not a number}

test vbe-error {an ngspice error line fails though every figure is printed} -body {
    bsdrv_vbe_test::parse error
} -returnCodes error -result {ngspice reports 'Error: no such vector as v(qb,qe).'}

test vbe-missing {a figure that is not printed fails} -body {
    bsdrv_vbe::parse "ic_peak_a = 0.011\nvbe_peak_v = 1.01\n"
} -returnCodes error -result {ngspice printed no vbe_low_v}

test vbe-twice {a figure printed twice fails} -body {
    bsdrv_vbe::parse "ic_peak_a = 0.011\nvbe_peak_v = 1.01\nvbe_low_v = 0.76\nvbe_low_v = 0.75\n"
} -returnCodes error -result {vbe_low_v given twice}

test vbe-no-current {a pull-up that never conducts fails} -body {
    bsdrv_vbe::parse "ic_peak_a = 0\nvbe_peak_v = 0.3\nvbe_low_v = 0.3\n"
} -returnCodes error -result {peak collector current 0.0 A is not positive}

test vbe-row {the row gives the current per emitter and VDD - VBE} -body {
    bsdrv_vbe::row {name typ_1p20V_25C vdd 1.2} [bsdrv_vbe_test::parse good]
} -result {| typ_1p20V_25C | 1.20 | 11.1 | 1.11 | 1.012 | 0.761 | 0.188 |}

test vbe-header {the model sections of a corner follow its process, HBT and MIM corners} -body {
    lmap line [bsdrv_vbe::header {name slow_1p08V_125C process ss vdd 1.08 temp 125 hbt wcs cap bcs}] {
        lindex [split $line] end
    }
} -result {slow_1p08V_125C mos_ss mos_ss res_typ cap_bcs hbt_wcs dio_ss 125 vdd=1.08}

cleanupTests
