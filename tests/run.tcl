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


# REAL-VALUED SAMPLES
# The converts bench demodulates the input pins' voltage the same way.
source scripts/demod.tcl
set volts {}
for {set k 0} {$k < 400} {incr k} {
    lappend volts [expr {0.9 + 0.1253 * cos(acos(-1) / 2.0 * $k - 0.6)}]
}
lassign [demod::tone $volts 256] magnitude phase
check volts.magnitude [near $magnitude 0.1253 1e-6] "got $magnitude V"
check volts.phase [near $phase [expr {-0.6 * 180.0 / acos(-1)}] 1e-3] "got $phase deg"

# POLE FIT OF THE TRIM SEARCH
# 1/H of a pole pair, w0^2 - w^2 + j w w0 / Q, times a zero at w0 as in the resonator.
source scripts/trim.tcl

proc inverse_samples {q f0 fstart fstop points} {
    set frequencies {}
    set inverses {}
    for {set i 0} {$i < $points} {incr i} {
        set f [expr {$fstart + ($fstop - $fstart) * $i / ($points - 1.0)}]
        set x [expr {$f / $f0}]
        set denominator [list [expr {1.0 - $x * $x}] [expr {$x / $q}]]
        set zero [list 1.0 $x]
        lappend frequencies $f
        lappend inverses [trim::cdiv $denominator $zero]
    }
    return [list $frequencies $inverses]
}

foreach {case q f0 span} {
    pole_q100 100.0 20.0e6 2e6
    pole_q2000 2000.0 19.5e6 1e5
    pole_rhp_q300 -300.0 20.3e6 4e5
} {
    lassign [inverse_samples $q $f0 [expr {$f0 - $span / 2}] [expr {$f0 + $span / 2}] 11] frequencies inverses
    if {[catch {trim::fit_pole $frequencies $inverses} fit]} {
        check $case.q 0 $fit
        continue
    }
    lassign $fit fitted_q fitted_f0
    check $case.q [expr {abs($fitted_q / $q - 1.0) < 0.01}] "got Q $fitted_q, expected $q"
    check $case.f0 [expr {abs($fitted_f0 / $f0 - 1.0) < 1e-4}] "got $fitted_f0 Hz, expected $f0"
}

lassign [inverse_samples 250.0 20e6 19.8e6 20.2e6 11] frequencies inverses
set stable [lindex [trim::fit_pole $frequencies $inverses] 0]
lassign [inverse_samples -250.0 20e6 19.8e6 20.2e6 11] frequencies inverses
set unstable [lindex [trim::fit_pole $frequencies $inverses] 0]
check pole.sign [expr {$stable > 0 && $unstable < 0}] "Q of the mirrored pair: $stable and $unstable"

check pole.too_few [catch {trim::fit_pole {1 2 3 4} {{1 0} {1 0} {1 0} {1 0}}}] "four samples were accepted"
check pole.unequal [catch {trim::fit_pole {1 2 3 4 5 6} {{1 0} {1 0} {1 0}}}] "unequal lists were accepted"

# LOOP BREAK
# The two output devices and the Miller capacitor move to the probe net, the sense
# resistor, the wire load and the input device stay, and the probe is lifted to the top.
source scripts/loopbreak.tcl
set chan [open tests/cases/loopbreak.sp]
set text [read $chan]
close $chan
set lines [loopbreak::lines $text]
if {[catch {loopbreak::cut $lines {out op} {mid bias} {mid}} result]} {
    check loopbreak.cut 0 $result
} else {
    lassign $result cut changed moved
    check loopbreak.count [expr {$moved == 3}] "moved $moved devices, expected 3"
    check loopbreak.cell [expr {$changed eq "amp"}] "changed $changed, expected amp"
    set joined [join $cut \n]
    check loopbreak.devices [expr {[regexp {xm1 op mid vdd} $joined] && [regexp {xm2 op bias vss} $joined]
        && [regexp {xc1 mid op } $joined]}] "the output devices were not moved: $joined"
    check loopbreak.kept [expr {[regexp {xr1 sense out } $joined] && [regexp {c1 out vss} $joined]
        && [regexp {xm3 mid inn } $joined]}] "a device that must stay was moved: $joined"
    if {[catch {loopbreak::lift $cut $changed {op} network} lifted]} {
        check loopbreak.lift 0 $lifted
    } else {
        set joined [join $lifted \n]
        check loopbreak.lift [expr {[regexp {\.subckt amp vdd vss inn out op} $joined]
            && [regexp {xamp vdd vss vg out op amp} $joined]
            && [regexp {\.subckt network vdd vss in out op} $joined]}] "ports not lifted: $joined"
    }
}
check loopbreak.nothing [catch {loopbreak::cut $lines {out op} {nothere} {nothere}}] "a cut that moved nothing was accepted"
check loopbreak.garbled [catch {loopbreak::lines "+ xm1 out mid vdd vdd"}] "a continuation with nothing before it was accepted"
check loopbreak.no_top [catch {loopbreak::lift $lines {amp} {op} nosuchcell}] "a lift that never reached its top was accepted"

