# lishyst_output layout

file delete -force lishyst_output.mag
load lishyst_output

# Logic band below, wake timer above
set rowN 4.2
set rowP 8.7
set timerN 20.1
set timerP 24.5
set width 56.4

source [file join [file dirname [info script]] rows.tcl]

# Narrow or short devices, where the generator's gate contact sits too close to the drain and source
# (M1.b, M2.b, V1.b), are drawn bare with a gate contact of our own 0.55 um beyond the channel.
# NMOS take their gate below, PMOS above, and the tap strips under the rails tie their substrate and well.
proc place_bare {name type w l x} {
    global dev rowN rowP
    box 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 m 1 guard 0 topc 0 botc 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set reach [expr {max($w / 2.0, 0.25)}]
    if {$type eq "nmos"} {
        set y [expr {$rowN - 0.35 - $reach}]
        set side -1
    } else {
        set y [expr {$rowP + 0.4 + $reach}]
        set side 1
    }
    move to [format %.3fum [expr {$x - ($x1 - $x0) / 2.0}]] [format %.3fum [expr {$y - ($y1 - $y0) / 2.0}]]
    select clear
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

# Stack via2 on the gate contact, for a metal4 column that lands on it
proc landing {name} {
    global dev
    lassign $dev($name) x y strip jog gy
    via via2 $x $gy
    return $gy
}

# Fill between two via pads of one net that sit closer than the metal space
proc merge {y x0 x1} {
    foreach layer {metal2 metal3} {
        rect $layer [expr {$x0 - 0.2}] [expr {$y - 0.2}] [expr {$x1 + 0.2}] [expr {$y + 0.2}]
    }
}

# Metal4 column with a via3 at every listed height
proc column {x bottom levels} {
    set top [tcl::mathfunc::max {*}$levels]
    rect metal4 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$top + 0.2}]
    foreach y $levels {via via3 $x $y}
}

proc riser {x levels} {
    column $x [expr {[tcl::mathfunc::min {*}$levels] - 0.2}] $levels
}

# Logic tracks: G below the NMOS gates, C in the channel
set G1 0.6
set G2 1.3
set G3 2.0
set C1 5.5
set C2 6.2
set C3 6.9
set C4 7.6

# Timer tracks: B below the NMOS, M in the channel, T over the top of the PMOS
set B1 12.9
set M1 20.9
set M2 21.6
set M3 22.3
set M4 23.0
set M5 23.7
set T1 32.9
set T2 33.6

# Place the logic NMOS
place_bare XMNPY nmos 0.5  0.13 2.0
place_bare XMNPV nmos 0.5  0.13 3.6
place_bare XMN2A nmos 0.3  0.13 8.0
place_bare XMN2B nmos 1    0.13 10.0
place_bare XMN1B nmos 1    0.13 12.0
place_bare XMNH  nmos 0.3  0.13 15.5
place_bare XMN1A nmos 0.15 4    25.95
place_bare XMNR1 nmos 0.15 0.5  30.2
place_bare XMNR2 nmos 0.3  0.13 32.0
place_bare XMNK  nmos 0.3  0.13 33.8
place_bare XMNE1 nmos 0.3  0.13 35.6
place_bare XMNE2 nmos 0.3  0.13 37.4
place_bare XMNEB nmos 0.3  0.13 39.2
place_bare XMNPA nmos 0.5  0.13 42.0
place_bare XMndi nmos 0.15 0.13 46.0

# Place the logic PMOS over their NMOS partners
place_bare XMP2A pmos 0.6  0.3  8.0
place_bare XMP2B pmos 2    0.3  10.0
place_bare XMP1B pmos 0.5  0.13 12.0
place_bare XMPH  pmos 0.6  0.3  15.5
place_bare XMPR1 pmos 1    0.13 30.2
place_bare XMPR2 pmos 1    0.3  32.0
place_bare XMPE1 pmos 0.5  0.13 35.6
place_bare XMPE2 pmos 0.5  0.3  37.4
place_bare XMPEB pmos 0.6  0.13 39.2
place_bare XMpdi pmos 0.3  0.3  46.0

# Run the logic rails over their tap strips
set railN [expr {$rowN + 0.35}]
set railP [expr {$rowP - 0.35}]
rect metal1 0 [expr {$railN - 0.3}] $width [expr {$railN + 0.3}]
rect metal1 0 [expr {$railP - 0.3}] $width [expr {$railP + 0.3}]
rect psc 0.5 [expr {$railN - 0.2}] [expr {$width - 0.5}] [expr {$railN + 0.2}]
rect nwell 0 [expr {$railP - 0.55}] $width 11.6
rect nsc 0.5 [expr {$railP - 0.2}] [expr {$width - 0.5}] [expr {$railP + 0.2}]

