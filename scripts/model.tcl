#!/usr/bin/env tclsh
# usage: tclsh scripts/model.tcl sweep PARAMS DIR ?-cycles N? ?-levels {L ...}?
#        tclsh scripts/model.tcl quiet PARAMS DIR ?-cycles N? ?-levels {L ...}?
#        tclsh scripts/model.tcl spectrum PARAMS DIR ?-cycles N? ?-level L?
#        tclsh scripts/model.tcl converts PARAMS DIR
#        tclsh scripts/model.tcl lowlevel PARAMS DIR
#        tclsh scripts/model.tcl cal PARAMS DIR ?-offset-v V?
#        tclsh scripts/model.tcl calsweep PARAMS DIR ?-offsets {V ...}?
#
# Builds the real-number model in DIR and runs it on the parameter file PARAMS. Every
# figure is printed as "name = number".

source [file join [file dirname [file normalize [info script]]] sndr.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {model/gorq_model_pkg.sv model/gorq_model.sv model/gorq_model_tb.sv}
    variable logic rtl/gorq_qcal.sv
    variable band_hz 200e3
    variable tone_bin 5
    variable levels {-100 -90 -80 -70 -60 -50 -40 -30 -20 -14 -10 -8 -6 -5 -4 -3 -2 -1 0}
    variable offsets {-0.03 -0.02 -0.0095 -0.005 0 0.005 0.0095 0.02 0.03}
}

proc model::report {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# BUILD
# Verilator on two jobs into DIR/obj; the binary is DIR/obj/gorq_model_tb.
proc model::build {dir} {
    variable root
    variable sources
    variable logic
    if {[auto_execok verilator] eq {}} { error "verilator is not on PATH" }
    set files {}
    foreach source [concat $sources [list $logic]] {
        set path [file join $root $source]
        if {![file readable $path]} { error "cannot read $path" }
        lappend files $path
    }
    file mkdir $dir
    set log [file join $dir build.log]
    set command [list verilator --binary --timing -O3 --build-jobs 2 -Wno-fatal -Wno-lint -Wno-style \
        -Wno-ZERODLY --top-module gorq_model_tb -Mdir [file join $dir obj] -o gorq_model_tb {*}$files]
    if {[catch {exec {*}$command > $log 2>@1}]} {
        error "model build failed, see $log"
    }
    set binary [file join $dir obj gorq_model_tb]
    if {![file executable $binary]} { error "model build left no $binary" }
    return $binary
}

# RUN
# One run of the testbench; returns its figures as a dict. A run that stops on an error
# or prints no figure fails.
proc model::run {binary params args} {
    if {![file readable $params]} { error "cannot read parameter file $params" }
    if {[catch {exec $binary +params=[file normalize $params] {*}$args 2>@1} output]} {
        error "model run failed ($args): [string trim $output]"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} { error "model printed an unreadable figure: $line" }
            dict set figures $name $value
        }
    }
    if {[dict size $figures] == 0} { error "model run printed no figures ($args)" }
    return $figures
}

proc model::tone {binary params dir level cycles} {
    variable tone_bin
    variable band_hz
    set bits [file join $dir [format "tone_%+g.bits" $level]]
    set figures [run $binary $params +mode=tone +level_dbfs=$level +cycles=$cycles \
        +tone_bin=$tone_bin +bits=$bits]
    set samples [demod::read_bits $bits]
    set fs_hz [expr {4.0 * [dict get $figures tone_hz] / (1.0 + 4.0 * $tone_bin / $cycles)}]
    set measured [sndr::measure $samples $fs_hz [dict get $figures tone_hz] $band_hz]
    return [list [dict merge $figures $measured] $samples $fs_hz]
}

# LOW LEVEL
# A tone at -60 dBFS from rest, as the transistor low-level bench runs it: the share of
# ones in the last 256 decisions of a 1024-decision record, and the longest run there. A
# loop that holds a DC imbalance shows it as a share far from one half.
proc model::lowlevel {binary params dir} {
    set window 256
    set figures [run $binary $params +mode=tone +level_dbfs=-60 +cycles=1024 \
        +bits=[file join $dir lowlevel.bits]]
    set samples [demod::read_bits [file join $dir lowlevel.bits]]
    if {[llength $samples] != 1024} { error "the low-level record holds [llength $samples] decisions, not 1024" }
    set last [lrange $samples end-[expr {$window - 1}] end]
    set ones 0
    set longest 0
    set run 0
    set previous {}
    foreach sample $last {
        if {$sample > 0} { incr ones }
        set run [expr {$sample == $previous ? $run + 1 : 1}]
        set longest [expr {max($longest, $run)}]
        set previous $sample
    }
    return [dict create low_level_ones [expr {$ones / double($window)}] low_level_longest_run $longest]
}

