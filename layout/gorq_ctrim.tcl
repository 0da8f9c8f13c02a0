drc off
set cell gorq_ctrim
foreach old [glob -nocomplain $cell.mag ${cell}_*.mag] { file delete $old }
load $cell

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ARRAY GEOMETRY
# Columns -8..8 and rows 0..14; the outer ring and column 0 are dummies. Each active column has
# its routing channel on the side away from the axis, and the generator's bottom-plate via
# strip faces the other way.

set capSide 12.72
set capHalf [expr {$capSide / 2.0}]
set gapX 8.2
set gapY 2.0
set pitchX [expr {$capSide + $gapX}]
set pitchY [expr {$capSide + $gapY}]
set mimShift 0.73                           ;# capm centre to generator origin
set smallPitch 17.0                         ;# ring column to small-MIM column

proc xcol {j} {
    global pitchX smallPitch
    if {abs($j) <= 8} { return [expr {$j * $pitchX}] }
    return [expr {($j > 0 ? 1 : -1) * (8 * $pitchX + $smallPitch)}]
}

# VERTICAL PLAN
set yVdd 8.0
set yLine0 [expr {$yVdd + 1.6}]
set linePitch 0.8
set yVss [expr {$yLine0 + 20 * $linePitch + 1.6}]
set resLength 16.3                          ;# Magic extracts the drawn body plus 0.16 um
set resHalf [expr {($resLength - 0.16) / 2.0 + 2.725}]
set yRes [expr {$yVss + 3.5 + $resHalf}]
set yBus0 [expr {$yVss + 26.5}]
set busPitch 0.8

# Each side's buses are ordered so that neighbours are the two plates of one capacitor, and
# the sides are kept two pitches apart.
set busNets {}
for {set k 0} {$k < 7} {incr k} { lappend busNets c1p$k }
lappend busNets outp vgp xp
for {set k 6} {$k >= 0} {incr k -1} { lappend busNets c2p$k }
set busIndex [dict create]
set i 0
foreach net $busNets { dict set busIndex $net $i; incr i }
incr i 2
foreach net [lreverse $busNets] { dict set busIndex [string map {p n} $net] $i; incr i }
proc ybus {net} { global yBus0 busPitch busIndex; expr {$yBus0 + [dict get $busIndex $net] * $busPitch} }

set yArray [expr {[ybus c1n0] + 3.0}]
proc yrow {row} { global yArray capHalf pitchY; expr {$yArray + $capHalf + $row * $pitchY} }

set topNets {vgp outp outn vgn}
set yTop0 [expr {[yrow 14] + $capHalf + 2.0}]
proc ytop {net} { global yTop0; expr {$yTop0 + [dict get {vgp 0 outp 1.2 outn 3.6 vgn 4.8} $net]} }
set yEdge [expr {[ytop vgn] + 2.0}]

# band lines: tk_b at the bottom, tk in the middle, tk_t at the top
proc yline {net} {
    global yLine0 linePitch
    regexp {^t([0-6])(_b|_t|)$} $net -> bit kind
    set base [dict get {_b 0 "" 7 _t 14} $kind]
    expr {$yLine0 + ($base + $bit) * $linePitch}
}

# Outer boundary: the small-MIM channel on either side.
set xHalf [expr {[xcol 9] + 4.475 + 1.54 + 6 * 0.65 + 1.2}]
set xAxis $xHalf

set busX [dict create]
set lineX [dict create]
set topX [dict create]

# UNIT CELLS
# Codes: F1/F2 fixed C1/C2, T1.k/T2.k trim bit k, then the side. Left columns mirror the
# right ones with p and n exchanged.

