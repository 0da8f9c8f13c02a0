set cell gorq_opamp
drc off
units internal
snap internal
cellname create $cell
load $cell

# HELPERS
# Coordinates are um in the cell's frame, with the mirror axis at x = 0.
proc u {value} { expr {round($value * 200)} }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Place a generated device centred on (x, y) and give its cell the opamp's prefix.
proc place {inst device params x y {flip 0}} {
    box values 0 0 0 0
    magic::gencell sky130::$device $inst {*}$params
    select cell $inst
    if {$flip} { sideways }
    lassign [box values] x1 y1 x2 y2
    move to [expr {[u $x] - ($x2 - $x1) / 2}] [expr {[u $y] - ($y2 - $y1) / 2}]
    cellname rename [instance list celldef $inst] ${::cell}_[string tolower $inst]
    select clear
}

# MOS DEVICES
# Gate pads sit 0.16 um (nfet) or 0.205 um (pfet) beyond the diffusion, 0.23 um tall.
proc fet {inst model w l nf x y args} {
    place $inst sky130_fd_pr__$model [list w $w l $l nf $nf guard 0 {*}$args] $x $y
    set ::fet($inst) [list $x $y $w $l $nf [expr {[string match p* $model] ? 0.205 : 0.16}]]
}

proc cx {inst k} {
    lassign $::fet($inst) x y w l nf
    expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}
}

# Half the diffusion width of nf fingers of length l.
proc halfwidth {nf l} { expr {($nf * ($l + 0.29) + 0.29) / 2.0} }

proc gx {inst f} { expr {[cx $inst $f] + ([lindex $::fet($inst) 3] + 0.29) / 2.0} }

# Edge of the gate pads on one side, and its sign.
proc padline {inst side} {
    lassign $::fet($inst) x y w l nf off
    set sign [expr {$side eq "top" ? 1 : -1}]
    list [expr {$y + $sign * ($w / 2.0 + $off)}] $sign
}

# Via1 with a metal1 landing wide enough for via.5a on two adjacent sides.
proc via1 {x y1 y2} {
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    rect via1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
    rect metal1 [expr {$x - 0.16}] [expr {$lo - 0.03}] [expr {$x + 0.16}] [expr {$hi + 0.03}]
}

# Source and drain contacts onto one metal2 strap, lo and hi relative to the centre.
proc sd {inst contacts lo hi} {
    lassign $::fet($inst) x y w l nf
    foreach k $contacts {
        via1 [cx $inst $k] [expr {$y + $lo + 0.05}] [expr {$y + $hi - 0.05}]
    }
    rect metal2 [expr {[cx $inst 0] - 0.2}] [expr {$y + $lo}] [expr {[cx $inst $nf] + 0.2}] [expr {$y + $hi}]
}

# Gates onto a 0.5 um metal2 bar whose inner edge is at edge; metal1 stubs reach bars
# farther out than the pads.
proc gate {inst fingers side edge} {
    lassign [padline $inst $side] pad sign
    set via [expr {$edge + $sign * 0.12}]
    foreach f $fingers {
        set g [gx $inst $f]
        rect metal1 [expr {$g - 0.16}] $pad [expr {$g + 0.16}] [expr {$via + $sign * 0.29}]
        via1 $g $via [expr {$via + $sign * 0.26}]
    }
    set first [gx $inst [lindex $fingers 0]]
    set last [gx $inst [lindex $fingers end]]
    rect metal2 [expr {$first - 0.2}] $edge [expr {$last + 0.2}] [expr {$edge + $sign * 0.5}]
}

# Near and far bar edges on one side of a device.
proc near {inst side} { lindex [padline $inst $side] 0 }
proc far {inst side} { lassign [padline $inst $side] pad sign; expr {$pad + $sign * 0.8} }

# Tie one finger's gate to a neighbouring contact (dummies and diodes).
proc tie {inst f k side} {
    lassign $::fet($inst) x y w l nf off
    lassign [padline $inst $side] pad sign
    set g [gx $inst $f]
    set c [cx $inst $k]
    set half [expr {$l / 2.0 - 0.02}]
    rect metal1 [expr {min($c - 0.115, $g - $half)}] $pad [expr {max($c + 0.115, $g + $half)}] [expr {$pad + $sign * 0.23}]
    rect metal1 [expr {$c - 0.115}] [expr {$y + $sign * ($w / 2.0 - 0.05)}] [expr {$c + 0.115}] $pad
}

