drc off
set cell gorq_qbank
foreach old [glob -nocomplain $cell.mag ${cell}_*.mag] { file delete $old }
load $cell

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# COLUMNS
# Three resistor rows share one column grid; the first and last column of each are dummies.
# Along the ladder row: the termination at column 1, then bit slices of 12 columns, each a
# leg of 4 units a side and its series arm (ROp in slice 5).
set unitPitch 4.5
set resLength 16.3                          ;# the generator's l is the extracted length
set resHalf [expr {($resLength - 0.16) / 2.0 + 2.725}]
set yTerminal [expr {$resHalf - 1.645}]
set columns 82
proc xcol {c} { global unitPitch columns; expr {($c - ($columns - 1) / 2.0) * $unitPitch} }
proc slice_base {bit} { expr {9 + 12 * $bit} }

# VERTICAL PLAN
# From the bottom: outn and outp tracks, outer dummy-leg row, jump tracks, inner dummy-leg row,
# code tracks, pfet row under the vdd rail, gate and bus lines, vss rail, nfet row, ladder
# straps, ladder row.
set yOut [dict create outn 1.0 outp 1.8]
set rowY [dict create outer 14.5 inner 40.9]
proc yrow {row} { dict get $::rowY $row }
set yJump [dict create p [expr {[yrow outer] + 12.6}] n [expr {[yrow outer] + 13.6}]]
set yCode0 [expr {[yrow inner] + $resHalf + 2.1}]
set codePitch 0.8
set yVdd [expr {$yCode0 + 5 * $codePitch + 8.8}]
set yLine0 [expr {$yVdd + 1.6}]
set linePitch 0.8
set lineTracks {t_low b_low q outn idle outp b_high t_high}
set yVss [expr {$yLine0 + ([llength $lineTracks] - 1) * $linePitch + 1.6}]
dict set rowY ladder [expr {$yVss + 26.2}]
set yStrap [dict create n [expr {[yrow ladder] - $resHalf - 3.3}]]
dict set yStrap p [expr {[dict get $yStrap n] - 2.8}]
set yTop [expr {[yrow ladder] + $resHalf + 1.6}]

# Gate lines are local to a slice (q3_b_low is track b_low under slice 3); the termination's
# fixed gates share tracks with them.
proc yline {net} {
    global yLine0 linePitch lineTracks
    set kind $net
    regexp {^q\d_(\w+)$} $net -> kind
    if {[regexp {^q\d$} $net]} { set kind q }
    set kind [string map {vss_gate t_low vdd_gate b_high} $kind]
    expr {$yLine0 + [lsearch -exact $lineTracks $kind] * $linePitch}
}

# ladder nodes on the straps under the ladder row: p side low, n side high
proc strap_side {net} {
    if {[regexp {^(np\d|vgp)$} $net]} { return p }
    if {[regexp {^(nn\d|vgn)$} $net]} { return n }
    return {}
}
proc ystrap {net} { dict get $::yStrap [strap_side $net] }

set lineX [dict create]
set strapX [dict create]
set outX [dict create]

# RESISTOR UNITS
set unitDef [make_def res_high_po_2p85 res_unit w 2.85 l $resLength viagt 100 viagb 100]
set used [dict create]

proc unit {row c} {
    global unitDef used
    place $unitDef unit_${row}_$c [xcol $c] [yrow $row]
    dict set used "$row $c" 1
}

# Dummy units have both terminals tied to their own guard, which is vss.
proc dummy_unit {row c} {
    global unitDef resHalf
    set x [xcol $c]
    set y [yrow $row]
    place $unitDef dummy_${row}_$c $x $y
    rect m1 [expr {$x - 1.0}] [expr {$y + $resHalf - 1.2}] [expr {$x + 1.0}] [expr {$y + $resHalf + 0.03}]
    rect m1 [expr {$x - 1.0}] [expr {$y - $resHalf - 0.03}] [expr {$x + 1.0}] [expr {$y - $resHalf + 1.2}]
}

