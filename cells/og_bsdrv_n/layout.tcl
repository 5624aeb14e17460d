# Sourced by gen/block.tcl. Lengths in microns, origin at the block's lower left.

set width 60.0
set height 64.8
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

# RAILS AND WELL TIES

rail VSS metal1 0 1.2
rail VSS metal2 0 1.2
rail VDD metal1 29.4 30.6
rail VDD metal2 29.4 30.6
for {set x 0.6} {$x < $width - 1.5} {set x [expr {$x + 0.96}]} {
    via VSS $x 0.6 1 2
    via VDD $x 30.0 1 2
}

# XMND1 and XMNS are too narrow for a ring of their own (see gen/block.tcl).
foreach {name fingers} {MNC1 1 MNC2 2 MND2 1 MNP 2 MNB 1 MNN2 1 MNN1 1 MND 1 MNE 1 MNK2 4 MNK1 4} {
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lassign [shape $name.B.$finger] - x1 y1 x2 y2
        wire metal1 VSS 0.3 [list [list $name.B.$finger [expr {$y2 - 0.15}]] [list $name.B.$finger 0.6]]
    }
}
foreach {name fingers} {MPC1 1 MPC2 2 MPD1 1 MPD2 1 MPP 4 MPB 1 MPN1 1 MPN2 1 MPS 1 MPD 1 MPE 1 MPK1 2 MPK2 2} {
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lassign [shape $name.B.$finger] - x1 y1 x2 y2
        wire metal1 VDD 0.3 [list [list $name.B.$finger [expr {$y1 + 0.15}]] [list $name.B.$finger 30.0]]
    }
}

# LV ROUTING
# Sources and drains leave their straps sideways by 0.6 um, away from the gate, and run
# on Metal2 to a Metal3 track in the channel below the NMOS or above the PMOS. Gates run
# on Metal2 into the channel between the rows. A Metal4 column joins a net's tracks.

# Metal2 from a strap's outer end to height Y, with a Via2 there; returns the column.
# A strap clear of the gate pad runs straight.
proc leave {reference net y {via 1}} {
    lassign [shape $reference] - x1 y1 x2 y2
    lassign [split $reference .] name terminal finger
    if {$finger eq ""} {set finger 0}
    lassign [shape $name.G.$finger] - g1 - g2
    set centre [expr {($x1 + $x2) / 2.0}]
    set gate [expr {($g1 + $g2) / 2.0}]
    if {abs($centre - $gate) >= 0.5} {
        set column $centre
    } else {
        set column [expr {$centre < $gate ? $centre - 0.6 : $centre + 0.6}]
    }
    if {$y < $y1} {
        set end [expr {$y1 + 0.1}]
        set stop [expr {$via ? $y - 0.1 : $y}]
    } else {
        set end [expr {$y2 - 0.1}]
        set stop [expr {$via ? $y + 0.1 : $y}]
    }
    wire metal2 $net 0.2 [list [list $centre $end] [list $column $end] [list $column $stop]]
    if {$via} {via $net $column $y 2 3}
    return $column
}

# Metal2 from a gate pad to height Y, with a Via2 there; returns the column
proc enter {reference net y} {
    lassign [shape $reference] - x1 y1 x2 y2
    set column [expr {($x1 + $x2) / 2.0}]
    set from [expr {$y < $y1 ? $y2 - 0.1 : $y1 + 0.1}]
    set stop [expr {$y < $y1 ? $y - 0.1 : $y + 0.1}]
    wire metal2 $net 0.2 [list [list $column $from] [list $column $stop]]
    via $net $column $y 2 3
    return $column
}

# At least 0.8 um long, for the Metal3 area (M3.d)
proc track {net y columns} {
    set low [expr {[tcl::mathfunc::min {*}$columns] - 0.15}]
    set high [expr {max([tcl::mathfunc::max {*}$columns] + 0.15, $low + 0.8)}]
    wire metal3 $net 0.2 [list [list $low $y] [list $high $y]]
}

