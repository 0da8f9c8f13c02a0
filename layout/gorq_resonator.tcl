drc off
set cell gorq_resonator
foreach old [glob -nocomplain $cell.mag ${cell}_*.mag] { file delete $old }
foreach child {gorq_qbank gorq_ctrim gorq_opamp} {
    if {![file exists $child.mag]} { error "$child.mag must be built first" }
}
load $cell

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Vias from metal level from up to level to, with landings of minimum area in between.
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} { pad m$level $x $y 0.6 0.6 }
    }
}

# FLOORPLAN
# From the bottom: Q bank, a gap for the trim lines, capacitor array, network resistors with
# the switch strips beside them, gate lines, main band, opamp. Every block is centred on x = 0.
set bankTop 368.73
set yBank [expr {$bankTop - 113.99}]           ;# the Q bank's height, its top at bankTop
set yArray [expr {$bankTop + 24.0}]
set arrayTop [expr {$yArray + 312.3}]
set arrayAxis 195.475
set yOpamp 773.0
set opampTop [expr {$yOpamp + 165.0}]
set xPower 224.0

getcell gorq_qbank child 0 0 parent 0um ${yBank}um
getcell gorq_ctrim child 0 0 parent -${arrayAxis}um ${yArray}um
getcell gorq_opamp child 0 0 parent 0um ${yOpamp}um

# MAIN BAND
set bandNets {inp rinp vgp outp outn vgn rinn inn}
set bandY [dict create inp 760.5 rinp 761.7 vgp 762.9 outp 764.3 outn 766.1 vgn 767.5 rinn 768.7 inn 769.9]
set bandWidth [dict create outp 1.0 outn 1.0]
proc yband {net} { dict get $::bandY $net }
set bandX [dict create]

# A met4 drop from a pin at (x, y) onto its band track.
proc drop4 {net x y from} {
    stack $x $y $from 4
    vrun m4 $x [expr {min($y, [yband $net]) - 0.3}] [expr {max($y, [yband $net]) + 0.3}] 0.6
    via 3 $x [yband $net]
    attach bandX $net $x
}

# OPAMP PINS
# vgp drives the opamp's inverting input (its inn pin), vgn the other.
foreach {net x} {vgp -8.0 vgn 8.0 outp -24.2 outn 24.2} {
    drop4 $net $x [expr {$yOpamp + 0.3}] 3
}

# CAPACITOR ARRAY PINS
foreach {net x} {vgp -83.68 outp -41.84 outn 41.84 vgn 83.68} {
    drop4 $net $x [expr {$arrayTop - 0.3}] 2
}

# Q BANK TRUNKS
# From the bank's top edge out past the capacitor array, then up on met4.
foreach {net x track xTrunk} {vgp 186.0 371.0 -206.0 outn -186.0 372.2 -208.0
                              vgn 187.2 371.0 206.0 outp 188.4 372.2 208.0} {
    vrun m2 $x [expr {$bankTop - 0.3}] [expr {$track + 0.2}] 0.3
    via 2 $x $track
    hrun m3 $track [expr {min($x, $xTrunk) - 0.3}] [expr {max($x, $xTrunk) + 0.3}] 0.5
    drop4 $net $xTrunk $track 3
}

# TRIM LINES
# From the array's bottom edge into the gap, out to the left, and down to the bottom edge.
set bit 6
foreach x {-26.4 -17.6 -8.8 0.0 8.8 17.6 26.4} {
    set k [expr {6 - $bit}]
    set track [expr {376.0 + $k * 1.0}]
    set xDown [expr {-162.0 - $k * 1.0}]
    vrun m2 $x [expr {$track - 0.2}] [expr {$yArray + 0.5}] 0.3
    via 2 $x $track
    hrun m3 $track [expr {$xDown - 0.3}] [expr {$x + 0.3}] 0.4
    via 3 $xDown $track
    vrun m4 $xDown $yBank [expr {$track + 0.3}] 0.4
    pin t$bit m4 $xDown [expr {$yBank + 0.4}]
    incr bit -1
}

# Q BANK CODES
foreach bit {5 4 3 2 1 0} x {-177.75 -173.25 -168.75 -164.25 -159.75 -155.25} { pin q$bit m2 $x [expr {$yBank + 0.3}] }

