drc off
set cell gorq_qbank
foreach old [glob -nocomplain $cell.mag ${cell}_*.mag] { file delete $old }
load $cell

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# The other side's name of a net: np3 and nn3, dmp1 and dmn1, vgp and vgn, outn and outp.
# Shared nets (idle) keep their name.
proc flip {net} {
    if {[regexp {^(n|s|d|dm|tt|vg)([pn])(\d*)$} $net -> stem side index]} {
        return $stem[expr {$side eq "p" ? "n" : "p"}]$index
    }
    return [string map {outn outp outp outn} $net]
}

# VERTICAL PLAN
# pfet row under the vdd rail, gate lines, vss rail, nfet row, bus band, resistor array.
set yVdd 8.0
set yLine0 9.6
set linePitch 0.8
set lineNets {}
for {set bit 0} {$bit < 6} {incr bit} { lappend lineNets q$bit }
lappend lineNets vss_gate
for {set bit 0} {$bit < 6} {incr bit} { lappend lineNets q${bit}_b_low q${bit}_t_low }
for {set bit 0} {$bit < 6} {incr bit} { lappend lineNets q${bit}_b_high q${bit}_t_high }
lappend lineNets vdd_gate
proc yline {net} { global yLine0 linePitch lineNets; expr {$yLine0 + [lsearch -exact $lineNets $net] * $linePitch} }
set yVss [expr {[yline vdd_gate] + 1.6}]
set yBus0 [expr {$yVss + 11.0}]
set busPitch 0.8

# Bus band: each side's nets, the p side packed from the bottom, then idle, then the n side.
set sideNets {outn vgp ttp}
for {set bit 0} {$bit < 6} {incr bit} { lappend sideNets np$bit sp$bit }
for {set bit 0} {$bit < 5} {incr bit} { lappend sideNets dp$bit dmp$bit }
set busNets [concat $sideNets idle [lmap net $sideNets { flip $net }]]
proc ybus {net} { global yBus0 busPitch busNets; expr {$yBus0 + [lsearch -exact $busNets $net] * $busPitch} }
set yArray [expr {[ybus [lindex $busNets end]] + 2.0}]

set busX [dict create]
set lineX [dict create]

# RESISTOR ARRAY
# Each row holds pairs of equal legs, the p and n legs of a pair interleaved p n n p, so that
# they share a centroid. Column 0 and the last column are dummies, and so are the first and
# last rows. Blocks: {p net at the start, p net at the end, units per leg}.
set unitPitch 4.5
set resLength 16.3                          ;# the generator's l is the extracted length
set resHalf [expr {($resLength - 0.16) / 2.0 + 2.725}]
set yTerminal [expr {$resHalf - 1.645}]
set columns 38
proc xcol {c} { global unitPitch columns; expr {($c - ($columns - 1) / 2.0) * $unitPitch} }

set rows {
    {{outn dmp0 12} {np0 sp0 4} {np5 vgp 2}}
    {{outn dmp1 12} {np1 sp1 4} {np0 dp0 2}}
    {{outn dmp2 10} {np2 sp2 4} {np0 ttp 4}}
    {{outn dmp3 8} {np3 sp3 4} {np4 sp4 4} {np1 dp1 2}}
    {{outn dmp4 8} {np5 sp5 4} {np2 dp2 2} {np3 dp3 2} {np4 dp4 2}}
}

set rowTracks 20
set rowPitch [expr {2 * $resHalf + 4.9 + $rowTracks * $busPitch}]
proc yrow {row} { global yArray rowPitch resHalf rows; expr {$yArray + $resHalf + 1.2 + ([llength $rows] + 1 - $row) * $rowPitch} }

set unitDef [make_def res_high_po_2p85 res_unit w 2.85 l $resLength viagt 100 viagb 100]

# Dummy units have both terminals tied to their own guard, which is vss.
proc dummy_unit {c row} {
    global unitDef resHalf
    set x [xcol $c]
    set y [yrow $row]
    place $unitDef dummy_${c}_$row $x $y
    rect m1 [expr {$x - 1.0}] [expr {$y + $resHalf - 1.2}] [expr {$x + 1.0}] [expr {$y + $resHalf + 0.03}]
    rect m1 [expr {$x - 1.0}] [expr {$y - $resHalf - 0.03}] [expr {$x + 1.0}] [expr {$y - $resHalf + 1.2}]
}