# Join the spare pads of neighbouring fingers on one gate net, for metal1 minimum area.
proc bridge {inst first last side} {
    lassign $::fet($inst) x y w l
    lassign [padline $inst $side] pad sign
    set half [expr {$l / 2.0 - 0.02}]
    rect metal1 [expr {[gx $inst $first] - $half}] $pad [expr {[gx $inst $last] + $half}] [expr {$pad + $sign * 0.23}]
}

proc range {first last {step 1}} {
    set list {}
    for {set i $first} {$i <= $last} {incr i $step} { lappend list $i }
    return $list
}

# Strap levels inside a diffusion of width w: two or three equal bands.
proc levels {w count} {
    set top [expr {$w / 2.0 - 0.2}]
    set band [expr {(2 * $top - ($count - 1) * 0.4) / $count}]
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        set lo [expr {-$top + $i * ($band + 0.4)}]
        lappend list [list $lo [expr {$lo + $band}]]
    }
    return $list
}

# VIAS AND TRUNKS
proc via2 {x1 y1 x2 y2} { rect via2 $x1 $y1 $x2 $y2 }

# Vertical metal3 trunk of width width centred on x.
proc trunk {x y1 y2 width} {
    rect metal3 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Trunk onto a metal2 band: the via fills their overlap.
proc drop {x width lo hi} {
    via2 [expr {$x - $width / 2.0 + 0.06}] [expr {$lo + 0.06}] [expr {$x + $width / 2.0 - 0.06}] [expr {$hi - 0.06}]
}

# FLOORPLAN
set half 56.0                  ;# cell half width
set yN1 9.5                    ;# input pair and sinks
set yP2 23.6                   ;# output devices
set yP1 34.3                   ;# first-stage loads
set yN2 53.5                   ;# tails and cmfb pair
set yR 87.7                    ;# resistor array
set yC1 125.7                  ;# miller and cm capacitors
set yC5 147.45                 ;# lag capacitors
set top 165.0

# Trunk positions, mirrored where the nets are.
set xX 12.0                    ;# xp, xn
set xO 24.2                    ;# outp, outn
set xIn 8.0                    ;# inn, inp
set xTail 5.0
set xCmg -26.0
set xSense -28.0
set xVdd9 -31.0
set xPbias 28.0
set xBias 52.0                 ;# vcm at -52, ibias at +52
set wO 2.0
set wX 0.8
set wS 0.6

# Two devices alternating in finger pairs on one diffusion: the gate and drain fingers of
# each, as {gatesA drainsA gatesB drainsB}.
proc alternate {pairs} {
    set lists {{} {} {} {}}
    for {set j 0} {$j < $pairs} {incr j} {
        set base [expr {$j % 2 == 0 ? 0 : 2}]
        lset lists $base [concat [lindex $lists $base] [expr {1 + 2 * $j}] [expr {2 + 2 * $j}]]
        lset lists [expr {$base + 1}] [concat [lindex $lists [expr {$base + 1}]] [expr {2 + 2 * $j}]]
    }
    return $lists
}

# INPUT PAIR
# 40 fingers in pairs on one diffusion, M1 and M2 alternating, a dummy finger at each end.
fet XPAIR nfet_01v8_lvt 7 0.5 42 0 $yN1
lassign [alternate 20] g1 d1 g2 d2
lassign [levels 7 3] lvTail lvXp lvXn
sd XPAIR [concat 0 [range 1 41 2] 42] {*}$lvTail
sd XPAIR $d1 {*}$lvXp
sd XPAIR $d2 {*}$lvXn
tie XPAIR 0 0 top
tie XPAIR 41 42 top
gate XPAIR $g1 bottom [near XPAIR bottom]
gate XPAIR $g2 bottom [far XPAIR bottom]

# SINKS
# 2 um between the lvt pair and the sinks
set xSink [expr {[halfwidth 42 0.5] + 2.0 + [halfwidth 10 0.35]}]
lassign [levels 7 2] lvLo lvHi
foreach {inst sign} {XM7 -1 XM8 1} {
    fet $inst nfet_01v8 7 0.35 10 [expr {$sign * $xSink}] $yN1
    sd $inst [concat 0 [range 1 9 2] 10] {*}$lvLo
    sd $inst [range 2 8 2] {*}$lvHi
    foreach side {top bottom} {
        tie $inst 0 0 $side
        tie $inst 9 10 $side
    }
    bridge $inst 1 8 bottom
    gate $inst [range 1 8] top [near $inst top]
    rect metal2 [expr {$sign * $xSink - 3.2}] 4.0 [expr {$sign * $xSink + 3.2}] [expr {$yN1 + [lindex $lvLo 0]}]
}
# cmg runs over the pair from one sink's gates to the other's.
set cmgLine [near XM7 top]
rect metal2 [expr {$xCmg - 0.5}] $cmgLine [expr {$xSink + 3.0}] [expr {$cmgLine + 0.5}]

# OUTPUT DEVICES AND PMOS BIAS
lassign [levels 5 2] lvLo lvHi
set xOut 26.98
foreach {inst sign} {XM5 -1 XM6 1} {
    fet $inst pfet_01v8_lvt 5 0.5 48 [expr {$sign * $xOut}] $yP2
    sd $inst [concat 0 [range 1 47 2] 48] {*}$lvLo
    sd $inst [range 2 46 2] {*}$lvHi
    tie $inst 0 0 bottom
    tie $inst 47 48 bottom
    gate $inst [range 1 46] top [near $inst top]
}
fet XM16 pfet_01v8_lvt 4 0.5 2 -6.335 $yP2
fet XM12 pfet_01v8_lvt 5.667 0.5 6 -1.685 $yP2
fet XM15 pfet_01v8_lvt 4 0.5 2 2.965 $yP2
fet XM17 pfet_01v8_lvt 4 0.5 2 6.335 $yP2
foreach inst {XM16 XM15 XM17} {
    sd $inst {0 2} -1.8 -0.2
    sd $inst {1} 0.2 1.8
}
sd XM12 {0 2 4 6} -2.63 -0.2
sd XM12 {1 3 5} 0.2 2.63
set pbiasBar [near XM12 top]
foreach inst {XM16 XM12 XM15 XM17} {
    gate $inst [range 0 [expr {[lindex $::fet($inst) 4] - 1}]] top $pbiasBar
}
rect metal2 [gx XM16 0] $pbiasBar [gx XM17 1] [expr {$pbiasBar + 0.5}]
# The pull-ups share the output devices' straps.
foreach {left right} {XM5 XM16 XM17 XM6} {
    set x1 [cx $left [lindex $::fet($left) 4]]
    set x2 [cx $right 0]
    rect metal2 $x1 [expr {$yP2 - 1.8}] $x2 [expr {$yP2 - 0.2}]
    rect metal2 $x1 [expr {$yP2 + 0.2}] $x2 [expr {$yP2 + 1.8}]
}
# Diode jog of M15, carried on above the output gates to the pbias trunk.
set pbiasLine [expr {$yP2 + 4.0}]
rect metal2 3.75 [expr {$yP2 + 0.2}] 4.25 [expr {$pbiasLine + 0.5}]
rect metal2 3.75 $pbiasLine [expr {$xPbias + 0.3}] [expr {$pbiasLine + 0.5}]
# Sources straight down onto the lower vdd rail.
set railVddBot {16.6 20.6}
foreach inst {XM5 XM16 XM12 XM15 XM17 XM6} {
    set lo [expr {$inst eq "XM12" ? -2.63 : ($inst in {XM5 XM6} ? -2.3 : -1.8)}]
    rect metal2 [expr {[cx $inst 0] - 0.2}] [lindex $railVddBot 1] \
        [expr {[cx $inst [lindex $::fet($inst) 4]] + 0.2}] [expr {$yP2 + $lo}]
}

# FIRST-STAGE LOADS
# 48 fingers in pairs, M3 and M4 alternating, common gate cmx.
fet XLOAD pfet_01v8_lvt 10 1 50 0 $yP1
lassign [alternate 24] - d3 - d4
lassign [levels 10 3] lvXp lvXn lvVdd
sd XLOAD [concat 0 [range 1 49 2] 50] {*}$lvVdd
sd XLOAD $d3 {*}$lvXp
sd XLOAD $d4 {*}$lvXn
tie XLOAD 0 0 top
tie XLOAD 49 50 top
set cmxBar [near XLOAD bottom]
gate XLOAD [range 1 48] bottom $cmxBar
set railVddTop {39.6 43.6}
rect metal2 [expr {[cx XLOAD 0] - 0.13}] [expr {$yP1 + [lindex $lvVdd 1]}] [expr {[cx XLOAD 50] + 0.13}] [lindex $railVddTop 0]

# TAILS
# M0 and M11 share one diffusion: M0 pairs outside, M11 pairs in the centre.
set railVssTop {44.0 48.0}
fet XTAIL nfet_01v8 10 1 28 0 $yN2
set d0 {}; set d11 {}
for {set j 0} {$j < 13} {incr j} {
    if {$j >= 5 && $j < 8} { lappend d11 [expr {2 + 2 * $j}] } else { lappend d0 [expr {2 + 2 * $j}] }
}
lassign [levels 10 3] lvVss lvTail lvCtail
sd XTAIL [concat 0 [range 1 27 2] 28] {*}$lvVss
sd XTAIL $d0 {*}$lvTail
sd XTAIL $d11 {*}$lvCtail
tie XTAIL 0 0 bottom
tie XTAIL 27 28 bottom
set ibiasBar [near XTAIL top]
gate XTAIL [range 1 26] top $ibiasBar
rect metal2 [cx XTAIL 0] [lindex $railVssTop 1] [cx XTAIL 28] [expr {$yN2 + [lindex $lvVss 0]}]

fet XM14 nfet_01v8 8 1 1 $xPbias $yN2
sd XM14 0 -3.8 -0.2
sd XM14 1 0.2 3.8
rect metal2 [expr {[cx XM14 0] - 0.2}] [lindex $railVssTop 1] [expr {[cx XM14 1] + 0.2}] [expr {$yN2 - 3.8}]
gate XM14 0 top $ibiasBar
rect metal2 [gx XTAIL 26] $ibiasBar [expr {$xBias + 0.3}] [expr {$ibiasBar + 0.5}]

# CMFB PAIR
# M9 and M10 alternate in finger pairs on one diffusion around the common ctail.
set xCm -26.6
fet XCM nfet_01v8_lvt 5 0.35 18 $xCm $yN2
lassign [alternate 8] g9 d9 g10 d10
lassign [levels 5 3] lvVdd9 lvCmg lvCtail9
sd XCM [concat 0 [range 1 17 2] 18] {*}$lvCtail9
sd XCM $d9 {*}$lvVdd9
sd XCM $d10 {*}$lvCmg
foreach side {top bottom} {
    tie XCM 0 0 $side
    tie XCM 17 18 $side
}
for {set j 0} {$j < 8} {incr j} { bridge XCM [expr {1 + 2 * $j}] [expr {2 + 2 * $j}] bottom }
set senseBar [near XCM top]
set vcmBar [far XCM top]
gate XCM $g9 top $senseBar
gate XCM $g10 top $vcmBar
rect metal2 [expr {-$xBias - 0.3}] $vcmBar [gx XCM 16] [expr {$vcmBar + 0.5}]
# ctail from M11's drains to the cmfb pair's sources
rect metal2 [cx XCM 18] [expr {$yN2 + [lindex $lvCtail 0]}] [cx XTAIL 0] [expr {$yN2 + [lindex $lvCtail9 1]}]

fet XM13 nfet_01v8 2.6 0.35 1 [expr {$xCm - 9.0}] $yN2
sd XM13 0 -1.1 -0.2
sd XM13 1 0.2 1.1
tie XM13 0 1 top
tie XM13 0 1 bottom
rect metal2 [expr {[cx XM13 0] - 0.2}] [lindex $railVssTop 1] [expr {[cx XM13 1] + 0.2}] [expr {$yN2 - 1.1}]
rect metal2 [cx XM13 1] [expr {$yN2 + 0.2}] [cx XCM 0] [expr {$yN2 + [lindex $lvCmg 1]}]

# RESISTOR ARRAY
# One row at a 3.33 um pitch: dummy, R5, R1 and R2 units alternating, R6, dummy.
# R7 sits outside the matched row. The generator's l is the extracted length.
proc res {inst l x y} {
    place $inst sky130_fd_pr__res_high_po_2p85 [list w 2.85 l $l guard 0] $x $y
    set ::res($inst) [list $x $y $l]
}

# Contact pad of one end, as {lo hi} in y.
proc pad {inst side} {
    lassign $::res($inst) x y l
    set body [expr {($l - 0.16) / 2.0}]
    if {$side eq "top"} {
        list [expr {$y + $body + 0.055}] [expr {$y + $body + 2.1}]
    } else {
        list [expr {$y - $body - 2.1}] [expr {$y - $body - 0.055}]
    }
}

# One end down or up to a metal2 track through a metal1 stub.
proc tap {inst side track} {
    set x [lindex $::res($inst) 0]
    lassign [pad $inst $side] lo hi
    lassign $track tlo thi
    set via [expr {($tlo + $thi) / 2.0}]
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.16}] [expr {$hi - 0.3}] [expr {$x + 0.16}] $via
    } else {
        rect metal1 [expr {$x - 0.16}] $via [expr {$x + 0.16}] [expr {$lo + 0.3}]
    }
    via1 $x [expr {$via - 0.13}] [expr {$via + 0.13}]
}