set columns {
    1 {T2.5p T2.5n T2.6n T2.5p T2.5n T2.3p T2.6n T2.3n T2.5n T2.5p T2.6n T2.5n T2.5p}
    2 {F2p F2n F2p F1n F2p T1.4p F2n T1.4n F2p F1n F2p F2n F2p}
    3 {T2.6p T2.6n T2.6p T2.6n T2.6p T2.6n T2.6p T2.6n T2.6p T2.6n T2.6p T2.6n T2.6p}
    4 {F1p F1n F1p F1n F1p F1n F1p F1n F1p F1n F1p F1n F1p}
    5 {F2p F2n T2.4p F2n F2p T2.4n T2.2p T2.4n F2p F2n T2.4p F2n F2p}
    6 {F2n F2p F2n F2p F2n F2p F2n F2p F2n F2p F2n F2p F2n}
    7 {T1.6p T1.6n T1.5p T1.6n T1.6p T1.5n T1.3p T1.5n T1.6p T1.6n T1.5p T1.6n T1.6p}
}

proc flip {code} { string map {p n n p} $code }

# top plate (capm, met4) first, bottom plate (met3) second
proc plate_nets {code} {
    set side [string index $code end]
    set group [string range $code 0 end-1]
    switch -glob $group {
        F1 { return [list vg$side out$side] }
        F2 { return [list x$side vg$side] }
        T1.* { return [list c1$side[string index $group end] out$side] }
        T2.* { return [list x$side c2$side[string index $group end]] }
    }
}

# The p tracks of a channel are packed from its inner end and the n tracks from its outer end.
# x sits at the far end of its group, and out, the stiffest node, faces the other side.
set trackOrder {xp c2p2 c2p3 c2p4 c2p5 c2p6 vgp c1p3 c1p4 c1p5 c1p6 outp}
set trackOrder [concat $trackOrder [lreverse [string map {p n} $trackOrder]]]
proc by_order {a b} { global trackOrder; expr {[lsearch $trackOrder $a] - [lsearch $trackOrder $b]} }

# Magic's extraction does not let capm shield met4 from met3, so a full met4 cover adds about
# 4% of false top-to-bottom capacitance. A 20% contact stripe keeps that near 1%.
set contactCover 20
set unit [make_def cap_mim_m3_1 mim_unit w $capSide l $capSide ccov $contactCover]

proc place_unit {j row} {
    global unit mimShift
    set x [xcol $j]
    if {$j > 0} {
        place $unit cap_${j}_$row [expr {$x - $mimShift}] [yrow $row] h
    } else {
        place $unit cap_m[expr {-$j}]_$row [expr {$x + $mimShift}] [yrow $row]
    }
}

# Plate stubs into the channel: met3 from the bottom plate, met4 from the top plate, which
# lands on met3 and met2 a little lower to keep via2 and via3 apart.
proc stubs {centre edge dir yTop yBot xTop xBot} {
    hrun m3 $yBot [expr {$edge - 0.5 * $dir}] [expr {$xBot + 0.19 * $dir}] 0.5
    via 2 $xBot $yBot
    hrun m4 $yTop $centre [expr {$xTop + 0.2 * $dir}] 0.5
    via 3 $xTop $yTop
    vrun m3 $xTop [expr {$yTop - 0.7}] [expr {$yTop + 0.2}] 0.4
    via 2 $xTop [expr {$yTop - 0.5}]
}

