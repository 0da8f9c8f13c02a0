#!/usr/bin/env tclsh
# Tests of the project's own measurement scripts. Run from the project root.

set passed 0
set failed 0
set unlisted 0
set misses {}
if {[file exists tests/known_misses]} {
    set chan [open tests/known_misses]
    foreach line [split [read $chan] \n] {
        if {[regexp {^\s*([^#\s]\S*)} $line -> name]} { lappend misses $name }
    }
    close $chan
}

proc demod {args} {
    set status [catch {exec tclsh scripts/demod.tcl {*}$args} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $output $figures]
}

proc check {name condition detail} {
    global passed failed unlisted misses
    if {$condition} {
        incr passed
        puts "pass  $name"
    } elseif {$name in $misses} {
        incr failed
        puts "miss  $name (listed in tests/known_misses): $detail"
    } else {
        incr failed
        incr unlisted
        puts "FAIL  $name: $detail"
    }
}

proc near {value target tolerance} {
    expr {[string is double -strict $value] && abs($value - $target) <= $tolerance}
}

# KNOWN TONES
foreach {case dbfs phase} {
    tone_m6dbfs -6.0206 30.0
    tone_m20dbfs -20.0 120.0
    tone_swapped -6.0206 -30.0
} {
    lassign [demod tests/cases/$case.bits] status output figures
    check $case.runs [expr {$status == 0}] $output
    set level [expr {[dict exists $figures magnitude_dbfs] ? [dict get $figures magnitude_dbfs] : "none"}]
    set angle [expr {[dict exists $figures phase_deg] ? [dict get $figures phase_deg] : "none"}]
    check $case.magnitude [near $level $dbfs 0.5] "got $level dBFS, expected $dbfs"
    check $case.phase [near $angle $phase 5.0] "got $angle deg, expected $phase"
}

lassign [demod tests/cases/square.bits] status output figures
check square.magnitude [expr {$status == 0 && [near [dict get $figures magnitude] [expr {sqrt(2)}] 0.001]}] $output
check square.phase [expr {$status == 0 && [near [dict get $figures phase_deg] -45.0 0.01]}] $output

# QUADRATURE SWAP FLIPS THE PHASE SIGN
lassign [demod tests/cases/tone_m6dbfs.bits] - - straight
lassign [demod tests/cases/tone_swapped.bits] - - swapped
set product [expr {[dict get $straight phase_deg] * [dict get $swapped phase_deg]}]
check swap.sign [expr {$product < 0}] "phases [dict get $straight phase_deg] and [dict get $swapped phase_deg]"

# BROKEN INPUTS MUST FAIL
lassign [demod tests/cases/truncated.bits] status output
check truncated.fails [expr {$status != 0 && [string match "*truncated*" $output]}] $output
lassign [demod tests/cases/garbled.bits] status output
check garbled.fails [expr {$status != 0 && [regexp {:\d+: garbled} $output]}] $output
lassign [demod tests/cases/no_such_file.bits] status output
check missing.fails [expr {$status != 0}] $output
lassign [demod tests/cases/tone_m6dbfs.bits -last 402] status output
check window.fails [expr {$status != 0}] $output

puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