# Terminal nodes: top contacts are reached at x + 0.6, bottom ones at x - 0.6.
proc top_node {row c} { list [expr {[xcol $c] + 0.6}] [expr {[yrow $row] + $::yTerminal}] }
proc bottom_node {row c} { list [expr {[xcol $c] - 0.6}] [expr {[yrow $row] - $::yTerminal}] }

# Neighbouring units are joined in met2 at the contacts; longer links run on a met3 track
# just past the row, above for top contacts and below for bottom ones.
proc link {row c1 c2 end} {
    global resHalf
    set y0 [yrow $row]
    if {$end eq "top"} {
        lassign [top_node $row $c1] x1 y
        lassign [top_node $row $c2] x2 y
        set yTrack [expr {$y0 + $resHalf + 0.9}]
    } else {
        lassign [bottom_node $row $c1] x1 y
        lassign [bottom_node $row $c2] x2 y
        set yTrack [expr {$y0 - $resHalf - 0.9}]
    }
    link_units $x1 $x2 $y $yTrack [expr {abs($c2 - $c1) == 1}]
}

# Units in series in the order given, linked alternately at the top and the bottom.
proc chain {row cols} {
    for {set k 0} {$k < [llength $cols] - 1} {incr k} {
        link $row [lindex $cols $k] [lindex $cols [expr {$k + 1}]] [expr {$k % 2 == 0 ? "top" : "bottom"}]
    }
}

# LADDER ROW
# A leg takes 8 columns p n n p p n n p: p runs from column 7 to 0 and n from 6 to 2, so both
# ends of each side are at the bottom. An arm takes 4 columns n p p n.
proc ladder_leg {base} {
    for {set c $base} {$c < $base + 8} {incr c} { unit ladder $c }
    chain ladder [list [expr {$base + 7}] [expr {$base + 4}] [expr {$base + 3}] $base]
    chain ladder [list [expr {$base + 6}] [expr {$base + 5}] [expr {$base + 1}] [expr {$base + 2}]]
}

proc ladder_arm {base} {
    for {set c $base} {$c < $base + 4} {incr c} { unit ladder $c }
    chain ladder [list [expr {$base + 1}] [expr {$base + 2}]]
    chain ladder [list $base [expr {$base + 3}]]
}

# A ladder node drops in met2 to its strap; other ends wait for the device below them.
proc ladder_end {c net} {
    lassign [bottom_node ladder $c] x y
    via 1 $x $y
    if {[strap_side $net] ne {}} {
        set yt [ystrap $net]
        vrun m2 $x [expr {$yt - 0.2}] [expr {$y + 0.2}]
        via 2 $x $yt
        attach strapX $net $x
    }
}

ladder_leg 1
foreach {c net} {1 ttp 3 ttn 7 nn0 8 np0} { ladder_end $c $net }
for {set bit 0} {$bit < 6} {incr bit} {
    set base [slice_base $bit]
    ladder_leg $base
    ladder_arm [expr {$base + 8}]
    if {$bit < 5} {
        set arm [list dp$bit dn$bit]
    } else {
        set arm {vgp vgn}
    }
    foreach offset {0 2 6 7 8 9 10 11} net [list sp$bit sn$bit nn$bit np$bit nn$bit np$bit {*}$arm] {
        ladder_end [expr {$base + $offset}] $net
    }
}

# DUMMY LEGS
# Each dummy leg starts on the outn or outp track under the outer row, climbs an odd number of
# units there, jumps across to the inner row and climbs an odd number more, which leaves its
# switched end on top of the inner row, under its switch. Parts are p n n p interleaved. An
# outer part starts at or right of its inner part, so that the p and n jumps never cross.
set dummySplit {{5 7} {5 7} {5 5} {5 3} {5 3}}  ;# units a side in the inner and outer rows
set outerBase {7 21 35 45 55}