set tracks {}
foreach {j codes} $columns {
    set nets {}
    foreach code $codes { lappend nets {*}[plate_nets $code] }
    set nets [lsort -unique $nets]
    set nets [lsort -command by_order $nets]
    set count [llength $nets]
    set lo [expr {$capHalf + 1.54}]
    set hi [expr {$pitchX - $capHalf - 2.3}]
    set step [expr {min(0.75, ($hi - $lo) / ($count - 1))}]
    set width [expr {$step - 0.3}]
    set pCount [llength [lsearch -all -glob $nets *p*]]
    foreach dir {1 -1} {
        set jj [expr {$j * $dir}]
        set xc [xcol $jj]
        set offset [dict create]
        set top [dict create]
        set i 0
        foreach net $nets {
            set name [expr {$dir > 0 ? $net : [flip $net]}]
            set local [expr {$i < $pCount ? $lo + $i * $step : $hi - ($count - 1 - $i) * $step}]
            dict set offset $name [expr {$xc + $dir * $local}]
            dict set top $name 0
            incr i
        }
        set row 1
        foreach code $codes {
            if {$dir < 0} { set code [flip $code] }
            lassign [plate_nets $code] topNet bottomNet
            place_unit $jj $row
            set y [yrow $row]
            stubs $xc [expr {$xc + $dir * $capHalf}] $dir [expr {$y + 3.0}] [expr {$y - 3.0}] \
                [dict get $offset $topNet] [dict get $offset $bottomNet]
            dict set top $topNet [expr {max([dict get $top $topNet], $y + 3.2)}]
            dict set top $bottomNet [expr {max([dict get $top $bottomNet], $y - 2.8)}]
            incr row
        }
        dict for {net x} $offset { lappend tracks [list $net $x [dict get $top $net] $width] }
    }
}

# DUMMY RING AND CENTRE COLUMN
# Both plates of every dummy go to vss: abutting fills join the plates in met3 and the top
# plates in met4, with via3 rows in the gaps.
for {set row 0} {$row <= 14} {incr row} {
    foreach j {-8 0 8} { place_unit $j $row }
}
for {set j -7} {$j <= 7} {incr j} {
    if {$j != 0} { place_unit $j 0; place_unit $j 14 }
}

foreach j {-8 0 8} {
    set x [xcol $j]
    for {set row 0} {$row < 14} {incr row} {
        set y1 [yrow $row]
        set y2 [yrow [expr {$row + 1}]]
        rect m3 [expr {$x - $capHalf - 0.14}] [expr {$y1 + $capHalf}] [expr {$x + $capHalf + 0.14}] [expr {$y2 - $capHalf}]
        rect m4 [expr {$x - 5.0}] [expr {$y1 + 5.0}] [expr {$x + 5.0}] [expr {$y2 - 5.0}]
        for {set k -2} {$k <= 2} {incr k} { via 3 [expr {$x + 2.0 * $k}] [expr {($y1 + $y2) / 2.0}] }
    }
}
foreach row {0 14} {
    set y [yrow $row]
    for {set j -8} {$j < 8} {incr j} {
        set x1 [xcol $j]
        set x2 [xcol [expr {$j + 1}]]
        rect m3 [expr {$x1 + $capHalf}] [expr {$y - $capHalf - 0.14}] [expr {$x2 - $capHalf}] [expr {$y + $capHalf + 0.14}]
        rect m4 $x1 [expr {$y - 5.0}] $x2 [expr {$y + 5.0}]
        for {set k -2} {$k <= 2} {incr k} { via 3 [expr {($x1 + $x2) / 2.0}] [expr {$y + 2.0 * $k}] }
    }
}

# ring to the vss rail, one tie per side
set ringTies {}
foreach j {-8 8} {
    set x [xcol $j]
    set y [expr {[yrow 0] - $capHalf}]
    rect m3 [expr {$x - 4.0}] [expr {$y - 2.0}] [expr {$x + 4.0}] [expr {$y + 0.1}]
    via 2 $x [expr {$y - 1.5}]
    vrun m2 $x [expr {$yVss - 0.6}] [expr {$y - 1.5}] 0.4
    via 1 $x [expr {$yVss - 0.4}]
    lappend ringTies $x
}