# Tie the logic sources
foreach {name which} {XMNPY L XMNPV L XMN2A R XMN2B L XMN1B L XMNH R XMNR1 L XMNR2 R XMNK R
                      XMNE1 L XMNE2 R XMNEB L XMNPA L XMndi L} {
    tie $name $which $railN
}
foreach {name which} {XMP2A R XMP2B L XMP1B R XMPH R XMPR1 L XMPE1 L XMPEB L XMpdi L} {
    tie $name $which $railP
}

# Route SWB to its pin
sd XMN2A L $C4
sd XMP2A L $C4
track $C4 5.0 [strip_x XMN2A L]
column 5.0 0 [list $C4]

# Route SW: drains, inv2 gates and the pin column
sd XMP1B L $C2
sd XMN1A R $C2
track $C2 8.0 28.5
track $G3 8.0 [gate XMN2B $G3]
column 8.0 0 [list [landing XMN2A] $G3 $C2 [landing XMP2A]]
riser 10.0 [list $G3 [landing XMP2B]]

# Route OUT to the right edge
sd XMN2B R $C1
set x [sd XMP2B R $C1]
rect metal3 [expr {$x - 0.2}] [expr {$C1 - 0.15}] $width [expr {$C1 + 0.15}]
pin OUT metal3 [expr {$width - 0.3}] $C1

# Route m1
set x [sd XMN1B R $C3]
track $C3 $x [sd XMN1A L $C3]

# Route HOLD to its pin
sd XMNH L $C4
set x [sd XMPH L $C4]
track $C4 14.0 $x
column 14.0 0 [list $C4]

# Route the REL NOR, the latch and the RUN NOR
set x [sd XMNR1 R $C2]
merge $C2 [sd XMNR2 L $C2] [sd XMPR2 R $C2]
track $C2 $x 35.6
set x [sd XMPR1 R $C4]
track $C4 $x [sd XMPR2 L $C4]
set x [sd XMNK L $C3]
track $C3 30.2 $x
set x [sd XMPE1 R $C4]
track $C4 $x [sd XMPE2 L $C4]
set x [sd XMNE1 R $C3]
merge $C3 [sd XMNE2 L $C3] [sd XMPE2 R $C3]
track $C3 $x 39.2
set x [sd XMNEB R $C2]
sd XMPEB R $C2
track $C2 $x 40.3
set x [sd XMndi R $C2]
sd XMpdi R $C2
track $C2 $x 47.3

# Join the logic gates, PD from the left edge
foreach name {XMNR2 XMNE2 XMndi} {set x [gate $name $G1]}
track $G1 0.2 $x
pin PD metal3 0.3 $G1
riser 32.0 [list $G1 [landing XMPR2]]
riser 37.4 [list $G1 [landing XMPE2]]
riser 46.0 [list $G1 [landing XMpdi]]
set x [gate XMN1B $G3]
gate XMNK $G3
track $G3 $x [gate XMNE1 $G3]
riser 12.0 [list $G3 [landing XMP1B]]
riser 35.6 [list $G3 $C2 [landing XMPE1]]
set x [gate XMNPY $G2]
gate XMNPV $G2
gate XMNH $G2
track $G2 $x [gate XMNPA $G2]
riser 15.5 [list $G2 [landing XMPH]]

# Place the timer NMOS
set rowN $timerN
set rowP $timerP
# XMNCL is drawn as two 6/1 halves in parallel, which LVS merges, because a single 12 um device would hang
# 6 um below the rest of the row.
place XMNCR  nmos 4 1    top    2.16
place XMNCL  nmos 6 1    top    5.48
place XMNCLB nmos 6 1    top    8.80
place XMNDR  nmos 3 10   top    16.62
place XMNcnX nmos 2 0.13 bottom 24.005
place XMNcnR nmos 4 1    top    26.89
place XMNf2R nmos 3 10   top    34.71
place XMNt   nmos 3 10   top    47.03
place XMNtX  nmos 2 0.13 bottom 54.415

# Place the timer PMOS, with the capacitor beside the replica
place XMPR   pmos 0.9 4    top    3.66
place XMPRC  pmos 0.9 1    top    8.48
place XMPRX  pmos 1   0.13 top    11.365
place XMPdR  pmos 8   4    bottom 15.75
place XMPdX  pmos 2   0.13 top    20.135
place_bare XMPPD pmos 0.5 0.13 22.66
place XMPc2R pmos 8   4    bottom 27.12
place XMPc2X pmos 2   0.13 top    31.505
# inv1's PMOS stands here rather than over its NMOS, where its 6 um would set the height of the logic band.
place_bare XMP1A pmos 6 0.5 36.5
place XCT    pmos 5   4    bottom 44.5
place XMPTR  pmos 1   0.13 top    48.885

# Fill the timer well
rect nwell 0 [expr {$rowP - 0.31}] $width [expr {$rowP + 9.8}]