# FINGER MERGE
# Fingers of one device, turned or not, fold into one instance with m and mult; junction
# areas keep their sum; other devices and wiring are copied.
source scripts/merge.tcl
set chan [open tests/cases/merge.spice]
set text [read $chan]
close $chan
if {[catch {merge::text $text} result]} {
    check merge.runs 0 $result
} else {
    lassign $result merged count
    check merge.count [expr {$count == 3}] "folded $count fingers, expected 3"
    check merge.pair [regexp {X0 a g s vss sky130_fd_pr__nfet_01v8 ad=1.16667 pd=4.16667 as=2.16667 ps=6 w=2 l=0.5 m=3 mult=3} $merged] \
        "the turned finger was not folded with its areas swapped: $merged"
    check merge.suffix [regexp {X3 b g vdd vdd \S+ ad=0.5 pd=3 as=1000 ps=2 w=1 l=0.35 m=2 mult=2} $merged] \
        "scaled areas were not read: $merged"
    check merge.kept [expr {[regexp {X5 b a vss vss \S+ ad=1 pd=4 as=1 ps=4 w=2 l=0.15\s*$} [lindex [regexp -all -inline {X5[^\n]*} $merged] 0]]
        && [regexp {X6 a b vss sky130_fd_pr__res_high_po_2p85 l=16.3} $merged]
        && [regexp {Cw0 a b 1.5e-16} $merged]}] "a lone device or a wire was changed: $merged"
}
check merge.continued [catch {merge::text "X0 a g s vss sky130_fd_pr__nfet_01v8 w=1 l=1\n+ ad=1"}] "a continuation line was accepted"
check merge.multiplied [catch {merge::text "X0 a g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1 m=2"}] "a multiplied device was accepted"
check merge.unreadable [catch {merge::text "X0 a g s vss sky130_fd_pr__nfet_01v8 ad=1x pd=1 as=1 ps=1 w=1 l=1\nX1 a g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1"}] "an unreadable area was accepted"

# FLOW REPORTS
# Routing violations come from the router's report, checked against its log, plus the
# antenna nets of the last check; slack from report_worst_slack.
source scripts/flowreport.tcl
set cases tests/cases
proc violations {log drc antenna} {
    global cases
    return [flowreport::violations $cases/$log $cases/$drc $cases/$antenna]
}

foreach {case log drc antenna expected} {
    clean flow_route_clean.log flow_empty.rpt flow_empty.rpt 0
    drc flow_route_drc.log flow_route_drc.rpt flow_empty.rpt 5
    antenna flow_route_antenna.log flow_empty.rpt flow_antennas.rpt 2
} {
    if {[catch {violations $log $drc $antenna} count]} {
        check flow.$case 0 $count
    } else {
        check flow.$case [expr {$count == $expected}] "got $count violations, expected $expected"
    }
}
check flow.drc_disagrees [catch {violations flow_route_clean.log flow_route_drc.rpt flow_empty.rpt}] \
    "a report with five entries was accepted beside a log that ends with none"
check flow.antenna_disagrees [catch {violations flow_route_clean.log flow_empty.rpt flow_antennas.rpt}] \
    "an antenna report was accepted beside a log that found none"
check flow.garbled_drc [catch {violations flow_route_drc.log flow_timing.log flow_empty.rpt}] \
    "a garbled DRC report was accepted"
check flow.missing_drc [catch {violations flow_route_clean.log no_such.rpt flow_empty.rpt}] \
    "a missing DRC report was accepted"
check flow.missing_antenna [catch {violations flow_route_clean.log flow_empty.rpt no_such.rpt}] \
    "a missing antenna report was accepted"
check flow.no_count [catch {violations flow_timing.log flow_empty.rpt flow_empty.rpt}] \
    "a log with no final violation count was accepted"

if {[catch {flowreport::slack [flowreport::slurp $cases/flow_timing.log]} result]} {
    check slack.report 0 $result
} else {
    lassign $result setup hold worst
    check slack.report [expr {$setup == 2.3514 && $hold == 0.6331 && $worst == 0.6331}] \
        "got setup $setup, hold $hold, worst $worst"
}
set swapped "worst slack min 0.4100\nworst slack max -0.2500\n"
if {[catch {flowreport::slack $swapped} result]} {
    check slack.setup_worst 0 $result
} else {
    check slack.setup_worst [expr {[lindex $result 2] == -0.25}] "got [lindex $result 2], expected -0.25"
}
check slack.missing_hold [catch {flowreport::slack "worst slack max 1.0\n"}] "a report with no hold slack was accepted"
check slack.unconstrained [catch {flowreport::slack "worst slack max INF\nworst slack min INF\n"}] \
    "a report with no constrained path was accepted"
check slack.garbled [catch {flowreport::slack "worst slack max 1.0ns\nworst slack min 0.2\n"}] \
    "an unreadable slack was accepted"
check slack.missing_file [catch {flowreport::slurp $cases/no_such.log}] "a missing timing log was read"

puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