# SMALL TRIM CAPACITORS
# Bits 0 to 2 of C1 and 0 to 1 of C2 sit outside the ring, one column per side, with their
# own channel on the outer side.
set smallCaps {{1 0 4.4} {1 1 6.28} {1 2 8.95} {2 0 6.28} {2 1 8.95}}
set smallDefs [dict create]
foreach size {4.4 6.28 8.95} {
    dict set smallDefs $size [make_def cap_mim_m3_1 mim_[string map {. p} $size] w $size l $size ccov $contactCover]
}
set smallNets {outp c1p2 c1p1 c1p0 c2p0 c2p1 xp}
foreach dir {-1 1} {
    set side [expr {$dir < 0 ? "p" : "n"}]
    set xc [xcol [expr {9 * $dir}]]
    set offset [dict create]
    set top [dict create]
    set i 0
    foreach net $smallNets {
        set name [expr {$dir < 0 ? $net : [flip $net]}]
        dict set offset $name [expr {$xc + $dir * (4.475 + 1.54 + $i * 0.65)}]
        dict set top $name 0
        incr i
    }
    set row 1
    foreach entry $smallCaps {
        lassign $entry plate bit size
        if {$plate == 1} {
            set topNet c1$side$bit
            set bottomNet out$side
        } else {
            set topNet x$side
            set bottomNet c2$side$bit
        }
        set y [yrow $row]
        set reach [expr {min(3.0, $size / 2.0 - 1.0)}]
        if {$dir < 0} {
            place [dict get $smallDefs $size] small_${side}_$row [expr {$xc + $mimShift}] $y
        } else {
            place [dict get $smallDefs $size] small_${side}_$row [expr {$xc - $mimShift}] $y h
        }
        stubs $xc [expr {$xc + $dir * $size / 2.0}] $dir [expr {$y + $reach}] [expr {$y - $reach}] \
            [dict get $offset $topNet] [dict get $offset $bottomNet]
        dict set top $topNet [expr {max([dict get $top $topNet], $y + $reach + 0.2)}]
        dict set top $bottomNet [expr {max([dict get $top $bottomNet], $y - $reach + 0.2)}]
        incr row
    }
    dict for {net x} $offset { lappend tracks [list $net $x [dict get $top $net] 0.35] }
}

# CHANNEL TRACKS
# met2 from the bottom bus band to the highest stub; vg and out go on to the top band.
foreach track $tracks {
    lassign $track net x yHigh width
    set yLow [expr {[ybus $net] - 0.2}]
    if {$net in $topNets} { set yHigh [expr {[ytop $net] + 0.2}]; via 2 $x [ytop $net]; attach topX $net $x }
    vrun m2 $x $yLow $yHigh $width
    via 1 $x [ybus $net]
    attach busX $net $x
}

# Risers from below must keep clear of the channel tracks in the bus band.
set keepOut {}
for {set j 1} {$j <= 7} {incr j} {
    set a [expr {[xcol $j] + $capHalf + 1.0}]
    set b [expr {[xcol $j] + $pitchX - $capHalf - 1.6}]
    lappend keepOut [list $a $b] [list [expr {-$b}] [expr {-$a}]]
}
foreach x $ringTies { lappend keepOut [list [expr {$x - 1.0}] [expr {$x + 1.0}]] }

proc clear_of_tracks {args} {
    global keepOut
    foreach x $args {
        foreach window $keepOut {
            lassign $window a b
            if {$x > $a - 0.5 && $x < $b + 0.5} { return 0 }
        }
    }
    return 1
}

# TRANSMISSION GATES
# {plate bit nfet W nf, pfet W nf} from the schematic
set gates {
    {1 0 2 1 0.42 1} {1 1 4 1 0.5 1} {1 2 8 1 1 1} {1 3 15 1 2 1}
    {1 4 30 3 4 1} {1 5 60 7 8 2} {1 6 120 15 15 3}
    {2 0 4 1 0.84 1} {2 1 8 1 1 1} {2 2 16 2 2 1} {2 3 30 3 4 1}
    {2 4 60 7 8 2} {2 5 120 15 16 4} {2 6 240 30 30 7}
}

