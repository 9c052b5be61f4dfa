# lishyst macro

file delete -force lishyst.mag
load lishyst

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum [expr {min($x0, $x1)}]] [format %.3fum [expr {min($y0, $y1)}]] \
        [format %.3fum [expr {max($x0, $x1)}]] [format %.3fum [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1} {
    rect $layer [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.15}]
}

proc vwire {layer x y0 y1} {
    rect $layer [expr {$x - 0.15}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.15}] [expr {max($y0, $y1) + 0.15}]
}

set metals {metal1 metal2 metal3 metal4 metal5}

proc via {type x y} {
    global metals
    set level [string index $type end]
    rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect [lindex $metals $level] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $type [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Stack vias from metal n up to metal5
proc stack {x y n} {
    for {set level $n} {$level < 5} {incr level} {
        via via$level $x $y
    }
}

proc place {cell x y} {
    box 0um 0um 0um 0um
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

proc pin {name layer x0 y0 x1 y1 class use} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
    port class $class
    port use $use
}

# Pins of the blocks in their own coordinates
array set bank {VSS 8.6 NG 9.6 NC 10.2 PD 11.4 IREF 12.0 ICN 17.4 PG 18.0 PC 18.6 ICP 22.2 VDD 23.2}
set conveyor(size) {51.4 65.65}
set conveyor(CMP) 43.8
set conveyor(IN) 16.7
set conveyor(left) {NC 25.97 NG 26.57 PC 27.17 PD 27.77 PG 28.37}
set conveyor(rails) {VSS 0.4 VDD 64.85}
set output(size) {56.4 34.3}
set output(left) {PD 0.6 PG 32.9 PC 33.6}
set output(OUT) 5.5
set output(rails) {VSS 4.55 VDD 8.35 VSS 20.3 VDD 24.3}

# Place the conveyor at the bottom of the column, the core above it and the output block on top.
# CMP rises straight from the conveyor into the core at x 23.6 of the core, and the output block
# shares the core's x origin, so its inputs meet the core's risers.
set bottom 0.0
set convx 45.6
set convy $bottom
set corex [expr {$convx + $conveyor(CMP) - 23.6}]
set corey [expr {$convy + [lindex $conveyor(size) 1] + 10.0}]
set outx $corex
set outy [expr {$corey + 17.1}]

# The bank's ICN and ICP ends lie symmetric about the core's CMP track, so the two wires can mirror each other.
set bankx 9.03
set banky [expr {$corey + 2.2 - 68.93}]

place lishyst_bank $bankx $banky
place lishyst_conveyor $convx $convy
place lishyst_core $corex $corey
place lishyst_output $outx $outy
puts [format "lishyst: bank at (%.2f, %.2f), conveyor at (%.2f, %.2f), core at (%.2f, %.2f), output block at (%.2f, %.2f)" \
    $bankx $banky $convx $convy $corex $corey $outx $outy]

# Channel tracks between bank and column, metal4
array set track {ICN 35.0 ICP 35.0 NG 36.0 NC 37.0 PD 38.0 PG 39.0 PC 40.0}

# Leave the bank's tracks on metal3 where no wire of the bank's own is near
foreach {net y} {NG 52.5 NC 55.6 PD 49.2 PG 90.0 PC 92.5} {
    set x [expr {$bankx + $bank($net)}]
    set y [expr {$banky + $y}]
    via via2 $x $y
    hwire metal3 $y $x $track($net)
    via via3 $track($net) $y
    lappend reach($net) $y
}

# Join a channel track to a pin on metal3
proc tap {net y x} {
    global track reach
    via via3 $track($net) $y
    hwire metal3 $y $track($net) $x
    lappend reach($net) $y
}

# Conveyor and output block pins on their left edges
foreach {net y} $conveyor(left) {
    tap $net [expr {$convy + $y}] $convx
}
foreach {net y} $output(left) {
    tap $net [expr {$outy + $y}] $outx
}

# Core PD and PG run into the ends of its top tracks
tap PD [expr {$corey + 15.9}] [expr {$corex + 1.0}]
tap PG [expr {$corey + 15.2}] [expr {$corex + 12.5}]

# Core bias pads drop on metal4 to their own row under the core
foreach {net x y} {NC 17.2 -7.6 PC 27.0 -8.4 NG 40.5 -9.2} {
    set x [expr {$corex + $x}]
    via via3 $x [expr {$corey - 6.8}]
    vwire metal4 $x [expr {$corey - 6.8}] [expr {$corey + $y}]
    tap $net [expr {$corey + $y}] $x
    via via3 $x [expr {$corey + $y}]
}

# Run the channel tracks
foreach net {NG NC PD PG PC} {
    set ys [lsort -real $reach($net)]
    vwire metal4 $track($net) [lindex $ys 0] [lindex $ys end]
}

# CMP, one metal4 wire from the conveyor straight up onto the core's track
set x [expr {$convx + $conveyor(CMP)}]
vwire metal4 $x [expr {$convy + [lindex $conveyor(size) 1]}] [expr {$corey + 2.2}]
via via3 $x [expr {$corey + 2.2}]

# ICN and ICP, mirror images about CMP
# ICN's end on the bank lies 4.8 um nearer the bank's axis than ICP's, so ICP turns 2.4 um further out to match the length.
set x [expr {$corex + 6.5}]
foreach {net start turn end far} {ICN 0.8 -2.8 -0.6 -2.0 ICP 3.6 7.2 138.46 142.26} {
    set y0 [expr {$corey + $start}]
    set y1 [expr {$corey + $turn}]
    set y2 [expr {$banky + $far}]
    set xb [expr {$bankx + $bank($net)}]
    via via3 $x $y0
    vwire metal4 $x $y0 $y1
    via via3 $x $y1
    hwire metal3 $y1 $x $track($net)
    via via3 $track($net) $y1
    vwire metal4 $track($net) $y1 $y2
    via via3 $track($net) $y2
    hwire metal3 $y2 $track($net) $xb
    via via2 $xb $y2
    vwire metal2 $xb $y2 [expr {$banky + $end}]
}

# Output block inputs straight down onto the core's risers, BUF onto its track
foreach x {5.0 8.0 14.0} {
    vwire metal4 [expr {$corex + $x}] [expr {$corey + 14.5}] $outy
}
set x [expr {$corex + 25.95}]
via via3 $x [expr {$corey + 3.6}]
vwire metal4 $x [expr {$corey + 3.6}] $outy

# Supply straps on metal5, VSS inside VDD on both sides of the column
set column [expr {max($convx + [lindex $conveyor(size) 0], $corex + 52.1, $outx + [lindex $output(size) 0])}]
set left(VDD) 41.8
set left(VSS) 44.0
set right(VSS) [expr {$column + 1.6}]
set right(VDD) [expr {$column + 3.8}]
set top [expr {$banky + 142.26 + 2.0}]
set strap 0.6
set edge [expr {$right(VDD) + $strap}]
set highest [expr {$outy + [lindex $output(size) 1]}]
foreach x [list $left(VSS) $right(VSS)] {
    rect metal5 [expr {$x - $strap}] $bottom [expr {$x + $strap}] $highest
}
foreach x [list $left(VDD) $right(VDD)] {
    rect metal5 [expr {$x - $strap}] [expr {$bottom + 0.5}] [expr {$x + $strap}] $top
}

# Join the straps, VSS along the bottom and VDD along the top
rect metal5 [expr {$left(VSS) - $strap}] $bottom [expr {$right(VSS) + $strap}] [expr {$bottom + 2 * $strap}]
rect metal5 [expr {$left(VDD) - $strap}] [expr {$top - 2 * $strap}] $edge $top

# Feed a metal1 rail from both straps of its net
proc feed {net y x0 x1} {
    global left right
    hwire metal1 $y $left($net) $x0
    hwire metal1 $y $x1 $right($net)
    stack $left($net) $y 1
    stack $right($net) $y 1
}

feed VSS [expr {$corey + 0.2}] [expr {$corex + 3.7}] [expr {$corex + 52.1}]
feed VDD [expr {$corey + 4.2}] [expr {$corex - 0.1}] [expr {$corex + 39.1}]
foreach {net y} $conveyor(rails) {
    feed $net [expr {$convy + $y}] $convx [expr {$convx + [lindex $conveyor(size) 0]}]
}
foreach {net y} $output(rails) {
    feed $net [expr {$outy + $y}] $outx [expr {$outx + [lindex $output(size) 0]}]
}

# Tie both ends of the bank's supply tracks to the left straps
foreach {net y} {VSS 1.6 VSS 80.5 VDD 88.0 VDD 136.5} {
    set x [expr {$bankx + $bank($net)}]
    set y [expr {$banky + $y}]
    via via2 $x $y
    hwire metal3 $y $x $left($net)
    stack $left($net) $y 3
}

# Bring IREF and PD down to the bottom edge
# PD steps 5 um to the left under the bank, to keep its switching edges away from IREF outside the macro.
set pd 15.4
set x [expr {$bankx + $bank(IREF)}]
vwire metal2 $x [expr {$bottom + 0.15}] [expr {$banky + 11.74}]
set x [expr {$bankx + $bank(PD)}]
set y [expr {$bottom + 2.0}]
vwire metal2 $x $y [expr {$banky + 7.18}]
via via2 $x $y
hwire metal3 $y $x $pd
via via2 $pd $y
vwire metal2 $pd [expr {$bottom + 0.15}] $y

# Run OUT to the right edge
set y [expr {$outy + $output(OUT)}]
hwire metal3 $y [expr {$outx + [lindex $output(size) 0]}] [expr {$edge - 0.15}]

# Label the pins on the macro's edge
pin VDD metal5 [expr {$left(VDD) - $strap}] [expr {$top - 0.3}] $edge $top inout power
pin VSS metal5 [expr {$left(VSS) - $strap}] $bottom [expr {$right(VSS) + $strap}] [expr {$bottom + 0.3}] inout ground
foreach {net layer x} [list IN metal4 [expr {$convx + $conveyor(IN)}] IREF metal2 [expr {$bankx + $bank(IREF)}] PD metal2 $pd] {
    pin $net $layer [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.3}] input signal
}
pin OUT metal3 [expr {$edge - 0.3}] [expr {$y - 0.15}] $edge [expr {$y + 0.15}] output signal

# Take the outline from the GDS extent, since the bank's pSD reaches 0.03 um past its tap ring on the left
box 0um [format %.3fum $bottom] [format %.3fum $edge] [format %.3fum $top]
property FIXED_BBOX [box values]

puts [format "lishyst: outline %.2f by %.2f um, writing GDS and LEF" $edge $top]
select top cell
save lishyst
gds write lishyst
lef write lishyst -hide
quit -noprompt
