source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval trim {
    variable vdd 1.8
    variable count 0
    variable target 20e6
    variable trim_bits 7
    variable trim_prefix vt
    variable fixed_part 0.62     ;# trimmed C over nominal at trim code 0
    variable trim_step 0.0052    ;# one trim LSB over nominal C
    variable code_bits 6
}

proc trim::configure {args} {
    foreach {option value} $args {
        switch -- $option {
            -vdd { variable vdd $value }
            -target { variable target $value }
            -trim_prefix { variable trim_prefix $value }
            -trim_bits { variable trim_bits $value }
            -code_bits { variable code_bits $value }
            default { error "trim::configure: unknown option $option" }
        }
    }
}

# CODES
# Bit i of a code drives the source named prefix followed by i, at 0 or vdd.

proc trim::set_bits {prefix value width} {
    variable vdd
    if {$value < 0 || $value >= (1 << $width)} {
        error "code $value does not fit in $width bits"
    }
    for {set i 0} {$i < $width} {incr i} {
        set level [expr {(($value >> $i) & 1) ? $vdd : 0.0}]
        spice::cmd "alter $prefix$i dc = $level"
    }
}

proc trim::set_trim {value} {
    variable trim_prefix
    variable trim_bits
    set_bits $trim_prefix $value $trim_bits
}

# RESONANCE
# One linear AC sweep; returns the signed Q at the steepest phase slope,
# Q = -(f/2) dphi/df, that frequency, and whether it fell on the sweep's edge.
# A right-half-plane pair turns the slope positive.

proc trim::sweep_once {expression fstart fstop points} {
    variable count
    incr count
    spice::cmd "ac lin $points $fstart $fstop"
    spice::cmd "let trim_h = $expression"
    spice::cmd "let trim_slope = deriv(cph(trim_h))"
    spice::cmd "let trim_steep = abs(trim_slope)"
    set f [spice::meas ac trim_f$count "max_at trim_steep"]
    set grid [expr {($fstop - $fstart) / ($points - 1)}]
    set edge [expr {$f < $fstart + 2.0 * $grid || $f > $fstop - 2.0 * $grid}]

    # parabola through the steepest point and its neighbours
    if {!$edge} {
        set below [spice::meas ac trim_b$count "find trim_steep at=[expr {$f - $grid}]"]
        set peak [spice::meas ac trim_p$count "find trim_steep at=$f"]
        set above [spice::meas ac trim_a$count "find trim_steep at=[expr {$f + $grid}]"]
        set curvature [expr {$below - 2.0 * $peak + $above}]
        if {$curvature < 0} {
            set f [expr {$f + 0.5 * $grid * ($below - $above) / $curvature}]
        }
    }
    set slope [spice::meas ac trim_s$count "find trim_slope at=$f"]
    spice::cmd "destroy all"
    if {![string is double -strict $f] || ![string is double -strict $slope] || $slope == 0.0} {
        error "resonance sweep over $fstart to $fstop Hz gave '$f' and '$slope'"
    }
    return [list [expr {-$f / 2.0 * $slope}] $f $edge]
}

# Signed Q and f0 of the pair near centre. A coarse sweep finds the resonance, and
# falls back to a sweep from 0.4 to 2.5 times centre when the resonance lies outside it
# (the steepest slope then sits on an edge, or on a tail with |Q| below 2). Each zoom
# spans six bandwidths in 100 steps until the estimate settles.
proc trim::resonance {expression {centre 20e6} {span 4e6}} {
    set fstart [expr {max($centre - $span / 2.0, 1e5)}]
    lassign [sweep_once $expression $fstart [expr {$fstart + $span}] 201] q f edge
    set step [expr {$span / 200.0}]
    if {$edge || abs($q) < 2.0} {
        set fstart [expr {0.4 * $centre}]
        set span [expr {2.1 * $centre}]
        lassign [sweep_once $expression $fstart [expr {$fstart + $span}] 601] q f edge
        set step [expr {$span / 600.0}]
        if {$edge || abs($q) < 2.0} { error "no resonance between $fstart and [expr {$fstart + $span}] Hz" }
    }
    set settled 0
    for {set zoom 0} {$zoom < 6 && !$settled} {incr zoom} {
        set width [expr {min(max(6.0 * $f / max(abs($q), 1.0), 4.0 * $step, 200.0), 4e6)}]
        lassign [sweep_once $expression [expr {$f - $width / 2.0}] [expr {$f + $width / 2.0}] 101] qnew fnew edge
        set step [expr {$width / 100.0}]
        set settled [expr {!$edge && abs($qnew - $q) < 0.01 * abs($qnew) && $step <= 0.1 * $fnew / max(abs($qnew), 1.0)}]
        set agree [expr {!$edge && $qnew * $q > 0}]
        set q $qnew
        set f $fnew
    }

    # Very near the threshold |Q| may keep moving by more than 1%, but its sign holds.
    if {!$settled && !$agree} { error "resonance near $f Hz did not settle" }
    return [list $q $f]
}

