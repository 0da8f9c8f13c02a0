# Whole modulator on transistors at a low level: the start-up calibration as in the converts
# bench, then 320 cycles of a -60 dBFS tone at fs/4. A loop that holds a DC imbalance at
# low levels shows it as the share of ones in the last 256 decisions.

set root [pwd]
source [file join $root scripts modulator.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} { error "lowlevel: $name is not set" }
}
set vdd $env(SIGNOFF_VDD)
set dir $env(SIGNOFF_DIR)
set cycles 320
set window 256

set calibration [modulator::open_bench $root lowlevel "gorq low-level bench" -60.0 $cycles]
foreach name {full_scale_code trim code_a code_b} {
    modulator::report $name [dict get $calibration $name]
}

modulator::convert $vdd $cycles ""
lassign [modulator::read_bits $dir $vdd $cycles] bits
spice::stop
modulator::write_bits [file join $dir lowlevel.bits] "gorq low-level bench, -60 dBFS" $bits

# SHARE OF ONES AND LONGEST RUN
set last [lrange $bits end-[expr {$window - 1}] end]
modulator::report ones_share [expr {[tcl::mathop::+ {*}$last] / double($window)}]
set longest 0
set run 0
set previous {}
foreach bit $last {
    set run [expr {$bit eq $previous ? $run + 1 : 1}]
    set longest [expr {max($longest, $run)}]
    set previous $bit
}
modulator::report longest_run $longest
