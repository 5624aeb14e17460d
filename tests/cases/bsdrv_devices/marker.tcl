# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#     tests/cases/bsdrv_devices/marker.tcl GDS [bare]

if {[catch {
    set root [file normalize [file join [file dirname [info script]] .. .. ..]]
    source [file join $root gen devices.tcl]
    set arguments [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
    lassign $arguments gds bare

    # Devices without tap rings, where the marker from the diffusion alone leaves the
    # gate contact heads out. "bare" takes the generator's hint away again, as a case
    # that the marker check must fail.
    set cells {}
    foreach {name model length} {MN sg13_hv_nmos 0.6u MP sg13_hv_pmos 0.5u} {
        set device [dict create model $model nodes {d g s b} parameters [list w 4u l $length ng 1 m 1]]
        set result [devices::draw $name $device {guard 0}]
        if {$bare eq "bare"} {property MASKHINTS_THKOX {}}
        lappend cells [dict get $result cell]
    }

    cellname create markers
    load markers -silent
    set x 0
    foreach cell $cells {
        box values ${x}um 0 ${x}um 0
        getcell $cell child 0 0 parent ${x}um 0
        incr x 6
    }
    file delete $gds
    gds write $gds
    if {![file exists $gds]} {error "Magic wrote no $gds"}
    puts "marker.tcl: $gds written"
} message]} {
    puts stderr "marker.tcl: $message"
    exit 1
}
quit -noprompt
