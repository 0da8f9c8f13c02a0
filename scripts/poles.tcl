source [file join [file dirname [file normalize [info script]]] trim.tcl]

# Pole pairs of several transfers that share one denominator, fitted together. A complex
# number is a list of its real and imaginary parts, as in trim.tcl.
namespace eval poles {
    variable passes 8      ;# reweighted least-squares passes
    variable tolerance 1e-9
    variable points 41
    variable misfit_limit 1e-3
}

# REAL LEAST SQUARES
# Householder QR of the rows (each a list of coefficients followed by the right-hand side),
# after scaling each column to unit norm. Returns the solution.
proc poles::least_squares {rows} {
    set columns [expr {[llength [lindex $rows 0]] - 1}]
    set count [llength $rows]
    if {$count < $columns} { error "least squares: $count equations for $columns unknowns" }
    set scale {}
    for {set j 0} {$j < $columns} {incr j} {
        set norm 0.0
        foreach row $rows { set norm [expr {$norm + [lindex $row $j] ** 2}] }
        if {$norm == 0.0} { error "least squares: unknown $j appears in no equation" }
        lappend scale [expr {1.0 / sqrt($norm)}]
    }
    set matrix {}
    foreach row $rows {
        set scaled {}
        for {set j 0} {$j < $columns} {incr j} {
            lappend scaled [expr {[lindex $row $j] * [lindex $scale $j]}]
        }
        lappend scaled [lindex $row end]
        lappend matrix $scaled
    }

    for {set j 0} {$j < $columns} {incr j} {
        set norm 0.0
        for {set i $j} {$i < $count} {incr i} { set norm [expr {$norm + [lindex $matrix $i $j] ** 2}] }
        set norm [expr {sqrt($norm)}]
        if {$norm < 1e-12} { error "least squares: the equations do not fix unknown $j" }
        set pivot [lindex $matrix $j $j]
        set alpha [expr {$pivot > 0 ? -$norm : $norm}]
        set vector {}
        for {set i $j} {$i < $count} {incr i} { lappend vector [lindex $matrix $i $j] }
        lset vector 0 [expr {$pivot - $alpha}]
        set length 0.0
        foreach v $vector { set length [expr {$length + $v * $v}] }
        for {set k $j} {$k <= $columns} {incr k} {
            set dot 0.0
            for {set i $j} {$i < $count} {incr i} {
                set dot [expr {$dot + [lindex $vector [expr {$i - $j}]] * [lindex $matrix $i $k]}]
            }
            set factor [expr {2.0 * $dot / $length}]
            for {set i $j} {$i < $count} {incr i} {
                lset matrix $i $k [expr {[lindex $matrix $i $k] - $factor * [lindex $vector [expr {$i - $j}]]}]
            }
        }
    }

    set solution [lrepeat $columns 0.0]
    for {set j [expr {$columns - 1}]} {$j >= 0} {incr j -1} {
        set sum [lindex $matrix $j $columns]
        for {set k [expr {$j + 1}]} {$k < $columns} {incr k} {
            set sum [expr {$sum - [lindex $matrix $j $k] * [lindex $solution $k]}]
        }
        lset solution $j [expr {$sum / [lindex $matrix $j $j]}]
    }
    for {set j 0} {$j < $columns} {incr j} {
        lset solution $j [expr {[lindex $solution $j] * [lindex $scale $j]}]
    }
    return $solution
}

# POLYNOMIALS
# Coefficients run from the constant term up.
proc poles::evaluate {coefficients z} {
    set value {0.0 0.0}
    for {set i [expr {[llength $coefficients] - 1}]} {$i >= 0} {incr i -1} {
        set value [trim::cmul $value $z]
        lset value 0 [expr {[lindex $value 0] + [lindex $coefficients $i 0]}]
        lset value 1 [expr {[lindex $value 1] + [lindex $coefficients $i 1]}]
    }
    return $value
}

