#!/usr/bin/env tclsh
# usage: tclsh scripts/qcal_sweep.tcl DIR QUENCH OBSERVE OBSERVE_0 WINDOW TOGGLES_MIN TOGGLES_MAX
#            ?-kick SCALE? ?-step INVERSE?
#
# Builds the model with gorq_qcal at the given parameters and runs the logic bench's cases
# at every threshold from 0 to 63 and none, on both resonators, at three offsets. -kick
# scales both kick currents, and -step sets the 1/Q step of the tables to 1/INVERSE.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/model.tcl
source scripts/calcases.tcl

proc sweep {dir values kick} {
    set names {QUENCH OBSERVE OBSERVE_0 WINDOW TOGGLES_MIN TOGGLES_MAX}
    if {[llength $values] != [llength $names]} { error "give [join $names {, }]" }
    foreach value $values {
        if {![string is integer -strict $value] || $value < 1} { error "'$value' is not a cycle count" }
    }

    # LOGIC COPY
    # The model builds whatever file model::logic names, so a copy with new defaults
    # stands in for rtl/gorq_qcal.sv.
    file mkdir $dir
    set dir [file normalize $dir]
    set chan [open rtl/gorq_qcal.sv]
    set text [read $chan]
    close $chan
    foreach name $names value $values {
        if {![regsub "parameter int $name\\s+= \\d+" $text "parameter int $name = $value" text]} {
            error "rtl/gorq_qcal.sv has no parameter $name"
        }
    }
    set copy [file join $dir gorq_qcal.sv]
    set chan [open $copy w]
    puts -nonewline $chan $text
    close $chan
    set model::logic $copy
    set binary [model::build [file join $dir model]]

    # CASES
    set typical {a 43 b 41}
    set thresholds {}
    for {set code 0} {$code < 64} {incr code} { lappend thresholds $code }
    lappend thresholds never
    set failures 0
    set cases 0
    set missed {}
    foreach side {a b} {
        foreach threshold $thresholds {
            set case_thresholds [dict replace $typical $side $threshold]
            set path [file join $dir case.txt]
            calcases::write tests/cases/params_tt.txt $path $case_thresholds
            if {$kick != 1.0} { scale_kicks $path $kick }
            foreach offset {0.0105 0.0 -0.0105} {
                set result [model::run $binary $path +mode=cal +offset_v=$offset]
                set got [list [dict get $result code_a] [dict get $result code_b] [dict get $result fail]]
                incr cases
                if {![calcases::judge $case_thresholds {*}$got]} {
                    incr failures
                    lappend missed "$side$threshold@[expr {$offset * 1e3}]mV"
                }
            }
        }
    }
    puts "parameters = [join $values { }], kick x$kick, step 1/[expr {round(1.0 / $calcases::step)}]"
    puts "cases = $cases"
    puts "failures = $failures"
    if {$failures} { puts "missed = [join $missed { }]" }
}

proc scale_kicks {path scale} {
    set chan [open $path]
    set lines [split [read $chan] \n]
    close $chan
    set scaled 0
    set kept {}
    foreach line $lines {
        if {[regexp {^(kick_[ab]_current_a)\s+(\S+)\s*$} $line -> key value]} {
            set line "$key [expr {$value * $scale}]"
            incr scaled
        }
        lappend kept $line
    }
    if {$scaled != 2} { error "$path: found $scaled kick currents, not 2" }
    set chan [open $path w]
    puts $chan [join $kept \n]
    close $chan
}

set usage "usage: qcal_sweep.tcl DIR QUENCH OBSERVE OBSERVE_0 WINDOW TOGGLES_MIN TOGGLES_MAX ?-kick SCALE? ?-step INVERSE?"
set kick 1.0
set options [lrange $argv 7 end]
while {[llength $options]} {
    set options [lassign $options word value]
    switch -- $word {
        -kick { set kick $value }
        -step { set calcases::step [expr {1.0 / $value}] }
        default { puts stderr $usage; exit 2 }
    }
}
if {[llength $argv] < 7 || ![string is double -strict $kick]} {
    puts stderr $usage
    exit 2
}
if {[catch {sweep [lindex $argv 0] [lrange $argv 1 6] $kick} message]} {
    puts stderr "qcal_sweep: $message"
    exit 1
}