# Run the timer rails and strap them to the logic rails at the cell ends
set timerRailN [expr {$rowN + 0.2}]
set timerRailP [expr {$rowP - 0.2}]
rect metal1 0 [expr {$timerRailN - 0.15}] $width [expr {$timerRailN + 0.15}]
rect metal1 0 [expr {$timerRailP - 0.15}] $width [expr {$timerRailP + 0.15}]
foreach name {XMNCR XMNCL XMNCLB XMNDR XMNcnX XMNcnR XMNf2R XMNt XMNtX} {ears $name $timerRailN}
foreach name {XMPR XMPRC XMPRX XMPdR XMPdX XMPc2R XMPc2X XCT XMPTR} {ears $name $timerRailP}
rect metal2 0 [expr {$railN - 0.3}] 0.6 [expr {$timerRailN + 0.15}]
foreach y [list $railN $timerRailN] {via via1 0.3 $y}
rect metal2 [expr {$width - 0.6}] [expr {$railP - 0.3}] $width [expr {$timerRailP + 0.15}]
foreach y [list $railP $timerRailP] {via via1 [expr {$width - 0.3}] $y}
pin VSS metal1 1.0 $railN
pin VDD metal1 1.0 $railP

# Tie the timer sources to their rings or rails
bridge XMNDR L
bridge XMNf2R L
bridge XMNtX R
bridge XMPR L
bridge XMPdX R
bridge XMPc2X R
bridge XCT L
bridge XCT R
bridge XMPTR R
tie XMPPD R $timerRailP
tie XMP1A R $timerRailP

# Route YR, cx and tx on the lowest channel track, with the parking switch
set x1 [sd XMNCR L $M1]
foreach name {XMNCL XMNCLB} {
    sd $name L $M1
    sd $name R $M1
}
gate XMNDR $M1
sd XMNDR R $M1
track $M1 $x1 [sd XMNcnX L $M1]
track $M1 [sd XMNcnX R $M1] [sd XMNcnR L $M1]
track $M1 [sd XMNt R $M1] [sd XMNtX L $M1]
riser [sd XMNPY R $C4] [list $C4 $M1]

# Route VBR, with the parking switch
set x1 [gate XMNCR $M2]
sd XMNCR R $M2
gate XMNCL $M2
gate XMNCLB $M2
sd XMPRX R $M2
track $M2 $x1 [gate XMNcnR $M2]
riser [sd XMNPV R $C4] [list $C4 $M2]

# Route ddr
set x1 [sd XMPdR L $M3]
gate XMPdR $M3
sd XMPPD L $M3
gate XMPc2R $M3
track $M3 $x1 [sd XMNcnR R $M3]

# Route A2R, with the parking switch
set x1 [sd XMPc2R L $M4]
gate XMNf2R $M4
sd XMNf2R R $M4
track $M4 $x1 [gate XMNt $M4]
riser [sd XMNPA R $C3] [list $C3 $M4]

# Bring SW and BUF to inv1's PMOS
track $M2 28.5 [sd XMP1A L $M2]
riser 28.5 [list $C2 $M2]
set y [landing XMP1A]
track $y 25.95 36.5
column 25.95 0 [list [landing XMN1A] $y]

# Route the PMOS series nodes rs, rc, dt and ct
track $M5 [sd XMPR R $M5] [sd XMPRC L $M5]
track $M5 [sd XMPRC R $M5] [sd XMPRX L $M5]
track $M5 [sd XMPdR R $M5] [sd XMPdX L $M5]
track $M5 [sd XMPc2R R $M5] [sd XMPc2X L $M5]

# Route VT from the timer capacitor down to the trip and the latch
set x [sd XMPTR L $M1]
sd XMNt L $M1
gate XCT $M1
track $M1 30.2 $x
column 30.2 [expr {[landing XMNR1] - 0.2}] [list [landing XMNR1] $C3 [landing XMPR1] $M1]

# Route RUN up to the replica cut-offs
set x [gate XMNcnX $B1]
track $B1 $x [gate XMNtX $B1]
set x [gate XMPPD $T2]
track $T2 $x 39.2
column 39.2 [expr {[landing XMNEB] - 0.2}] [list [landing XMNEB] $C3 [landing XMPEB] $B1 $T2]

# Route RUNB up to the replica cut-offs
set x [gate XMPRX $T1]
gate XMPdX $T1
gate XMPc2X $T1
track $T1 $x 40.3
riser 40.3 [list $G2 $C2 $T1]

# Route PDB up to the timer reset
track $T2 47.3 [gate XMPTR $T2]
riser 47.3 [list $C2 $T2]

# Bring PG and PC in from the left edge
track $T1 0.2 [gate XMPR $T1]
pin PG metal3 0.3 $T1
track $T2 0.2 [gate XMPRC $T2]
pin PC metal3 0.3 $T2

# Label the pins on the metal4 columns
foreach {name x} {SWB 5.0 SW 8.0 HOLD 14.0 BUF 25.95} {pin $name metal4 $x 0.2}

select top cell
save lishyst_output
writeall force
gds write lishyst_output
quit -noprompt