proc part_cols {base count side} {
    set cols {}
    for {set i 0} {$i < 2 * $count} {incr i} {
        set isP [expr {$i % 4 == 0 || $i % 4 == 3}]
        if {$isP == ($side eq "p")} { lappend cols [expr {$base + $i}] }
    }
    return $cols
}

# from an outer-row top contact to an inner-row bottom contact over a met1 track in the gap
proc jump {side x1 x2} {
    global yTerminal
    set yj [dict get $::yJump $side]
    set y1 [expr {[yrow outer] + $yTerminal}]
    set y2 [expr {[yrow inner] - $yTerminal}]
    via 1 $x1 $y1
    vrun m2 $x1 [expr {$y1 - 0.2}] [expr {$yj + 0.2}]
    via 1 $x1 $yj
    hrun m1 $yj [expr {min($x1, $x2) - 0.16}] [expr {max($x1, $x2) + 0.16}]
    via 1 $x2 $yj
    vrun m2 $x2 [expr {$yj - 0.2}] [expr {$y2 + 0.2}]
    via 1 $x2 $y2
}

foreach bit {0 1 2 3 4} split $dummySplit baseOuter $outerBase {
    lassign $split innerCount outerCount
    set baseInner [expr {[slice_base $bit] - 2}]
    foreach side {p n} {
        set inner [part_cols $baseInner $innerCount $side]
        set outer [lreverse [part_cols $baseOuter $outerCount $side]]
        foreach c $inner { unit inner $c }
        foreach c $outer { unit outer $c }
        chain inner $inner
        chain outer $outer
        via 1 {*}[top_node inner [lindex $inner end]]
        jump $side [lindex [top_node outer [lindex $outer end]] 0] [lindex [bottom_node inner [lindex $inner 0]] 0]
        lassign [bottom_node outer [lindex $outer 0]] x y
        set net [expr {$side eq "p" ? "outn" : "outp"}]
        set yt [dict get $yOut $net]
        via 1 $x $y
        vrun m2 $x [expr {$yt - 0.2}] [expr {$y + 0.2}]
        via 2 $x $yt
        attach outX $net $x
    }
}

foreach row {outer inner ladder} {
    for {set c 0} {$c < $columns} {incr c} {
        if {![dict exists $used "$row $c"]} { dummy_unit $row $c }
    }
}

# SWITCH ROW DEVICES
set tgN [make_def nfet_01v8_lvt switch_n w 6 l 0.15 nf 1 viagb 100]
set tgP [make_def pfet_01v8_lvt switch_p w 6 l 0.35 nf 1 topc 1 botc 0 viagt 100]
set seriesN [make_def nfet_01v8_lvt series_n w 7.5 l 0.15 nf 2 viagb 100]
set driverN [make_def nfet_01v8 driver_n w 1 l 0.15 nf 1 viagb 100]
set driverP [make_def pfet_01v8 driver_p w 2 l 0.15 nf 1 topc 1 botc 0 viagt 100]
set tgReach [expr {max([nfet_half 1], [pfet_half 1 0.64]) + 0.7}]
set seriesReach [expr {[nfet_half 2] + 0.7}]

# Transmission gate with terminal a on the met2 vertical at xa and its devices on side (-1 to
# the left, 1 to the right); the vertical runs on to aEnd, b lands on its bus line. Two gates
# on either side of one xa share that vertical and its straps.
proc transmission_gate {inst xa side aEnd bNet nGate pGate} {
    global tgN tgP tgReach
    set xc [expr {$xa + $side * $tgReach}]
    set xb [expr {$xc + $side * $tgReach}]
    lassign [nfet $tgN ${inst}_n $xc $side 6 1 $tgReach] nya nyb nyg
    lassign [pfet $tgP ${inst}_p $xc $side 6 1 0.64 $tgReach] pya pyb pyg
    vrun m2 $xa [expr {min($pya - 0.16, $aEnd)}] [expr {max($nya + 0.16, $aEnd)}]
    vrun m2 $xb [expr {$pyb - 0.16}] [expr {$nyb + 0.16}]
    via 2 $xb [yline $bNet]
    attach lineX $bNet $xb
    gate_drops $xc $pyg $nyg $pGate $nGate
}

