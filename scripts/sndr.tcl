#!/usr/bin/env tclsh
# usage: tclsh scripts/sndr.tcl FILE -tone-hz F ?-fs-hz F? ?-band-hz B? ?-spectrum FILE?
#
# SNDR of a tone in the band around fs/4 from a bitstream file (the "# bits N" format of
# demod.tcl, N a power of 2). The record is weighted by a 4-term Blackman-Harris window,
# whose sidelobes stay under -92 dB, because the shaped noise just outside the band is
# some 60 dB above the noise inside it. The tone's power is the sum over its main lobe,
# the tone's bin and LOBE bins on either side; every other bin within half the band of
# fs/4 is noise and distortion, scaled up for the bins the lobe takes away.

source [file join [file dirname [file normalize [info script]]] demod.tcl]

namespace eval sndr {
    variable lobe 4
    variable pi [expr {acos(-1)}]
}

# In-place radix-2 FFT of the lists named by re and im.
proc sndr::fft {reName imName} {
    upvar 1 $reName re $imName im
    variable pi
    set n [llength $re]
    if {$n < 2 || ($n & ($n - 1)) != 0} { error "FFT length $n is not a power of 2" }

    # BIT REVERSAL
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set t [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $t
            set t [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $t
        }
        set m [expr {$n >> 1}]
        while {$m >= 1 && ($j & $m)} {
            set j [expr {$j ^ $m}]
            set m [expr {$m >> 1}]
        }
        set j [expr {$j | $m}]
    }

    # BUTTERFLIES
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($angle * $k)}]
            set wi [expr {sin($angle * $k)}]
            for {set a $k} {$a < $n} {incr a $size} {
                set b [expr {$a + $half}]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set xr [expr {$wr * $br - $wi * $bi}]
                set xi [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $b [expr {$ar - $xr}]
                lset im $b [expr {$ai - $xi}]
                lset re $a [expr {$ar + $xr}]
                lset im $a [expr {$ai + $xi}]
            }
        }
    }
}

proc sndr::window {n} {
    variable pi
    set weights {}
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {2.0 * $pi * $k / $n}]
        lappend weights [expr {0.35875 - 0.48829 * cos($x) + 0.14128 * cos(2.0 * $x) - 0.01168 * cos(3.0 * $x)}]
    }
    return $weights
}

# One-sided power per bin, 0 to N/2 - 1, scaled so that a sine of amplitude A sums to
# A^2 / 2 over its lobe and white noise of variance s^2 to s^2 over every bin. A real
# record of N points runs as an N/2-point complex FFT of its even and odd samples.
proc sndr::power {samples} {
    variable pi
    set n [llength $samples]
    if {$n < 64 || ($n & ($n - 1)) != 0} {
        error "record of $n samples is not a power of 2 of at least 64"
    }
    set weights [window $n]
    set sum_squares 0.0
    set re {}
    set im {}
    for {set k 0} {$k < $n} {incr k 2} {
        set w0 [lindex $weights $k]
        set w1 [lindex $weights [expr {$k + 1}]]
        lappend re [expr {$w0 * [lindex $samples $k]}]
        lappend im [expr {$w1 * [lindex $samples [expr {$k + 1}]]}]
        set sum_squares [expr {$sum_squares + $w0 * $w0 + $w1 * $w1}]
    }
    fft re im

    set half [expr {$n / 2}]
    set scale [expr {2.0 / ($n * $sum_squares)}]
    set bins {}
    for {set m 0} {$m < $half} {incr m} {
        set mirror [expr {($half - $m) % $half}]
        set zr [lindex $re $m]
        set zi [lindex $im $m]
        set cr [lindex $re $mirror]
        set ci [expr {-[lindex $im $mirror]}]
        # even part (Z + conj Z') / 2, odd part (Z - conj Z') / 2j turned by the bin's twiddle
        set er [expr {($zr + $cr) / 2.0}]
        set ei [expr {($zi + $ci) / 2.0}]
        set or [expr {($zi - $ci) / 2.0}]
        set oi [expr {-($zr - $cr) / 2.0}]
        set angle [expr {-2.0 * $pi * $m / $n}]
        set tr [expr {cos($angle) * $or - sin($angle) * $oi}]
        set ti [expr {cos($angle) * $oi + sin($angle) * $or}]
        set xr [expr {$er + $tr}]
        set xi [expr {$ei + $ti}]
        lappend bins [expr {$scale * ($xr * $xr + $xi * $xi)}]
    }
    return $bins
}