set gateDefs [dict create]
set pfetBottom $yVdd
set pfetSpan {0 0}
foreach entry $gates {
    lassign $entry plate bit wn nfn wp nfp
    set wfn [format %.2f [expr {double($wn) / $nfn}]]
    set wfp [format %.2f [expr {double($wp) / $nfp}]]
    set defN [make_def nfet_01v8_lvt tg${plate}${bit}_n w $wfn l 0.15 nf $nfn viagb 100]
    set defP [make_def pfet_01v8_lvt tg${plate}${bit}_p w $wfp l 0.35 nf $nfp topc 1 botc 0 viagt 100]
    dict set gateDefs $plate$bit [list $defN $defP $wfn $nfn $wfp $nfp]
}

proc transmission_gate {plate bit side xc dir} {
    global gateDefs
    lassign [dict get $gateDefs $plate$bit] defN defP wn nfn wp nfp
    set half [expr {max([nfet_half $nfn], [pfet_half $nfp 0.64])}]
    set reach [expr {$half + 0.7}]
    set xa [expr {$xc - $dir * $reach}]
    set xb [expr {$xc + $dir * $reach}]
    lassign [nfet $defN mn${plate}${side}$bit $xc $dir $wn $nfn $reach] nya nyb nyg
    lassign [pfet $defP mp${plate}${side}$bit $xc $dir $wp $nfp 0.64 $reach] pya pyb pyg pbottom
    set vg vg$side
    set node c$plate$side$bit
    vrun m2 $xa [expr {$pya - 0.16}] [expr {[ybus $vg] + 0.2}]
    vrun m2 $xb [expr {$pyb - 0.16}] [expr {[ybus $node] + 0.2}]
    via 1 $xa [ybus $vg]
    via 1 $xb [ybus $node]
    attach busX $vg $xa
    attach busX $node $xb
    vrun m2 $xc [expr {[yline t${bit}_t] - 0.2}] $nyg
    via 2 $xc [yline t${bit}_t]
    vrun m2 $xc $pyg [expr {[yline t${bit}_b] + 0.2}]
    via 2 $xc [yline t${bit}_b]
    attach lineX t${bit}_t $xc
    attach lineX t${bit}_b $xc
    return [list [expr {$xc - $reach - 0.15}] [expr {$xc + $reach + 0.15}] $pbottom]
}

# p side on the left, n side mirrored on the right; columns step outward past the channels
set driverPitch 4.4
set inner [expr {6.5 * $driverPitch + 1.49 + 0.15 + 0.8}]
foreach dir {-1 1} {
    set side [expr {$dir < 0 ? "p" : "n"}]
    set cursor $inner
    foreach entry $gates {
        lassign $entry plate bit
        lassign [dict get $gateDefs $plate$bit] defN defP wn nfn wp nfp
        set half [expr {max([nfet_half $nfn], [pfet_half $nfp 0.64])}]
        set local [expr {$cursor + $half + 0.85}]
        for {set tries 0} {$tries < 400} {incr tries} {
            if {[clear_of_tracks [expr {$local - $half - 0.7}] [expr {$local + $half + 0.7}]]} { break }
            set local [expr {$local + 0.2}]
        }
        lassign [transmission_gate $plate $bit $side [expr {$dir * $local}] $dir] left right bottom
        set pfetBottom [expr {min($pfetBottom, $bottom)}]
        set cursor [expr {$local + $half + 0.85 + 0.6}]
    }
    lset pfetSpan [expr {$dir < 0 ? 0 : 1}] [expr {$dir * ($cursor + 1.0)}]
}

# BIT DRIVERS
# Two inverters per bit between the p and n gates; t_k comes up from the bottom edge between them.
set driverN [make_def nfet_01v8 driver_n w 1 l 0.15 nf 1 viagb 100]
set driverP [make_def pfet_01v8 driver_p w 2 l 0.15 nf 1 topc 1 botc 0 viagt 100]