# NETWORK RESISTORS
# One row: Rin legs in p n n p pairs with both ends on top, R1 as two parallel units
# a side whose bottoms go to a short channel under the row. Dummies at both ends.
set unitPitch 4.5
set resLength 16.3
set resHalf [expr {($resLength - 0.16) / 2.0 + 2.725}]
set yTerminal [expr {$resHalf - 1.645}]
set columns 46
set yRow [expr {739.0 - $resHalf}]
proc xcol {c} { global unitPitch columns; expr {($c - ($columns - 1) / 2.0) * $unitPitch} }
set unitDef [make_def res_high_po_2p85 res_unit w 2.85 l $resLength viagt 100 viagb 100]

proc top_node {c} { list [expr {[xcol $c] + 0.6}] [expr {$::yRow + $::yTerminal}] }
proc bottom_node {c} { list [expr {[xcol $c] - 0.6}] [expr {$::yRow - $::yTerminal}] }

proc link {c1 c2 end} {
    global yRow resHalf
    if {$end eq "top"} {
        lassign [top_node $c1] x1 y
        lassign [top_node $c2] x2 y
        set yTrack [expr {$yRow + $resHalf + 0.9}]
    } else {
        lassign [bottom_node $c1] x1 y
        lassign [bottom_node $c2] x2 y
        set yTrack [expr {$yRow - $resHalf - 0.9}]
    }
    link_units $x1 $x2 $y $yTrack [expr {abs($c2 - $c1) == 1}]
}

proc top_end {c net} {
    lassign [top_node $c] x y
    via 1 $x $y
    vrun m2 $x [expr {$y - 0.2}] [expr {[yband $net] + 0.2}] 0.3
    via 2 $x [yband $net]
    attach bandX $net $x
}

# The first unit of each leg runs top to bottom, so both ends of an even leg are on top.
proc leg_pair {first units start end} {
    set pCols {}
    set nCols {}
    for {set i 0} {$i < 2 * $units} {incr i} {
        set c [expr {$first + $i}]
        place $::unitDef unit_$c [xcol $c] $::yRow
        if {$i % 4 == 0 || $i % 4 == 3} { lappend pCols $c } else { lappend nCols $c }
    }
    foreach cols [list $pCols $nCols] {
        for {set k 0} {$k < $units - 1} {incr k} {
            link [lindex $cols $k] [lindex $cols [expr {$k + 1}]] [expr {$k % 2 == 0 ? "bottom" : "top"}]
        }
    }
    set other [dict create rinp rinn vgp vgn outp outn]
    top_end [lindex $pCols 0] $start
    top_end [lindex $pCols end] $end
    top_end [lindex $nCols 0] [dict get $other $start]
    top_end [lindex $nCols end] [dict get $other $end]
}

proc dummy_unit {c} {
    global unitDef resHalf yRow
    set x [xcol $c]
    place $unitDef dummy_$c $x $yRow
    rect m1 [expr {$x - 1.0}] [expr {$yRow + $resHalf - 1.2}] [expr {$x + 1.0}] [expr {$yRow + $resHalf + 0.03}]
    rect m1 [expr {$x - 1.0}] [expr {$yRow - $resHalf - 0.03}] [expr {$x + 1.0}] [expr {$yRow - $resHalf + 1.2}]
}

dummy_unit 0
leg_pair 1 2 rinp vgp

# Columns 5 to 40 held the damping resistor Rd, which the drawn resonator no longer needs;
# they stay as dummies, so the row keeps its surroundings and room to add damping again.
for {set c 5} {$c <= 40} {incr c} { dummy_unit $c }

# R1: p units in the outer columns of the group, n units in the inner ones
set r1Channel [dict create vgp [expr {$yRow - $resHalf - 2.2}] vgn [expr {$yRow - $resHalf - 3.2}]]
set r1X [dict create]
foreach c {41 42 43 44} top {outp outn outn outp} bottom {vgp vgn vgn vgp} {
    place $unitDef unit_$c [xcol $c] $yRow
    top_end $c $top
    lassign [bottom_node $c] x y
    set yt [dict get $r1Channel $bottom]
    via 1 $x $y
    vrun m2 $x [expr {$yt - 0.2}] [expr {$y + 0.2}] 0.3
    via 2 $x $yt
    dict lappend r1X $bottom $x
}
dummy_unit 45

