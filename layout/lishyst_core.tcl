# lishyst_core layout

file delete -force lishyst_core.mag
load lishyst_core

# NMOS ring tops, PMOS ring bottoms
set rowN 0.0
set rowP 4.4

source [file join [file dirname [info script]] rows.tcl]

# Narrow or short devices, where the generator's gate contact sits too close to the drain and source
# (M1.b, M2.b, V1.b), are drawn bare with a gate contact of our own 0.55 um beyond the channel.
# Their wells and substrate are tied by the neighbouring rings.
proc place_bare {name type w l gate x} {
    global dev rowN rowP
    box 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 m 1 guard 0 topc 0 botc 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    if {$type eq "nmos"} {set y [expr {$rowN - 0.6}]} else {set y [expr {$rowP + 0.4 + max($w / 2.0, 0.25)}]}
    move to [format %.3fum [expr {$x - ($x1 - $x0) / 2.0}]] [format %.3fum [expr {$y - ($y1 - $y0) / 2.0}]]
    select clear
    set side [expr {$gate eq "top" ? 1 : -1}]
    set contact [expr {$y + $side * ($w / 2.0 + 0.55)}]
    set dev($name) [list $x $y [strip $w $l] 0 $contact 0]

    # extend the gate and contact it
    set half [expr {min($l, 0.4) / 2.0}]
    set y0 [expr {$y + $side * ($w / 2.0 + 0.1)}]
    rect poly [expr {$x - $half}] [expr {min($y0, $contact)}] [expr {$x + $half}] [expr {max($y0, $contact)}]
    rect poly [expr {$x - 0.15}] [expr {$contact - 0.15}] [expr {$x + 0.15}] [expr {$contact + 0.15}]
    rect polycont [expr {$x - 0.15}] [expr {$contact - 0.15}] [expr {$x + 0.15}] [expr {$contact + 0.15}]
    via via1 $x $contact
}

proc riser {x y0 y1} {
    rect metal4 [expr {$x - 0.15}] [expr {$y0 - 0.2}] [expr {$x + 0.15}] [expr {$y1 + 0.2}]
    via via3 $x $y0
    via via3 $x $y1
}

# Channel tracks: M between the rows, B below the NMOS, T above the PMOS
set L1 0.8
set L2 1.5
set L3 2.2
set L4 2.9
set L5 3.6
set B1 -6.1
set B2 -6.8
set T1 14.5
set T2 15.2
set T3 15.9

# Place the NMOS row
place XMNT  nmos 4    0.5  bottom 5.0
place XMNS  nmos 1    0.5  bottom 8.0
place XMNF  nmos 4    1    top    11.0
place_bare XMNH  nmos 0.3  0.13 bottom 14.0
place_bare XMNCL nmos 0.15 4    bottom 17.2
place_bare XMNCM nmos 0.15 5    bottom 27.0
place XMNFB nmos 1.5  10   bottom 40.5
place XMNFX nmos 1    0.13 bottom 48.0
place_bare XMndi nmos 0.15 0.13 bottom 51.0

# Place the PMOS row
# The switch and steering PMOS stand exactly over their NMOS partners, so the two decisions see mirrored wiring.
place_bare XMNTX pmos 0.5  0.13 top 1.0
place XMPT  pmos 4    0.5  top 5.0
place XMPS  pmos 8    0.5  top 8.0
place XMPCL pmos 0.6  4    top 12.5
place XMPCX pmos 2    0.3  top 17.6
place XMPF  pmos 4    1    top 23.0
place XMPFB pmos 2    4    top 30.4
place XMPFX pmos 1    0.13 top 35.0
place_bare XMpdi pmos 0.3  0.3  top 38.0

# Fill the VDD wells
# XMPF keeps its own well on BUF, at least 2.4 um from the VDD wells (NW.b1 asks 1.8 um).
rect nwell -0.225 [expr {$rowP - 0.31}] 18.91 [expr {$rowP + 9.8}]
rect nwell 27.24 [expr {$rowP - 0.31}] 38.81 [expr {$rowP + 9.8}]

# Run the supply rails just outside the ring edges that face the middle channel
set railN [expr {$rowN + 0.2}]
set railP [expr {$rowP - 0.2}]
rect metal1 3.7 [expr {$railN - 0.15}] 52.1 [expr {$railN + 0.15}]
rect metal1 -0.1 [expr {$railP - 0.15}] 19.7 [expr {$railP + 0.15}]
rect metal1 26.6 [expr {$railP - 0.15}] 39.1 [expr {$railP + 0.15}]
foreach name {XMNT XMNS XMNF XMNFB XMNFX} {ears $name $railN}
foreach name {XMPT XMPS XMPCL XMPCX XMPFB XMPFX} {ears $name $railP}