for {set bit 6} {$bit >= 0} {incr bit -1} {
    set i [expr {2 * (6 - $bit)}]
    set x [expr {($i - 6.5) * $driverPitch}]
    inverter drv${bit}a $x t$bit t${bit}_b
    inverter drv${bit}b [expr {$x + $driverPitch}] t${bit}_b t${bit}_t
    set xr [expr {$x + $driverPitch / 2.0}]
    vrun m2 $xr 0 [expr {[yline t$bit] + 0.2}]
    via 2 $xr [yline t$bit]
    attach lineX t$bit $xr
    pin t$bit m2 $xr 0.3
}

# one n-well under the whole pfet row
rect nwell [expr {[lindex $pfetSpan 0] - 1.0}] [expr {$pfetBottom - 0.3}] [expr {[lindex $pfetSpan 1] + 1.0}] [expr {$yVdd + 0.265}]

# R2 UNITS
# One row across the axis, common-centroid between sides, dummies at both ends tied to their guard.
set resDef [make_def res_high_po_2p85 r2_unit w 2.85 l $resLength viagt 100 viagb 100]
set resPattern {D p n n p n p p n D}
set yTerminal [expr {$resHalf - 1.645}]
set r 0
foreach kind $resPattern {
    set x [expr {($r - 4.5) * 4.5}]
    place $resDef r2_$r $x $yRes
    if {$kind eq "D"} {
        rect m1 [expr {$x - 1.0}] [expr {$yRes + $resHalf - 1.2}] [expr {$x + 1.0}] [expr {$yRes + $resHalf + 0.03}]
        rect m1 [expr {$x - 1.0}] [expr {$yRes - $resHalf - 0.03}] [expr {$x + 1.0}] [expr {$yRes - $resHalf + 1.2}]
    } else {
        set other [expr {$kind eq "p" ? "n" : "p"}]
        set xTop [expr {$x + 0.6}]
        set xBottom [expr {$x - 0.6}]
        via 1 $xTop [expr {$yRes + $yTerminal}]
        vrun m2 $xTop [expr {$yRes + $yTerminal}] [expr {[ybus x$kind] + 0.2}]
        via 1 $xTop [ybus x$kind]
        attach busX x$kind $xTop
        via 1 $xBottom [expr {$yRes - $yTerminal}]
        vrun m2 $xBottom [expr {$yRes - $yTerminal}] [expr {[ybus out$other] + 0.2}]
        via 1 $xBottom [ybus out$other]
        attach busX out$other $xBottom
    }
    incr r
}

# BUSES AND LINES
dict for {net xs} $busX {
    hrun m1 [ybus $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.4
}
dict for {net xs} $lineX {
    hrun m3 [yline $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.4
}

# top band and port stubs: p on the left, n mirrored
set portColumn {vgp -4 outp -2 vgn 4 outn 2}
dict for {net j} $portColumn {
    set x [xcol $j]
    vrun m2 $x [expr {[ytop $net] - 0.2}] $yEdge 0.4
    via 2 $x [ytop $net]
    attach topX $net $x
    pin $net m2 $x [expr {$yEdge - 0.3}]
}
dict for {net xs} $topX {
    hrun m3 [ytop $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] 0.6
}

# SUPPLY RAILS
rect m1 [expr {-$xHalf}] [expr {$yVss - 0.8}] $xHalf [expr {$yVss + 0.115}]
rect m1 [expr {-$xHalf}] [expr {$yVdd - 0.115}] $xHalf [expr {$yVdd + 0.8}]
pin vss m1 [expr {-$xHalf + 0.5}] [expr {$yVss - 0.35}]
pin vdd m1 [expr {-$xHalf + 0.5}] [expr {$yVdd + 0.35}]

paint_vias

# PORTS
write_ports {vdd vss vgp vgn outp outn t6 t5 t4 t3 t2 t1 t0}

select top cell
puts "CELL BBOX [box values]"
writeall force $cell {*}[cellname list children $cell]
gds write $cell.gds
quit -noprompt
