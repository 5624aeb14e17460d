# Sourced by gen/block.tcl. Lengths in microns, origin at the block's lower left.

set width 60.0
set height 64.0
size $width $height

# LV ROWS
# Every LV finger sits in a tap ring of its own, 2.45 um wide, and rings abut. PMOS are
# turned over, so that the gates of both rows face the channel between them and the
# sources and drains leave towards the rails.

set pitch 2.45
set first_column 2.5
set nmos_top 12.5
set pmos_bottom 17.5

proc column {index} {
    variable first_column
    variable pitch
    return [expr {$first_column + $index * $pitch}]
}

foreach {name index} {
    MNC1 0 MNC2 1 MND1 3 MND2 4 MNP 5 MNB 9 MNN2 10 MNN1 11
    MNS 12 MND 13 MNE 14 MNK2 15 MNK1 19
} {
    lassign [outline $name {guard 1}] - bottom - top
    device $name [column $index] [expr {$nmos_top - $top}] N {guard 1}
}
foreach {name index} {
    MPC1 0 MPC2 1 MPD1 3 MPD2 4 MPP 5 MPB 9 MPN1 10 MPN2 11
    MPS 12 MPD 13 MPE 14 MPK1 15 MPK2 17
} {
    lassign [outline $name {guard 1}] - bottom - top
    device $name [column $index] [expr {$pmos_bottom + $top}] S {guard 1}
}

# RAILS

rail VSS metal1 0 1.2
rail VSS metal2 0 1.2
rail VDD metal1 29.4 30.6
rail VDD metal2 29.4 30.6
for {set x 0.6} {$x < $width - 0.5} {set x [expr {$x + 0.96}]} {
    via VSS $x 0.6 1 2
    via VDD $x 30.0 1 2
}

# HV GROUP AND BOOTSTRAP

device CBOOT 14.5 47.0
foreach {name x} {MHC 30.5 MHGP 33.94 MHU 37.38 MHRP 40.82} {
    lassign [outline $name {guard 1}] - bottom - top
    device $name $x [expr {33.5 - $bottom}] N {guard 1}
}
foreach {name x} {MHGN 46.5 MHRN 49.42} {
    lassign [outline $name {guard 1}] - bottom - top
    device $name $x [expr {33.5 - $bottom}] N {guard 1}
}

# HBTS

device QU 41.0 50.0
device QD 41.0 57.0

# PINS

pin CLK metal2 0 14.16 0.48 14.36
pin A metal2 0 15.12 0.48 15.32
pin Y metal2 59.52 15.6 60 15.8
pin VDD metal1 0 29.4 $width 30.6
pin VSS metal1 0 0 $width 1.2
