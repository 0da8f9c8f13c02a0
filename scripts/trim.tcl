source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval trim {
    variable vdd 1.8
    variable count 0
    variable sweeps 0
    variable target 20e6
    variable trim_bits 7
    variable trim_prefix vt
    variable fixed_part 0.57     ;# trimmed C over nominal at trim code 0
    variable trim_step 0.0052    ;# one trim LSB over nominal C
    variable code_bits 6
    variable inverse_step 2.1e-3 ;# expected fall of 1/Q a code, only a first guess
    variable points 11           ;# AC points a sweep
    variable current {}          ;# trim code last set
    variable calibrations {}     ;# calibration per trim code tried in calibrated_search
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
    variable current
    set_bits $trim_prefix $value $trim_bits
    set current $value
}

# COMPLEX ARITHMETIC
# A complex number is a list of its real and imaginary parts.

proc trim::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc trim::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc trim::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} { error "complex division by zero" }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc trim::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# POLE FIT
# The interpolating polynomial through samples y at real abscissas x, continued to
# complex x, and its root nearest a start value by Newton steps.
proc trim::poly_root {xs ys start} {
    set n [llength $xs]
    set coef $ys
    for {set j 1} {$j < $n} {incr j} {
        for {set i [expr {$n - 1}]} {$i >= $j} {incr i -1} {
            set width [expr {[lindex $xs $i] - [lindex $xs [expr {$i - $j}]]}]
            set difference [csub [lindex $coef $i] [lindex $coef [expr {$i - 1}]]]
            lset coef $i [list [expr {[lindex $difference 0] / $width}] [expr {[lindex $difference 1] / $width}]]
        }
    }
    set z $start
    for {set step 0} {$step < 60} {incr step} {
        set value [lindex $coef end]
        set slope {0.0 0.0}
        for {set i [expr {$n - 2}]} {$i >= 0} {incr i -1} {
            set offset [csub $z [list [lindex $xs $i] 0.0]]
            set slope [cmul $slope $offset]
            lset slope 0 [expr {[lindex $slope 0] + [lindex $value 0]}]
            lset slope 1 [expr {[lindex $slope 1] + [lindex $value 1]}]
            set value [cmul $value $offset]
            lset value 0 [expr {[lindex $value 0] + [lindex $coef $i 0]}]
            lset value 1 [expr {[lindex $value 1] + [lindex $coef $i 1]}]
        }
        set move [cdiv $value $slope]
        set z [csub $z $move]
        if {[cabs $move] < 1e-13} { return $z }
    }
    error "pole fit did not converge"
}

# Signed Q and f0 from samples of 1/H. The pole pair's upper root sits at
# f0 (sqrt(1 - 1/4Q^2) + j/2Q) in the complex frequency plane, so Q is |f|/(2 Im f),
# negative for a right-half-plane pair. Five samples around the smallest |1/H| give
# the root, and four of them give a second one whose distance bounds the error.
proc trim::fit_pole {frequencies inverses} {
    set n [llength $frequencies]
    if {$n < 5 || [llength $inverses] != $n} { error "pole fit needs five or more samples" }
    set nearest 0
    for {set i 1} {$i < $n} {incr i} {
        if {[cabs [lindex $inverses $i]] < [cabs [lindex $inverses $nearest]]} { set nearest $i }
    }
    set first [expr {min(max($nearest - 2, 0), $n - 5)}]
    set centre [lindex $frequencies [expr {$first + 2}]]
    set xs {}
    foreach f [lrange $frequencies $first [expr {$first + 4}]] {
        lappend xs [expr {($f - $centre) / $centre}]
    }
    set ys [lrange $inverses $first [expr {$first + 4}]]

    # start from the chord through the nearest sample's neighbours
    set low [expr {max($nearest - 1, 0)}]
    set high [expr {min($nearest + 1, $n - 1)}]
    set chord [cdiv [csub [lindex $inverses $high] [lindex $inverses $low]] \
        [list [expr {([lindex $frequencies $high] - [lindex $frequencies $low]) / $centre}] 0.0]]
    set here [list [expr {([lindex $frequencies $nearest] - $centre) / $centre}] 0.0]
    set start [csub $here [cdiv [lindex $inverses $nearest] $chord]]

    set root [poly_root $xs $ys $start]
    set drop [expr {abs([lindex $root 0] - [lindex $xs 0]) > abs([lindex $root 0] - [lindex $xs 4]) ? 0 : 4}]
    set check [poly_root [lreplace $xs $drop $drop] [lreplace $ys $drop $drop] $root]
    set real [expr {$centre * (1.0 + [lindex $root 0])}]
    set imaginary [expr {$centre * [lindex $root 1]}]
    set error [expr {$centre * [cabs [csub $root $check]]}]
    if {$imaginary == 0.0} { error "pole fit put the pair on the axis at $real Hz" }
    set f0 [expr {hypot($real, $imaginary)}]
    return [list [expr {$f0 / (2.0 * $imaginary)}] $f0 $imaginary $error]
}

