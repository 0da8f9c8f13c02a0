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
# Codes: F1/F2 fixed C1/C2, T1.k/T2.k trim bit k, then the side; each column lists its rows
# from the bottom. Each trim bit's units are kept together in one to three columns, above
# the bit's switches, so that a switched plate's wire is its own channel track and a short
# bus segment: on a full-width bus the wire of every bit added a fixed amount, which made
# C1, C2 and their ratio jump at every carry (1/Q by 0.009 and f0 by 75 kHz extra at the carry
# into trim code 32). p and n alternate along a column. The fixed units fill the other
# columns; the mixed columns -3, -4 and 6 take only F1 or only F2, and no column holds
# more than two trim bits, which keeps every channel to eight tracks.

proc alternate {group count {first p}} {
    set second [expr {$first eq "p" ? "n" : "p"}]
    set codes {}
    for {set i 0} {$i < $count} {incr i} { lappend codes $group[expr {$i % 2 ? $second : $first}] }
    return $codes
}

set columns [dict create]
dict set columns -1 [lrepeat 13 F]
dict set columns -2 [alternate T1.6 13]
dict set columns -3 [concat [alternate T1.5 8] [alternate T1.6 3 n] [alternate F1 2]]
dict set columns -4 [concat [alternate T1.3 2] [alternate T1.4 4] [alternate F1 7]]
foreach j {-5 -6 -7 1 7} { dict set columns $j [lrepeat 13 F] }
dict set columns 2 [alternate T2.6 13]
dict set columns 3 [alternate T2.6 13 n]
dict set columns 4 [concat [alternate T2.5 7] [alternate T2.6 6]]
dict set columns 5 [concat [alternate T2.3 4] [alternate T2.5 9 n]]
dict set columns 6 [concat [alternate T2.2 2] [alternate T2.4 8] [alternate F2 3 n]]

# The plain fixed slots, column by column from the axis outward, each taking the code
# furthest behind its share, so that every column holds C1 and C2, p and n in proportion.
set fixedTargets {F1p 10 F1n 11 F2p 29 F2n 28}
set plainColumns {1 -1 7 -5 -6 -7}
set slots [expr {13 * [llength $plainColumns]}]
set given [dict create F1p 0 F1n 0 F2p 0 F2n 0]
set k 0
foreach j $plainColumns {
    set codes {}
    foreach code [dict get $columns $j] {
        incr k
        set best {}
        dict for {c target} $fixedTargets {
            set lag [expr {$target * double($k) / $slots - [dict get $given $c]}]
            if {$best eq {} || $lag > $bestLag} { set best $c; set bestLag $lag }
        }
        dict incr given $best
        lappend codes $best
    }
    dict set columns $j $codes
}

