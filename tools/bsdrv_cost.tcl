#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail {message} {
    puts stderr "bsdrv_cost.tcl: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set benches {bsdrv_n levels bsdrv_n_stop levels bsdrv_n_stress stress bsdrv_n_fmax fmax}
set corners {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C}
set jobs 2
foreach {option value} $argv {
    switch -- $option {
        -corners { set corners $value }
        -benches { set benches [dict filter $benches key {*}$value] }
        -jobs { set jobs $value }
        default { fail "usage: bsdrv_cost.tcl ?-corners LIST? ?-benches LIST? ?-jobs N?" }
    }
}
set work [file join $root build bsdrv_cost]
file delete -force $work

# FULL RUNS
# The stored state goes, so the run starts from the operating point.
proc drop_ic {text} {
    set kept {}
    set dropping 0
    foreach line [split $text \n] {
        if {[string match -nocase ".ic *" $line]} {
            set dropping 1
            continue
        }
        if {$dropping && [string match "+*" $line]} continue
        set dropping 0
        lappend kept $line
    }
    return [join $kept \n]
}

proc replace {text from to} {
    if {[string first $from $text] < 0} {
        fail "the deck has no '$from'"
    }
    return [string map [list $from $to] $text]
}

proc full_deck {bench text} {
    set text [drop_ic $text]
    switch -- $bench {
        bsdrv_n {
            # eight cycles with A alternating, from the reference deck
            set lines [split $text \n]
            set include [lsearch -exact $lines ".include cells.spice"]
            set endc [lsearch -exact -all $lines ".endc"]
            if {$include < 0 || ![llength $endc]} { fail "cannot split the swing deck" }
            set body [split [slurp benches/bsdrv_n/reference/swing.sp] \n]
            set body [lrange $body 1 [expr {[lsearch -exact $body ".end"] - 1}]]
            return [join [concat [lrange $lines 0 $include] $body [lrange $lines [expr {[lindex $endc end] + 1}] end]] \n]
        }
        bsdrv_n_stop - bsdrv_n_stress {
            return [replace $text "tran 10p 40030.5n 0 1n" "tran 10p 40030.5n 0 0.1n"]
        }
        bsdrv_n_fmax {
            # nine cycles a rate, read in cycles 8 and 9
            set text [replace $text "let stop_time = 3.12 * period" "let stop_time = 9.12 * period"]
            set text [replace $text "tran 5p \$&stop_time 0 10p" "tran 2p \$&stop_time 0 5p"]
            foreach {from to} {1.6e-6 7.6e-6 2.1e-6 8.1e-6 2.6e-6 8.6e-6 3.1e-6 9.1e-6} {
                set text [replace $text "= $from / \$mhz" "= $to / \$mhz"]
            }
            return $text
        }
    }
}

# PREPARE
set folders {}
foreach corner $corners {
    dict for {bench mode} $benches {
        set sim [file join build signoff ogbus.sim.$bench]
        if {[catch {exec signoff sim signoff/ogbus.toml $bench --corner $corner --schematic 2>@1} output]} {
            fail "signoff sim $bench at $corner failed:\n$output"
        }
        foreach run [glob -nocomplain -type d [file join $sim spec $bench ${corner}*]] {
            foreach kind {cut full} {
                set folder [file join $work $bench [file tail $run] $kind]
                file mkdir $folder
                file copy [file join $run cells.spice] $folder
                set deck [slurp [file join $run run.sp]]
                if {$kind eq "full"} {
                    set deck [full_deck $bench $deck]
                }
                spit [file join $folder run.sp] $deck
                spit [file join $folder mode] $mode
                file copy -force [file join $sim spice .spiceinit] $folder
                lappend folders $folder
            }
        }
    }
}
if {![llength $folders]} { fail "no runs" }

# RUN
# Full runs first, because they are the long ones.
set order [concat [lsearch -all -inline $folders */full] [lsearch -all -inline $folders */cut]]
spit [file join $work folders] [join $order \n]\n
set script {cd "$1" && SPICE_USERINIT_DIR="$PWD" /usr/bin/time -f %U -o cpu.txt ngspice -b run.sp > run.log 2>&1; tclsh "$2/benches/bsdrv_n/measure.tcl" "$(cat mode)" . > post.log 2>&1; echo $? > post.status}
exec xargs -P $jobs -I@ sh -c $script sh @ $root < [file join $work folders] 2>@1

# REPORT
puts [format "%-16s %-36s %-5s %-24s %10s %10s" bench point run figure value cpu_s]
foreach folder $folders {
    set kind [file tail $folder]
    set point [file tail [file dirname $folder]]
    set bench [file tail [file dirname [file dirname $folder]]]
    if {![file exists [file join $folder cpu.txt]]} { fail "$folder: ngspice did not finish" }
    set cpu [lindex [split [string trim [slurp [file join $folder cpu.txt]]] \n] end]
    if {[string trim [slurp [file join $folder post.status]]] ne "0"} {
        fail "$folder: measure.tcl failed: [slurp [file join $folder post.log]]"
    }
    foreach line [split [slurp [file join $folder post.log]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            puts [format "%-16s %-36s %-5s %-24s %10s %10s" $bench $point $kind $figure $value $cpu]
        }
    }
}