# RESONANCE
# One linear AC sweep of the transfer; returns its frequencies and 1/H samples.
# Every AC run repeats the operating point, which costs far more than the points
# on the whole modulator, so a measurement is one sweep whenever the centre is near.
proc trim::sweep_once {expression fstart fstop points} {
    lassign [ac_samples [list "1/($expression)"] $fstart $fstop $points] frequencies responses
    return [list $frequencies [lindex $responses 0]]
}

# One linear AC sweep of several expressions; returns the frequencies and one list of
# complex samples for each expression.
proc trim::ac_samples {expressions fstart fstop points} {
    variable sweeps
    incr sweeps
    spice::cmd "ac lin $points $fstart $fstop"
    spice::cmd "set numdgt=12"
    set responses {}
    set frequencies {}
    foreach expression $expressions {
        spice::cmd "let trim_transfer = $expression"
        set lines [spice::cmd "print real(trim_transfer) imag(trim_transfer)"]
        set frequencies {}
        set samples {}
        foreach line $lines {
            if {[regexp {^\s*\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> f re im]
                && [string is double -strict $f] && [string is double -strict $re] && [string is double -strict $im]} {
                lappend frequencies $f
                lappend samples [list $re $im]
            }
        }
        if {[llength $frequencies] != $points} {
            error "AC sweep of $expression over $fstart to $fstop Hz gave [llength $frequencies] of $points points"
        }
        lappend responses $samples
    }
    spice::cmd "unset numdgt"
    spice::cmd "destroy all"
    return [list $frequencies $responses]
}

# Signed Q and f0 of the pair near centre. The sweep spans span around centre. It
# moves onto the fitted root while the root lies outside, and narrows fourfold while
# the fit is loose, which it is when the next resonator's pair sits within a few
# bandwidths and bends 1/H.
proc trim::resonance {expression {centre 20e6} {span 4e6}} {
    variable count
    variable points
    incr count
    for {set attempt 0} {$attempt < 6} {incr attempt} {
        set fstart [expr {max($centre - $span / 2.0, 1e5)}]
        set fstop [expr {$fstart + $span}]
        lassign [sweep_once $expression $fstart $fstop $points] frequencies inverses
        if {[catch {fit_pole $frequencies $inverses} fit]} {
            set span [expr {min(2.0 * $span, $centre)}]
            continue
        }
        lassign $fit q f0 imaginary error
        if {$f0 <= $fstart || $f0 >= $fstop} {
            set centre [expr {min(max($f0, 0.5 * $centre), 2.0 * $centre)}]
        } elseif {$error > 0.02 * abs($imaginary) + 1e-7 * $f0} {
            set centre $f0
            set span [expr {max($span / 4.0, 2e4)}]
            set loose [list $q $f0 $imaginary $error]
        } else {
            return [list $q $f0]
        }
    }

    # At low Q a pair of the next resonator can stay within the fit window. The loose
    # result is still taken when its sign is beyond doubt.
    if {[info exists loose]} {
        lassign $loose q f0 imaginary error
        if {$error < 0.3 * abs($imaginary)} { return [list $q $f0] }
    }
    error "no settled resonance near $centre Hz"
}

proc trim::q_at {prefix code expression {centre {}}} {
    variable code_bits
    variable target
    set_bits $prefix $code $code_bits
    if {$centre eq {}} {
        return [resonance $expression $target]
    }
    return [resonance $expression $centre 1e6]
}

# Q per code: a list of code, Q and f0 triples.
proc trim::sweep {prefix expression {codes {}}} {
    variable code_bits
    variable target
    if {$codes eq {}} {
        for {set code 0} {$code < (1 << $code_bits)} {incr code} { lappend codes $code }
    }
    set result {}
    set centre {}
    foreach code $codes {
        lassign [q_at $prefix $code $expression $centre] q f
        lappend result [list $code $q $f]
        set centre $f
    }
    return $result
}

# THRESHOLD
# Lowest code with a right-half-plane pair. 1/Q falls nearly linearly with the code,
# so each probe goes where the line through the two results nearest zero crosses it.
# After five probes the search falls back to bisection.
# Returns 1 << code_bits when no code oscillates.
proc trim::threshold {prefix expression {guess 32}} {
    variable code_bits
    variable target
    variable inverse_step
    set top [expr {(1 << $code_bits) - 1}]
    set stable -1
    set unstable [expr {$top + 1}]
    set centre {}
    set probe [expr {min(max($guess, 0), $top)}]
    set known [dict create]
    for {set count 0} {$count < 3 * $code_bits && $unstable - $stable > 1} {incr count} {
        lassign [q_at $prefix $probe $expression $centre] q f
        set centre $f
        dict set known $probe [expr {1.0 / $q}]
        if {$q < 0} {
            set unstable $probe
        } else {
            set stable $probe
        }
        if {$unstable - $stable <= 1} break

        # zero crossing of the line through the two results nearest zero
        set near [lsort -real -index 1 [lmap code [dict keys $known] {
            list $code [expr {abs([dict get $known $code])}]
        }]]
        set code [lindex $near 0 0]
        set inverse [dict get $known $code]
        set slope [expr {-$inverse_step}]
        if {[llength $near] > 1} {
            set other [lindex $near 1 0]
            set candidate [expr {($inverse - [dict get $known $other]) / double($code - $other)}]
            if {$candidate < 0} { set slope $candidate }
        }
        set crossing [expr {$code - $inverse / $slope}]
        set probe [expr {min(max(int(ceil($crossing)), $stable + 1), $unstable)}]
        if {$probe == $unstable} { incr probe -1 }
        if {$count >= 4} { set probe [expr {($stable + $unstable) / 2}] }
    }
    if {$unstable - $stable > 1} {
        error "threshold search did not close between $stable and $unstable"
    }
    return $unstable
}

# CAPACITOR TRIM
# f0 goes as 1/C, so the trim code is predicted from the measured f0, and a neighbour
# is measured only when the same law puts it within a fifth of a step of the best miss.
# measure is a command prefix that takes a centre and a span and returns the frequency to
# steer by, the miss to minimise and the half-spread of the resonances around the
# steering frequency. Returns the trim code, its steering frequency and its miss.
proc trim::retrim {measure start} {
    variable target
    variable trim_bits
    variable fixed_part
    variable trim_step
    set top [expr {(1 << $trim_bits) - 1}]
    set code $start
    set seen [dict create]
    set centre $target
    for {set count 0} {$count < 8} {incr count} {
        if {![dict exists $seen $code]} {
            set_trim $code
            dict set seen $code [{*}$measure $centre [expr {$count ? 1e6 : 4e6}]]
        }
        set f [lindex [dict get $seen $code] 0]
        set centre $f
        set relative [expr {($fixed_part + $trim_step * $code) * $f / $target}]
        set next [expr {round(($relative - $fixed_part) / $trim_step)}]
        set next [expr {min(max($next, 0), $top)}]
        if {$next == $code} break
        set code $next
    }
    # Eight predictions that each led to a code not yet measured have not settled; a
    # prediction back onto a measured code has, and the best measured code is taken.
    if {$count == 8 && ![dict exists $seen $next]} {
        error "the trim search did not settle in 8 predictions (last code $code, next $next)"
    }
    lassign [dict get $seen $code] f miss spread
    foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
        if {$neighbour < 0 || $neighbour > $top || [dict exists $seen $neighbour]} continue
        set predicted [expr {$f * ($fixed_part + $trim_step * $code) / ($fixed_part + $trim_step * $neighbour)}]
        if {abs($predicted - $target) + $spread > $miss + 0.2 * abs($predicted - $f)} continue
        set_trim $neighbour
        dict set seen $neighbour [{*}$measure $f 1e6]
    }
    set best {}
    dict for {candidate measured} $seen {
        set miss [lindex $measured 1]
        if {$best eq {} || $miss < [lindex $best 1]} {
            set best [list $candidate $miss]
        }
    }
    set code [lindex $best 0]
    set_trim $code
    return [concat $code [lrange [dict get $seen $code] 0 1]]
}

