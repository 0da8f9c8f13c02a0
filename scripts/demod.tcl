#!/usr/bin/env tclsh
# usage: tclsh scripts/demod.tcl FILE ?-last N?
#
# A bitstream file holds a "# bits N" line and then N lines of 0 or 1 (1 is +1).
# Bits are indexed from the first bit of the file, so the phase does not depend
# on the window. A tone m cos(pi k / 2 + phi) reads as magnitude m and phase phi,
# and m = 1 is full scale.

namespace eval demod {}

proc demod::read_bits {path} {
    if {![file readable $path]} {
        error "cannot read bitstream file '$path'"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan

    set declared {}
    set bits {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {}} continue
        if {[regexp {^#\s*bits\s+(\d+)\s*$} $line -> count]} {
            if {$declared ne {}} {
                error "$path:$number: second bits header"
            }
            set declared $count
            continue
        }
        if {[string index $line 0] eq "#"} continue
        if {$line ne "0" && $line ne "1"} {
            error "$path:$number: garbled line '$line', expected 0 or 1"
        }
        lappend bits [expr {$line eq "1" ? 1 : -1}]
    }

    if {$declared eq {}} {
        error "$path: no '# bits N' header"
    }
    if {[llength $bits] != $declared} {
        error "$path: truncated or padded, header says $declared bits, file holds [llength $bits]"
    }
    return $bits
}

# Magnitude and phase (degrees) of the fs/4 component of the last $last samples.
# Samples are bits as +1 and -1, or any real values such as input voltages.
proc demod::tone {samples last} {
    set total [llength $samples]
    if {$last < 4 || $last % 4 != 0} {
        error "window of $last samples is not a positive multiple of 4"
    }
    if {$last > $total} {
        error "window of $last samples is longer than the $total given"
    }
    set cosine {1 0 -1 0}
    set sine {0 1 0 -1}
    set inphase 0.0
    set quadrature 0.0
    for {set k [expr {$total - $last}]} {$k < $total} {incr k} {
        set y [lindex $samples $k]
        set inphase [expr {$inphase + $y * [lindex $cosine [expr {$k % 4}]]}]
        set quadrature [expr {$quadrature + $y * [lindex $sine [expr {$k % 4}]]}]
    }
    set magnitude [expr {2.0 * hypot($inphase, $quadrature) / $last}]
    set phase [expr {atan2(-$quadrature, $inphase) * 180.0 / acos(-1)}]
    return [list $magnitude $phase]
}

proc demod::main {argv} {
    set last 256
    set path {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -last { set argv [lassign $argv last] }
            default {
                if {$path ne {}} { error "usage: demod.tcl FILE ?-last N?" }
                set path $word
            }
        }
    }
    if {$path eq {} || ![string is integer -strict $last]} {
        error "usage: demod.tcl FILE ?-last N?"
    }
    lassign [demod::tone [demod::read_bits $path] $last] magnitude phase
    if {$magnitude <= 0} {
        error "$path: no fs/4 component in the last $last bits"
    }
    puts [format "magnitude = %.6f" $magnitude]
    puts [format "magnitude_dbfs = %.4f" [expr {20.0 * log10($magnitude)}]]
    puts [format "phase_deg = %.3f" $phase]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {demod::main $argv} message]} {
        puts stderr "demod: $message"
        exit 1
    }
}