# Every unit of each side once
set count [dict create]
dict for {j codes} $columns { foreach code $codes { dict incr count $code } }
foreach {code expected} {F1p 15 F1n 15 F2p 30 F2n 30 T1.3p 1 T1.4p 2 T1.5p 4 T1.6p 8
                         T2.2p 1 T2.3p 2 T2.4p 4 T2.5p 8 T2.6p 16} {
    foreach c [list $code [string map {p n} $code]] {
        if {![dict exists $count $c] || [dict get $count $c] != $expected} {
            error "array holds [expr {[dict exists $count $c] ? [dict get $count $c] : 0}] of $c, not $expected"
        }
    }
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

# A channel's tracks, p half inward and n half outward. Each switched plate's track lies
# between its capacitor's other plate net (out for C1, x for C2) and vg, so that its wire adds
# the same to C1 or C2 whether the bit is on or off, and no two bits' plates and no p and n
# plates are neighbours. A net may have more than one track; the first is the one wired.
proc channel_order {nets {shield 1}} {
    set order {}
    foreach side {p n} {
        set switched [lsort -decreasing [lsearch -all -inline -regexp $nets "^c\[12\]${side}\[0-6\]\$"]]
        set half {}
        set i 0
        foreach net $switched {
            set other [expr {[string index $net 1] == 1 ? "out$side" : "x$side"}]
            set separator [expr {$i % 2 ? "vg$side" : $other}]
            lappend half $net
            if {$shield || ($separator in $nets && $separator ni $half)} { lappend half $separator }
            incr i
        }
        foreach net [list out$side x$side vg$side] {
            if {$net in $nets && $net ni $half} { lappend half $net }
        }
        if {$shield && [lindex $half end] ne "vg$side"} { lappend half vg$side }
        if {$side eq "n"} { set half [lreverse $half] }
        lappend order {*}$half
    }
    foreach net $nets {
        if {$net ni $order} { error "unknown net $net in a channel" }
    }
    return $order
}

# Magic's extraction does not let capm shield met4 from met3, so a full met4 cover adds about
# 4% of false top-to-bottom capacitance. A 20% contact stripe keeps that near 1%.
set contactCover 20
set unit [make_def cap_mim_m3_1 mim_unit w $capSide l $capSide ccov $contactCover]

# The fixed units are smaller than the trim units, which moves the trim's range up: at
# 12.72 um code 0 left both pairs 570 to 620 kHz low at the slow 85 C crossing with high
# passives, while the fast 0 C crossing with low passives used code 108 of 127.
set fixedSide 12.11
set fixedUnit [make_def cap_mim_m3_1 mim_fixed w $fixedSide l $fixedSide ccov $contactCover]

proc place_unit {j row {def {}}} {
    global unit mimShift
    if {$def eq {}} { set def $unit }
    set x [xcol $j]
    if {$j > 0} {
        place $def cap_${j}_$row [expr {$x - $mimShift}] [yrow $row] h
    } else {
        place $def cap_m[expr {-$j}]_$row [expr {$x + $mimShift}] [yrow $row]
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
dict for {j codes} $columns {
    set dir [expr {$j > 0 ? 1 : -1}]
    set nets {}
    foreach code $codes { lappend nets {*}[plate_nets $code] }
    set nets [channel_order [lsort -unique $nets]]
    set count [llength $nets]
    set lo [expr {$capHalf + 1.54}]
    set hi [expr {$pitchX - $capHalf - 2.3}]
    set step [expr {($hi - $lo) / ($count - 1)}]
    set width [expr {min($step - 0.3, 0.45)}]
    set xc [xcol $j]
    set offset [dict create]
    set top [dict create]
    set shields {}
    set i 0
    foreach net $nets {
        set x [expr {$xc + $dir * ($lo + $i * $step)}]
        if {[dict exists $offset $net]} { lappend shields [list $net $x] } else { dict set offset $net $x }
        dict set top $net 0
        incr i
    }
    set row 1
    foreach code $codes {
        lassign [plate_nets $code] topNet bottomNet
        if {[string index $code 0] eq "F"} {
            place_unit $j $row $fixedUnit
            set half [expr {$fixedSide / 2.0}]
        } else {
            place_unit $j $row
            set half $capHalf
        }
        set y [yrow $row]
        stubs $xc [expr {$xc + $dir * $half}] $dir [expr {$y + 3.0}] [expr {$y - 3.0}] \
            [dict get $offset $topNet] [dict get $offset $bottomNet]
        dict set top $topNet [expr {max([dict get $top $topNet], $y + 3.2)}]
        dict set top $bottomNet [expr {max([dict get $top $bottomNet], $y - 2.8)}]
        incr row
    }
    dict for {net x} $offset { lappend tracks [list $net $x [dict get $top $net] $width] }
    foreach shield $shields {
        lassign $shield net x
        lappend tracks [list $net $x [expr {max([dict get $top $net], [yrow [expr {[llength $codes]}]])}] $width]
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
# Bits 0 to 2 of C1 sit outside the ring on the left and bits 0 to 1 of C2 on the right, p
# and n alternating, each column with its own channel on the outer side and its switches at
# that end of the switch row.
set smallDefs [dict create]
foreach size {4.4 6.28 8.95} {
    dict set smallDefs $size [make_def cap_mim_m3_1 mim_[string map {. p} $size] w $size l $size ccov $contactCover]
}
set smallColumns {
    -1 {{1 0 4.4} {1 1 6.28} {1 2 8.95}}
    1 {{2 0 6.28} {2 1 8.95}}
}
foreach {dir entries} $smallColumns {
    set xc [xcol [expr {9 * $dir}]]
    set nets {}
    foreach entry $entries {
        lassign $entry plate bit
        foreach side {p n} {
            lappend nets {*}[plate_nets [expr {$plate == 1 ? "T1" : "T2"}].$bit$side]
        }
    }
    set offset [dict create]
    set top [dict create]
    set i 0
    foreach net [channel_order [lsort -unique $nets] 0] {
        dict set offset $net [expr {$xc + $dir * (4.475 + 1.54 + $i * 0.56)}]
        dict set top $net 0
        incr i
    }
    set row 1
    foreach entry $entries {
        lassign $entry plate bit size
        foreach side {p n} {
            lassign [plate_nets [expr {$plate == 1 ? "T1" : "T2"}].$bit$side] topNet bottomNet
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
    }
    dict for {net x} $offset { lappend tracks [list $net $x [dict get $top $net] 0.3] }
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

# The ring ties run down through the switch row, so a gate must not straddle one.
proc clear_of_ties {x1 x2} {
    global ringTies
    foreach tie $ringTies {
        set tie [expr {abs($tie)}]
        if {$x2 > $tie - 1.5 && $x1 < $tie + 1.5} { return 0 }
    }
    return 1
}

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

# C1's gates on the left under C1's trim columns, C2's on the right under C2's, each bit's p
# and n gates together, stepping outward past the channels from the bit drivers; the small
# bits' gates start at smallGates, under their own columns at the ends of the row.
set driverPitch 4.4
set inner [expr {6.5 * $driverPitch + 1.49 + 0.15 + 0.8}]
set smallGates 150.0
set gateOrder {
    -1 {{1 6} {1 5} {1 4} {1 3} small {1 2} {1 1} {1 0}}
    1 {{2 6} {2 5} {2 3} {2 4} {2 2} small {2 1} {2 0}}
}
foreach {dir order} $gateOrder {
    set cursor $inner
    foreach entry $order {
        if {$entry eq "small"} {
            set cursor [expr {max($cursor, $smallGates)}]
            continue
        }
        lassign $entry plate bit
        lassign [dict get $gateDefs $plate$bit] defN defP wn nfn wp nfp
        set half [expr {max([nfet_half $nfn], [pfet_half $nfp 0.64])}]
        foreach side {p n} {
            set local [expr {$cursor + $half + 0.85}]
            for {set tries 0} {$tries < 400} {incr tries} {
                set x1 [expr {$local - $half - 0.7}]
                set x2 [expr {$local + $half + 0.7}]
                if {[clear_of_tracks $x1 $x2] && [clear_of_ties $x1 $x2]} { break }
                set local [expr {$local + 0.2}]
            }
            lassign [transmission_gate $plate $bit $side [expr {$dir * $local}] $dir] left right bottom
            set pfetBottom [expr {min($pfetBottom, $bottom)}]
            set cursor [expr {$local + $half + 0.85 + 0.6}]
        }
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
