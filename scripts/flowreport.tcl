namespace eval flowreport {}

proc flowreport::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read report '$path'"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# DETAILED ROUTING
# The router writes an empty DRC report when it ends clean, so the count in its log must
# agree with the entries in the report.
proc flowreport::drc_entries {path} {
    set count 0
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {}} continue
        if {[regexp {^violation type:\s*\S} $line]} {
            incr count
        } elseif {![regexp {^(srcs:|bbox\s*=)} $line]} {
            error "$path:$number: garbled line '$line'"
        }
    }
    return $count
}

proc flowreport::last_match {text pattern what path} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line -> value]} { set found $value }
    }
    if {$found eq {}} {
        error "$path: no $what"
    }
    return $found
}

# Routing DRC and antenna violations at the end of detailed routing.
proc flowreport::violations {route_log drc_report antenna_report} {
    set log [slurp $route_log]
    set logged [last_match $log {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} \
        "final violation count" $route_log]
    set listed [drc_entries $drc_report]
    if {$logged != $listed} {
        error "$drc_report lists $listed violations, $route_log ends with $logged"
    }

    set nets [last_match $log {\[INFO ANT-0002\] Found (\d+) net violations} \
        "antenna check" $route_log]
    set pins [last_match $log {\[INFO ANT-0001\] Found (\d+) pin violations} \
        "antenna check" $route_log]
    set antenna [string trim [slurp $antenna_report]]
    if {($nets + $pins == 0) != ($antenna eq {})} {
        error "$antenna_report does not agree with the $nets net and $pins pin violations of $route_log"
    }
    return [expr {$listed + $nets}]
}

# TIMING
# Worst setup slack, worst hold slack and the lower of the two (ns), from the
# report_worst_slack lines of one session.
proc flowreport::slack {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^worst slack (max|min) (\S+)\s*$} $line -> kind value]} {
            if {![string is double -strict $value]} {
                error "unreadable $kind slack '$value'"
            }
            if {[dict exists $found $kind]} {
                error "second worst $kind slack"
            }
            if {abs($value) > 1e6} {
                error "worst $kind slack $value: no constrained path"
            }
            dict set found $kind $value
        }
    }
    foreach kind {max min} {
        if {![dict exists $found $kind]} {
            error "no worst $kind slack"
        }
    }
    set setup [dict get $found max]
    set hold [dict get $found min]
    return [list $setup $hold [expr {min($setup, $hold)}]]
}