# SWEEP
# SNDR against input level, one tone record per level, and the spectrum at the peak.
# Returns the figures: the peak, its level and both resonators' peaks there, DR, and the
# largest rise of in-band noise over its lowest value between -80 and -20 dBFS.
proc model::sweep {params dir cycles levels {binary {}}} {
    if {$binary eq {}} { set binary [build $dir] }
    set points {}
    set noise {}
    set chan [open [file join $dir sweep.txt] w]
    puts $chan "# level_dbfs sndr_db signal_dbfs noise_dbfs peak_a_v peak_b_v ($cycles cycles, [file tail $params])"
    foreach level $levels {
        lassign [tone $binary $params $dir $level $cycles] figures samples fs_hz
        puts $chan [format "%g %.2f %.2f %.2f %.4f %.4f" $level [dict get $figures sndr_db] \
            [dict get $figures signal_dbfs] [dict get $figures noise_dbfs] \
            [dict get $figures peak_a_v] [dict get $figures peak_b_v]]
        flush $chan
        lappend points [list $level [dict get $figures sndr_db]]
        lappend noise [list $level [dict get $figures noise_dbfs]]
        if {![info exists best] || [dict get $figures sndr_db] > [lindex $best 0]} {
            set best [list [dict get $figures sndr_db] $samples $fs_hz $figures]
        }
        file delete [file join $dir [format "tone_%+g.bits" $level]]
    }
    close $chan
    sndr::write_spectrum [file join $dir spectrum.txt] [lindex $best 1] [lindex $best 2]
    lassign [sndr::dynamic_range $points] peak peak_level zero_level dr
    set result [dict create sndr_peak_db $peak sndr_peak_level_dbfs $peak_level \
        sndr_zero_level_dbfs $zero_level dr_db $dr \
        peak_a_v [dict get [lindex $best 3] peak_a_v] peak_b_v [dict get [lindex $best 3] peak_b_v]]
    set span 0
    foreach level $levels { if {$level >= -80.0 && $level <= -20.0} { incr span } }
    if {$span >= 2} { dict set result noise_rise_db [noise_rise $noise] }
    return $result
}

# The largest rise of the in-band noise over its lowest value among the levels from -80
# to -20 dBFS; points are {level noise_dbfs}.
proc model::noise_rise {points} {
    set values {}
    foreach point $points {
        lassign $point level noise
        if {![string is double -strict $level] || ![string is double -strict $noise] || [llength $point] != 2} {
            error "unreadable noise point '$point'"
        }
        if {$level >= -80.0 && $level <= -20.0} { lappend values $noise }
    }
    if {[llength $values] < 2} { error "fewer than two levels from -80 to -20 dBFS" }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

proc model::report_all {figures {prefix {}}} {
    dict for {name value} $figures { report $prefix$name $value }
}

# QUIET COPY
# The parameter file with every thermal noise group at zero.
proc model::quiet {params path} {
    set chan [open $params]
    set text [read $chan]
    close $chan
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(noise_\w+_v_rthz)\s} $line -> key]} {
            set line "$key 0"
            incr count
        }
        lappend lines $line
    }
    if {$count != 5} { error "$params: expected 5 noise keys, found $count" }
    set chan [open $path w]
    puts -nonewline $chan [join $lines \n]
    close $chan
    return $path
}

# SPECTRUM
proc model::spectrum {params dir cycles level} {
    set binary [build $dir]
    lassign [tone $binary $params $dir $level $cycles] figures samples fs_hz
    file delete [file join $dir [format "tone_%+g.bits" $level]]
    sndr::write_spectrum [file join $dir spectrum.txt] $samples $fs_hz
    foreach name {sndr_db signal_dbfs noise_dbfs peak_a_v peak_b_v} {
        report $name [dict get $figures $name]
    }
}

