source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval fullscale {
    variable bits 5
    variable full_scale 0.5      ;# V peak, differential
    variable sinc 0.9003163      ;# fs/4 content of an NRZ bit, sinc(1/4)
}

# REPLICA DECK
# DAC1 held at d = 1 into a replica of the input leg (switch and Rin) on each side,
# against vdd/2. The leg's file is read only where the netlist lacks gorq_input, which a
# schematic resonator brings and a drawn one does not.
proc fullscale::write_deck {path header netlist root} {
    variable bits
    set chan [open $path w]
    puts $chan "gorq full-scale replica"
    puts $chan ".include $header"
    puts $chan ".include $netlist"
    set source [open $netlist]
    set text [read $source]
    close $source
    if {![regexp -nocase {\.subckt\s+gorq_input\s} $text]} {
        puts $chan ".include [file join $root spice gorq_input.sp]"
    }
    set pins {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} { lappend pins fs$bit }
    puts $chan "
vdd vdd 0 {vdd}
vss vss 0 0
vfsmid fsmid 0 {vdd/2}
xbiasfs vdd vss fsibias fsvcm gorq_bias
xdacfs vdd vss vdd vss vss vss vss vss [join $pins] fsibias fsp fsn fsmid fsmid fsmid fsmid fsmid fsmid gorq_dac
xlegp vdd vss fsmid fsrinp fsp vdd vss gorq_input
xlegn vdd vss fsmid fsrinn fsn vdd vss gorq_input"
    foreach pin $pins { puts $chan "v$pin $pin 0 dc 0" }
    puts $chan ".end"
    close $chan
}

# SWEEP
# Full scale needs I_DAC times the input leg = 0.25 V / sinc(1/4) a side. Every code is
# run, and the one nearest the target is returned with its error in dB and the
# distance in codes to the nearer end of the range.
proc fullscale::search {deck vdd} {
    variable bits
    variable full_scale
    variable sinc
    set target [expr {$full_scale / 2.0 / $sinc}]
    trim::configure -vdd $vdd
    spice::start $deck
    set best {}
    set top [expr {(1 << $bits) - 1}]
    for {set code 0} {$code <= $top} {incr code} {
        trim::set_bits vfs $code $bits
        spice::cmd "op"
        set drop [spice::value "(v(fsp)-v(fsn))/2"]
        set error [expr {abs($drop - $target)}]
        if {$best eq {} || $error < [lindex $best 1]} { set best [list $code $error $drop] }
    }
    spice::stop
    lassign $best code - drop
    return [list $code [expr {20.0 * log10($drop / $target)}] [expr {min($code, $top - $code)}]]
}