# route NET COLUMN {Y REFERENCES} {Y GATES} {Y REFERENCES}: bottom, middle and top
# channels, each joined to the Metal4 column at x = COLUMN (none if COLUMN is empty)
proc route {net column bottom middle top} {
    set heights {}
    foreach part [list $bottom $middle $top] kind {leave enter leave} {
        if {$part eq ""} continue
        lassign $part y references
        set columns [lmap reference $references {$kind $reference $net $y}]
        if {$column ne ""} {
            lappend columns $column
            via $net $column $y 3 4
            lappend heights $y
        }
        track $net $y $columns
    }
    if {[llength $heights] > 1} {
        set low [expr {[tcl::mathfunc::min {*}$heights] - 0.1}]
        set high [expr {[tcl::mathfunc::max {*}$heights] + 0.1}]
        wire metal4 $net 0.2 [list [list $column $low] [list $column $high]]
    }
}

set b1 1.68
set b2 2.16
set m1 12.96
set m2 13.44
set m3 13.92
set m4 14.40
set m6 15.36
set t1 26.40

route ckb 2.0 [list $b1 {MNC1.D}] [list $m2 {MNC2.G.0 MNC2.G.1 MPC2.G.0 MPC2.G.1}] [list $t1 {MPC1.D}]
route ck 9.2 [list $b2 {MNC2.D.0 MNC2.D.1}] \
    [list $m1 {MND1.G MPD1.G MNN2.G MPN1.G MNK2.G.0 MNK2.G.1 MNK2.G.2 MNK2.G.3 MPK1.G.0 MPK1.G.1}] \
    [list $t1 {MPC2.D.0 MPC2.D.1}]
route d1 11.3 [list $b1 {MND1.D}] [list $m2 {MND2.G MPD2.G}] [list $t1 {MPD1.D}]
route d2 13.7 [list $b2 {MND2.D}] [list $m2 {MNP.G.0 MNP.G.1 MPP.G.0 MPP.G.1 MPP.G.2 MPP.G.3}] [list $t1 {MPD2.D}]
route pa 23.6 [list $b1 {MNP.D.0 MNP.D.1}] [list $m2 {MNB.G MPB.G}] [list $t1 {MPP.D.0 MPP.D.1 MPP.D.2 MPP.D.3}]
route pab 25.0 [list $b2 {MNB.D}] {} [list $t1 {MPB.D}]
route n4 {} [list $b1 {MNN2.D MNN1.S}] {} {}
route nd 28.0 [list $b2 {MNN1.D}] [list $m2 {MND.G MPD.G}] [list $t1 {MPN1.D MPN2.D}]
route yb 31.5 [list $b2 {MNS.D}] [list $m3 {MNE.G MPE.G}] [list $t1 {MPS.D}]
route n2 37.2 [list $b1 {MND.D MNE.D}] {} [list $t1 {MPE.D}]
route n6 {} {} {} [list $t1 {MPD.D MPE.S}]
route n7 {} [list $b1 {MNK2.D.0 MNK2.D.1 MNK2.D.2 MNK2.D.3 MNK1.S.0 MNK1.S.1 MNK1.S.2 MNK1.S.3}] {} {}
route Y 48.6 [list $b2 {MNK1.D.0 MNK1.D.1 MNK1.D.2 MNK1.D.3}] [list $m4 {MNS.G MPS.G}] \
    [list $t1 {MPK1.D.0 MPK1.D.1 MPK2.D.0 MPK2.D.1}]

# Clock and data inputs from the west edge
enter MNC1.G CLK $m3
enter MPC1.G CLK $m3
track CLK $m3 {0.25 2.5}
enter MNN1.G A $m6
enter MPN2.G A $m6
foreach reference {MPK2.G.0 MPK2.G.1 MNK1.G.0 MNK1.G.1 MNK1.G.2 MNK1.G.3} {enter $reference A $m6}
track A $m6 {0.25 56.4}
track Y $m4 {48.6 59.75}

