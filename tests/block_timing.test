package require tcltest
namespace import ::tcltest::*

namespace eval block_timing_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $block_timing_test::root tools block_timing.tcl]

test timing-parse {the four figures are read} -body {
    block_timing::parse "result setup_slack 1.25\nresult hold_slack -0.03\nresult setup_paths 0\nresult hold_paths 2\n"
} -result {setup_slack 1.25 hold_slack -0.03 setup_paths 0 hold_paths 2}

test timing-missing {a missing figure fails, never reads as zero} -body {
    block_timing::parse "result setup_slack 1.25\nresult hold_slack -0.03\nresult setup_paths 0\n"
} -returnCodes error -result {OpenSTA printed no hold_paths}

test timing-garbled {a garbled slack fails} -body {
    block_timing::parse "result setup_slack 1.2.5\nresult hold_slack -0.03\nresult setup_paths 0\nresult hold_paths 2\n"
} -returnCodes error -match glob -result {setup_slack is '1.2.5', not a number}

test timing-error {an OpenSTA error line fails} -body {
    block_timing::parse "Error: read_spef failed\nresult setup_slack 1\nresult hold_slack 1\nresult setup_paths 0\nresult hold_paths 0\n"
} -returnCodes error -match glob -result {OpenSTA reports*}

cleanupTests
