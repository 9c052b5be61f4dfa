# lishyst mirror bank

load lishyst_bank

# clear the cell, because load reads back what the last run saved
box -1000um -1000um 1000um 1000um
select area
delete

# Every device sits in its own row, centred on x = 0. Its left terminal reaches the
# net tracks on Metal3, its right terminal and gate on Metal1, and the tracks are
# vertical Metal2 to the right of the rows.
set pitch 0.6
set first 9.6
set nets {VSS NG NC PDB PD IREF s0 s1 s2 s3 n0 n1 n2 n3 ICN PG PC t1 t2 t3 p1 p2 ICP VDD}
set index 0
foreach net [lrange $nets 1 end-1] {
    set track($net) [expr {$first + $index * $pitch}]
    incr index
}
set track(VSS) [expr {$first - 1.0}]
set track(VDD) [expr {$first + ($index - 1) * $pitch + 1.0}]
set cursor 0.0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {net y} {
    global low high
    if {![info exists low($net)] || $y < $low($net)} {set low($net) $y}
    if {![info exists high($net)] || $y > $high($net)} {set high($net) $y}
}

# Run a Metal1 stub from x to the net's track
proc stub1 {net x y} {
    global track
    set end $track($net)
    rect m1 $x [expr {$y - 0.105}] [expr {$end + 0.15}] [expr {$y + 0.105}]
    via v1 $end $y
    pin $net $y
}

# Run a Metal3 stub from x to the net's track
proc stub3 {net x y} {
    global track
    set end $track($net)
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$end + 0.15}] [expr {$y + 0.11}]
    via v2 $end $y
    pin $net $y
}

# Place one device row and wire it
proc device {name type w l left gate right {gap 0.4}} {
    global cursor
    box 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 m 1 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set height [expr {$y2 - $y1}]
    set width [expr {$x2 - $x1}]
    move to [expr {-$width / 2.0}]um ${cursor}um
    set y [expr {$cursor + $height / 2.0}]
    set cursor [expr {$cursor + $height + $gap}]

    if {$l < 0.2} {
        set side [expr {$w < 0.2 ? 0.285 : 0.255}]
    } else {
        set side [expr {$l / 2.0 + 0.19}]
    }
    set rise [expr {max($w / 2.0 + 0.22, 0.37)}]

    # widen the spare lower gate contact of a short device to the least Metal1 area
    if {$l < 0.5} {
        rect m1 -0.3 [expr {$y - $rise - 0.08}] 0.3 [expr {$y - $rise + 0.08}]
    }

    # A device under 0.34 um wide has no room for a Metal1 stub between its gate
    # contact and its terminals, so all three leave on Metal3.
    if {$w < 0.34} {
        rect m1 [expr {-$side - 0.45}] [expr {$y - 0.11}] [expr {-$side + 0.15}] [expr {$y + 0.11}]
        rect m1 [expr {$side - 0.15}] [expr {$y - 0.11}] [expr {$side + 0.45}] [expr {$y + 0.11}]

        via v1 -$side $y
        rect m2 [expr {-$side - 0.45}] [expr {$y - 0.125}] [expr {-$side + 0.15}] [expr {$y + 0.125}]
        via v2 -$side $y
        stub3 $left -$side $y

        rect m1 -0.13 [expr {$y + 0.29}] 0.13 [expr {$y + 0.8}]
        via v1 0 [expr {$y + 0.6}]
        rect m2 -0.15 [expr {$y + 0.45}] 0.15 [expr {$y + 0.95}]
        via v2 0 [expr {$y + 0.6}]
        stub3 $gate 0 [expr {$y + 0.6}]

        via v1 $side $y
        rect m2 [expr {$side - 0.15}] [expr {$y - 0.75}] [expr {$side + 0.15}] [expr {$y + 0.125}]
        via v2 $side [expr {$y - 0.6}]
        stub3 $right $side [expr {$y - 0.6}]
        return
    }

    # left terminal up to Metal3
    via v1 -$side $y
    rect m2 [expr {-$side - 0.15}] [expr {$y - 0.25}] [expr {-$side + 0.15}] [expr {$y + 0.25}]
    via v2 -$side $y
    stub3 $left -$side $y

    # gate and right terminal along Metal1
    stub1 $gate 0 [expr {$y + $rise}]
    stub1 $right $side $y
}