# Supplies
foreach {name fingers} {MNC1 1 MNC2 2 MND1 1 MND2 1 MNP 2 MNB 1 MNN2 1 MND 1 MNE 1 MNK2 4} {
    for {set finger 0} {$finger < $fingers} {incr finger} {leave $name.S.$finger VSS 0.6 0}
}
leave MNS.S VSS 0.6 0
foreach {name fingers} {MPC1 1 MPC2 2 MPD1 1 MPD2 1 MPP 4 MPB 1 MPN1 1 MPN2 1 MPS 1 MPD 1 MPK1 2 MPK2 2} {
    for {set finger 0} {$finger < $fingers} {incr finger} {leave $name.S.$finger VDD 30.0 0}
}

# HV GROUP, BOOTSTRAP AND HBTS
# The HV PMOS share one well on na, in abutting tap rings, and the HV NMOS sit in
# substrate rings of their own 1.5 um further east. The MIM fills the west half above
# the VDD rail and the HBTs sit above the HV devices.

set hv_bottom 33.8
device CBOOT 14.5 47.0
foreach {name x} {MHC 31.8 MHGP 35.24 MHU 38.68 MHRP 42.12 MHGN 46.8 MHRN 49.72} {
    lassign [outline $name {guard 1}] - bottom
    device $name $x [expr {$hv_bottom - $bottom}] N {guard 1}
}
device QU 38.0 51.8
device QD 38.0 59.45

# HV ROUTING
# Sources and drains take Via2 straight from their straps to Metal3 tracks that cross
# the HV row. Gates run up to a channel under the HBTs.

# Strap to its own tap ring, through a Via1 on a Metal1 pad under the ring's south edge
proc tie {reference net} {
    lassign [split $reference .] name
    lassign [shape $name.B] - - r1 - r2
    set ring [expr {($r1 + $r2) / 2.0}]
    set column [leave $reference $net [expr {$ring - 0.25}] 0]
    rect metal1 $net [expr {$column - 0.2}] [expr {$ring - 0.45}] [expr {$column + 0.2}] $r2
    via $net $column [expr {$ring - 0.2}] 1 2
}

# Via2 on a strap at height Y; returns the strap's centre
proc tap {reference net y} {
    lassign [shape $reference] - x1 - x2
    set column [expr {($x1 + $x2) / 2.0}]
    via $net $column $y 2 3
    return $column
}

proc column {net x low high} {
    wire metal4 $net 0.2 [list [list $x [expr {$low - 0.1}]] [list $x [expr {$high + 0.1}]]]
    via $net $x $low 3 4
    via $net $x $high 3 4
}

set na_track 35.52
set g_track 36.00
set nb_track 36.48
set y_track 36.96
set gate_g 46.96
set gate_ck 47.44
set gate_pab 47.92
set pab_low 31.2

# Boosted node: straps, tap rings and the MIM top plate, whose TopMetal1 lead leaves
# the plate eastwards and comes down to Metal3 clear of the Metal5 bottom plate.
set plate_x 29.2
set columns [lmap reference {MHC.D MHGP.S MHU.S} {tap $reference na $na_track}]
track na $na_track [concat $columns $plate_x]
wire metal6 na 2.0 [list {26.0 37.0} [list $plate_x 37.0]]
via na $plate_x 37.0 6 5
wire metal5 na 1.0 [list [list $plate_x 37.0] [list $plate_x $na_track]]
via na $plate_x $na_track 5 3 0.2
foreach reference {MHC.D MHGP.S MHU.S} {tie $reference na}

# Gate of XMHC and of the restore PMOS
set columns [lmap reference {MHGP.D MHGN.D} {tap $reference g $g_track}]
track g $g_track [concat $columns 44.5]
set columns [lmap reference {MHC.G MHRP.G} {enter $reference g $gate_g}]
track g $gate_g [concat $columns 44.5]
column g 44.5 $g_track $gate_g

