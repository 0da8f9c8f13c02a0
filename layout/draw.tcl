# GRID AND PAINT HELPERS
# Every x below is taken from the array's vertical axis and shifted by xAxis when painted.

set xAxis 0.0
set vias {}
set labels {}

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    global xAxis
    set xl [grid [expr {min($x1, $x2) + $xAxis}]]
    set xh [grid [expr {max($x1, $x2) + $xAxis}]]
    set yl [grid [expr {min($y1, $y2)}]]
    set yh [grid [expr {max($y1, $y2)}]]
    box values ${xl}um ${yl}um ${xh}um ${yh}um
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc vrun {layer x y1 y2 {w 0.3}} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
proc hrun {layer y x1 x2 {w 0.3}} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }

# Vias are painted after all wires, so that no later wire paint lands on a contact.
proc via {level x y} { global vias; lappend vias [list $level $x $y] }

proc paint_vias {} {
    global vias
    foreach v $vias {
        lassign $v level x y
        switch $level {
            1 { pad m1 $x $y 0.32 0.32; pad m2 $x $y 0.32 0.32 }
            2 { pad m2 $x $y 0.38 0.38; pad m3 $x $y 0.38 0.38 }
            3 { pad m3 $x $y 0.40 0.40; pad m4 $x $y 0.40 0.40 }
        }
    }
    foreach v $vias {
        lassign $v level x y
        switch $level {
            1 { pad via1 $x $y 0.26 0.26 }
            2 { pad via2 $x $y 0.28 0.28 }
            3 { pad via3 $x $y 0.32 0.32 }
        }
    }
}

proc pin {name layer x y} { global labels; lappend labels [list $name $layer $x $y] }

# DEVICE HELPERS
# Magic loses the instance of the first gencell in a session, so one throwaway call is made first.

magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 throwaway w 2 l 2
catch { select cell throwaway; delete }

proc make_def {type name args} {
    global cell
    magic::gencell sky130::sky130_fd_pr__$type gen_tmp {*}$args
    set def [instance list celldef gen_tmp]
    select cell gen_tmp
    delete
    cellname rename $def ${cell}_$name
    return ${cell}_$name
}

proc place {def inst x y {orient ""}} {
    global xAxis
    set cmd [list getcell $def]
    if {$orient ne ""} { lappend cmd $orient }
    lappend cmd child 0 0 parent [grid [expr {$x + $xAxis}]]um [grid $y]um
    {*}$cmd
    identify $inst
}

# MOS HELPERS
# Local x runs from the inner side of a device outward; dir mirrors it onto the p side.
# Source/drain columns of even index ("a") go to the inner vertical, odd ones ("b") to the outer.

proc mos_columns {nf pitch} {
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {($k - $nf / 2.0) * $pitch}] }
    return $xs
}

# Straps the columns to verticals at local -reach and +reach; returns the strap heights.
proc mos_straps {xc dir yDiff w nf pitch reach} {
    set shift [expr {($nf >= 2 || $pitch < 0.5) ? $w / 4.0 : 0.0}]
    set ya [expr {$yDiff + $shift}]
    set yb [expr {$yDiff - $shift}]
    set cols [mos_columns $nf $pitch]
    set lastA 0
    set firstB ""
    set k 0
    foreach lx $cols {
        if {$k % 2 == 0} {
            via 1 [expr {$xc + $dir * $lx}] $ya
            set lastA $lx
        } else {
            via 1 [expr {$xc + $dir * $lx}] $yb
            if {$firstB eq ""} { set firstB $lx }
        }
        incr k
    }
    hrun m2 $ya [expr {$xc - $dir * $reach}] [expr {$xc + $dir * ($lastA + 0.16)}] 0.32
    hrun m2 $yb [expr {$xc + $dir * ($firstB - 0.16)}] [expr {$xc + $dir * $reach}] 0.32
    return [list $ya $yb]
}

# nfet with its bottom guard on the vss rail; returns {ya yb yGateVia}
proc nfet {name inst xc dir w nf reach} {
    global yVss
    set y0 [expr {$yVss + $w / 2.0 + 0.785}]
    place $name $inst $xc $y0 [expr {$dir < 0 ? "h" : ""}]
    set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
    lassign [mos_straps $xc $dir $y0 $w $nf $pitch $reach] ya yb
    set g0 [expr {-($nf - 1) / 2.0 * $pitch}]
    set g1 [expr {-$g0}]
    set yBot1 [expr {$y0 - $w / 2.0 - 0.49}]
    set yBot2 [expr {$y0 - $w / 2.0 - 0.16}]
    if {$nf == 1} {
        # single finger: contacts top and bottom, the top one padded up to minimum area
        rect m1 [expr {$xc - 0.2}] $yBot1 [expr {$xc + 0.2}] $yBot2
        rect m1 [expr {$xc - 0.2}] [expr {$y0 + $w / 2.0 + 0.16}] [expr {$xc + 0.2}] [expr {$y0 + $w / 2.0 + 0.49}]
    } else {
        # gate contacts alternate top and bottom: both straps, joined on the inner side
        set xin [expr {-$nf / 2.0 * $pitch - 0.6}]
        rect m1 [expr {$xc + $dir * $xin}] $yBot1 [expr {$xc + $dir * ($g1 + 0.2)}] $yBot2
        set yTop1 [expr {$y0 + $w / 2.0 + 0.16}]
        set yTop2 [expr {$y0 + $w / 2.0 + 0.49}]
        rect m1 [expr {$xc + $dir * $xin}] $yTop1 [expr {$xc + $dir * ($g1 + 0.2)}] $yTop2
        rect m1 [expr {$xc + $dir * $xin}] $yBot1 [expr {$xc + $dir * ($xin + 0.2)}] $yTop2
    }
    set yg [expr {($yBot1 + $yBot2) / 2.0}]
    via 1 $xc $yg
    return [list $ya $yb $yg]
}

