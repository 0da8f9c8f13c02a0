# Whole modulator on transistors, for the converts and low-level benches: the deck with a
# phase-locked fs/4 tone through 50 Ohm, the start-up calibration as the chip runs it, and
# one conversion read back as bits and input samples.

set modulator_dir [file dirname [file normalize [info script]]]
source [file join $modulator_dir spice.tcl]
source [file join $modulator_dir poles.tcl]
source [file join $modulator_dir fullscale.tcl]
unset modulator_dir

namespace eval modulator {
    variable fs 80e6
    variable full_scale 0.5                 ;# V peak, differential
    variable tone_phase 35.0
    variable transfer [dict create a "v(xcore.oap,xcore.oan)" b "v(xcore.obp,xcore.obn)"]
    variable prefix [dict create a vqa b vqb]
    variable guess [dict create a 30 b 30]  ;# threshold guesses, the last ones found
}

proc modulator::report {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# DECK
# The core with every control pin behind 100 Ohm, the tone at level_dbfs, and cal rising
# after the last of the cycles, to read the virtual grounds in calibration.
proc modulator::write_deck {path root header netlist title level_dbfs cycles} {
    variable fs
    variable full_scale
    variable tone_phase
    set period [expr {1.0 / $fs}]
    set tone [expr {$full_scale * pow(10.0, $level_dbfs / 20.0) / 2.0}]

    set source [open $netlist]
    set text [read $source]
    close $source
    if {![regexp -nocase {\.subckt\s+gorq_resonator\s} $text]} {
        error "the configuration lists no gorq_resonator among the bench's cells"
    }

    set chan [open $path w]
    puts $chan $title
    puts $chan ".include $header"
    puts $chan ".include $netlist"
    foreach level {gorq_comparator gorq_lfdac gorq_sum gorq_resonator_b gorq_core} {
        puts $chan ".include [file join $root spice $level.sp]"
    }
    puts $chan "
* SOLVER
* KLU factors the two extracted resonators' matrix in two thirds of Sparse's time
* (no .noise is run here).
.options klu

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* INPUT
* 50 Ohm per side at vdd/2, phase-locked to the clock
vip ips 0 dc {vdd/2} sin({vdd/2} $tone 20e6 0 0 $tone_phase)
vin ins 0 dc {vdd/2} sin({vdd/2} $tone 20e6 0 0 [expr {$tone_phase + 180.0}])
rip ips inp 50
rin ins inn 50

* CLOCK
* 100 ps edges through 50 Ohm, rising at 6.25 ns + k Ts
vclk cks 0 pulse(0 {vdd} 6.25n 100p 100p 6.15n 12.5n)
rclk cks clk 50
"
    set controls {}
    foreach bit {5 4 3 2 1 0} { lappend controls qa$bit qb$bit }
    foreach bit {6 5 4 3 2 1 0} { lappend controls t$bit }
    foreach bit {4 3 2 1 0} { lappend controls f$bit }
    lappend controls vdet quencha quenchb kicka kickb
    puts $chan "* CONTROL PINS"
    foreach pin $controls {
        puts $chan "v$pin ${pin}_s 0 dc 0"
        puts $chan "r$pin ${pin}_s $pin 100"
    }
    puts $chan "
* CALIBRATION MODE
* The searches run in calibration (dc value), as the calibration logic sees each
* resonator. In the transient cal rises after the last conversion cycle, to read
* the virtual grounds in calibration.
vcal cal_s 0 dc {vdd} pwl(0 0 [expr {($cycles + 2) * $period}] 0 [expr {($cycles + 2) * $period + 1e-10}] {vdd})
rcal cal_s cal 100

* INJECTION
* A differential current into each resonator's virtual grounds; the search turns
* on one pair at a time. The empty pulses can be altered into a kick.
iinjap 0 xcore.vgap dc 0 ac 1u pulse(0 0 0 100p 100p 12.3n 1)
iinjan 0 xcore.vgan dc 0 ac 1u 180 pulse(0 0 0 100p 100p 12.3n 1)
iinjbp 0 xcore.vgbp dc 0 ac 1u pulse(0 0 0 100p 100p 12.3n 1)
iinjbn 0 xcore.vgbn dc 0 ac 1u 180 pulse(0 0 0 100p 100p 12.3n 1)

* OPERATING POINT GUESS
* Parked, resonator A also has a state with every output low, and from a cold start the
* extracted netlist needed true gmin stepping, 20 s an operating point, to leave it.
.nodeset v(xcore.oap)={vdd/2} v(xcore.oan)={vdd/2} v(xcore.vgap)={vdd/2} v(xcore.vgan)={vdd/2}
.nodeset v(xcore.obp)={vdd/2} v(xcore.obn)={vdd/2} v(xcore.vgbp)={vdd/2} v(xcore.vgbn)={vdd/2} v(vcm)={vdd/2}

* MODULATOR
xcore vdd vss inp inn clk cal vdet quencha quenchb kicka kickb qa5 qa4 qa3 qa2 qa1 qa0 qb5 qb4 qb3 qb2 qb1 qb0
+ t6 t5 t4 t3 t2 t1 t0 f4 f3 f2 f1 f0 out vcm gorq_core
"
    puts $chan ".end"
    close $chan
}

# MODES
# Calibration as the chip runs it: A's input parked, B quenched while A is searched,
# and A quenched, at its result, while B is searched. The trim is a static pin set from
# a sweep in conversion, where both pairs are fitted together with both resonators live
# at their codes.
proc modulator::inject {which} {
    foreach source {ap an bp bn} {
        set magnitude [expr {[string index $source 0] eq $which ? 1e-6 : 0.0}]
        spice::cmd "alter iinj$source acmag = $magnitude"
    }
}

proc modulator::calibration_mode {which vdd} {
    spice::cmd "alter vcal dc = $vdd"
    spice::cmd "alter vquenchb dc = [expr {$which eq "a" ? $vdd : 0}]"
    spice::cmd "alter vquencha dc = [expr {$which eq "b" ? $vdd : 0}]"
    inject $which
}

proc modulator::conversion_mode {} {
    spice::cmd "alter vcal dc = 0"
    spice::cmd "alter vquenchb dc = 0"
    spice::cmd "alter vquencha dc = 0"
    inject a
}

# CALIBRATION
# The full-scale trim from its replica deck, then, in one ngspice session on the deck, the
# capacitor trim searched on both pole pairs in conversion, each trim code tried calibrated
# first as the chip calibrates at its static trim: A searched with B quenched at code 0, then
# B with A quenched at its result, each set two below its threshold. The session stays open
# for the conversion. Returns the codes, thresholds and trim.
proc modulator::search_codes {vdd} {
    variable transfer
    variable prefix
    variable guess
    trim::set_bits [dict get $prefix b] 0 6
    set result [dict create codes {}]
    foreach which {a b} {
        calibration_mode $which $vdd
        dict set guess $which [trim::search_code result $which [dict get $prefix $which] \
            [dict get $transfer $which] [dict get $guess $which]]
    }
    conversion_mode
    return $result
}

proc modulator::calibrate {deck replica vdd} {
    variable transfer
    variable guess
    trim::configure -vdd $vdd
    lassign [fullscale::search $replica $vdd] full_scale_code full_scale_error_db full_scale_margin
    set result [dict create full_scale_code $full_scale_code \
        full_scale_error_db $full_scale_error_db full_scale_margin $full_scale_margin]

    spice::start $deck
    trim::set_bits vf $full_scale_code 5
    set guess [dict create a 30 b 30]
    set pairs [list poles::steer [list [dict get $transfer a] [dict get $transfer b]]]
    set search [trim::calibrated_search [list modulator::search_codes $vdd] $pairs 73]
    dict unset search codes
    return [dict merge $result $search]
}

# BENCH OPENING
# The bench's deck NAME.sp and full-scale replica NAME_fs.sp in its signoff folder, then
# the calibration; returns the calibration's figures.
proc modulator::open_bench {root name title level_dbfs cycles} {
    global env
    set dir $env(SIGNOFF_DIR)
    set deck [file join $dir $name.sp]
    write_deck $deck $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $title $level_dbfs $cycles
    set replica [file join $dir ${name}_fs.sp]
    fullscale::write_deck $replica $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root
    return [calibrate $deck $replica $env(SIGNOFF_VDD)]
}

# Q and f0 of each resonator in calibration at its code, as it was searched.
proc modulator::resonances {vdd} {
    variable transfer
    set result {}
    foreach which {a b} {
        calibration_mode $which $vdd
        lassign [trim::resonance [dict get $transfer $which]] q f0
        dict set result q_$which $q
        dict set result f0_$which $f0
    }
    conversion_mode
    return $result
}

# CONVERSION
# cycles of conversion and then calibration to the end, saving extra nodes besides the
# bits and pins. The session stays open for the caller's measurements.
proc modulator::convert {vdd cycles extra} {
    variable fs
    set period [expr {1.0 / $fs}]
    set end [expr {($cycles + 22) * $period}]
    spice::cmd "save v(out) v(inp) v(inn) $extra"
    set started [clock milliseconds]
    # The step is bounded at 250 ps, 50 points a resonator period; the comparator's edges
    # are resolved by the truncation-error control.
    spice::cmd "tran [expr {$period / 4}] $end 0 250p"
    report tran_wall_s [expr {([clock milliseconds] - $started) / 1000.0}]
}

# Decision k is taken at the clock edge near 6.25 ns + k Ts and held at the flop's output
# from the next edge, so it is read at (k + 2) Ts. Returns the bits and the differential
# input at each edge. linearize makes a new plot, so measurements on the transient come
# first.
proc modulator::read_bits {dir vdd cycles} {
    variable fs
    set period [expr {1.0 / $fs}]
    set table [file join $dir conversion.txt]
    spice::cmd "linearize v(out) v(inp) v(inn)"
    spice::cmd "wrdata $table v(out) v(inp) v(inn)"
    set chan [open $table]
    set rows {}
    foreach line [split [read $chan] \n] {
        if {[llength $line] == 0} continue
        if {[llength $line] != 6} { error "unreadable line in $table: $line" }
        lappend rows $line
    }
    close $chan
    set step [expr {$period / 4}]
    set bits {}
    set pins {}
    for {set k 0} {$k < $cycles} {incr k} {
        set level [sample $rows [expr {($k + 2) * $period}] $step 1]
        lappend bits [expr {$level > $vdd / 2.0 ? 1 : 0}]
        set edge [expr {6.25e-9 + $k * $period}]
        lappend pins [expr {[sample $rows $edge $step 3] - [sample $rows $edge $step 5]}]
    }
    return [list $bits $pins]
}

proc modulator::sample {rows time step column} {
    set index [expr {round($time / $step)}]
    if {$index >= [llength $rows]} { error "no sample at $time s" }
    return [lindex $rows $index $column]
}

proc modulator::write_bits {path title bits} {
    set chan [open $path w]
    puts $chan "# $title"
    puts $chan "# bits [llength $bits]"
    foreach bit $bits { puts $chan $bit }
    close $chan
}