# Terminal nodes: top contacts are reached at x + 0.6, bottom ones at x - 0.6.
proc top_node {c row} { list [expr {[xcol $c] + 0.6}] [expr {[yrow $row] + $::yTerminal}] }
proc bottom_node {c row} { list [expr {[xcol $c] - 0.6}] [expr {[yrow $row] - $::yTerminal}] }

# Neighbouring units are joined in met2 at the contacts; longer links run on a met3 track
# just past the row, above for top contacts and below for bottom ones.
proc link {row c1 c2 end} {
    global resHalf
    set y0 [yrow $row]
    if {$end eq "top"} {
        lassign [top_node $c1 $row] x1 y
        lassign [top_node $c2 $row] x2 y
        set yTrack [expr {$y0 + $resHalf + 0.9}]
    } else {
        lassign [bottom_node $c1 $row] x1 y
        lassign [bottom_node $c2 $row] x2 y
        set yTrack [expr {$y0 - $resHalf - 0.9}]
    }
    link_units $x1 $x2 $y $yTrack [expr {abs($c2 - $c1) == 1}]
}

# A leg's end: met2 from its bottom contact down to the net's track in the row's channel.
set channelNets [dict create]
proc channel_track {row net} {
    global channelNets
    set nets [expr {[dict exists $channelNets $row] ? [dict get $channelNets $row] : {}}]
    if {$net ni $nets} { lappend nets $net; dict set channelNets $row $nets }
    return [lsearch -exact $nets $net]
}
proc ychannel {row index} { global resHalf busPitch; expr {[yrow $row] - $resHalf - 2.2 - $index * $busPitch} }
set channelX [dict create]

proc leg_end {row c net} {
    global channelX
    lassign [bottom_node $c $row] x y
    set yt [ychannel $row [channel_track $row $net]]
    via 1 $x $y
    vrun m2 $x [expr {$yt - 0.2}] [expr {$y + 0.2}] 0.3
    via 2 $x $yt
    dict lappend channelX "$row $net" $x
}

# One pair of legs over 2 units columns from column first; p units at 4i and 4i+3.
proc leg_pair {row first units start end} {
    set pCols {}
    set nCols {}
    for {set i 0} {$i < 2 * $units} {incr i} {
        set c [expr {$first + $i}]
        place $::unitDef unit_${c}_$row [xcol $c] [yrow $row]
        if {$i % 4 == 0 || $i % 4 == 3} { lappend pCols $c } else { lappend nCols $c }
    }
    foreach cols [list $pCols $nCols] {
        for {set k 0} {$k < $units - 1} {incr k} {
            link $row [lindex $cols $k] [lindex $cols [expr {$k + 1}]] [expr {$k % 2 == 0 ? "top" : "bottom"}]
        }
    }
    leg_end $row [lindex $pCols 0] $start
    leg_end $row [lindex $pCols end] $end
    leg_end $row [lindex $nCols 0] [flip $start]
    leg_end $row [lindex $nCols end] [flip $end]
}

set row 1
foreach blocks $rows {
    set c 1
    foreach block $blocks {
        lassign $block start end units
        leg_pair $row $c $units $start $end
        incr c [expr {2 * $units}]
    }
    for {} {$c <= $columns - 2} {incr c} { dummy_unit $c $row }
    dummy_unit 0 $row
    dummy_unit [expr {$columns - 1}] $row
    incr row
}
foreach row [list 0 [expr {[llength $rows] + 1}]] {
    for {set c 0} {$c < $columns} {incr c} { dummy_unit $c $row }
}

# SWITCHES
# Transmission gates in columns, nfet above the vss rail and pfet under the vdd rail,
# terminal a on the inner vertical and b on the outer one. nfet gates take the upper copy of
# a gate line and pfet gates the lower one, so the two gate verticals of a column never meet.
set tgN [make_def nfet_01v8_lvt switch_n w 6 l 0.15 nf 1 viagb 100]
set tgP [make_def pfet_01v8_lvt switch_p w 6 l 0.35 nf 1 topc 1 botc 0 viagt 100]
set seriesN [make_def nfet_01v8_lvt series_n w 7.5 l 0.15 nf 2 viagb 100]