# channel tracks to risers just right of the row, which climb to the band
foreach {net xRiser} [list vgp [expr {[xcol 45] + 3.6}] vgn [expr {[xcol 45] + 4.6}]] {
    set yt [dict get $r1Channel $net]
    set xs [concat [dict get $r1X $net] $xRiser]
    hrun m3 $yt [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] 0.4
    via 2 $xRiser $yt
    vrun m2 $xRiser [expr {$yt - 0.2}] [expr {[yband $net] + 0.2}] 0.3
    via 2 $xRiser [yband $net]
    attach bandX $net $xRiser
}

# SWITCH STRIPS
# Left of the row: the join gate, p input and p quench switches and the four control
# inverters; right of it the n input and quench switches. pfets hang under the vdd rail,
# nfets stand on the vss rail, and the gate lines between the rails run across the row.
# pfet gates take the lower copy of a line and nfet gates the upper one.
set yVdd 741.5
set yLine0 743.1
set linePitch 0.8
set lineNets {park quench park_b_low park_t_low quench_b_low park_b_high park_t_high quench_t_high}
proc yline {net} { global yLine0 linePitch lineNets; expr {$yLine0 + [lsearch -exact $lineNets $net] * $linePitch} }
set yVss [expr {[yline quench_t_high] + 1.6}]
set lineX [dict create]

set switchDefs [dict create]
foreach {kind wFinger nf} {input 6 4 join 6 2 quench 4 2} {
    set defN [make_def nfet_01v8_lvt ${kind}_n w $wFinger l 0.15 nf $nf viagb 100]
    set defP [make_def pfet_01v8_lvt ${kind}_p w $wFinger l 0.35 nf $nf topc 1 botc 0 viagt 100]
    dict set switchDefs $kind [list $defN $defP $wFinger $nf]
}

proc switch_half {kind} {
    lassign [dict get $::switchDefs $kind] defN defP w nf
    expr {max([nfet_half $nf], [pfet_half $nf 0.64])}
}

proc transmission_gate {inst kind xc dir aNet bNet nGate pGate} {
    lassign [dict get $::switchDefs $kind] defN defP w nf
    set reach [expr {[switch_half $kind] + 0.7}]
    lassign [nfet $defN ${inst}_n $xc $dir $w $nf $reach] nya nyb nyg
    lassign [pfet $defP ${inst}_p $xc $dir $w $nf 0.64 $reach] pya pyb pyg
    set xa [expr {$xc - $dir * $reach}]
    set xb [expr {$xc + $dir * $reach}]
    foreach {x yLow net} [list $xa [expr {$pya - 0.16}] $aNet $xb [expr {$pyb - 0.16}] $bNet] {
        vrun m2 $x $yLow [expr {[yband $net] + 0.2}]
        via 2 $x [yband $net]
        attach bandX $net $x
    }
    gate_drops $xc $pyg $nyg $pGate $nGate
}

set xStrip [expr {[xcol 45] + 7.0}]
set cursor $xStrip
foreach {inst kind a b nGate pGate} {
    join join rinp rinn park_t_high park_b_low
    input_p input rinp inp park_b_high park_t_low
    quench_p quench vgp outp quench_t_high quench_b_low
} {
    set half [switch_half $kind]
    set local [expr {$cursor + $half + 0.85}]
    transmission_gate $inst $kind [expr {-$local}] -1 $a $b $nGate $pGate
    set cursor [expr {$local + $half + 1.45}]
}
set leftSwitches $cursor
set cursor $xStrip
foreach {inst kind a b nGate pGate} {
    input_n input rinn inn park_b_high park_t_low
    quench_n quench vgn outn quench_t_high quench_b_low
} {
    set half [switch_half $kind]
    set local [expr {$cursor + $half + 0.85}]
    transmission_gate $inst $kind $local 1 $a $b $nGate $pGate
    set cursor [expr {$local + $half + 1.45}]
}
set rightEdge $cursor

# CONTROL INVERTERS
set driverN [make_def nfet_01v8 driver_n w 1 l 0.15 nf 1 viagb 100]
set driverP [make_def pfet_01v8 driver_p w 2 l 0.15 nf 1 topc 1 botc 0 viagt 100]


set driverPitch 4.4
set x [expr {-$leftSwitches - 2.5}]
foreach {inst input outputs} {
    park_a park {park_b_low park_b_high}
    park_b park_b_low {park_t_low park_t_high}
    quench_a quench {quench_b_low}
    quench_b quench_b_low {quench_t_high}
} {
    inverter $inst $x $input $outputs
    set x [expr {$x - $driverPitch}]
}
set leftEdge [expr {-$x - 0.5}]