# Draw a tap ring of the given contact type
proc ring {layer x1 y1 x2 y2} {
    set width 0.4
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

set left -9.0
set right [expr {$track(VDD) + 1.6}]

# ICN copy cascode at the bottom edge, then switches and cascodes below the array
set cursor 1.2
device MNC1 nmos 4 1 ICN NC n1
device MNP0 nmos 0.5 0.13 NG PD VSS
device MNP1 nmos 0.5 0.13 NC PD VSS
device MNI0 nmos 4 0.13 IREF PDB NC
device MNB0 nmos 10 1 NC NC NG
device MNC0 nmos 4 1 NG NC n0
device MNX0 nmos 2 0.13 s0 PDB VSS
device MNX1 nmos 2 0.13 s1 PDB VSS
device MNX2 nmos 2 0.13 s2 PDB VSS
device MNX3 nmos 1 0.13 s3 PDB VSS

# NMOS common-centroid array with dummies at both ends
device MNDA nmos 2.25 15 VSS VSS VSS
device MN0A nmos 2.25 15 n0 NG s0
device MN1A nmos 2.25 15 n1 NG s1
device MN2A nmos 2.25 15 n2 NG s2
device MN3A nmos 0.75 10 n3 NG s3
device MN3B nmos 0.75 10 n3 NG s3
device MN2B nmos 2.25 15 n2 NG s2
device MN1B nmos 2.25 15 n1 NG s1
device MN0B nmos 2.25 15 n0 NG s0
device MNDB nmos 2.25 15 VSS VSS VSS

# NMOS copy cascodes and the power-down inverter
device MNC2 nmos 4 1 PG NC n2
device MNC3 nmos 1 1 PC NC n3 1.2
device MNDI nmos 0.15 0.13 PDB PD VSS 1.0

# substrate ring, tied to VSS on both ends of its track
set top [expr {$cursor + 0.4}]
ring psc $left 0.0 $right $top
foreach y [list 0.2 [expr {$top - 0.2}]] {
    foreach dx {-0.3 0.3} {
        via v1 [expr {$track(VSS) + $dx}] $y
    }
    pin VSS $y
}

# PMOS rows inside one NWell
set well [expr {$top + 1.6}]
set cursor [expr {$well + 1.6}]
device MPDI pmos 0.3 0.3 PDB PD VDD 1.2
device MPI0 pmos 4 0.13 IREF PD NC
device MPP2 pmos 0.5 0.13 PG PDB VDD
device MPP3 pmos 0.5 0.13 PC PDB VDD
device MPX2 pmos 2 0.13 t2 PD VDD
device MPX1 pmos 2 0.13 t1 PD VDD
device MPX3 pmos 1 0.13 t3 PD VDD
device MPB3 pmos 0.5 4 PC PC t3

# PMOS common-centroid array with dummies at both ends
device MPDA pmos 2 4 VDD VDD VDD
device MP2A pmos 2 4 p2 PG t2
device MP1A pmos 2 4 p1 PG t1
device MP1B pmos 2 4 p1 PG t1
device MP2B pmos 2 4 p2 PG t2
device MPDB pmos 2 4 VDD VDD VDD

# PMOS cascodes
device MPC2 pmos 4 1 PG PC p2
device MPC1 pmos 4 1 ICP PC p1

# NWell and its tie ring to VDD
set ceiling [expr {$cursor + 0.8}]
rect nwell $left $well $right $ceiling
ring nsc [expr {$left + 0.6}] [expr {$well + 0.6}] [expr {$right - 0.6}] [expr {$ceiling - 0.6}]
foreach y [list [expr {$well + 0.8}] [expr {$ceiling - 0.8}]] {
    foreach dx {-0.3 0.3} {
        via v1 [expr {$track(VDD) + $dx}] $y
    }
    pin VDD $y
}

# ICN leaves the cell at its bottom edge, ICP at its top edge
set floor -0.6
set edge [expr {$ceiling + 0.6}]
pin ICN $floor
pin ICP $edge

# Metal2 tracks, the rails one micron wide
foreach net $nets {
    set half [expr {$net eq "VSS" || $net eq "VDD" ? 0.5 : 0.15}]
    set x $track($net)
    set y1 [expr {$low($net) - 0.25}]
    set y2 [expr {$high($net) + 0.25}]
    if {$net eq "ICN"} {set y1 $floor}
    if {$net eq "ICP"} {set y2 $edge}
    rect m2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Label the ports on their tracks
foreach net {VDD VSS IREF PD NG NC PG PC ICN ICP} {
    set x $track($net)
    set y [expr {($low($net) + $high($net)) / 2.0}]
    if {$net eq "ICN"} {set y [expr {$floor + 0.2}]}
    if {$net eq "ICP"} {set y [expr {$edge - 0.2}]}
    box ${x}um ${y}um ${x}um ${y}um
    label $net c m2
    port make
}

save lishyst_bank
writeall force
gds write lishyst_bank
quit -noprompt