proc column {inst xc dir aNet bNet nGate pGate {kind tg}} {
    global tgN tgP seriesN yVdd
    if {$kind eq "series"} {
        set half [nfet_half 2]
        set reach [expr {$half + 0.7}]
        lassign [nfet $seriesN ${inst}_n $xc $dir 7.5 2 $reach] nya nyb nyg
        set low [expr {$nya - 0.16}]
        set lowB [expr {$nyb - 0.16}]
    } else {
        set half [expr {max([nfet_half 1], [pfet_half 1 0.64])}]
        set reach [expr {$half + 0.7}]
        lassign [nfet $tgN ${inst}_n $xc $dir 6 1 $reach] nya nyb nyg
        lassign [pfet $tgP ${inst}_p $xc $dir 6 1 0.64 $reach] pya pyb pyg
        set low [expr {$pya - 0.16}]
        set lowB [expr {$pyb - 0.16}]
        vrun m2 $xc $pyg [expr {[yline $pGate] + 0.2}]
        via 2 $xc [yline $pGate]
        attach lineX $pGate $xc
    }
    set xa [expr {$xc - $dir * $reach}]
    set xb [expr {$xc + $dir * $reach}]
    vrun m2 $xa $low [expr {[ybus $aNet] + 0.2}]
    vrun m2 $xb $lowB [expr {[ybus $bNet] + 0.2}]
    via 1 $xa [ybus $aNet]
    via 1 $xb [ybus $bNet]
    attach busX $aNet $xa
    attach busX $bNet $xb
    vrun m2 $xc [expr {[yline $nGate] - 0.2}] $nyg
    via 2 $xc [yline $nGate]
    attach lineX $nGate $xc
    return [expr {$half + 0.7}]
}

# Per side, from the axis outward: {instance a b nfet-gate pfet-gate kind}
set switches {}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend switches [list on$bit outn sp$bit q${bit}_t_high q${bit}_b_low tg]
    lappend switches [list off$bit idle sp$bit q${bit}_b_high q${bit}_t_low tg]
}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend switches [list dummy$bit idle dmp$bit q${bit}_b_high q${bit}_t_low tg]
    lappend switches [list series$bit dp$bit np[expr {$bit + 1}] vdd_gate - series]
}
lappend switches [list term idle ttp vdd_gate vss_gate tg]

set driverPitch 4.4
set inner [expr {6.0 * $driverPitch + 1.5}]
set switchEdge 0
foreach dir {-1 1} {
    set side [expr {$dir < 0 ? "p" : "n"}]
    set cursor $inner
    foreach entry $switches {
        lassign $entry inst aNet bNet nGate pGate kind
        if {$dir > 0} {
            set aNet [flip $aNet]
            set bNet [flip $bNet]
        }
        set half [expr {$kind eq "series" ? [nfet_half 2] : max([nfet_half 1], [pfet_half 1 0.64])}]
        set local [expr {$cursor + $half + 0.85}]
        column ${inst}_$side [expr {$dir * $local}] $dir $aNet $bNet $nGate $pGate $kind
        set cursor [expr {$local + $half + 0.85 + 0.6}]
    }
    set switchEdge [expr {max($switchEdge, $cursor)}]
}

# one n-well under each side's pfet row
foreach dir {-1 1} {
    rect nwell [expr {$dir * ($inner - 0.5)}] 0.2 [expr {$dir * ($switchEdge + 0.5)}] [expr {$yVdd + 0.265}]
}

# BIT DRIVERS
# Two inverters per bit at the centre; q_k comes up from the bottom edge between them, and
# each output lands on both copies of its line.
set driverN [make_def nfet_01v8 driver_n w 1 l 0.15 nf 1 viagb 100]
set driverP [make_def pfet_01v8 driver_p w 2 l 0.15 nf 1 topc 1 botc 0 viagt 100]


for {set bit 5} {$bit >= 0} {incr bit -1} {
    set x [expr {(2 * (5 - $bit) - 5.5) * $driverPitch}]
    inverter driver${bit}a $x q$bit [list q${bit}_b_low q${bit}_b_high]
    inverter driver${bit}b [expr {$x + $driverPitch}] q${bit}_b_low [list q${bit}_t_low q${bit}_t_high]
    set xq [expr {$x + $driverPitch / 2.0}]
    vrun m2 $xq 0 [expr {[yline q$bit] + 0.2}]
    via 2 $xq [yline q$bit]
    attach lineX q$bit $xq
    pin q$bit m2 $xq 0.3
}
rect nwell [expr {-$inner + 0.5}] 0.2 [expr {$inner - 0.5}] [expr {$yVdd + 0.265}]

