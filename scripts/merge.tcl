# Parallel fingers of an extracted netlist as one instance each.
#
# Magic extracts every finger of a transistor as its own device, so the drawn resonator
# simulates 678 transistors where its schematic has 224 (with nf). This writes each set
# of fingers that share drain, gate, source, bulk, model, w and l (drain and source taken
# either way round) as one instance with m = k and mult = k: m multiplies the finger,
# and the kit's models divide the mismatch sigma by sqrt(l w mult), which is the sigma of
# k fingers in parallel. Junction areas and perimeters are the fingers' mean, so that k
# copies carry their sum. Every other line, wiring capacitors and resistors included,
# is copied as it is.
#
#   tclsh scripts/merge.tcl IN OUT

namespace eval merge {}

# Parse "name=value" pairs into a dict.
proc merge::values {words} {
    set found [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            error "merge: unreadable parameter '$word'"
        }
        dict set found [string tolower $key] $value
    }
    return $found
}

# A SPICE number with its scale suffix, as Magic writes areas and perimeters.
proc merge::number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "merge: unreadable number '$text'"
    }
    set scale [dict create {} 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# The merged text of one netlist.
proc merge::text {text} {
    set out {}
    set groups [dict create]
    set order {}
    foreach line [split $text \n] {
        if {[string match {+*} $line]} { error "merge: continuation lines are not read: $line" }
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || ![string match *fet* [lindex $words 5]]} {
            lappend out [list line $line]
            continue
        }
        lassign $words name d g s b model
        set params [merge::values [lrange $words 6 end]]
        foreach key {w l ad as pd ps} {
            if {![dict exists $params $key]} { error "merge: $name has no $key" }
        }
        if {[dict exists $params m] || [dict exists $params mult] || [dict exists $params nf]} {
            error "merge: $name is already multiplied"
        }
        # Drain and source in a fixed order, so that mirrored fingers fall together.
        set ends [lsort [list $d $s]]
        set key [list {*}$ends $g $b $model [dict get $params w] [dict get $params l]]
        if {![dict exists $groups $key]} {
            lappend out [list group $key]
            dict set groups $key [list $name $d $s {}]
        }
        set entry [dict get $groups $key]
        # A finger turned the other way has its drain where the first one has its source.
        if {$d ne [lindex $entry 1]} {
            set turned $params
            foreach {one other} {ad as pd ps} {
                dict set turned $one [dict get $params $other]
                dict set turned $other [dict get $params $one]
            }
            set params $turned
        }
        lset entry 3 [linsert [lindex $entry 3] end $params]
        dict set groups $key $entry
    }
    set lines {}
    set merged 0
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend lines $value
            continue
        }
        lassign [dict get $groups $value] name d s fingers
        lassign $value - - g b model w l
        set count [llength $fingers]
        set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
        foreach finger $fingers {
            foreach key {ad as pd ps} {
                dict set sums $key [expr {[dict get $sums $key] + [merge::number [dict get $finger $key]]}]
            }
        }
        set mean {}
        foreach key {ad pd as ps} {
            lappend mean "$key=[format %.6g [expr {[dict get $sums $key] / $count}]]"
        }
        set card "$name $d $g $s $b $model [join $mean] w=$w l=$l"
        if {$count > 1} {
            append card " m=$count mult=$count"
            incr merged [expr {$count - 1}]
        }
        lappend lines $card
    }
    return [list [join $lines \n] $merged]
}

if {[info exists argv0] && [file tail $argv0] eq "merge.tcl"} {
    if {[llength $argv] != 2} { error "usage: tclsh scripts/merge.tcl IN OUT" }
    lassign $argv source target
    set chan [open $source]
    set text [read $chan]
    close $chan
    lassign [merge::text $text] merged count
    set chan [open $target w]
    puts $chan "* [file tail $source] with parallel fingers merged by scripts/merge.tcl ($count fingers folded)"
    puts -nonewline $chan $merged
    close $chan
}