# Roots of a monic polynomial by simultaneous Newton steps (Durand-Kerner).
proc poles::roots {coefficients} {
    variable tolerance
    set degree [llength $coefficients]
    set monic [concat $coefficients [list {1.0 0.0}]]
    set radius 1.0
    foreach c $coefficients { set radius [expr {max($radius, 1.0 + [trim::cabs $c])}] }
    set roots {}
    for {set i 0} {$i < $degree} {incr i} {
        set angle [expr {0.4 + 6.283185307179586 * $i / $degree}]
        lappend roots [list [expr {0.5 * $radius * cos($angle)}] [expr {0.5 * $radius * sin($angle)}]]
    }
    for {set step 0} {$step < 500} {incr step} {
        set largest 0.0
        for {set i 0} {$i < $degree} {incr i} {
            set z [lindex $roots $i]
            set product {1.0 0.0}
            for {set j 0} {$j < $degree} {incr j} {
                if {$j != $i} { set product [trim::cmul $product [trim::csub $z [lindex $roots $j]]] }
            }
            set move [trim::cdiv [evaluate $monic $z] $product]
            lset roots $i [trim::csub $z $move]
            set largest [expr {max($largest, [trim::cabs $move] / max(1.0, [trim::cabs $z]))}]
        }
        if {$largest < $tolerance} { return $roots }
    }
    error "polynomial roots did not converge"
}