# Tracks start 0.4 um beyond the longest unit's pads.
proc track {side n} {
    set base [expr {$side eq "top" ? $::yR + 24.4 + 0.8 * ($n - 1) : $::yR - 24.4 - 0.8 * ($n - 1) - 0.5}]
    list $base [expr {$base + 0.5}]
}

proc run {track x1 x2} { rect metal2 [expr {min($x1, $x2) - 0.2}] [lindex $track 0] [expr {max($x1, $x2) + 0.2}] [lindex $track 1] }

proc slot {i} { expr {($i - 13.5) * 3.33} }

set unit 43.5
res XRD0 $unit [slot 0] $yR
res XRD1 $unit [slot 27] $yR
res XR5 44 [slot 1] $yR
res XR6 44 [slot 26] $yR
for {set k 0} {$k < 12} {incr k} {
    res XR1_$k $unit [slot [expr {2 + 2 * $k}]] $yR
    res XR2_$k $unit [slot [expr {25 - 2 * $k}]] $yR
}
set yR7 [expr {$yR - ($unit - 20) / 2.0}]
res XR7 20 [slot -1] $yR7

# series links: tops on T1 (R1) and T2 (R2), bottoms on B1 and B2
foreach {chain level} {XR1 1 XR2 2} {
    for {set k 0} {$k < 11} {incr k} {
        set a ${chain}_$k
        set b ${chain}_[expr {$k + 1}]
        set side [expr {$k % 2 == 0 ? "top" : "bottom"}]
        set t [track $side $level]
        tap $a $side $t
        tap $b $side $t
        run $t [lindex $::res($a) 0] [lindex $::res($b) 0]
    }
}
# ends: xp and xn on B3, cmx on B4, sense on B5, outp and outn on T3
tap XR1_0 bottom [track bottom 3]
run [track bottom 3] [slot 2] [expr {-$xX}]
tap XR2_0 bottom [track bottom 3]
run [track bottom 3] [slot 25] $xX
tap XR1_11 bottom [track bottom 4]
tap XR2_11 bottom [track bottom 4]
run [track bottom 4] [slot 3] [slot 24]
foreach inst {XR5 XR6 XR7} { tap $inst bottom [track bottom 5] }
run [track bottom 5] [slot -1] [slot 26]
tap XR5 top [track top 3]
run [track top 3] [slot 1] [expr {-$xO}]
tap XR6 top [track top 3]
run [track top 3] [slot 26] $xO
# Dummies are shorted across their bodies and tied out to the guard ring, because a
# node with no path to a supply stalls the operating point of the extracted netlist.
foreach inst {XRD0 XRD1} {
    set x [lindex $::res($inst) 0]
    rect metal1 [expr {$x - 0.5}] [lindex [pad $inst bottom] 0] [expr {$x + 0.5}] [lindex [pad $inst top] 1]
    set ring [expr {$x < 0 ? -54.5 : 54.5}]
    rect metal1 [expr {min($x, $ring)}] [expr {$yR + 9.8}] [expr {max($x, $ring)}] [expr {$yR + 10.2}]
}