# Gate lines for a fixed vdd or vss, tied to the rails at both ends of the band.
set xRail [expr {$switchEdge + 1.5}]
foreach dir {-1 1} {
    set x [expr {$dir * $xRail}]
    attach lineX vdd_gate $x
    attach lineX vss_gate $x
    via 2 $x [yline vdd_gate]
    vrun m2 $x [yline vdd_gate] $yVdd 0.3
    via 1 $x [expr {$yVdd + 0.4}]
    set xs [expr {$x + $dir * 0.8}]
    attach lineX vss_gate $xs
    via 2 $xs [yline vss_gate]
    vrun m2 $xs [yline vss_gate] [expr {$yVss - 0.4}] 0.3
    via 1 $xs [expr {$yVss - 0.4}]
}

# RISERS
# Each side's nets leave the row channels at its own edge and drop in met2 to the bus band.
# They sit outside the switch columns, so no riser meets a switch vertical in the bus band.
set xRiser0 [expr {$switchEdge + 4.5}]
proc net_side {net} { expr {$net in $::sideNets ? -1 : 1} }
proc xriser {net} {
    global xRiser0 busPitch sideNets
    set side [net_side $net]
    set base [expr {$side < 0 ? $net : [flip $net]}]
    expr {$side * ($xRiser0 + [lsearch -exact $sideNets $base] * $busPitch)}
}
set riserTop [dict create]
dict for {key xs} $channelX {
    lassign $key row net
    set yt [ychannel $row [channel_track $row $net]]
    set xr [xriser $net]
    lappend xs $xr
    hrun m3 $yt [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] 0.4
    via 2 $xr $yt
    if {![dict exists $riserTop $net] || $yt > [dict get $riserTop $net]} { dict set riserTop $net $yt }
}
set yEdge [expr {[yrow 0] + $resHalf + 2.0}]
set topPorts {vgp outn vgn outp}
dict for {net yt} $riserTop {
    set xr [xriser $net]
    set high [expr {$net in $topPorts ? $yEdge : $yt + 0.2}]
    vrun m2 $xr [expr {[ybus $net] - 0.2}] $high 0.3
    via 1 $xr [ybus $net]
    attach busX $net $xr
    if {$net in $topPorts} { pin $net m2 $xr [expr {$yEdge - 0.3}] }
}

# Guard rings of each row to a vss spine of met1 outside the array on either side.
set xSpine [expr {$xRiser0 + [llength $sideNets] * $busPitch + 1.5}]
foreach dir {-1 1} {
    set x [expr {$dir * $xSpine}]
    vrun m1 $x $yVss [expr {[yrow 0] + $resHalf}] 1.0
    for {set row 0} {$row <= [llength $rows] + 1} {incr row} {
        set xEdge [expr {$dir * ([xcol [expr {$columns - 1}]] - 1.0)}]
        rect m1 $xEdge [expr {[yrow $row] - $resHalf - 0.03}] $x [expr {[yrow $row] - $resHalf + 1.2}]
    }
}

# BUSES AND LINES
dict for {net xs} $busX {
    hrun m1 [ybus $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.4
}
dict for {net xs} $lineX {
    hrun m3 [yline $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.4
}

# SUPPLY RAILS
set xHalf [expr {$xSpine + 1.0}]
rect m1 [expr {-$xHalf}] [expr {$yVss - 0.8}] $xHalf [expr {$yVss + 0.115}]
rect m1 [expr {-$xHalf}] [expr {$yVdd - 0.115}] $xHalf [expr {$yVdd + 0.8}]
pin vss m1 [expr {-$xHalf + 0.5}] [expr {$yVss - 0.35}]
pin vdd m1 [expr {-$xHalf + 0.5}] [expr {$yVdd + 0.35}]

paint_vias

# PORTS
write_ports {vdd vss vgp vgn outp outn q5 q4 q3 q2 q1 q0}

select top cell
puts "CELL BBOX [box values]"
writeall force $cell {*}[cellname list children $cell]
gds write $cell.gds
quit -noprompt
