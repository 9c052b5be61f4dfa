# lishyst class-AB conveyor

# Delete the last run's cell first, because load would read it back
file delete -force lishyst_conveyor.gds lishyst_conveyor.mag
load lishyst_conveyor

# Devices stand in columns, one device a row, as in the bank. A bundle of vertical metal2 net
# tracks serves a column on either side, the right-hand one wired mirrored. NMOS bundles sit
# below a channel of metal3 lines that joins the bundles, PMOS bundles above it in one NWell.
set pitch 0.6
set clash {}
set shapes {}
set cuts {}

proc fmt {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] \
        [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a routing shape and note any other net's shape on the same layer that comes too close
proc wire {layer net x1 y1 x2 y2} {
    global shapes clash
    set space [dict get {m1 0.18 m2 0.21 m3 0.21 m4 0.21} $layer]
    set a [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    foreach shape $shapes {
        lassign $shape other_layer other_net b
        if {$other_layer ne $layer || $other_net eq $net} continue
        if {[lindex $a 0] < [lindex $b 2] + $space && [lindex $b 0] < [lindex $a 2] + $space &&
            [lindex $a 1] < [lindex $b 3] + $space && [lindex $b 1] < [lindex $a 3] + $space} {
            lappend clash "$layer $net $a against $other_net $b"
        }
    }
    lappend shapes [list $layer $net $a]
    rect $layer {*}$a
}

proc via {layer net x y} {
    global cuts clash
    foreach cut $cuts {
        lassign $cut other_layer other_x other_y
        set dx [expr {abs($x - $other_x)}]
        set dy [expr {abs($y - $other_y)}]
        if {$other_layer eq $layer && $dx < 0.41 && $dy < 0.41 && $dx + $dy > 0.001} {
            lappend clash "$layer $net at $x $y against a cut at $other_x $other_y"
        }
    }
    lappend cuts [list $layer $x $y]
    set lower [dict get {v1 m1 v2 m2 v3 m3} $layer]
    set upper [dict get {v1 m2 v2 m3 v3 m4} $layer]
    set half [expr {$layer eq "v3" ? 0.2 : 0.1}]
    wire $lower $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    wire $upper $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {$layer eq "v3" ? 0.15 : 0.1}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Start a column on bundle at centre x, wired towards +x (dir 1) or -x (dir -1)
proc column {name x direction group y} {
    global centre dir bundle cursor column_name
    set centre $x
    set dir $direction
    set bundle $group
    set column_name $name
    if {![info exists cursor($name)]} {set cursor($name) $y}
}

# x at offset u from the column centre, positive towards the tracks
proc at {u} {
    global centre dir
    return [expr {$centre + $dir * $u}]
}

proc mark {net y} {
    global bundle low high
    set key $bundle,$net
    if {![info exists low($key)] || $y < $low($key)} {set low($key) $y}
    if {![info exists high($key)] || $y > $high($key)} {set high($key) $y}
}

# Run a horizontal stub from x to the net's track
proc stub {layer net x y half} {
    global track bundle
    set end $track($bundle,$net)
    set x1 [expr {min($x, $end) - 0.15}]
    set x2 [expr {max($x, $end) + 0.15}]
    wire $layer $net $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    via [expr {$layer eq "m1" ? "v1" : "v2"}] $net $end $y
    mark $net $y
}

# Place one device row of the current column and wire it to the tracks
proc device {name type w l far gate near {gap 0.4} {before 0}} {
    global cursor column_name centre dir
    set bottom [expr {$cursor($column_name) + $before}]

    # Devices from 0.34 um wide take their gate contact on top only, which saves 0.37 um of
    # height and the gate's wiring to the substrate. The narrow ones keep both for their metal3 exits.
    set lower [expr {$w < 0.34 ? 1 : 0}]
    box 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 m 1 botc $lower viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set height [expr {$y2 - $y1}]
    set width [expr {$x2 - $x1}]
    move to [fmt [expr {$centre - $width / 2.0}]] [fmt $bottom]
    select clear
    if {$lower} {
        set y [expr {$bottom + $height / 2.0}]
    } else {
        set y [expr {$bottom + $height - 0.37 - $w / 2.0}]
    }
    set cursor($column_name) [expr {$bottom + $height + $gap}]

    # strip offset from the gate centre, 0.03 um further out on the 0.15 um dog-bone devices
    if {$l < 0.2} {
        set side [expr {$w < 0.2 ? 0.285 : 0.255}]
    } else {
        set side [expr {$l / 2.0 + ($w < 0.2 ? 0.22 : 0.19)}]
    }
    set rise [expr {max($w / 2.0 + 0.22, 0.37)}]

    # widen the spare lower gate contact of a short narrow device to the least metal1 area
    if {$lower && $l <= 0.5} {
        wire m1 $gate [at -0.3] [expr {$y - $rise - 0.08}] [at 0.3] [expr {$y - $rise + 0.08}]
    }

    # A device under 0.34 um wide has no room for a metal1 stub between its gate
    # contact and its strips, so all three leave on metal3. On a long gate the contact
    # reaches the strips, so their metal1 grows outwards only and the Via1 sits beside the strip.
    if {$w < 0.34} {
        set inner [expr {$l > 1 ? 0.0 : 0.15}]
        set out [expr {$l > 1 ? 0.2 : 0.0}]
        wire m1 $far [at [expr {-$side - 0.45}]] [expr {$y - 0.11}] [at [expr {-$side + $inner}]] [expr {$y + 0.11}]
        wire m1 $near [at [expr {$side - $inner}]] [expr {$y - 0.11}] [at [expr {$side + 0.45}]] [expr {$y + 0.11}]

        via v1 $far [at [expr {-$side - $out}]] $y
        wire m2 $far [at [expr {-$side - 0.45}]] [expr {$y - 0.125}] [at [expr {-$side + 0.15}]] [expr {$y + 0.125}]
        via v2 $far [at -$side] $y
        stub m3 $far [at -$side] $y 0.11

        wire m1 $gate [at -0.13] [expr {$y + 0.29}] [at 0.13] [expr {$y + 0.8}]
        via v1 $gate [at 0] [expr {$y + 0.6}]
        wire m2 $gate [at -0.15] [expr {$y + 0.45}] [at 0.15] [expr {$y + 0.95}]
        via v2 $gate [at 0] [expr {$y + 0.6}]
        stub m3 $gate [at 0] [expr {$y + 0.6}] 0.11

        via v1 $near [at [expr {$side + $out}]] $y
        wire m2 $near [at [expr {$side - 0.15}]] [expr {$y - 0.75}] [at [expr {$side + 0.15 + $out}]] [expr {$y + 0.125}]
        via v2 $near [at $side] [expr {$y - 0.6}]
        stub m3 $near [at $side] [expr {$y - 0.6}] 0.11
        return [list $y $side]
    }

    # far strip up to metal3
    via v1 $far [at -$side] $y
    wire m2 $far [at [expr {-$side - 0.15}]] [expr {$y - 0.25}] [at [expr {-$side + 0.15}]] [expr {$y + 0.25}]
    via v2 $far [at -$side] $y
    stub m3 $far [at -$side] $y 0.11

    # gate and near strip along metal1
    stub m1 $gate [at 0] [expr {$y + $rise}] 0.105
    stub m1 $near [at $side] $y 0.105
    return [list $y $side]
}

# Draw a tap ring of the given contact type
proc ring {layer x1 y1 x2 y2} {
    set width 0.4
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# Lay out a bundle's tracks from x, in the order given, with "-" for an empty place
proc tracks {group x nets} {
    global track pitch
    foreach net $nets {
        if {$net ne "-"} {set track($group,$net) $x}
        set x [expr {$x + $pitch}]
    }
}

# Cell outline
set width 51.4
set base 1.4

# Bundles and the order of their tracks
tracks N1 14.3 {a1 dd VB VSS IN nx}
tracks N2 20.5 {a1 a1c VB a1x PDB Y nx PD VSS}
tracks N3 40.2 {Y f2s a2 NC o2s - CMP - VSS s2f s2 PDB PD}
tracks P1 8.4 {t0 t2 dds a2s dd VDD PD PC a2}
tracks P2 37.8 {a1x PG VB PC q1 tq VDD f1s o1s - CMP - PD PDB}

# Pack the channel lines, each net that joins two bundles or leaves as a pin
# A net whose tracks share one x (CMP) crosses the channel straight on metal2 instead.
foreach key [array names track] {
    lassign [split $key ,] group net
    if {$net ni {VSS VDD}} {lappend span($net) $track($key)}
}
foreach net {PD NG NC PG PC} {lappend span($net) 0.15}
lappend span(NG) 2.0
set straight {}
set order {}
foreach net [array names span] {
    if {[llength $span($net)] < 2} continue
    if {[tcl::mathfunc::min {*}$span($net)] == [tcl::mathfunc::max {*}$span($net)]} {
        lappend straight $net
        continue
    }
    lappend order [list $net [tcl::mathfunc::min {*}$span($net)] [tcl::mathfunc::max {*}$span($net)]]
}
set slots {}
foreach item [lsort -real -index 1 [lsort -index 0 $order]] {
    lassign $item net left right
    set slot 0
    while {$slot < [llength $slots] && [lindex $slots $slot] + 0.9 > $left} {incr slot}
    if {$slot == [llength $slots]} {lappend slots $right} else {lset slots $slot $right}
    set line($net) $slot
}
puts "channel: [array size line] nets on [llength $slots] lines"

# Bundle N1: MNd and MNc1 array, X branch and keep-alive on the left, power-down diode on the right
column left1 7.8 1 N1 $base
device XMNDA nmos 1.5 10 VSS VSS VSS
device XMNdA nmos 1.5 10 IN IN VSS
device XMNc1A nmos 1.5 10 a1 IN VSS
device XMNc1B nmos 1.5 10 a1 IN VSS
device XMNdB nmos 1.5 10 IN IN VSS
device XMNDB nmos 1.5 10 VSS VSS VSS
lassign [device XMPK pmos 0.15 10 dd VB IN 1.2 1.6] y side
device XMcn nmos 4 1 dd VB IN

# Tie XMPK's own well to dd, below its far strip
set tap [at [expr {-$side - 0.3}]]
wire m1 dd [at [expr {-$side - 0.45}]] [expr {$y - 1.2}] [at [expr {-$side - 0.15}]] $y
rect nsc [expr {$tap - 0.2}] [expr {$y - 1.2}] [expr {$tap + 0.2}] [expr {$y - 0.8}]
rect nwell [expr {$tap - 0.6}] [expr {$y - 1.6}] [at [expr {-$side + 0.6}]] [expr {$y + 0.2}]

column right1 18.9 -1 N1 $base
device XMNNP nmos 20 1 IN nx nx

# Bundle N2: positive copy cascode and the replica diode
column right2 26.9 -1 N2 $base
device XMNc1C nmos 8 1 a1 VB a1c
device XMNc1X nmos 2 0.13 a1x PDB a1c
device XMNCR nmos 2 1 VB VB Y
device XMNNX nmos 2 0.13 VSS PD nx

# Bundle N3: MNf2 and MNo2 array with the negative fold, cut-offs on the right
column left3 34.0 1 N3 $base
device XMNDC nmos 1.5 10 VSS VSS VSS
device XMNf2A nmos 1.5 10 s2f a2 f2s
device XMNo2A nmos 1.5 10 s2 a2 o2s
device XMNo2B nmos 1.5 10 s2 a2 o2s
device XMNf2B nmos 1.5 10 s2f a2 f2s
device XMNDD nmos 1.5 10 VSS VSS VSS
device XMNDR nmos 1.5 10 Y Y VSS
device XMNf2C nmos 4 0.5 a2 NC f2s

column right3 49.0 -1 N3 [expr {$base + 0.2}]
device XMNf2X nmos 2 0.13 s2f PDB VSS
device XMNo2X nmos 2 0.13 s2 PDB VSS
device XMndi nmos 0.15 0.13 PDB PD VSS 1.2 0.8
device XMNo2C nmos 4 0.5 CMP NC o2s 0.4 0.1

# Substrate ring, the VSS rail along its bottom side
set top 0
foreach name {left1 right1 right2 left3 right3} {set top [expr {max($top, $cursor($name))}]}
set top [expr {$top + 0.4}]
ring psc 0.2 0.2 [expr {$width - 0.2}] $top
rect m1 0 0 $width 0.8

# Channel line heights
foreach net [array names line] {
    set line($net) [expr {$top + 0.8 + $line($net) * $pitch}]
}
set well [expr {$top + 0.8 + ([llength $slots] - 1) * $pitch + 0.8}]
set middle [expr {($top + $well) / 2.0}]
set base [expr {$well + 1.6}]

# Bundle P1: MPd and MPc2 array, their cascodes and cut-offs on the right
column left4 4.4 1 P1 $base
device XMPDE pmos 4 4 VDD VDD VDD
device XMPdA pmos 4 4 dds dd t0
device XMPc2A pmos 4 4 a2s dd t2
device XMPc2B pmos 4 4 a2s dd t2
device XMPdB pmos 4 4 dds dd t0
device XMPDF pmos 4 4 VDD VDD VDD

column right4 15.0 -1 P1 $base
device XMPdX pmos 2 0.3 VDD PD t0
device XMPdC pmos 8 0.5 dd PC dds
device XMPc2C pmos 8 0.5 a2 PC a2s
device XMPc2X pmos 2 0.3 VDD PD t2 0.4 0.6

# Bundle P2: MPf1 and MPo1 array and the bias replica, the fold cascodes on the right
column left5 33.2 1 P2 $base
device XMPDG pmos 2 4 VDD VDD VDD
device XMPf1A pmos 2 4 f1s a1x VDD
device XMPo1A pmos 2 4 o1s a1x VDD
device XMPo1B pmos 2 4 o1s a1x VDD
device XMPf1B pmos 2 4 f1s a1x VDD
device XMPDH pmos 2 4 VDD VDD VDD
device XMPQ pmos 1.6 4 q1 PG tq
device XMPQC pmos 1.6 1 VB PC q1

column right5 47.2 -1 P2 [expr {$base + 0.5}]
device XMPo1C pmos 4 0.5 CMP PC o1s
device XMPf1C pmos 4 0.5 a1x PC f1s 0.4 0.05
device XMPQX pmos 1 0.13 tq PD VDD 1.2 0.4
device XMpdi pmos 0.3 0.3 PDB PD VDD 1.2 0.9

# NWell with its tap ring, the VDD rail along its top side
set ceiling 0
foreach name {left4 right4 left5 right5} {set ceiling [expr {max($ceiling, $cursor($name))}]}
set ceiling [expr {$ceiling + 1.4}]
rect nwell 0 $well $width $ceiling
ring nsc 0.6 [expr {$well + 0.6}] [expr {$width - 0.6}] [expr {$ceiling - 0.6}]
rect m1 0 [expr {$ceiling - 1.2}] $width [expr {$ceiling - 0.4}]

# Every track must carry a stub
foreach key [array names track] {
    if {![info exists low($key)]} {lappend clash "track $key unused"}
}

# Metal2 tracks, the supplies from ring to ring, the rest to their channel line
foreach key [lsort [array names low]] {
    lassign [split $key ,] group net
    set x $track($key)
    set y1 [expr {$low($key) - 0.25}]
    set y2 [expr {$high($key) + 0.25}]
    if {$net eq "VSS"} {
        set y1 0.2
        set y2 $top
        via v1 VSS $x 0.4
        via v1 VSS $x [expr {$top - 0.2}]
    } elseif {$net eq "VDD"} {
        set y1 [expr {$well + 0.6}]
        set y2 [expr {$ceiling - 0.6}]
        via v1 VDD $x [expr {$well + 0.8}]
        via v1 VDD $x [expr {$ceiling - 0.8}]
    } elseif {$net in $straight} {
        set y1 [expr {min($y1, $middle)}]
        set y2 [expr {max($y2, $middle)}]
    } elseif {[info exists line($net)]} {
        set y1 [expr {min($y1, $line($net) - 0.15)}]
        set y2 [expr {max($y2, $line($net) + 0.15)}]
        via v2 $net $x $line($net)
        lappend reach($net) $x
    }
    wire m2 $net [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# Channel lines, the bias and power-down pins out to the left edge
foreach net [lsort [array names line]] {
    set xs [expr {[info exists reach($net)] ? $reach($net) : {}}]
    if {$net in {PD NG NC PG PC}} {lappend xs 0.15}
    if {$net eq "NG"} {lappend xs 2.0}
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    wire m3 $net $x1 [expr {$line($net) - 0.15}] $x2 [expr {$line($net) + 0.15}]
}

# IN leaves on metal4 at the bottom edge, below its lowest stub
set x $track(N1,IN)
via v2 IN $x $low(N1,IN)
via v3 IN $x $low(N1,IN)
wire m4 IN [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $low(N1,IN)

# CMP leaves on metal4 at the top edge, from its PMOS stub
set x $track(P2,CMP)
via v3 CMP $x $high(P2,CMP)
wire m4 CMP [expr {$x - 0.2}] $high(P2,CMP) [expr {$x + 0.2}] $ceiling

# Label the ports, each where its wire meets the cell edge
proc pin {net layer x y} {
    puts [format "pin %-4s %s at %.2f %.2f" $net $layer $x $y]
    box [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    label $net c $layer
    port make
}
pin VDD m1 0.3 [expr {$ceiling - 0.8}]
pin VSS m1 0.1 0.4
pin PD m3 0.2 $line(PD)
pin IN m4 $track(N1,IN) 0.2
pin CMP m4 $track(P2,CMP) [expr {$ceiling - 0.2}]
pin NG m3 0.2 $line(NG)
pin NC m3 0.2 $line(NC)
pin PG m3 0.2 $line(PG)
pin PC m3 0.2 $line(PC)

# Refuse to write a layout with shapes of two nets too close
if {[llength $clash] > 0} {
    foreach item $clash {puts "clash: $item"}
    puts "error: [llength $clash] clashes, no GDS written"
    quit -noprompt
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "lishyst_conveyor: %.2f by %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
save lishyst_conveyor
writeall force
gds write lishyst_conveyor
quit -noprompt