# Figures of a tone of tone_hz in the band. Powers are relative to a full-scale sine
# (amplitude 1, power 1/2).
proc sndr::measure {samples fs_hz tone_hz band_hz} {
    variable lobe
    set n [llength $samples]
    set bins [power $samples]
    set resolution [expr {double($fs_hz) / $n}]
    set tone_bin [expr {round($tone_hz / $resolution)}]
    set centre [expr {$fs_hz / 4.0}]
    set low [expr {int(ceil(($centre - $band_hz / 2.0) / $resolution))}]
    set high [expr {int(floor(($centre + $band_hz / 2.0) / $resolution))}]
    if {abs($tone_hz / $resolution - $tone_bin) > 1e-6} {
        error "tone of $tone_hz Hz is not on a bin of the $n-point record"
    }
    if {$tone_bin - $lobe < $low || $tone_bin + $lobe > $high} {
        error "tone of $tone_hz Hz and its window lobe do not lie inside the band"
    }
    set signal 0.0
    set noise 0.0
    for {set m $low} {$m <= $high} {incr m} {
        if {abs($m - $tone_bin) <= $lobe} {
            set signal [expr {$signal + [lindex $bins $m]}]
        } else {
            set noise [expr {$noise + [lindex $bins $m]}]
        }
    }
    set width [expr {$high - $low + 1}]
    set noise [expr {$noise * $width / ($width - 2 * $lobe - 1)}]
    if {$signal <= 0.0 || $noise <= 0.0} { error "no tone or no noise in the band" }
    return [dict create \
        sndr_db [expr {10.0 * log10($signal / $noise)}] \
        signal_dbfs [expr {10.0 * log10($signal / 0.5)}] \
        noise_dbfs [expr {10.0 * log10($noise / 0.5)}] \
        band_bins $width]
}

# Peak SNDR and DR from {level_dbfs sndr_db} pairs. The SNDR line of slope 1 is fitted
# to the points at least 30 dB below the level of the peak whose tone stands 10 dB or
# more above the noise, and DR is the distance from its 0 dB crossing to the level of
# the peak. Returns the peak SNDR, its level, the crossing and DR.
proc sndr::dynamic_range {points} {
    set peak {}
    foreach point $points {
        if {[llength $point] != 2} { error "unreadable sweep point '$point'" }
        lassign $point level value
        if {![string is double -strict $level] || ![string is double -strict $value]} {
            error "unreadable sweep point '$point'"
        }
        if {$peak eq {} || $value > [lindex $peak 1]} { set peak $point }
    }
    if {$peak eq {}} { error "empty sweep" }
    lassign $peak peak_level peak_sndr
    set offsets {}
    foreach point $points {
        lassign $point level value
        if {$level <= $peak_level - 30.0 && $value >= 10.0} { lappend offsets [expr {$value - $level}] }
    }
    if {[llength $offsets] < 2} {
        error "fewer than two sweep points 30 dB or more below the peak's level with SNDR of 10 dB or more"
    }
    set intercept [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
    return [list $peak_sndr $peak_level [expr {-$intercept}] [expr {$peak_level + $intercept}]]
}

proc sndr::main {argv} {
    set path {}
    set fs_hz 80e6
    set band_hz 200e3
    set tone_hz {}
    set spectrum {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -fs-hz { set argv [lassign $argv fs_hz] }
            -band-hz { set argv [lassign $argv band_hz] }
            -tone-hz { set argv [lassign $argv tone_hz] }
            -spectrum { set argv [lassign $argv spectrum] }
            default {
                if {$path ne {}} { error "usage: sndr.tcl FILE -tone-hz F ?-fs-hz F? ?-band-hz B? ?-spectrum FILE?" }
                set path $word
            }
        }
    }
    foreach value [list $fs_hz $band_hz $tone_hz] {
        if {![string is double -strict $value]} {
            error "usage: sndr.tcl FILE -tone-hz F ?-fs-hz F? ?-band-hz B? ?-spectrum FILE?"
        }
    }
    set samples [demod::read_bits $path]
    set figures [measure $samples $fs_hz $tone_hz $band_hz]
    foreach name {sndr_db signal_dbfs noise_dbfs} {
        puts [format "%s = %.3f" $name [dict get $figures $name]]
    }
    if {$spectrum ne {}} { write_spectrum $spectrum $samples $fs_hz }
}

proc sndr::write_spectrum {path samples fs_hz} {
    set bins [power $samples]
    set resolution [expr {double($fs_hz) / [llength $samples]}]
    set chan [open $path w]
    puts $chan "# frequency_hz power_dbfs (per bin, 4-term Blackman-Harris, [llength $samples] points)"
    for {set m 0} {$m < [llength $bins]} {incr m} {
        set value [lindex $bins $m]
        puts $chan [format "%.1f %.2f" [expr {$m * $resolution}] \
            [expr {$value > 0.0 ? 10.0 * log10($value / 0.5) : -400.0}]]
    }
    close $chan
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sndr::main $argv} message]} {
        puts stderr "sndr: $message"
        exit 1
    }
}