# CONVERTS
# The converts bench's stimulus; the last 256 bits are demodulated as that bench does.
proc model::converts {params dir} {
    set binary [build $dir]
    set bits [file join $dir converts.bits]
    set figures [run $binary $params +mode=converts +bits=$bits]
    lassign [demod::tone [demod::read_bits $bits] 256] magnitude phase
    set input [dict get $figures input_dbfs]
    report input_dbfs $input
    report recovered_dbfs [expr {20.0 * log10($magnitude)}]
    report phase_deg $phase
    report amplitude_error_db [expr {20.0 * log10($magnitude) - $input}]
    report peak_a_v [dict get $figures peak_a_v]
    report peak_b_v [dict get $figures peak_b_v]
}

# CALIBRATION
# The search by gorq_qcal against the model, and each code's distance from the code
# that the block runs found (threshold less two).
proc model::calibrate {params dir offset} {
    set binary [build $dir]
    set figures [run $binary $params +mode=cal +offset_v=$offset]
    foreach name {code_a code_b fail cycles} {
        if {![dict exists $figures $name]} { error "calibration run printed no $name" }
        report $name [dict get $figures $name]
    }
    foreach name {code_a code_b} {
        report ${name}_offset [expr {[dict get $figures $name] - [parameter $params $name]}]
    }
}

# Both codes over comparator offsets at the summing node.
proc model::calsweep {params dir offsets} {
    set binary [build $dir]
    set expected_a [parameter $params code_a]
    set expected_b [parameter $params code_b]
    set chan [open [file join $dir calibration.txt] w]
    puts $chan "# offset_v code_a code_b fail cycles (block runs: code_a $expected_a, code_b $expected_b, [file tail $params])"
    set worst 0
    foreach offset $offsets {
        set figures [run $binary $params +mode=cal +offset_v=$offset]
        set line $offset
        foreach name {code_a code_b fail cycles} {
            if {![dict exists $figures $name]} { error "calibration run printed no $name" }
            lappend line [dict get $figures $name]
        }
        puts $chan $line
        foreach {name expected} [list code_a $expected_a code_b $expected_b] {
            set distance [expr {[dict get $figures $name] - $expected}]
            if {abs($distance) > abs($worst)} { set worst $distance }
        }
    }
    close $chan
    report cal_code_offset_worst $worst
}

proc model::parameter {params key} {
    set chan [open $params]
    set text [read $chan]
    close $chan
    set values [regexp -all -inline -line "^$key\\s+(\\S+)\\s*(?:#.*)?$" $text]
    if {[llength $values] != 2 || ![string is integer -strict [lindex $values 1]]} {
        error "$params: no single integer $key"
    }
    return [lindex $values 1]
}

proc model::main {argv} {
    variable levels
    variable offsets
    set usage "usage: model.tcl sweep|quiet|spectrum|converts|lowlevel|cal|calsweep PARAMS DIR ?options?"
    if {[llength $argv] < 3} { error $usage }
    set argv [lassign $argv action params dir]
    set cycles 16384
    set offset 0.0
    set level -3.0
    while {[llength $argv]} {
        set argv [lassign $argv word value]
        switch -- $word {
            -cycles { set cycles $value }
            -levels { set levels $value }
            -level { set level $value }
            -offset-v { set offset $value }
            -offsets { set offsets $value }
            default { error $usage }
        }
    }
    foreach value [concat $levels $offsets [list $level $offset]] {
        if {![string is double -strict $value]} { error "unreadable number '$value'" }
    }
    if {![string is integer -strict $cycles]} { error "unreadable cycle count '$cycles'" }
    set dir [file normalize $dir]
    switch -- $action {
        sweep { report_all [sweep $params $dir $cycles $levels] }
        quiet {
            file mkdir $dir
            set copy [quiet $params [file join $dir quiet_params.txt]]
            report_all [sweep $copy $dir $cycles $levels] quiet_
        }
        spectrum { spectrum $params $dir $cycles $level }
        converts { converts $params $dir }
        lowlevel {
            file mkdir $dir
            report_all [lowlevel [build $dir] $params $dir]
        }
        cal { calibrate $params $dir $offset }
        calsweep { calsweep $params $dir $offsets }
        default { error $usage }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $argv} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