# Clock to the HV gates, from the LV clock track
set columns [lmap reference {MHGP.G MHGN.G MHRN.G} {enter $reference ck $gate_ck}]
track ck $gate_ck [concat $columns 45.0]
column ck 45.0 $m1 $gate_ck

# pab from its LV column to the gate of XMHU
column pab 25.0 $t1 $pab_low
track pab $pab_low {25.0 39.7}
column pab 39.7 $pab_low $gate_pab
track pab $gate_pab [list [enter MHU.G pab $gate_pab] 39.7]

# Pull-up base nb
set columns [lmap reference {MHU.D MHRP.S MHRN.D} {tap $reference nb $nb_track}]
track nb $nb_track $columns
via nb 41.0 50.66 1 3
wire metal2 nb 0.2 {{40.7 50.66} {41.3 50.66}}
wire metal3 nb 0.2 {{40.7 50.66} {41.3 50.66}}
column nb 41.0 $nb_track 50.66

# Output Y: HV straps, the LV column, the pull-up emitter and the pull-down collector
set columns [lmap reference {MHRP.D MHRN.S} {tap $reference Y $y_track}]
track Y $y_track [concat $columns 48.6 56.0]
column Y 48.6 $m4 $y_track
via Y 55.0 51.8 2 3
track Y 51.8 {55.0 56.0}
via Y 55.2 60.69 1 3
track Y 60.69 {55.2 56.0}
wire metal2 Y 0.2 {{54.9 60.69} {55.5 60.69}}
column Y 56.0 $y_track 51.8
column Y 56.0 51.8 60.69

# Pull-down base n2, from its LV column
via n2 37.2 58.31 1 3
wire metal2 n2 0.2 {{36.9 58.31} {37.5 58.31}}
track n2 58.31 {37.0 37.4}
column n2 37.2 $t1 58.31

# Bottom plate pa, from its LV column. The Via4 sits on a Metal5 lead south of the
# plate, because Magic's rules refuse a Via4 on the bottom plate itself (MIM.i).
wire metal4 pa 0.2 [list [list 23.6 $t1] {23.6 32.7}]
via pa 23.6 32.6 4 5
wire metal5 pa 1.0 {{23.6 32.6} {23.6 34.4}}

# Supplies: XMHC source down to the VDD rail, the pull-up collector on a Metal4 column
# from the VDD rail, the HV substrate rings and the pull-down emitter to a VSS column
# at the east edge that joins both VSS rails.
leave MHC.S VDD 30.0 0
via VDD 55.2 53.04 1 3
wire metal2 VDD 0.2 {{54.9 53.04} {55.5 53.04}}
track VDD 53.04 {55.2 57.0}
via VDD 57.0 30.0 2 3 0.2
column VDD 57.0 30.0 53.04
tie MHGN.S VSS
wire metal1 VSS 0.2 [list [list [lindex [shape MHGN.B] 1] 34.2] {59.6 34.2}]
rail VSS metal1 63.6 64.8
rail VSS metal2 63.6 64.8
for {set x 0.6} {$x < $width - 1.5} {set x [expr {$x + 0.96}]} {via VSS $x 64.2 1 2}
wire metal2 VSS 0.3 {{38.0 59.4} {38.0 64.2}}
foreach y {0.6 34.2 64.2} {via VSS 59.4 $y 1 3 0.2}
wire metal4 VSS 0.2 {{59.4 0.5} {59.4 64.3}}
foreach y {0.6 34.2 64.2} {via VSS 59.4 $y 3 4}

# PINS

pin CLK metal3 0 13.82 0.48 14.02
pin A metal3 0 15.26 0.48 15.46
pin Y metal3 59.52 14.3 60 14.5
pin VDD metal1 0 29.4 $width 30.6
pin VSS metal1 0 0 $width 1.2