# Tie sources to their rings or rails
bridge XMNFX R
bridge XMPCX R
bridge XMPFX R
bridge XMPF  R
tie XMNH  R $railN
tie XMndi L $railN
tie XMNTX L $railP
tie XMpdi L $railP

# CMP on one metal3 track in the middle of the channel
set x1 [sd XMNS R $L3]
sd XMPS R $L3
sd XMPCL L $L3
gate XMNF $L3
sd XMNH L $L3
sd XMNCL L $L3
set x2 [sd XMNCM L $L3]
track $L3 $x1 $x2
pin CMP metal3 [expr {($x1 + $x2) / 2.0}] $L3

# Route ICN and ICP as mirror images about CMP
set x1 [sd XMNT R $L1]
set x2 [sd XMNS L $L1]
track $L1 $x1 $x2
pin ICN metal3 [expr {($x1 + $x2) / 2.0}] $L1
set x1 [sd XMPT R $L5]
set x2 [sd XMPS L $L5]
track $L5 $x1 $x2
pin ICP metal3 [expr {($x1 + $x2) / 2.0}] $L5

# Route ts, cl, sf and tf
track $L2 [sd XMNTX R $L2] [sd XMNT L $L2]
set x1 [sd XMPCX L $L1]
sd XMNCL R $L1
track $L1 $x1 [sd XMNCM R $L1]
track $L1 [sd XMNFB R $L1] [sd XMNFX L $L1]
track $L5 [sd XMPFB R $L5] [sd XMPFX L $L5]

# Route BUF
set x1 [sd XMPF R $L5]
set x2 [sd XMPFB L $L5]
track $L5 $x1 $x2
pin BUF metal3 [expr {($x1 + $x2) / 2.0}] $L5

# Tie the PMOS drains to VSS and drop to the NMOS rail in the gap beside XMNF
set x1 [sd XMPT L $L4]
sd XMPCL R $L4
set x2 [sd XMPF L $L4]
track $L4 $x1 $x2
rect metal2 12.6 $railN 12.8 $L4
via via2 12.7 $L4
via via1 12.7 $railN
pin VSS metal1 44.0 $railN

# Bridge the VDD rail over the BUF well on metal3
foreach x {19.5 26.8} {
    via via1 $x $railP
    via via2 $x $railP
}
track $railP 19.5 26.8
pin VDD metal1 2.5 $railP

# Feed XMNF's drain from the VDD rail
set x1 [sd XMNF L $B1]
track $B1 3.0 $x1
riser 3.0 $B1 $railP
via via2 3.0 $railP
via via1 3.0 $railP

# Route f1 from the NMOS follower to XMNFB and the PMOS follower's gate
set x1 [sd XMNF R $B1]
set x2 [sd XMNFB L $L2]
track $B1 $x1 $x2
track $T1 [gate XMPF $T1] $x2
riser $x2 $B1 $T1
via via3 $x2 $L2

# Bring the switch gates up on metal4
foreach {name nmos pmos} {SWB XMNT XMPT SW XMNS XMPS} {
    set x [gate $nmos $B2]
    gate $pmos $T1
    riser $x $B2 $T1
    pin $name metal4 $x [expr {($B2 + $T1) / 2.0}]
}

# Route HOLD across both rows and PG along the PMOS row
set x1 [gate XMNH $B2]
track $T1 $x1 [gate XMPCX $T1]
riser $x1 $B2 $T1
pin HOLD metal4 $x1 [expr {$rowN - 6.2}]
set x1 [gate XMPCL $T2]
track $T2 $x1 [gate XMPFB $T2]
pin PG metal3 [expr {$x1 + 2.0}] $T2

# Route PD and PDB
set x1 [gate XMNTX $T3]
gate XMPFX $T3
gate XMpdi $T3
set x2 [gate XMndi $B2]
track $T3 $x1 $x2
riser $x2 $B2 $T3
pin PD metal3 $x1 $T3
set x1 [sd XMpdi R $L5]
set x2 [sd XMndi R $L5]
track $L5 $x1 $x2
set x [gate XMNFX $B2]
riser $x $B2 $L5

# Label the bias gates
pin NC metal3 [gate XMNCL $B2] $B2
pin NG metal3 [gate XMNFB $B2] $B2
pin PC metal3 [gate XMNCM $B2] $B2

select top cell
save lishyst_core
writeall force
gds write lishyst_core
quit -noprompt
