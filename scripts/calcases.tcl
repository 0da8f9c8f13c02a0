namespace eval calcases {
    variable step [expr {1.0 / 440.0}]   ;# 1/Q change a code, as the Q bank's
}

# SYNTHETIC Q TABLES
# 1/Q falls on a straight line whose zero lies half a code below the threshold, the lowest
# code with a right-half-plane pair. "never" puts the zero 7.5 codes past the top, a Q of
# about 60 at code 63. f0 keeps the base table's mean slope, and its value at the base
# threshold moves to the new one, because the capacitor trim centres each die at its own
# calibration code.
proc calcases::table {key threshold f0s base_threshold} {
    variable step
    if {$threshold eq "never"} {
        set zero 70.5
        set centre 63
    } elseif {[string is integer -strict $threshold] && $threshold >= 0 && $threshold <= 63} {
        set zero [expr {$threshold - 0.5}]
        set centre $threshold
    } else {
        error "threshold '$threshold' is neither a code nor never"
    }
    set slope [expr {([lindex $f0s 63] - [lindex $f0s 0]) / 63.0}]
    set f0_centre [lindex $f0s $base_threshold]
    set rows {}
    for {set code 0} {$code < 64} {incr code} {
        set inverse [expr {($zero - $code) * $step}]
        set f0 [expr {$f0_centre + ($code - $centre) * $slope}]
        lappend rows [format "%s %d %.6g %.6g" $key $code [expr {1.0 / $inverse}] $f0]
    }
    return $rows
}

proc calcases::expected_code {threshold} {
    return [expr {max($threshold - 2, 0)}]
}

# A copy of a parameter file's lines with both calibration-mode tables replaced, and the
# thresholds and codes set to match. Every other key is kept. Conversion mode gets one
# row at each code, equal to the calibration row, because the reader needs one there and
# a calibration run never reads it.
proc calcases::rewrite {lines thresholds} {
    set kept {}
    set f0s {a {} b {}}
    set base {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*res_cal_([ab])\s} $line -> side]} {
            if {![regexp {^\s*res_cal_[ab]\s+(\d+)\s+\S+\s+(\S+)\s*$} $line -> code f0]
                    || ![string is double -strict $f0]} {
                error "line $number: garbled table row '$line'"
            }
            if {$code != [llength [dict get $f0s $side]]} {
                error "line $number: res_cal_$side row $code out of order"
            }
            dict lappend f0s $side $f0
            continue
        }
        if {[regexp {^\s*threshold_([ab])\s+(\S+)\s*$} $line -> side value]} {
            if {![string is integer -strict $value] || $value < 0 || $value > 63} {
                error "line $number: garbled threshold '$line'"
            }
            dict set base $side $value
            continue
        }
        if {[regexp {^\s*(code_[ab]|res_conv_[ab])\s} $line]} continue
        lappend kept $line
    }
    foreach side {a b} {
        if {[llength [dict get $f0s $side]] != 64} {
            error "the parameters hold [llength [dict get $f0s $side]] res_cal_$side rows, not 64"
        }
        if {![dict exists $base $side]} { error "the parameters hold no threshold_$side" }
        set threshold [dict get $thresholds $side]
        set reached [expr {$threshold eq "never" ? 63 : $threshold}]
        set code [expected_code $reached]
        set rows [table res_cal_$side $threshold [dict get $f0s $side] [dict get $base $side]]
        lappend kept "threshold_$side $reached" "code_$side $code" {*}$rows
        lappend kept [regsub {^res_cal_} [lindex $rows $code] res_conv_]
    }
    return $kept
}

proc calcases::write {base path thresholds} {
    if {![file readable $base]} { error "cannot read $base" }
    set chan [open $base]
    set lines [split [read $chan] \n]
    close $chan
    set chan [open $path w]
    puts $chan [join [rewrite $lines $thresholds] \n]
    close $chan
}

# EXPECTED RESULT
# A threshold at 0 or none in range must fail with both codes at 0. Otherwise the search
# must pass, a threshold of 1 or 2 must give code 0, and any other threshold a code within
# one of the threshold less two.
proc calcases::judge {thresholds code_a code_b fail} {
    set levels [dict values $thresholds]
    if {"never" in $levels || 0 in $levels} {
        return [expr {$fail == 1 && $code_a == 0 && $code_b == 0}]
    }
    if {$fail != 0} { return 0 }
    foreach side {a b} code [list $code_a $code_b] {
        set threshold [dict get $thresholds $side]
        if {$threshold <= 2} {
            if {$code != 0} { return 0 }
        } elseif {abs($code - [expected_code $threshold]) > 1} {
            return 0
        }
    }
    return 1
}