# Always-on series nfet with its drain under the arm's end and the device to its left; the
# source climbs to the next ladder node's strap and the gate drops to the vdd rail.
proc series {inst xa aEnd bNet} {
    global seriesN seriesReach yVdd
    set xc [expr {$xa - $seriesReach}]
    set xb [expr {$xc - $seriesReach}]
    lassign [nfet $seriesN $inst $xc -1 7.5 2 $seriesReach] ya yb yg
    vrun m2 $xa [expr {$ya - 0.16}] $aEnd
    set yt [ystrap $bNet]
    vrun m2 $xb [expr {$yb - 0.16}] [expr {$yt + 0.2}]
    via 2 $xb $yt
    attach strapX $bNet $xb
    vrun m2 $xc [expr {$yVdd + 0.2}] $yg
    via 1 $xc [expr {$yVdd + 0.4}]
}

set yLadderEnd [expr {[yrow ladder] - $yTerminal + 0.2}]
set yInnerEnd [expr {[yrow inner] + $yTerminal - 0.2}]
proc ladder_x {c} { expr {[xcol $c] - 0.6} }

# TERMINATION
transmission_gate term_p [ladder_x 1] 1 $yLadderEnd idle vdd_gate vss_gate
transmission_gate term_n [ladder_x 3] 1 $yLadderEnd idle vdd_gate vss_gate

# fixed gate lines, tied to the rails beside the switches
set xTie [expr {[xcol 1] + 15.0}]
attach lineX vss_gate $xTie
via 2 $xTie [yline vss_gate]
vrun m2 $xTie [expr {[yline vss_gate] - 0.2}] [expr {$yVss - 0.2}]
via 1 $xTie [expr {$yVss - 0.4}]
set xTie [expr {$xTie + 2.0}]
attach lineX vdd_gate $xTie
via 2 $xTie [yline vdd_gate]
vrun m2 $xTie [expr {$yVdd + 0.2}] [expr {[yline vdd_gate] + 0.2}]
via 1 $xTie [expr {$yVdd + 0.4}]

# BIT SLICES
# Under each slice, from the left: on and off switches of sp and of sn, the two bit drivers
# with the code line rising between them, the dummy-leg switches over the inner row's ends,
# and the series nfets under the arm.
for {set bit 0} {$bit < 6} {incr bit} {
    set base [slice_base $bit]
    foreach side {p n} offset {0 2} on {outn outp} {
        set xa [ladder_x [expr {$base + $offset}]]
        transmission_gate on_s$side$bit $xa -1 $yLadderEnd $on q${bit}_t_high q${bit}_b_low
        transmission_gate off_s$side$bit $xa 1 $yLadderEnd idle q${bit}_b_high q${bit}_t_low
    }
    set xDriver [expr {[xcol $base] + 15.0}]
    inverter driver${bit}a $xDriver q$bit [list q${bit}_b_low q${bit}_b_high]
    inverter driver${bit}b [expr {$xDriver + 4.4}] q${bit}_b_low [list q${bit}_t_low q${bit}_t_high]
    if {$bit < 5} {
        transmission_gate dummy_p$bit [expr {[xcol [expr {$base + 6}]] + 0.6}] -1 $yInnerEnd idle q${bit}_b_high q${bit}_t_low
        transmission_gate dummy_n$bit [expr {[xcol [expr {$base + 7}]] + 0.6}] 1 $yInnerEnd idle q${bit}_b_high q${bit}_t_low
        series series_p$bit [ladder_x [expr {$base + 10}]] $yLadderEnd np[expr {$bit + 1}]
        series series_n$bit [ladder_x [expr {$base + 11}]] $yLadderEnd nn[expr {$bit + 1}]
    }
}