# one n-well under each strip's pfets
rect nwell [expr {-$leftEdge}] [expr {$yVdd - 8.2}] [expr {-$xStrip + 0.5}] [expr {$yVdd + 0.265}]
rect nwell [expr {$xStrip - 0.5}] [expr {$yVdd - 8.2}] $rightEdge [expr {$yVdd + 0.265}]

# control inputs to the left edge
foreach net {park quench} {
    attach lineX $net [expr {-$xPower - 4.0}]
    pin $net m3 [expr {-$xPower - 3.6}] [yline $net]
}

# network row guards to the vss rail, over the dummy columns
foreach c {0 45} {
    set x [xcol $c]
    via 1 $x [expr {$yRow - $resHalf + 0.6}]
    vrun m2 $x [expr {$yRow - $resHalf + 0.3}] [expr {$yVss + 0.1}] 0.3
    via 1 $x [expr {$yVss - 0.4}]
}

# LINES AND BAND
dict for {net xs} $lineX {
    hrun m3 [yline $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.4
}
foreach net {inp inn} side {-1 1} {
    attach bandX $net [expr {$side * ($xPower + 4.0)}]
    pin $net m3 [expr {$side * ($xPower + 3.6)}] [yband $net]
}
foreach net {vgp outp} { attach bandX $net [expr {-$xPower - 4.0}]; pin $net m3 [expr {-$xPower - 3.6}] [yband $net] }
foreach net {vgn outn} { attach bandX $net [expr {$xPower + 4.0}]; pin $net m3 [expr {$xPower + 3.6}] [yband $net] }
dict for {net xs} $bandX {
    set width [expr {[dict exists $bandWidth $net] ? [dict get $bandWidth $net] : 0.5}]
    hrun m3 [yband $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $width
}

# POWER
# A vss strap on the left and a vdd strap on the right, in met4; every rail of the blocks is
# carried out to its strap.
set railsVss [list \
    [list 1 [expr {$yBank + 75.045}] -150.0] \
    [list 1 [expr {$yArray + 26.85}] -195.0] \
    [list 1 [expr {$yVss - 0.35}] [expr {-$xStrip}]] \
    [list 2 [expr {$yOpamp + 2.0}] -56.0] \
    [list 2 [expr {$yOpamp + 46.0}] -56.0] \
    [list 2 [expr {$yOpamp + 163.0}] -56.0]]
set railsVdd [list \
    [list 1 [expr {$yBank + 66.945}] 150.0] \
    [list 1 [expr {$yArray + 8.35}] 195.0] \
    [list 1 [expr {$yVdd + 0.35}] $xStrip] \
    [list 2 [expr {$yOpamp + 18.6}] 56.0] \
    [list 2 [expr {$yOpamp + 41.6}] 56.0]]
foreach {rails sign} [list $railsVss -1 $railsVdd 1] {
    set xStrap [expr {$sign * $xPower}]
    foreach rail $rails {
        lassign $rail layer y xFrom
        set layerName [expr {$layer == 1 ? "m1" : "m2"}]
        hrun $layerName $y [expr {min($xFrom, $xStrap)}] [expr {max($xFrom, $xStrap)}] 0.8
        stack $xStrap $y $layer 4
    }
    vrun m4 $xStrap $yBank $opampTop 3.0
}
# the strip rails cross the whole row, so both strips share them
rect m1 [expr {-$leftEdge}] [expr {$yVss - 0.8}] $rightEdge [expr {$yVss + 0.115}]
rect m1 [expr {-$leftEdge}] [expr {$yVdd - 0.115}] $rightEdge [expr {$yVdd + 0.8}]
pin vss m4 [expr {-$xPower}] [expr {$yBank + 1.0}]
pin vdd m4 $xPower [expr {$yBank + 1.0}]

# PASSED-THROUGH PORTS
pin vcm m3 -52.0 [expr {$opampTop - 0.3}]
pin ibias m3 52.0 [expr {$opampTop - 0.3}]

paint_vias

# PORTS
write_ports {vdd vss inp inn vgp vgn outp outn q5 q4 q3 q2 q1 q0 t6 t5 t4 t3 t2 t1 t0 park quench vcm ibias}

select top cell
puts "CELL BBOX [box values]"
writeall force $cell {*}[cellname list children $cell]
gds write $cell.gds
quit -noprompt
