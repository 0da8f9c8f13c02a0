# Breaks a feedback loop inside a netlist by moving chosen device terminals from a
# net onto a new probe net, which is brought out as a port up to the top cell.

namespace eval loopbreak {}

# LOGICAL LINES
# Continuation lines are joined, comments and blank lines dropped.

proc loopbreak::lines {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {$result eq {}} { error "continuation line with nothing before it" }
            lset result end "[lindex $result end] [string range $line 1 end]"
            continue
        }
        lappend result $line
    }
    return $result
}

# Nodes of an element line, by its kind: MOS subcircuits (X...fet) have four, a MIM
# subcircuit (X...cap_mim) two, a plain subcircuit instance everything before its
# name and parameters. Returns the index of the last node.
proc loopbreak::last_node {words} {
    set kind [string tolower [string index [lindex $words 0] 0]]
    switch -- $kind {
        m { return 4 }
        c - r { return 2 }
        x {
            for {set i 1} {$i < [llength $words]} {incr i} {
                if {[string first = [lindex $words $i]] >= 0} { return [expr {$i - 2}] }
            }
            return [expr {[llength $words] - 2}]
        }
    }
    return -1
}

proc loopbreak::model {words} {
    return [lindex $words [expr {[last_node $words] + 1}]]
}

# CUT
# In every subcircuit, a MOS whose drain or source is on a net of moves and whose
# gate is one of gates, and a MIM between a net of moves and one of inner, get that
# terminal on the probe net instead. moves is a list of net and probe pairs.
# Returns the new lines and the names of the subcircuits that were changed.
proc loopbreak::cut {lines moves gates inner} {
    set changed {}
    set cell {}
    set result {}
    set count 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} { set cell [lindex $words 1] }
        if {$head eq ".ends"} { set cell {} }
        if {$cell eq {} || [string index $head 0] ni {x m}} {
            lappend result $line
            continue
        }
        set model [string tolower [model $words]]
        set move 0
        if {[string match *fet* $model]} {
            if {[lindex $words 2] in $gates} {
                foreach index {1 3} {
                    set net [lindex $words $index]
                    if {[dict exists $moves $net]} {
                        lset words $index [dict get $moves $net]
                        set move 1
                    }
                }
            }
        } elseif {[string match *cap_mim* $model]} {
            lassign [lrange $words 1 2] first second
            if {[dict exists $moves $first] && $second in $inner} {
                lset words 1 [dict get $moves $first]
                set move 1
            } elseif {[dict exists $moves $second] && $first in $inner} {
                lset words 2 [dict get $moves $second]
                set move 1
            }
        }
        if {$move} {
            incr count
            if {$cell ni $changed} { lappend changed $cell }
            set line [join $words]
        }
        lappend result $line
    }
    if {$count == 0} { error "loop break moved no device" }
    return [list $result $changed $count]
}

# LIFT
# Adds the probe nets as ports of each changed subcircuit and of every subcircuit
# that instantiates it, up to top. Instances pass the nets on under the same names.
proc loopbreak::lift {lines cells probes top} {
    set pending $cells
    set done {}
    for {set depth 0} {$depth < 10 && $pending ne {}} {incr depth} {
        set parents {}
        set cell {}
        set result {}
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            set head [string tolower [lindex $words 0]]
            if {$head eq ".subckt"} {
                set cell [lindex $words 1]
                if {$cell in $pending} { set line "$line [join $probes]" }
            } elseif {$head eq ".ends"} {
                set cell {}
            } elseif {$cell ne {} && [string index $head 0] eq "x"} {
                set last [last_node $words]
                if {[lindex $words [expr {$last + 1}]] in $pending} {
                    set words [linsert $words [expr {$last + 1}] {*}$probes]
                    set line [join $words]
                    if {$cell ni $parents} { lappend parents $cell }
                }
            }
            lappend result $line
        }
        set lines $result
        lappend done {*}$pending
        if {$top in $done} { return $lines }
        set pending [lmap cell $parents { if {$cell in $done} continue; set cell }]
    }
    error "loop break did not reach $top"
}