# pfet with its top guard on the vdd rail and every gate contact on top
proc pfet {name inst xc dir w nf pitch reach} {
    global yVdd
    set y0 [expr {$yVdd - $w / 2.0 - 0.655}]
    set yDiff [expr {$y0 - 0.18}]
    place $name $inst $xc $y0 [expr {$dir < 0 ? "h" : ""}]
    lassign [mos_straps $xc $dir $yDiff $w $nf $pitch $reach] ya yb
    set g1 [expr {($nf - 1) / 2.0 * $pitch}]
    set dt [expr {$yDiff + $w / 2.0}]
    rect m1 [expr {$xc - $g1 - 0.2}] [expr {$dt + 0.205}] [expr {$xc + $g1 + 0.2}] [expr {$dt + 0.535}]
    set yg [expr {$dt + 0.37}]
    via 1 $xc $yg
    return [list $ya $yb $yg [expr {$y0 - $w / 2.0 - 0.92}]]
}

proc nfet_half {nf} { expr {0.55 + 0.24 * $nf} }
proc pfet_half {nf pitch} { expr {$pitch > 0.5 ? 0.57 + 0.32 * $nf : 0.79} }

# RESISTOR LINKS
# Two unit contacts at height y: neighbours are joined in met2 at the contacts, others on a
# met3 track at yTrack.
proc link_units {x1 x2 y yTrack adjacent} {
    via 1 $x1 $y
    via 1 $x2 $y
    if {$adjacent} {
        hrun m2 $y [expr {min($x1, $x2) - 0.16}] [expr {max($x1, $x2) + 0.16}] 0.32
        return
    }
    foreach x [list $x1 $x2] {
        vrun m2 $x [expr {min($y, $yTrack) - 0.2}] [expr {max($y, $yTrack) + 0.2}] 0.3
        via 2 $x $yTrack
    }
    hrun m3 $yTrack [expr {min($x1, $x2) - 0.2}] [expr {max($x1, $x2) + 0.2}] 0.4
}

# LINES AND INVERTERS
# A net's wire positions are collected per table and drawn once at the end.
proc attach {table net x} { upvar #0 $table t; dict lappend t $net $x }

# One inverter standing on the vss rail and hanging from the vdd rail, its input on one gate
# line and its output on each line of outputs. driverN, driverP and yline come from the cell.
proc inverter {inst xc input outputs} {
    global driverN driverP yVss yVdd
    set reach 1.49
    set xa [expr {$xc - $reach}]
    set xb [expr {$xc + $reach}]
    lassign [nfet $driverN ${inst}_n $xc 1 1 1 $reach] nya nyb nyg
    lassign [pfet $driverP ${inst}_p $xc 1 2 1 0.44 $reach] pya pyb pyg
    vrun m2 $xa [expr {$yVss - 0.6}] [expr {$nya + 0.16}]
    via 1 $xa [expr {$yVss - 0.4}]
    vrun m2 $xa [expr {$pya - 0.16}] [expr {$yVdd + 0.6}]
    via 1 $xa [expr {$yVdd + 0.4}]
    vrun m2 $xb [expr {$pyb - 0.16}] [expr {$nyb + 0.16}]
    foreach output $outputs {
        via 2 $xb [yline $output]
        attach lineX $output $xb
    }
    vrun m2 $xc $pyg $nyg
    via 2 $xc [yline $input]
    attach lineX $input $xc
}

# A transmission gate's gates: the pfet's up to its line, the nfet's down to its own.
proc gate_drops {xc pyg nyg pGate nGate} {
    vrun m2 $xc $pyg [expr {[yline $pGate] + 0.2}]
    via 2 $xc [yline $pGate]
    attach lineX $pGate $xc
    vrun m2 $xc [expr {[yline $nGate] - 0.2}] $nyg
    via 2 $xc [yline $nGate]
    attach lineX $nGate $xc
}

# PORTS
# Labels go on last, in the subcircuit's port order.
proc write_ports {portOrder} {
    global labels xAxis
    foreach entry $labels {
        lassign $entry name layer x y
        pad $layer $x $y 0.2 0.2
        box values [grid [expr {$x + $xAxis - 0.05}]]um [grid [expr {$y - 0.05}]]um [grid [expr {$x + $xAxis + 0.05}]]um [grid [expr {$y + 0.05}]]um
        label $name c $layer
        port make [expr {[lsearch $portOrder $name] + 1}]
    }
}