# CODE INPUTS
# The codes enter at the bottom edge over dummy columns 1 to 6 of both dummy-leg rows and run
# to their slices on tracks under the pfet row.
for {set bit 0} {$bit < 6} {incr bit} {
    set xPin [xcol [expr {6 - $bit}]]
    set xDriver [expr {[xcol [slice_base $bit]] + 17.2}]
    set yt [expr {$yCode0 + $bit * $codePitch}]
    vrun m2 $xPin 0 [expr {$yt + 0.2}]
    via 2 $xPin $yt
    hrun m3 $yt [expr {$xPin - 0.2}] [expr {$xDriver + 0.2}] 0.4
    via 2 $xDriver $yt
    vrun m2 $xDriver [expr {$yt - 0.2}] [expr {[yline q$bit] + 0.2}]
    via 2 $xDriver [yline q$bit]
    attach lineX q$bit $xDriver
    pin q$bit m2 $xPin 0.3
}

# EDGES
# Left: vss spine and the outn riser. Right: the vgp, vgn and outp risers. The resonator picks
# these four up at the top edge at exactly these x, and the codes at columns 1 to 6.
set xSpine -188.0
set xRiser [dict create outn -186.0 vgp 186.0 vgn 187.2 outp 188.4]
set xRight 189.0

foreach net {outn outp} {
    set x [dict get $xRiser $net]
    set yt [dict get $yOut $net]
    attach outX $net $x
    vrun m2 $x [expr {$yt - 0.2}] $yTop
    via 2 $x $yt
    via 2 $x [yline $net]
    attach lineX $net $x
    pin $net m2 $x [expr {$yTop - 0.3}]
}
foreach net {vgp vgn} {
    set x [dict get $xRiser $net]
    set yt [ystrap $net]
    attach strapX $net $x
    vrun m2 $x [expr {$yt - 0.2}] $yTop
    via 2 $x $yt
    pin $net m2 $x [expr {$yTop - 0.3}]
}

# guard rings of each row to the spine
vrun m1 $xSpine [expr {[yrow outer] - $resHalf - 0.03}] [expr {[yrow ladder] - $resHalf + 1.2}] 1.0
foreach row {outer inner ladder} {
    rect m1 [expr {[xcol 0] + 1.0}] [expr {[yrow $row] - $resHalf - 0.03}] $xSpine [expr {[yrow $row] - $resHalf + 1.2}]
}

# TRACKS AND LINES
dict for {net xs} $strapX {
    hrun m3 [ystrap $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] 0.4
}
dict for {net xs} $outX {
    hrun m3 [dict get $yOut $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] 0.4
}
dict for {net xs} $lineX {
    hrun m3 [yline $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.4
}

# SUPPLY RAILS AND WELL
set xFirst [expr {[xcol 1] - 3.0}]
set xLast [expr {[xcol [expr {[slice_base 5] + 2}]] + 3.0}]
rect nwell $xFirst [expr {$yVdd - 7.8}] $xLast [expr {$yVdd + 0.265}]
rect m1 $xSpine [expr {$yVss - 0.8}] $xRight [expr {$yVss + 0.115}]
rect m1 [expr {$xSpine + 0.8}] [expr {$yVdd - 0.115}] $xRight [expr {$yVdd + 0.8}]
pin vss m1 [expr {$xSpine + 0.5}] [expr {$yVss - 0.35}]
pin vdd m1 [expr {$xRight - 0.5}] [expr {$yVdd + 0.35}]

paint_vias

# PORTS
write_ports {vdd vss vgp vgn outp outn q5 q4 q3 q2 q1 q0}

select top cell
puts "CELL BBOX [box values]"
puts "RAILS vss [format %.3f [expr {$yVss - 0.35}]] vdd [format %.3f [expr {$yVdd + 0.35}]]"
writeall force $cell {*}[cellname list children $cell]
gds write $cell.gds
quit -noprompt