# FIT
# frequencies in Hz; responses holds one list of complex samples for each transfer. With
# u = (f - centre) / half, every transfer is N_k(u) / D(u), D monic of degree pairs and
# each N_k of the same degree, so that one root of D stands for each pair in the window
# and the pairs at negative frequencies fold into the numerators. Least squares on
# N_k - H_k D = 0, each equation weighted by 1/|D| of the previous pass (Sanathanan and
# Koerner). Returns a dictionary: pairs, a list of {q f0 residues} for each root sorted by Q
# from the lowest (Q negative for a right-half-plane pair, residues the size of the pair's
# residue in each transfer), and misfit, the largest distance of the fit from a sample over
# the transfer's largest sample.
proc poles::fit {frequencies responses pairs} {
    variable passes
    set points [llength $frequencies]
    set transfers [llength $responses]
    if {$pairs < 1} { error "pole fit needs one pair or more" }
    if {$transfers < 1} { error "pole fit needs a transfer" }
    foreach response $responses {
        if {[llength $response] != $points} { error "pole fit: [llength $response] samples for $points frequencies" }
        foreach sample $response {
            if {[llength $sample] != 2 || ![string is double -strict [lindex $sample 0]]
                || ![string is double -strict [lindex $sample 1]]} {
                error "pole fit: unreadable sample '$sample'"
            }
        }
    }
    set unknowns [expr {$transfers * ($pairs + 1) + $pairs}]
    if {2 * $transfers * $points < 2 * $unknowns + 2} {
        error "pole fit: $points frequencies are too few for $pairs pairs"
    }
    set low [tcl::mathfunc::min {*}$frequencies]
    set high [tcl::mathfunc::max {*}$frequencies]
    if {$high <= $low} { error "pole fit needs a span of frequencies" }
    set centre [expr {($low + $high) / 2.0}]
    set half [expr {($high - $low) / 2.0}]

    set us {}
    foreach f $frequencies { lappend us [list [expr {($f - $centre) / $half}] 0.0] }
    set weights [lrepeat $points 1.0]
    set denominator {}
    for {set pass 0} {$pass < $passes} {incr pass} {
        set rows {}
        for {set k 0} {$k < $transfers} {incr k} {
            for {set i 0} {$i < $points} {incr i} {
                set u [lindex $us $i]
                set h [lindex $responses $k $i]
                set w [lindex $weights $i]
                set power {1.0 0.0}
                set powers {}
                for {set j 0} {$j <= $pairs} {incr j} {
                    lappend powers $power
                    set power [trim::cmul $power $u]
                }
                # unknowns: real and imaginary parts of each numerator's coefficients, then D's
                set real [lrepeat [expr {2 * $unknowns}] 0.0]
                set imaginary $real
                for {set j 0} {$j <= $pairs} {incr j} {
                    lassign [lindex $powers $j] pr pi
                    set column [expr {2 * ($k * ($pairs + 1) + $j)}]
                    lset real $column [expr {$w * $pr}]
                    lset real [expr {$column + 1}] [expr {-$w * $pi}]
                    lset imaginary $column [expr {$w * $pi}]
                    lset imaginary [expr {$column + 1}] [expr {$w * $pr}]
                }
                for {set j 0} {$j < $pairs} {incr j} {
                    lassign [trim::cmul $h [lindex $powers $j]] hr hi
                    set column [expr {2 * ($transfers * ($pairs + 1) + $j)}]
                    lset real $column [expr {-$w * $hr}]
                    lset real [expr {$column + 1}] [expr {$w * $hi}]
                    lset imaginary $column [expr {-$w * $hi}]
                    lset imaginary [expr {$column + 1}] [expr {-$w * $hr}]
                }
                lassign [trim::cmul $h [lindex $powers $pairs]] hr hi
                lappend real [expr {$w * $hr}]
                lappend imaginary [expr {$w * $hi}]
                lappend rows $real $imaginary
            }
        }
        set solution [least_squares $rows]
        set denominator {}
        for {set j 0} {$j < $pairs} {incr j} {
            set column [expr {2 * ($transfers * ($pairs + 1) + $j)}]
            lappend denominator [lrange $solution $column [expr {$column + 1}]]
        }
        set monic [concat $denominator [list {1.0 0.0}]]
        set weights {}
        foreach u $us {
            set size [trim::cabs [evaluate $monic $u]]
            if {$size == 0.0} { error "pole fit: a root fell on a sample" }
            lappend weights [expr {1.0 / $size}]
        }
    }

    # numerators of the last pass
    set numerators {}
    for {set k 0} {$k < $transfers} {incr k} {
        set coefficients {}
        for {set j 0} {$j <= $pairs} {incr j} {
            set column [expr {2 * ($k * ($pairs + 1) + $j)}]
            lappend coefficients [lrange $solution $column [expr {$column + 1}]]
        }
        lappend numerators $coefficients
    }

    # Each pair's Q, f0 and the size of its residue in each transfer (per unit of u)
    set roots [roots $denominator]
    set result {}
    foreach root $roots {
        set real [expr {$centre + $half * [lindex $root 0]}]
        set imaginary [expr {$half * [lindex $root 1]}]
        if {$imaginary == 0.0} { error "pole fit put a pair on the axis at $real Hz" }
        set f0 [expr {hypot($real, $imaginary)}]
        set slope {1.0 0.0}
        foreach other $roots {
            if {$other ne $root} { set slope [trim::cmul $slope [trim::csub $root $other]] }
        }
        set residues {}
        foreach numerator $numerators {
            lappend residues [trim::cabs [trim::cdiv [evaluate $numerator $root] $slope]]
        }
        lappend result [list [expr {$f0 / (2.0 * $imaginary)}] $f0 $residues]
    }

    # largest distance of the fit from a sample over the transfer's largest sample
    set misfit 0.0
    set monic [concat $denominator [list {1.0 0.0}]]
    for {set k 0} {$k < $transfers} {incr k} {
        set largest 0.0
        foreach h [lindex $responses $k] { set largest [expr {max($largest, [trim::cabs $h])}] }
        if {$largest == 0.0} { error "pole fit: transfer $k is zero" }
        foreach u $us h [lindex $responses $k] {
            set fitted [trim::cdiv [evaluate [lindex $numerators $k] $u] [evaluate $monic $u]]
            set misfit [expr {max($misfit, [trim::cabs [trim::csub $fitted $h]] / $largest)}]
        }
    }
    return [dict create pairs [lsort -real -index 0 [lsort -real -index 1 $result]] misfit $misfit \
        centre $centre half $half denominator $denominator numerators $numerators]
}