# CAPACITORS
# Bottom plates are 0.93 um wider than w on each side. The generator adds a metal4
# tab for the bottom plate on its right edge, so C3 and C2 are flipped to keep their
# tabs away from the zp, zn and cmx wiring.
proc mim {inst w x y {flip 0}} {
    place $inst sky130_fd_pr__cap_mim_m3_1 [list w $w l $w] $x $y $flip
}
proc plate {w x y} {
    list [expr {$x - $w / 2.0 - 0.93}] [expr {$y - $w / 2.0 - 0.2}] [expr {$x + $w / 2.0 + 0.93}] [expr {$y + $w / 2.0 + 0.2}]
}

set xC1 9.5
set xC3 32.0
mim XC3 16 [expr {-$xC3}] $yC1 1
mim XC1 16 [expr {-$xC1}] $yC1
mim XC2 16 $xC1 $yC1 1
mim XC4 16 $xC3 $yC1
set c1Bottom [lindex [plate 16 0 $yC1] 1]
# cmx joins both bottom plates between C1 and C2.
rect metal3 -0.6 $c1Bottom 0.6 [lindex [plate 16 0 $yC1] 3]

# nulling resistors between C3 and C1, C2 and C4
# The schematic's 0.5 um leaves a 0.34 um body, under Magic's P+poly.1a width of
# 0.35 um; 0.51 um is the shortest length that passes both decks.
set lNull 0.51
set xR3 20.75
set yR3 $c1Bottom
foreach {inst sign} {XR3 -1 XR4 1} {
    set x [expr {$sign * $xR3}]
    res $inst $lNull $x $yR3
    lassign [pad $inst bottom] lo hi
    via1 $x [expr {$lo + 0.2}] [expr {$lo + 0.46}]
    rect metal2 $x [expr {$lo + 0.1}] [expr {$sign * ($xX - 0.4)}] [expr {$lo + 0.6}]
    rect metal2 [expr {$x - 0.2}] [expr {$lo + 0.1}] [expr {$x + 0.2}] [expr {$lo + 0.6}]
    drop [expr {$sign * $xX}] $wX [expr {$lo + 0.1}] [expr {$lo + 0.6}]
    # zp and zn climb to metal4 and run into the Miller capacitor's top plate.
    lassign [pad $inst top] lo hi
    via1 $x [expr {$lo + 0.2}] [expr {$lo + 0.46}]
    rect metal2 [expr {$x - 0.2}] [expr {$lo + 0.1}] [expr {$x + 0.2}] [expr {$lo + 1.8}]
    rect via2 [expr {$x - 0.14}] [expr {$lo + 0.7}] [expr {$x + 0.14}] [expr {$lo + 0.98}]
    rect metal3 [expr {$x - 0.25}] [expr {$lo + 0.6}] [expr {$x + 0.25}] [expr {$lo + 1.9}]
    rect via3 [expr {$x - 0.16}] [expr {$lo + 1.3}] [expr {$x + 0.16}] [expr {$lo + 1.62}]
    rect metal4 [expr {$x - $sign * 0.25}] [expr {$lo + 1.2}] [expr {$sign * ($xC3 - 8.0)}] [expr {$lo + 1.72}]
}