# One resonance steers the trim by its own f0.
proc trim::single {expression centre span} {
    variable target
    set f [lindex [resonance $expression $centre $span] 1]
    return [list $f [expr {abs($f - $target)}] 0.0]
}

# CALIBRATED TRIM SEARCH
# The capacitor trim is a static pin and the chip searches its Q codes at start-up at that
# trim, so every trim code tried is calibrated first and measured after. A Q threshold moves
# with the trim (five codes across one carry has been seen), and codes searched at one trim
# can sit above the threshold at the next. calibrate is a command prefix that runs the
# searches at the present trim, leaves the deck in conversion and returns a dictionary whose
# key codes holds each code's source prefix and value; measure is as for retrim. Returns the
# chosen trim's calibration with the keys trim and trim_codes_tried added, the deck at that
# trim and its codes.
# One resonator's Q search at the present trim: the threshold, then the code two below it,
# which is set. Adds threshold_NAME, code_NAME and the code under codes to the dictionary
# named by resultVar, and returns the threshold.
proc trim::search_code {resultVar name prefix expression guess} {
    variable code_bits
    upvar 1 $resultVar result
    set found [threshold $prefix $expression $guess]
    set code [expr {min(max($found - 2, 0), (1 << $code_bits) - 1)}]
    set_bits $prefix $code $code_bits
    dict set result threshold_$name $found
    dict set result code_$name $code
    dict set result codes $prefix $code
    return $found
}

proc trim::calibrated_measure {calibrate measure centre span} {
    variable current
    variable calibrations
    dict set calibrations $current [{*}$calibrate]
    return [{*}$measure $centre $span]
}

proc trim::calibrated_search {calibrate measure start} {
    variable calibrations [dict create]
    variable code_bits
    set code [lindex [retrim [list trim::calibrated_measure $calibrate $measure] $start] 0]
    set result [dict get $calibrations $code]
    dict for {prefix value} [dict get $result codes] { set_bits $prefix $value $code_bits }
    dict set result trim $code
    dict set result trim_codes_tried [dict size $calibrations]
    return $result
}
