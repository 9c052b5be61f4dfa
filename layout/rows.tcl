# Row and channel procedures of the core and the output block

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# Place a ringed device by its centre x. NMOS hang from rowN, PMOS stand on rowP.
# A ringed device takes both of the generator's gate contacts, because a side without one brings the ring
# within 0.3 um of the gate (pSD.i, pSD.j). The drains and sources then step 0.2 um outward to clear the
# spare contact. The ring is contacted on its sides only, since its metal1 across the top and bottom comes
# within 0.19 um of a long gate contact (M1.e).
proc place {name type w l gate x} {
    global dev rowN rowP
    box 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 m 1 guard 1 gtc 0 gbc 0 full_metal 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set halfw [expr {($x1 - $x0) / 2.0}]
    set halfh [expr {($y1 - $y0) / 2.0}]
    set ring [expr {$halfh - 0.31}]
    if {$type eq "nmos"} {set y [expr {$rowN - $ring}]} else {set y [expr {$rowP + $ring}]}
    move to [format %.3fum [expr {$x - $halfw}]] [format %.3fum [expr {$y - $halfh}]]
    select clear
    set side [expr {$gate eq "top" ? 1 : -1}]
    set contact [expr {$ring - 0.52}]
    set dev($name) [list $x $y [strip $w $l] 0.2 [expr {$y + $side * $contact}] [expr {$halfw - 0.31}]]

    # lengthen the spare gate contact to its minimum metal2 area
    set half [expr {max(0.1, $l / 2.0 - 0.11)}]
    set y0 [expr {$y - $side * ($contact - 0.145)}]
    set y1 [expr {$y - $side * ($contact + 0.6)}]
    rect metal2 [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# strips sit 0.03 um further out on the 0.15 um dog-bone devices
proc strip {w l} {
    return [expr {$l / 2.0 + ($w < 0.2 ? 0.22 : 0.19)}]
}

proc strip_x {name which} {
    global dev
    lassign $dev($name) x y strip
    if {$which eq "L"} {return [expr {$x - $strip}]}
    return [expr {$x + $strip}]
}

proc via {type x y} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3} $type]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4} $type]
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $type [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Metal2 from a source or drain strip to a metal3 track
proc sd {name which track} {
    global dev
    lassign $dev($name) x y strip jog
    set sx [strip_x $name $which]
    set out [expr {$which eq "L" ? -1 : 1}]
    set dx [expr {$sx + $out * $jog}]
    rect metal2 [expr {min($sx, $dx) - 0.1}] [expr {$y - 0.1}] [expr {max($sx, $dx) + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {$dx - 0.1}] [expr {min($y, $track)}] [expr {$dx + 0.1}] [expr {max($y, $track)}]
    via via2 $dx $track

    # widen a bare strip's metal1 to its minimum area
    if {$jog == 0} {
        set tab [expr {$sx + $out * 0.35}]
        rect metal1 [expr {min($sx, $tab)}] [expr {$y - 0.105}] [expr {max($sx, $tab)}] [expr {$y + 0.105}]
    }
    return $dx
}

# Metal2 from the gate contact to a metal3 track
proc gate {name track} {
    global dev
    lassign $dev($name) x y strip jog gy
    rect metal2 [expr {$x - 0.1}] [expr {min($gy, $track)}] [expr {$x + 0.1}] [expr {max($gy, $track)}]
    via via2 $x $track
    return $x
}

# Metal1 from both sides of a ring to the supply rail
proc ears {name rail} {
    global dev
    lassign $dev($name) x y strip jog gy ring
    set y0 [expr {$y < $rail ? $rail - 1.0 : $rail + 1.0}]
    foreach side {-1 1} {
        set ex [expr {$x + $side * ($ring - 0.15)}]
        rect metal1 [expr {$ex - 0.1}] [expr {min($y0, $rail)}] [expr {$ex + 0.1}] [expr {max($y0, $rail)}]
    }
}

# Metal1 from a strip to the device's own ring
proc bridge {name which} {
    global dev
    lassign $dev($name) x y strip jog gy ring
    set sx [strip_x $name $which]
    set rx [expr {$which eq "L" ? $x - $ring + 0.1 : $x + $ring - 0.1}]
    rect metal1 [expr {min($sx, $rx)}] [expr {$y - 0.1}] [expr {max($sx, $rx)}] [expr {$y + 0.1}]
}

# Metal1 and metal2 from a bare device's strip to a supply rail
proc tie {name which rail} {
    global dev
    lassign $dev($name) x y
    set sx [strip_x $name $which]
    set y0 [expr {$y > $rail ? $y + 0.145 : $y - 0.145}]
    set y1 [expr {$y > $rail ? $rail - 0.1 : $rail + 0.1}]
    rect metal1 [expr {$sx - 0.1}] [expr {min($y, $rail)}] [expr {$sx + 0.1}] [expr {max($y, $rail)}]
    rect metal2 [expr {$sx - 0.1}] [expr {min($y0, $y1)}] [expr {$sx + 0.1}] [expr {max($y0, $y1)}]
}

proc track {y x0 x1} {
    rect metal3 [expr {$x0 - 0.2}] [expr {$y - 0.15}] [expr {$x1 + 0.2}] [expr {$y + 0.15}]
}

proc pin {name layer x y} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