set xC5 {-37.65 -12.55 12.55 37.65}
foreach x $xC5 name {XC5a XC5b XC5c XC5d} { mim $name 22.5 $x $yC5 }
lassign [plate 22.5 0 $yC5] - c5Bottom - c5Top
# The four bottom plates are all vss, so they are joined into one.
rect metal3 [expr {[lindex $xC5 0] - 12.18}] $c5Bottom [expr {[lindex $xC5 end] + 12.18}] $c5Top
# lag: top plates joined on metal4 above the row
set lagLine [expr {$c5Top + 0.7}]
rect metal4 [lindex $xC5 0] $lagLine [lindex $xC5 end] [expr {$lagLine + 0.8}]
foreach x $xC5 {
    rect metal4 [expr {$x - 0.5}] [expr {$yC5 + 10.5}] [expr {$x + 0.5}] [expr {$lagLine + 0.8}]
}

# RAILS AND GUARD RINGS
# Each rail is metal2 across the whole cell; tap bands under it are strapped with via1.
proc band {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        rect viali [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        rect viali [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
    }
    rect locali $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
}

proc rail {lo hi} { rect metal2 [expr {-$::half}] $lo $::half $hi }

set ring 54.2
set bands {1.0 15.0 44.6 162.7}
foreach y $bands {
    band psubdiff psubdiffcont -[expr {$ring + 0.6}] $y [expr {$ring + 0.6}] [expr {$y + 0.6}]
}
foreach x [list -[expr {$ring + 0.6}] $ring] {
    band psubdiff psubdiffcont $x 1.0 [expr {$x + 0.6}] 163.3
}

rect nwell -51.0 16.6 51.0 42.4
foreach y {17.1 41.3} { band nsubdiff nsubdiffcont -50.6 $y 50.6 [expr {$y + 0.6}] }
foreach x {-50.6 50.0} { band nsubdiff nsubdiffcont $x 17.1 [expr {$x + 0.6}] 41.9 }

rail 0 4.0
rail {*}$railVddBot
rail {*}$railVddTop
rail {*}$railVssTop
rail 161.0 $top
foreach y {1.0 17.1 41.3 44.6 162.7} {
    set x [expr {$y == 17.1 || $y == 41.3 ? 50.4 : $ring + 0.4}]
    rect via1 -$x [expr {$y + 0.17}] $x [expr {$y + 0.43}]
}

# C5 bottom plates up onto the top rail
foreach x $xC5 {
    rect metal3 [expr {$x - 2.0}] [expr {$c5Top - 0.2}] [expr {$x + 2.0}] 162.5
    via2 [expr {$x - 2.0}] 161.3 [expr {$x + 2.0}] 162.3
}

# TRUNKS
# xp and xn: pair drains, output gates, load drains, R1 and R2, C1 and C2 top plates
foreach sign {-1 1} {
    set x [expr {$sign * $xX}]
    lassign [levels 7 3] - pairXp pairXn
    lassign [levels 10 3] loadXp loadXn -
    set pairLevel [expr {$sign < 0 ? $pairXp : $pairXn}]
    set loadLevel [expr {$sign < 0 ? $loadXp : $loadXn}]
    trunk $x [expr {$yN1 + [lindex $pairLevel 0]}] [expr {$c1Bottom - 1.45}] $wX
    drop $x $wX [expr {$yN1 + [lindex $pairLevel 0]}] [expr {$yN1 + [lindex $pairLevel 1]}]
    set bar [near XM5 top]
    drop $x $wX $bar [expr {$bar + 0.5}]
    drop $x $wX [expr {$yP1 + [lindex $loadLevel 0]}] [expr {$yP1 + [lindex $loadLevel 1]}]
    drop $x $wX {*}[track bottom 3]
    # MIM plates keep 1.34 um from unrelated metal3, so the trunk stops short and climbs to metal4.
    rect via3 [expr {$x - 0.2}] [expr {$c1Bottom - 2.9}] [expr {$x + 0.2}] [expr {$c1Bottom - 2.4}]
    rect metal4 [expr {$x - 0.3}] [expr {$c1Bottom - 3.0}] [expr {$x + 0.3}] [expr {$c1Bottom + 1.5}]
}

# outp and outn: sinks, output devices, R5 and R6, C3 and C4 bottom plates, pins
foreach sign {-1 1} {
    set x [expr {$sign * $xO}]
    trunk $x 0 [expr {$c1Bottom + 1.0}] $wO
    drop $x $wO [expr {$yN1 + 0.2}] [expr {$yN1 + 3.3}]
    drop $x $wO [expr {$yP2 + 0.2}] [expr {$yP2 + 2.3}]
    drop $x $wO {*}[track top 3]
}

# cmg: sink gates to the cmfb drain and to M12
trunk $xCmg $cmgLine [expr {$yN2 + [lindex $lvCmg 1]}] $wS
drop $xCmg $wS $cmgLine [expr {$cmgLine + 0.5}]
drop $xCmg $wS [expr {$yN2 + [lindex $lvCmg 0]}] [expr {$yN2 + [lindex $lvCmg 1]}]
trunk 0 $cmgLine [expr {$yP2 + 2.63}] $wS
drop 0 $wS $cmgLine [expr {$cmgLine + 0.5}]
drop 0 $wS [expr {$yP2 + 0.2}] [expr {$yP2 + 2.63}]

# cmx: load gates, R1 and R2, C1 and C2 bottom plates
trunk 0 [expr {$cmxBar - 0.5}] [expr {$c1Bottom + 1.0}] $wX
drop 0 $wX [expr {$cmxBar - 0.5}] $cmxBar
drop 0 $wX {*}[track bottom 4]

# tail
lassign [lindex [levels 7 3] 0] pairLo pairHi
foreach sign {-1 1} {
    set x [expr {$sign * $xTail}]
    trunk $x [expr {$yN1 + $pairLo}] [expr {$yN2 + [lindex $lvTail 1]}] 1.0
    drop $x 1.0 [expr {$yN1 + $pairLo}] [expr {$yN1 + $pairHi}]
    drop $x 1.0 [expr {$yN2 + [lindex $lvTail 0]}] [expr {$yN2 + [lindex $lvTail 1]}]
}

# pbias
trunk $xPbias $pbiasLine [expr {$yN2 + 3.8}] $wS
drop $xPbias $wS $pbiasLine [expr {$pbiasLine + 0.5}]
drop $xPbias $wS [expr {$yN2 + 0.2}] [expr {$yN2 + 3.8}]

# sense
trunk $xSense $senseBar [lindex [track bottom 5] 1] $wS
drop $xSense $wS $senseBar [expr {$senseBar + 0.5}]
drop $xSense $wS {*}[track bottom 5]

# M9 drain to the upper vdd rail
trunk $xVdd9 [expr {[lindex $railVddTop 0] + 0.4}] [expr {$yN2 + [lindex $lvVdd9 1]}] $wS
drop $xVdd9 $wS [expr {$yN2 + [lindex $lvVdd9 0]}] [expr {$yN2 + [lindex $lvVdd9 1]}]
drop $xVdd9 $wS [expr {[lindex $railVddTop 0] + 0.4}] [expr {[lindex $railVddTop 1] - 0.4}]

# lag: R7 to the C5 top plates
set x [slot -1]
lassign [pad XR7 top] lo hi
via1 $x [expr {$lo + 0.2}] [expr {$lo + 0.46}]
rect metal2 [expr {$x - 0.3}] [expr {$lo + 0.1}] [expr {$x + 0.3}] [expr {$lo + 1.2}]
via2 [expr {$x - 0.3}] [expr {$lo + 0.6}] [expr {$x + 0.3}] [expr {$lo + 1.2}]
trunk $x [expr {$lo + 0.6}] [expr {$c5Bottom - 1.5}] $wS
rect via3 [expr {$x - 0.2}] [expr {$c5Bottom - 2.2}] [expr {$x + 0.2}] [expr {$c5Bottom - 1.7}]
rect metal4 [expr {$x - 0.3}] [expr {$c5Bottom - 2.3}] [expr {$x + 0.3}] [expr {$c5Bottom + 1.5}]

# vcm and ibias from the top edge
trunk [expr {-$xBias}] $vcmBar $top $wS
drop [expr {-$xBias}] $wS $vcmBar [expr {$vcmBar + 0.5}]
trunk $xBias $ibiasBar $top $wS
drop $xBias $wS $ibiasBar [expr {$ibiasBar + 0.5}]

# inputs from the bottom edge
trunk [expr {-$xIn}] 0 [expr {[far XPAIR bottom]}] $wS
drop [expr {-$xIn}] $wS [expr {[far XPAIR bottom] - 0.5}] [far XPAIR bottom]
trunk $xIn 0 [near XPAIR bottom] $wS
drop $xIn $wS [expr {[near XPAIR bottom] - 0.5}] [near XPAIR bottom]

# PORTS
pin vdd metal2 -$half [lindex $railVddBot 0] [expr {-$half + 1.0}] [lindex $railVddBot 1]
pin vss metal2 -$half 0 [expr {-$half + 1.0}] 4.0
pin inp metal3 [expr {$xIn - 0.3}] 0 [expr {$xIn + 0.3}] 0.6
pin inn metal3 [expr {-$xIn - 0.3}] 0 [expr {-$xIn + 0.3}] 0.6
pin outp metal3 [expr {-$xO - $wO / 2}] 0 [expr {-$xO + $wO / 2}] 0.6
pin outn metal3 [expr {$xO - $wO / 2}] 0 [expr {$xO + $wO / 2}] 0.6
pin vcm metal3 [expr {-$xBias - 0.3}] [expr {$top - 0.6}] [expr {-$xBias + 0.3}] $top
pin ibias metal3 [expr {$xBias - 0.3}] [expr {$top - 0.6}] [expr {$xBias + 0.3}] $top

# WRITE
select top cell
save $cell
writeall force {*}[lsearch -all -inline [cellname list allcells] ${cell}_*]
gds write $cell.gds
quit -noprompt
