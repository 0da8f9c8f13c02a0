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

# POLE PAIRS FITTED TOGETHER
# Two resonators in the frequency plane u = (f - centre) / half, the first driven:
# H1 = (u - b) / D and H2 = k / D with D = (u - a)(u - b) - c, whose roots are the pairs.
source scripts/poles.tcl

proc coupled {a b c k centre half fstart fstop points} {
    set frequencies {}
    set first {}
    set second {}
    for {set i 0} {$i < $points} {incr i} {
        set f [expr {$fstart + ($fstop - $fstart) * $i / ($points - 1.0)}]
        set u [list [expr {($f - $centre) / $half}] 0.0]
        set d [trim::csub [trim::cmul [trim::csub $u $a] [trim::csub $u $b]] $c]
        lappend frequencies $f
        lappend first [trim::cdiv [trim::csub $u $b] $d]
        lappend second [trim::cdiv $k $d]
    }
    return [list $frequencies [list $first $second]]
}

# Roots of (u - a)(u - b) - c, as Q and f0
proc coupled_pairs {a b c centre half} {
    set sum [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
    set difference [trim::csub $a $b]
    set square [list [expr {0.25 * ([lindex $difference 0] ** 2 - [lindex $difference 1] ** 2) + [lindex $c 0]}] \
        [expr {0.5 * [lindex $difference 0] * [lindex $difference 1] + [lindex $c 1]}]]
    set size [trim::cabs $square]
    set root [list [expr {sqrt(($size + [lindex $square 0]) / 2.0)}] \
        [expr {([lindex $square 1] < 0 ? -1 : 1) * sqrt(($size - [lindex $square 0]) / 2.0)}]]
    set pairs {}
    foreach sign {1 -1} {
        set u [list [expr {[lindex $sum 0] / 2.0 + $sign * [lindex $root 0]}] [expr {[lindex $sum 1] / 2.0 + $sign * [lindex $root 1]}]]
        set real [expr {$centre + $half * [lindex $u 0]}]
        set imaginary [expr {$half * [lindex $u 1]}]
        set f0 [expr {hypot($real, $imaginary)}]
        lappend pairs [list [expr {$f0 / (2.0 * $imaginary)}] $f0]
    }
    return [lsort -real -index 0 $pairs]
}

# A right-half-plane pair and a damped one 50 kHz apart (Q -61 and 43) from two resonators
# of Q 300 alone, a pair split in frequency, and two nearly independent pairs
foreach {case a b c} {
    split_rhp {0.05 0.0667} {-0.05 0.0667} {-0.155 -0.04}
    split_frequency {0.0 0.003} {0.0 0.003} {2.0e-4 0.0}
    independent {0.05 0.002} {-0.06 0.0025} {1e-7 1e-7}
} {
    lassign [coupled $a $b $c {0.8 0.2} 20e6 5e5 19.5e6 20.5e6 41] frequencies responses
    if {[catch {poles::fit $frequencies $responses 2} fit]} {
        check pairs_$case.fit 0 $fit
        continue
    }
    set expected [coupled_pairs $a $b $c 20e6 5e5]
    set fitted [dict get $fit pairs]
    foreach want $expected got $fitted index {1 2} {
        check pairs_$case.q$index [expr {abs([lindex $got 0] / [lindex $want 0] - 1.0) < 1e-3}] \
            "got Q [lindex $got 0], expected [lindex $want 0]"
        check pairs_$case.f0_$index [expr {abs([lindex $got 1] - [lindex $want 1]) < 10.0}] \
            "got [lindex $got 1] Hz, expected [lindex $want 1]"
    }
    lassign [poles::coupling $fit] size angle
    set wanted [expr {2.0 * 5e5 * sqrt([trim::cabs $c]) / (20e6 + 5e5 * ([lindex $a 0] + [lindex $b 0]) / 2.0)}]
    check pairs_$case.coupling [expr {abs($size / $wanted - 1.0) < 1e-3}] "got $size, expected $wanted"
}

# A single-pair fit of the first case finds one stable pair, which is why both are fitted.
lassign [coupled {0.05 0.0667} {-0.05 0.0667} {-0.155 -0.04} {0.8 0.2} 20e6 5e5 19.5e6 20.5e6 41] frequencies responses
set inverses [lmap h [lindex $responses 0] { trim::cdiv {1.0 0.0} $h }]
set single [expr {[catch {trim::fit_pole $frequencies $inverses} one] ? "none" : [lindex $one 0]}]
set both [lindex [dict get [poles::fit $frequencies $responses 2] pairs] 0 0]
check pairs.single_misses [expr {$both < 0 && $single ne "none" && $single > 0}] \
    "the joint fit's lowest Q is $both, a single pair read $single"

# The worst of the pairs, in both orders
foreach {case pairs} {
    worst_forward {{250.0 19.95e6} {-80.0 20.03e6}}
    worst_reverse {{-80.0 20.03e6} {250.0 19.95e6}}
} {
    lassign [poles::worst $pairs 20e6] lowest unstable offset
    check $case.q [expr {$lowest == -80.0}] "got $lowest"
    check $case.rhp [expr {$unstable == 1}] "got $unstable"
    check $case.offset [near $offset -50e3 1e-6] "got $offset"
}
lassign [poles::worst {{120.0 20.06e6} {300.0 19.99e6}} 20e6] lowest unstable offset
check worst_positive.offset [near $offset 60e3 1e-6] "got $offset"
check worst.empty [catch {poles::worst {} 20e6}] "an empty list was judged"
check worst.garbled [catch {poles::worst {{abc 20e6}} 20e6}] "an unreadable Q was judged"

# Broken inputs
lassign [coupled {0.05 0.0667} {-0.05 0.0667} {-0.155 -0.04} {0.8 0.2} 20e6 5e5 19.5e6 20.5e6 41] frequencies responses
check pairs.unequal [catch {poles::fit [lrange $frequencies 0 end-1] $responses 2}] "unequal lists were accepted"
check pairs.garbled [catch {poles::fit $frequencies [list [lreplace [lindex $responses 0] 3 3 {1.0 x}] [lindex $responses 1]] 2}] \
    "an unreadable sample was accepted"
check pairs.too_few [catch {poles::fit [lrange $frequencies 0 3] [list [lrange [lindex $responses 0] 0 3] [lrange [lindex $responses 1] 0 3]] 2}] \
    "four frequencies were accepted for two pairs"
set noisy {}
expr {srand(7)}
foreach h [lindex $responses 0] { lappend noisy [list [expr {[lindex $h 0] * (1.0 + 0.2 * (rand() - 0.5))}] [lindex $h 1]] }
set loose [dict get [poles::fit $frequencies [list $noisy [lindex $responses 1]] 2] misfit]
check pairs.misfit [expr {$loose > $poles::misfit_limit}] "a 10% disturbance left a misfit of $loose"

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

# MODEL PARAMETERS
source scripts/params.tcl
set pi [expr {acos(-1)}]

# ngspice tables
if {[catch {params::read_wrdata tests/cases/wrdata.txt 2} table]} {
    check params.table 0 $table
} else {
    lassign $table scale columns
    check params.table [expr {$scale eq {0.000000e+00 1.000000e-09 2.000000e-09}
        && [lindex $columns 0 2] == 0.92 && [lindex $columns 1 1] == 2e-3}] "read $table"
}
check params.table_garbled [catch {params::read_wrdata tests/cases/wrdata_garbled.txt 2}] "a garbled value was accepted"
check params.table_short [catch {params::read_wrdata tests/cases/wrdata_short.txt 2}] "a short row was accepted"
check params.table_missing [catch {params::read_wrdata tests/cases/no_such_wrdata.txt 2}] "a missing table was accepted"

# tone of known amplitude and phase, 32 samples a period
set times {}
set values {}
for {set k 0} {$k < 96} {incr k} {
    set time [expr {$k / (32 * 20e6)}]
    lappend times $time
    lappend values [expr {0.37 * cos(2 * $pi * 20e6 * $time + 0.4)}]
}
set periods [params::period_amplitudes $times $values 20e6 32]
lassign [lindex $periods 1] centre real imaginary
check params.tone_amplitude [near [expr {hypot($real, $imaginary)}] 0.37 1e-9] "got [expr {hypot($real, $imaginary)}]"
check params.tone_phase [near [expr {atan2($imaginary, $real)}] 0.4 1e-9] "got [expr {atan2($imaginary, $real)}] rad"
check params.tone_periods [expr {[llength $periods] == 3}] "[llength $periods] periods"

# settling fit: periods approaching 0.3 at 0.5 rad from 0.1 with tau of 4 periods
set periods {}
for {set p 1} {$p < 8} {incr p} {
    set time [expr {($p + 0.5) * 50e-9}]
    set decay [expr {exp(-$time / 200e-9)}]
    lappend periods [list $time [expr {0.3 * cos(0.5) - 0.2 * $decay}] [expr {0.3 * sin(0.5) + 0.05 * $decay}]]
}
check params.settled [near [params::settled_amplitude $periods 0.0 200e-9] 0.3 1e-9] "got [params::settled_amplitude $periods 0.0 200e-9]"
check params.settled_short [catch {params::settled_amplitude [lrange $periods 0 1] 0.0 200e-9}] "two periods were fitted"

# level gains of a linear resonator of gain 5 whose envelope settles with tau after each step
set frequency 20e6
set tau 150e-9
set starts {0.0 400e-9 800e-9 1200e-9}
set steps {0.01 0.06 0.12}
set times {}
set out {}
set in {}
for {set k 0} {$k < 32 * 24} {incr k} {
    set time [expr {$k / (32 * $frequency)}]
    set index [lsearch -sorted -real -bisect [lrange $starts 0 end-1] $time]
    set start [lindex $starts $index]
    set step [lindex $steps $index]
    set from [expr {$index == 0 ? 0.0 : 5.0 * [lindex $steps [expr {$index - 1}]]}]
    set envelope [expr {5.0 * $step + ($from - 5.0 * $step) * exp(-($time - $start) / $tau)}]
    lappend times $time
    lappend in [expr {$step * cos(2 * $pi * $frequency * $time)}]
    lappend out [expr {$envelope * cos(2 * $pi * $frequency * $time)}]
}
set gains [params::level_gains $times $out $in $frequency 32 $starts $tau]
set worst 0.0
foreach level $gains { set worst [expr {max($worst, abs([lindex $level 1] - 5.0))}] }
check params.level_gains [expr {[llength $gains] == 3 && $worst < 0.05}] "gains $gains"
check params.level_amplitude [near [lindex $gains 2 0] 0.6 0.01] "top level [lindex $gains 2 0], expected 0.6"

# compression of a pure cubic: a3 = -0.1, 1 dB down at 1.204 V
proc cubic_levels {a3 amplitudes} {
    lmap x $amplitudes { list $x [expr {5.0 * (1.0 + 0.75 * $a3 * $x * $x)}] }
}
lassign [params::compression [cubic_levels -0.1 {0.05 0.3 0.6 0.9 1.2 1.5}]] a3 swing
check params.a3 [near $a3 -0.1 0.002] "got a3 $a3, expected -0.1"
check params.swing [near $swing 1.204 0.02] "got swing $swing V, expected 1.204"
check params.expansion_fails [catch {params::compression [cubic_levels 0.1 {0.05 0.3 0.6 0.9}]}] "an expanding path gave a swing"
check params.compression_short [catch {params::compression [cubic_levels -0.1 {0.05 0.3}]}] "two levels were accepted"
check params.compression_garbled [catch {params::compression {{0.05 5.0} {0.3 x} {0.6 4.9}}}] "a garbled level was accepted"

# threshold: the lowest oscillating code, whatever the order of the rows
set rows {{3 -80 2e7} {1 300 2e7} {2 -900 2e7} {0 150 2e7} {4 -50 2e7}}
check params.threshold [expr {[params::threshold $rows] == 2}] "got [params::threshold $rows]"
check params.threshold_reversed [expr {[params::threshold [lreverse $rows]] == 2}] "got [params::threshold [lreverse $rows]]"
check params.threshold_none [catch {params::threshold {{0 150 2e7} {1 300 2e7}}}] "a table without oscillation gave a threshold"

# delays: clock edges every 12.5 ns, outputs 0.5 ns after rising and 0.4 ns after falling ones
set times {}
set clock {}
set output {}
for {set k 0} {$k < 5000} {incr k} {
    set time [expr {$k * 10e-12}]
    set phase [expr {fmod($time - 1e-9, 12.5e-9)}]
    lappend times $time
    lappend clock [expr {$time > 1e-9 && $phase < 6.25e-9 ? 1.8 : 0.0}]
    set cycle [expr {int(floor(($time - 1e-9) / 12.5e-9))}]
    set since [expr {$time - 1e-9 - $cycle * 12.5e-9}]
    set state [expr {$cycle % 2}]
    set delay [expr {$state ? 0.5e-9 : 0.4e-9}]
    if {$since < $delay} { set state [expr {1 - $state}] }
    lappend output [expr {$cycle < 0 ? 0.0 : 1.8 * $state}]
}
set delays [params::delays [params::crossings $times $clock 0.9] [params::crossings $times $output 0.9]]
lassign [params::mean_delay $delays] mean rising falling
check params.delay_mean [near $mean 0.45e-9 0.011e-9] "got $mean s"
check params.delay_rising [near $rising 0.5e-9 0.011e-9] "got $rising s"
check params.delay_falling [near $falling 0.4e-9 0.011e-9] "got $falling s"
check params.delay_few [catch {params::mean_delay [lrange $delays 0 1]}] "one edge each was accepted"

# fs/4 content of the 1,1,0,0 NRZ pattern of +-67 uA, ideal and with 1 ns ramps
proc square {times current ramp} {
    lmap time $times {
        set phase [expr {fmod($time, 50e-9)}]
        set level [expr {$phase < 25e-9 ? 1.0 : -1.0}]
        if {$ramp > 0} {
            foreach edge {0.0 25e-9 50e-9} sign {1 -1 1} {
                if {abs($phase - $edge) < $ramp / 2} {
                    set level [expr {$sign * 2.0 * ($phase - $edge) / $ramp}]
                }
            }
        }
        expr {$current * $level}
    }
}
set times {}
for {set k 0} {$k <= 10000} {incr k} { lappend times [expr {3e-9 + $k * 10e-12}] }
set ideal [params::fs4_ratio $times [square $times 67e-6 0] 80e6 67e-6]
check params.fs4_ideal [near $ideal 1.0 1e-3] "got $ideal"
set ramped [params::fs4_ratio $times [square $times 67e-6 1e-9] 80e6 67e-6]
set expected [expr {sin($pi * 20e6 * 1e-9) / ($pi * 20e6 * 1e-9)}]
check params.fs4_ramped [near $ramped $expected 1e-3] "got $ramped, expected $expected"
check params.fs4_current [near [params::fs4_ratio $times [square $times 67e-6 0] 80e6 134e-6] 0.5 1e-3] "a doubled current was not seen"
check params.fs4_short [catch {params::fs4_ratio [lrange $times 0 100] [lrange [square $times 67e-6 0] 0 100] 80e6 67e-6}] "a record shorter than a period was accepted"

# clocked chain: decisions of the pattern with known delays, written as ngspice's wrdata
proc chain_table {path skip} {
    set period 12.5e-9
    set pattern $params::pattern
    set chan [open $path w]
    for {set k 0} {$k <= 7500} {incr k} {
        set time [expr {$k * 20e-12}]
        set cycle [expr {int(floor(($time - 6.25e-9) / $period))}]
        set clock [expr {$cycle >= 0 && $time - 6.25e-9 - $cycle * $period < 6.25e-9 ? 1.8 : 0.0}]
        set latch 0
        set flop 0
        set dac 0
        for {set n 0} {$n < [llength $pattern]} {incr n} {
            set edge [expr {6.25e-9 + $n * $period}]
            set bit [lindex $pattern $n]
            if {$n == $skip} { set bit [lindex $pattern [expr {$n - 1}]] }
            if {$time >= $edge + ($bit ? 0.9e-9 : 1.0e-9)} { set latch $bit }
            if {$time >= $edge + $period + ($bit ? 0.5e-9 : 0.45e-9)} { set flop $bit }
            if {$time >= $edge + $period + 0.7e-9} { set dac $bit }
        }
        set current [expr {$dac ? 60e-6 : -60e-6}]
        puts $chan [format "%g %g %g %g %g %g %g %g %g %g" $time $clock $time [expr {1.8 * $latch}] \
            $time [expr {1.8 * $flop}] $time $current $time [expr {-$current}]]
    }
    close $chan
}
file mkdir build
set path [file join [pwd] build params_chain.txt]
chain_table $path -1
if {[catch {params::chain_timing $path 1.8 {60e-6 -60e-6} 60e-6} timing]} {
    check params.chain 0 $timing
} else {
    check params.chain_comparator [near [lindex [dict get $timing cmp_delay] 0] 0.95e-9 0.03e-9] "got [dict get $timing cmp_delay]"
    check params.chain_flop [near [lindex [dict get $timing flop_delay] 0] 0.475e-9 0.03e-9] "got [dict get $timing flop_delay]"
    check params.chain_dac [near [lindex [dict get $timing dac1_delay] 0] 0.7e-9 0.03e-9] "got [dict get $timing dac1_delay]"
    check params.chain_fs4 [near [dict get $timing dac1_fs4_ratio] 1.0 0.01] "got [dict get $timing dac1_fs4_ratio]"
}
chain_table $path 8
check params.chain_missed_decision [catch {params::chain_timing $path 1.8 {60e-6 -60e-6} 60e-6}] "a decision against the pattern was accepted"
file delete $path

# noise groups of a flat resonator, and the generators of a noise plot summed by group
set chan [open tests/cases/noise_resonator.spice]
set text [read $chan]
close $chan
set groups [params::resonator_groups $text]
set expected {x1 opamp x2 network x3 input x4 network x5 input x6 input x7 network x8 network x9 other
    xopamp opamp xqbank network xinp input}
set wrong {}
dict for {device group} $expected {
    if {![dict exists $groups $device] || [dict get $groups $device] ne $group} { lappend wrong $device }
}
check params.groups [expr {$wrong eq {}}] "wrong groups for $wrong: $groups"
check params.groups_missing [catch {params::resonator_groups ".subckt gorq_opamp a b\n.ends"}] "a netlist without the resonator was accepted"
# NOISE FILE
# A one-point noise file in ngspice's ASCII raw format, written here with known densities
# and then cut short, so no simulator output is kept in the tree.
file mkdir build/tests
set raw_text {Title: params noise case
Date: none
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 11
No. Points: 1
Variables:
	0	frequency	frequency
	1	inoise_spectrum	voltage-density
	2	onoise.m.xa.x1.msky130_fd_pr__nfet_01v8	voltage-density
	3	onoise.m.xa.x1.msky130_fd_pr__nfet_01v8.1overf	voltage-density
	4	onoise.m.xa.x1.msky130_fd_pr__nfet_01v8.id	voltage-density
	5	onoise_r.xa.x2.x0.rbody	voltage-density
	6	onoise_r.xa.x2.x0.rbody_thermal	voltage-density
	7	onoise_r.xa.x3.x0.rbody_thermal	voltage-density
	8	onoise_r.xa.x4.x0.rbody_thermal	voltage-density
	9	onoise_r.xb.x2.x0.rbody_thermal	voltage-density
	10	onoise_spectrum	voltage-density
Values:
 0	2.000000e+07
	1.0e-08
	5.0e-09
	0.0e+00
	5.0e-09
	3.0e-09
	3.0e-09
	4.0e-09
	1.2e-08
	2.0e-09
	1.407e-08
}
set chan [open build/tests/noise.raw w]
puts -nonewline $chan $raw_text
close $chan
set chan [open build/tests/noise_truncated.raw w]
puts -nonewline $chan [string range $raw_text 0 599]
close $chan
if {[catch {params::noise_by_group [params::read_raw_point build/tests/noise.raw] xa $groups} sums]} {
    check params.noise_groups 0 $sums
} else {
    check params.noise_groups [expr {[near [dict get $sums opamp] 5e-9 1e-15] && [near [dict get $sums input] 4e-9 1e-15]
        && [near [dict get $sums network] [expr {hypot(3e-9, 12e-9)}] 1e-15] && [near [dict get $sums other] 2e-9 1e-15]}] "got $sums"
}
check params.noise_truncated [catch {params::read_raw_point build/tests/noise_truncated.raw}] "a truncated noise file was accepted"
set vectors [params::read_raw_point build/tests/noise.raw]
dict set vectors onoise_spectrum 2.8e-8
check params.noise_sum [catch {params::noise_by_group $vectors xa $groups}] "generators that do not add up to the total were accepted"
dict set vectors onoise_spectrum 1.407e-8
dict set vectors onoise_r.xa.x99.x0.rbody_thermal 1e-9
check params.noise_unknown [catch {params::noise_by_group $vectors xa $groups}] "a generator of an unknown device was accepted"

# ports by name
set ports [params::ports "* cell\n.subckt cell a b\n+ c\nr1 a b 1k\n.ends" cell]
check params.ports [expr {$ports eq {a b c}}] "got $ports"
check params.instance [expr {[params::instance x1 cell $ports {c n3 a n1 b n2}] eq "x1 n1 n2 n3 cell"}] "wrong order"
check params.instance_missing [catch {params::instance x1 cell $ports {a n1 b n2}}] "a missing connection was accepted"
check params.ports_missing [catch {params::ports ".subckt other a\n.ends" cell}] "a missing subcircuit was accepted"

# parameter file: every key, a number each, and full calibration tables
set values [dict create]
foreach key $params::keys { dict set values $key 1.5 }
set table {}
for {set code 0} {$code < 64} {incr code} { lappend table [list $code [expr {100.0 - 3 * $code}] 2e7] }
foreach name $params::tables { dict set values $name $table }
set path [file join [pwd] build params_test.txt]
if {[catch {params::write_file $path $values {case}} message]} {
    check params.file 0 $message
} else {
    set chan [open $path]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    check params.file [expr {[llength [lsearch -all -regexp $lines {^res_cal_a\s+\d+\s}]] == 64
        && [lsearch -regexp $lines {^noise_total_v_rthz\s+1.5$}] >= 0 && [lindex $lines 0] eq "# case"}] "wrote [lrange $lines 0 5]"
}
set broken [dict remove $values swing_v]
check params.file_missing [catch {params::write_file $path $broken {}}] "a missing key was accepted"
set broken [dict replace $values swing_v nan]
check params.file_garbled [catch {params::write_file $path $broken {}}] "a value that is not a number was accepted"
set broken [dict replace $values res_cal_b [lrange $table 1 end]]
check params.file_short_table [catch {params::write_file $path $broken {}}] "a table of 63 codes was accepted"
file delete $path

# SNDR IN THE BAND
# A tone 5 bins above fs/4 in 16384 points, two in-band tones as the noise, and two
# strong tones outside the band that the window must keep out. The noise reads high by
# the band's 41 bins over the 32 that the tone's lobe leaves.
source scripts/sndr.tcl
set pi [expr {acos(-1)}]
proc tones {count components} {
    global pi
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set value 0.0
        foreach {amplitude bin phase} $components {
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $bin * $k / $count + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}
set samples [tones 16384 {0.25 4101 0.3  2.5e-3 4080 1.0  1.25e-3 4112 2.0  0.9 4296 0.0  0.5 4071 0.5}]
set tone_hz [expr {4101 * 80e6 / 16384}]
if {[catch {sndr::measure $samples 80e6 $tone_hz 200e3} figures]} {
    check sndr.tones 0 $figures
} else {
    set noise [expr {(2.5e-3 ** 2 + 1.25e-3 ** 2) / 2.0 * 41.0 / 32.0}]
    set expected [expr {10.0 * log10(0.25 ** 2 / 2.0 / $noise)}]
    check sndr.tones.signal [near [dict get $figures signal_dbfs] [expr {20.0 * log10(0.25)}] 0.01] \
        "got [dict get $figures signal_dbfs] dBFS, expected [expr {20.0 * log10(0.25)}]"
    check sndr.tones.sndr [near [dict get $figures sndr_db] $expected 0.02] \
        "got [dict get $figures sndr_db] dB, expected $expected"
    check sndr.tones.band [expr {[dict get $figures band_bins] == 41}] "band of [dict get $figures band_bins] bins"
}

# White noise of sigma 1e-3 puts sigma^2 times 200 kHz over 40 MHz into the band.
expr {srand(7)}
set samples {}
for {set k 0} {$k < 65536} {incr k} {
    set noise [expr {1e-3 * sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $pi * rand())}]
    lappend samples [expr {0.1 * cos(2.0 * $pi * 16389 * $k / 65536) + $noise}]
}
if {[catch {sndr::measure $samples 80e6 [expr {16389 * 80e6 / 65536}] 200e3} figures]} {
    check sndr.white 0 $figures
} else {
    set expected [expr {10.0 * log10(1e-6 * 200e3 / 40e6 / 0.5)}]
    check sndr.white.noise [near [dict get $figures noise_dbfs] $expected 1.0] \
        "got [dict get $figures noise_dbfs] dBFS, expected $expected"
}

check sndr.off_bin [catch {sndr::measure [tones 16384 {0.25 4101 0}] 80e6 [expr {4101.5 * 80e6 / 16384}] 200e3}] \
    "a tone between bins was accepted"
check sndr.out_of_band [catch {sndr::measure [tones 16384 {0.25 4200 0}] 80e6 [expr {4200 * 80e6 / 16384}] 200e3}] \
    "a tone outside the band was accepted"
check sndr.length [catch {sndr::measure [lrange [tones 16384 {0.25 4101 0}] 0 9999] 80e6 $tone_hz 200e3}] \
    "a record of 10000 points was accepted"

proc sndr_file {args} {
    set status [catch {exec tclsh scripts/sndr.tcl {*}$args} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $status $output $figures]
}
lassign [sndr_file tests/cases/tone_m6dbfs_16k.bits -tone-hz 20024414.0625] status output figures
check sndr.bits [expr {$status == 0 && [dict exists $figures signal_dbfs]
    && [near [dict get $figures signal_dbfs] -6.0206 0.1]}] $output
lassign [sndr_file tests/cases/truncated.bits -tone-hz 20e6] status output
check sndr.truncated.fails [expr {$status != 0 && [string match "*truncated*" $output]}] $output
lassign [sndr_file tests/cases/garbled.bits -tone-hz 20e6] status output
check sndr.garbled.fails [expr {$status != 0 && [regexp {:\d+: garbled} $output]}] $output
lassign [sndr_file tests/cases/tone_m6dbfs.bits -tone-hz 20e6] status output
check sndr.short.fails [expr {$status != 0 && [string match "*power of 2*" $output]}] $output
lassign [sndr_file tests/cases/no_such_file.bits -tone-hz 20e6] status output
check sndr.missing.fails [expr {$status != 0}] $output

# DYNAMIC RANGE
# Peak 71 dB at -6 dBFS; the points from -70 to -40 dBFS sit 85 dB above their level on
# average, so the line crosses 0 dB at -85 dBFS and DR is 79 dB. The two lowest points
# are under 10 dB and stay out of the fit. Both orders must agree.
set points {{-90 -3} {-80 5} {-70 15} {-60 25} {-50 35.5} {-40 44.5} {-20 62} {-6 71} {-3 69}}
foreach {case list} [list forward $points reverse [lreverse $points]] {
    if {[catch {sndr::dynamic_range $list} result]} {
        check dr.$case 0 $result
        continue
    }
    lassign $result peak level zero range
    check dr.$case.peak [expr {[near $peak 71 1e-9] && [near $level -6 1e-9]}] "peak $peak dB at $level dBFS"
    check dr.$case.range [expr {[near $zero -85 1e-9] && [near $range 79 1e-9]}] "crossing $zero dBFS, DR $range dB"
}
check dr.empty [catch {sndr::dynamic_range {}}] "an empty sweep was accepted"
check dr.garbled [catch {sndr::dynamic_range {{-60 25} {-50 x} {-6 71}}}] "a garbled point was accepted"
check dr.few [catch {sndr::dynamic_range {{-60 25} {-20 62} {-6 71}}}] "a fit on one point was accepted"

# NOISE RISE
# The in-band noise of a sweep: the largest rise over the lowest value between -80 and
# -20 dBFS, whatever the order, with the levels outside that span left out.
source scripts/model.tcl
set noise {{-100 -60} {-80 -95} {-60 -83} {-40 -91} {-20 -97} {-6 -70}}
check rise.known [near [model::noise_rise $noise] 14.0 1e-9] "rise [model::noise_rise $noise] dB, expected 14"
check rise.reversed [near [model::noise_rise [lreverse $noise]] 14.0 1e-9] "reversed order gave another rise"
check rise.few [catch {model::noise_rise {{-100 -60} {-60 -83} {-6 -70}}}] "a rise from one point was accepted"
check rise.garbled [catch {model::noise_rise {{-80 -95} {-60 x} {-40 -91}}}] "a garbled point was accepted"

# QUIET COPY
# Every noise group at zero and nothing else changed; a file without its five noise keys
# is refused.
file mkdir build/tests
set copy [model::quiet tests/cases/params_tt.txt build/tests/params_quiet_copy.txt]
set chan [open tests/cases/params_tt.txt]
set original [split [read $chan] \n]
close $chan
set chan [open $copy]
set quieted [split [read $chan] \n]
close $chan
set changed 0
foreach before $original after $quieted {
    if {$before ne $after} {
        incr changed
        if {![regexp {^noise_\w+_v_rthz 0$} $after]} { set changed 99 }
    }
}
check quiet.copy [expr {$changed == 5}] "$changed lines changed"
set chan [open build/tests/params_short_noise.txt w]
puts $chan [join [lsearch -all -inline -not -regexp $original {^noise_dac_v_rthz }] \n]
close $chan
check quiet.missing [catch {model::quiet build/tests/params_short_noise.txt build/tests/params_none.txt}] \
    "a file short of a noise key was accepted"

# REAL-NUMBER MODEL
# Built once into build/tests/model. With the quiet parameters (no thermal noise) a
# kicked resonator's peaks fall as exp(-pi f0 t / Q), exp(-pi n / (4 Q)) over n cycles at
# fs/4, and it rings at f0 sqrt(1 - 1/(4 Q^2)), both within 0.1% of the table.
source scripts/model.tcl
proc table_pole {params key code} {
    set chan [open $params]
    set text [read $chan]
    close $chan
    if {![regexp -line "^$key $code (\\S+) (\\S+)$" $text -> q f0]} { error "$params has no $key $code" }
    return [list $q [expr {$f0 * sqrt(1.0 - 0.25 / ($q * $q))}]]
}
proc model_run {args} {
    global binary
    if {[catch {model::run $binary {*}$args} figures]} { return [list 1 $figures {}] }
    return [list 0 {} $figures]
}

if {[catch {model::build build/tests/model} binary]} {
    check model.build 0 $binary
} else {
    check model.build 1 {}
    foreach {which code} {a 41 a 20 b 39 b 30} {
        lassign [table_pole tests/cases/params_quiet.txt res_cal_$which $code] q f0
        lassign [model_run tests/cases/params_quiet.txt +mode=ring +resonator=$which +code=$code +cycles=256] status output figures
        if {$status} {
            check ring.$which$code 0 $output
            continue
        }
        set ring_q [dict get $figures ring_q]
        set ring_f0 [dict get $figures ring_f0_hz]
        check ring.$which$code.decay [expr {abs($ring_q / $q - 1.0) < 1e-3}] "Q $ring_q from the decay, $q in the table"
        check ring.$which$code.f0 [expr {abs($ring_f0 / $f0 - 1.0) < 1e-3}] "rings at $ring_f0 Hz, expected $f0"
    }

    # A code far above the threshold saturates the opamp, and the ring slows toward 17 MHz.
    lassign [table_pole tests/cases/params_quiet.txt res_cal_a 63] q f0
    lassign [model_run tests/cases/params_quiet.txt +mode=ring +resonator=a +code=63 +cycles=1024] status output figures
    check ring.clipped [expr {!$status && [dict get $figures ring_f0_hz] > 15e6 && [dict get $figures ring_f0_hz] < 18.5e6
        && [dict get $figures ring_amplitude_v] > 0.5}] "code 63 ($f0 Hz small-signal): $output $figures"

    # The search lands within one code of the block runs' result at zero offset.
    lassign [model_run tests/cases/params_tt.txt +mode=cal] status output figures
    check model.calibration [expr {!$status && [dict get $figures fail] == 0
        && abs([dict get $figures code_a] - 41) <= 1 && abs([dict get $figures code_b] - 39) <= 1}] "$output $figures"

    # The converts stimulus comes back within 0.5 dB of the pins' tone.
    set bits build/tests/model/converts.bits
    lassign [model_run tests/cases/params_tt.txt +mode=converts +bits=$bits] status output figures
    if {$status || [catch {demod::tone [demod::read_bits $bits] 256} demodulated]} {
        check model.converts 0 "$output $figures"
    } else {
        set error [expr {20.0 * log10([lindex $demodulated 0]) - [dict get $figures input_dbfs]}]
        check model.converts [near $error 0.0 0.5] "recovered $error dB from the pins' tone"
    }

    # From rest at -60 dBFS with no thermal noise, the loop without a low-frequency path
    # holds the latch at DC that the transistors fall into (no ones at all), and the same
    # file with the core's path of about -13.4 uA a side does not.
    set chan [open tests/cases/params_quiet.txt]
    set text [read $chan]
    close $chan
    set chan [open build/tests/params_quiet_lfdac.txt w]
    puts -nonewline $chan [regsub -line {^lfdac_current_a 0$} $text {lfdac_current_a -13.4e-6}]
    close $chan
    foreach {case params low high} {
        latched tests/cases/params_quiet.txt 0.0 0.1
        path build/tests/params_quiet_lfdac.txt 0.4 0.6
    } {
        if {[catch {model::lowlevel $binary $params build/tests/model} figures]} {
            check model.lowlevel.$case 0 $figures
            continue
        }
        set ones [dict get $figures low_level_ones]
        check model.lowlevel.$case [expr {$ones >= $low && $ones <= $high}] "share of ones $ones"
    }

    # Equal seeds give equal records, another seed another record.
    foreach seed {1 1 2} name {first again other} {
        model_run tests/cases/params_tt.txt +mode=tone +cycles=1024 +seed=$seed +bits=build/tests/model/$name.bits
        set chan [open build/tests/model/$name.bits]
        set record($name) [lrange [split [read $chan] \n] 2 end]
        close $chan
    }
    check model.seed [expr {$record(first) eq $record(again) && $record(first) ne $record(other)}] \
        "records of seeds 1, 1 and 2 did not compare as expected"

    # Broken parameter files stop the model with the reason.
    foreach {case reason} {
        missing_key {missing key swing_v}
        unknown_key {unknown key 'swing_p_v'}
        garbled_value {unreadable number '0.5V'}
        short_table {res_cal_b has no line for code 17}
    } {
        lassign [model_run tests/cases/params_$case.txt +mode=tone +cycles=256] status output
        check params.$case.fails [expr {$status && [string match "*$reason*" $output]}] $output
    }
    lassign [model_run tests/cases/no_such_params.txt +mode=tone] status output
    check params.missing_file.fails $status $output
}

# SYNTHETIC Q TABLES
# The zero of 1/Q lies half a code below the threshold, one step 1/440, and f0 at the
# threshold takes the base file's f0 at its own threshold (A's 43 in params_tt).
source scripts/calcases.tcl
set chan [open tests/cases/params_tt.txt]
set base_lines [split [read $chan] \n]
close $chan
proc row {lines key code} {
    foreach line $lines {
        if {[regexp "^$key $code (\\S+) (\\S+)\$" $line -> q f0]} { return [list $q $f0] }
    }
    return {none none}
}
if {[catch {calcases::rewrite $base_lines {a 31 b never}} lines]} {
    check calcases.rewrite 0 $lines
} else {
    lassign [row $base_lines res_cal_a 43] - base_f0
    lassign [row $lines res_cal_a 30] q_below
    lassign [row $lines res_cal_a 31] q_at f0_at
    lassign [row $lines res_cal_b 63] q_top
    check calcases.sign [expr {[near $q_below 880 0.5] && [near $q_at -880 0.5]}] \
        "Q at codes 30 and 31: $q_below and $q_at, expected 880 and -880"
    check calcases.never [near $q_top [expr {440 / 7.5}] 0.01] "Q at B's code 63: $q_top"
    check calcases.f0 [near $f0_at $base_f0 1.0] "f0 at the threshold $f0_at, expected $base_f0"
    check calcases.keys [expr {"threshold_a 31" in $lines && "code_a 29" in $lines
        && "threshold_b 63" in $lines && [lindex [row $lines res_conv_a 29] 0] ne "none"
        && [llength [lsearch -all -regexp $lines {^res_cal_a }]] == 64
        && [llength [lsearch -all -regexp $lines {^res_conv_a }]] == 1}] "keys or rows wrong"
}
set garbled [lreplace $base_lines 30 30 "res_cal_a 7 11.x"]
check calcases.garbled [catch {calcases::rewrite $garbled {a 31 b 41}}] "a garbled table row was accepted"
set chan [open tests/cases/params_short_table.txt]
set short [split [read $chan] \n]
close $chan
check calcases.short [catch {calcases::rewrite $short {a 31 b 41}}] "a short table was accepted"
check calcases.no_threshold [catch {calcases::rewrite [lsearch -all -inline -not -regexp $base_lines {^threshold_b }] {a 31 b 41}}] \
    "a file with no threshold_b was accepted"
check calcases.bad_threshold [catch {calcases::rewrite $base_lines {a 64 b 41}}] "threshold 64 was accepted"
check calcases.missing [catch {calcases::write tests/cases/no_such.txt build/no_such.txt {a 31 b 41}}] \
    "a missing base file was accepted"

# RULE OF THE LOGIC BENCH
foreach {thresholds result expected} {
    {a 31 b 41} {28 39 0} 1
    {a 31 b 41} {30 40 0} 1
    {a 31 b 41} {27 39 0} 0
    {a 31 b 41} {29 36 0} 0
    {a 31 b 41} {29 39 1} 0
    {a 1 b 41} {0 39 0} 1
    {a 1 b 41} {1 39 0} 0
    {a 2 b 41} {0 39 1} 0
    {a 0 b 41} {0 0 1} 1
    {a 41 b never} {0 0 1} 1
    {a 41 b never} {39 0 1} 0
    {a 41 b never} {39 61 0} 0
} {
    set got [calcases::judge $thresholds {*}$result]
    check "judge.[join $thresholds {}].[join $result /]" [expr {$got == $expected}] "got $got, expected $expected"
}

puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