# COUPLING
# With the drive into the first resonator alone, the first transfer is
# (u - b) / ((u - a)(u - b) - c): its zero is the second resonator's own pole b, and the
# pair of fitted poles gives a = p1 + p2 - b and c = a b - p1 p2. Returns the size of the
# coupling in units of 1/Q (2 sqrt|c| / f0 in hertz), its angle in degrees, and each
# resonator's own Q and f0 (the first, then the second).
proc poles::coupling {fit} {
    set centre [dict get $fit centre]
    set half [dict get $fit half]
    set denominator [dict get $fit denominator]
    if {[llength $denominator] != 2} { error "coupling needs a fit of two pairs" }
    set numerator [lindex [dict get $fit numerators] 0]
    set lead [lindex $numerator end]
    if {[trim::cabs $lead] == 0.0} { error "coupling: the first transfer's numerator has no leading term" }
    set monic {}
    foreach coefficient [lrange $numerator 0 end-1] { lappend monic [trim::cdiv $coefficient $lead] }
    lassign [roots $denominator] first second
    set middle [list [expr {([lindex $first 0] + [lindex $second 0]) / 2.0}] \
        [expr {([lindex $first 1] + [lindex $second 1]) / 2.0}]]
    set own {}
    foreach zero [roots $monic] {
        if {$own eq {} || [trim::cabs [trim::csub $zero $middle]] < [trim::cabs [trim::csub $own $middle]]} {
            set own $zero
        }
    }
    set sum [list [expr {[lindex $first 0] + [lindex $second 0]}] [expr {[lindex $first 1] + [lindex $second 1]}]]
    set driven [trim::csub $sum $own]
    set product [trim::csub [trim::cmul $driven $own] [trim::cmul $first $second]]

    set result {}
    set f0 [expr {$centre + $half * [lindex $middle 0]}]
    set size [expr {2.0 * $half * sqrt([trim::cabs $product]) / $f0}]
    lappend result $size [expr {atan2([lindex $product 1], [lindex $product 0]) * 180.0 / acos(-1)}]
    foreach root [list $driven $own] {
        set real [expr {$centre + $half * [lindex $root 0]}]
        set imaginary [expr {$half * [lindex $root 1]}]
        if {$imaginary == 0.0} { error "coupling put a resonator on the axis at $real Hz" }
        set frequency [expr {hypot($real, $imaginary)}]
        lappend result [expr {$frequency / (2.0 * $imaginary)}] $frequency
    }
    return $result
}

# MEASUREMENT
# Both pairs of the loop filter from the transfers to A's and B's outputs. The sweep moves
# onto the pairs while one lies outside it, and narrows to 1 MHz where a wide sweep's fit
# is loose. A fit that stays loose is an error.
proc poles::measure {expressions {centre 20e6} {span 1e6}} {
    variable misfit_limit
    variable points
    for {set attempt 0} {$attempt < 6} {incr attempt} {
        set fstart [expr {$centre - $span / 2.0}]
        set fstop [expr {$centre + $span / 2.0}]
        lassign [trim::ac_samples $expressions $fstart $fstop $points] frequencies responses
        set fit [fit $frequencies $responses 2]
        set f0s [lmap pair [dict get $fit pairs] { lindex $pair 1 }]
        set middle [expr {([lindex $f0s 0] + [lindex $f0s 1]) / 2.0}]
        if {[dict get $fit misfit] > $misfit_limit} {
            if {$span <= 1e6} {
                error "the pole fit near [format %.4g $centre] Hz stays loose (misfit [format %.2g [dict get $fit misfit]])"
            }
            set span 1e6
        } elseif {[tcl::mathfunc::min {*}$f0s] > $fstart && [tcl::mathfunc::max {*}$f0s] < $fstop} {
            return $fit
        }
        set centre [expr {min(max($middle, 0.5 * $centre), 2.0 * $centre)}]
    }
    error "no settled pair of resonances near $centre Hz"
}

# The trim's measure for both resonators together: the pairs' mean f0, the larger of
# their distances from the target, and half their spread.
proc poles::steer {expressions centre span} {
    set f0s [lmap pair [dict get [measure $expressions $centre $span] pairs] { lindex $pair 1 }]
    lassign $f0s first second
    set target $trim::target
    set miss [expr {max(abs($first - $target), abs($second - $target))}]
    return [list [expr {($first + $second) / 2.0}] $miss [expr {abs($first - $second) / 2.0}]]
}

# The figures of the rows: the lowest Q, the number of right-half-plane pairs and the
# offset from the target of the pair farthest from it, with its sign.
proc poles::worst {pairs target} {
    if {[llength $pairs] == 0} { error "no pairs to judge" }
    set lowest {}
    set unstable 0
    set offset 0.0
    foreach pair $pairs {
        lassign $pair q f0
        if {![string is double -strict $q] || ![string is double -strict $f0]} { error "unreadable pair '$pair'" }
        if {$lowest eq {} || $q < $lowest} { set lowest $q }
        if {$q < 0} { incr unstable }
        if {abs($f0 - $target) > abs($offset)} { set offset [expr {$f0 - $target}] }
    }
    return [list $lowest $unstable $offset]
}