proc trim::q_at {prefix code expression {centre {}}} {
    variable code_bits
    variable target
    if {$centre eq {}} { set centre $target }
    set_bits $prefix $code $code_bits
    return [resonance $expression $centre]
}

# Q per code: a list of code, Q and f0 triples.
proc trim::sweep {prefix expression {codes {}}} {
    variable code_bits
    variable target
    if {$codes eq {}} {
        for {set code 0} {$code < (1 << $code_bits)} {incr code} { lappend codes $code }
    }
    set result {}
    set centre $target
    foreach code $codes {
        lassign [q_at $prefix $code $expression $centre] q f
        lappend result [list $code $q $f]
        set centre $f
    }
    return $result
}

# THRESHOLD
# Lowest code with a right-half-plane pair. The sign of Q is monotone in the code, so
# the search steps out from the guess in growing strides until the threshold is
# bracketed, then bisects. Returns 1 << code_bits when no code oscillates.
proc trim::threshold {prefix expression {guess 32}} {
    variable code_bits
    variable target
    set top [expr {(1 << $code_bits) - 1}]
    set stable -1
    set unstable [expr {$top + 1}]
    set centre $target
    set probe [expr {min(max($guess, 0), $top)}]
    set stride 1
    for {set count 0} {$count < 4 * $code_bits && $unstable - $stable > 1} {incr count} {
        lassign [q_at $prefix $probe $expression $centre] q f
        set centre $f
        if {$q < 0} {
            set unstable $probe
            set probe [expr {max($probe - $stride, $stable + 1)}]
        } else {
            set stable $probe
            set probe [expr {min($probe + $stride, $unstable - 1)}]
        }
        set stride [expr {2 * $stride}]
        if {$stable >= 0 && $unstable <= $top} {
            set probe [expr {($stable + $unstable) / 2}]
        }
    }
    if {$unstable - $stable > 1} {
        error "threshold search did not close between $stable and $unstable"
    }
    return $unstable
}

# CAPACITOR TRIM
# f0 goes as 1/C, so the trim code is predicted from the measured f0 and refined on
# its neighbours. Returns the trim code, its f0 and Q.
proc trim::retrim {expression start} {
    variable target
    variable trim_bits
    variable fixed_part
    variable trim_step
    set top [expr {(1 << $trim_bits) - 1}]
    set code $start
    set seen [dict create]
    for {set count 0} {$count < 8} {incr count} {
        if {![dict exists $seen $code]} {
            set_trim $code
            dict set seen $code [resonance $expression $target]
        }
        lassign [dict get $seen $code] q f
        set relative [expr {($fixed_part + $trim_step * $code) * $f / $target}]
        set next [expr {round(($relative - $fixed_part) / $trim_step)}]
        set next [expr {min(max($next, 0), $top)}]
        if {$next == $code} break
        set code $next
    }
    foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
        if {$neighbour < 0 || $neighbour > $top || [dict exists $seen $neighbour]} continue
        set_trim $neighbour
        dict set seen $neighbour [resonance $expression $target]
    }
    set best {}
    dict for {candidate measured} $seen {
        set miss [expr {abs([lindex $measured 1] - $target)}]
        if {$best eq {} || $miss < [lindex $best 1]} {
            set best [list $candidate $miss]
        }
    }
    set code [lindex $best 0]
    set_trim $code
    return [concat $code [lreverse [dict get $seen $code]]]
}

# ITERATED SEARCH
# Each resonator is a pair of its code-source prefix and its transfer expression.
# Trim at the estimated codes, find each threshold in turn with the others at their
# current codes, set each code two below, re-trim on the first resonator, and repeat
# until the trim moves by one LSB at most.
proc trim::search {resonators {estimate 30} {start 73} {limit 6}} {
    variable code_bits
    set codes {}
    foreach resonator $resonators {
        lassign $resonator prefix expression
        set_bits $prefix $estimate $code_bits
        lappend codes $estimate
    }
    set first [lindex $resonators 0 1]
    set trim [lindex [retrim $first $start] 0]
    set thresholds {}
    set iterations 0
    set converged 0
    while {$iterations < $limit} {
        incr iterations
        set found {}
        set index 0
        foreach resonator $resonators {
            lassign $resonator prefix expression
            set guess [expr {$thresholds eq {} ? [lindex $codes $index] : [lindex $thresholds $index]}]
            set threshold [threshold $prefix $expression $guess]
            lappend found $threshold
            set code [expr {min(max($threshold - 2, 0), (1 << $code_bits) - 1)}]
            set_bits $prefix $code $code_bits
            lset codes $index $code
            incr index
        }
        set thresholds $found
        set previous $trim
        set trim [lindex [retrim $first $trim] 0]
        if {abs($trim - $previous) <= 1} {
            set converged 1
            break
        }
    }
    return [dict create trim $trim codes $codes thresholds $thresholds \
        iterations $iterations converged $converged]
}
